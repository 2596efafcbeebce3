.. ----------------------------------------------------------------------
..  cdac6.rst            datasheet of the 6-bit main CDAC
.. ----------------------------------------------------------------------

==========================
cdac6 6-bit main CDAC
==========================

``cdac6`` is the 6-bit unit-element main DAC of a single-ended 14-bit
capacitor-resistor SAR ADC with bottom-plate sampling. Bits 5 to 0 use 32,
16, 8, 4, 2 and 1 unit capacitors, and a 64th unit (the terminating unit)
takes the resistor sub-DAC output. Every unit has its own bottom-plate net,
so the SAR logic can give any unit to any bit.

The unit capacitor array ``cdac6_array``, the bottom-plate slices
``cdac6_slice`` and ``cdac6_slice_term``, the bootstrapped top switch
``cdac6_topswitch`` and the whole block ``cdac6`` are drawn and pass drc,
lvs and pex (run VF1). Every row of the specification is met at every
corner that it names, except the two stress rows, which stand on the
pending list (Section 13). The switches are sized on the schematic
netlists (Section 4).

The rows of the specification stand as listed below, from run VF1 on
the present block, each the worst over the corners that the row names or
the 40 samples.

===============  ===========================  ============  ======
Row              Worst                        Limit         State
===============  ===========================  ============  ======
dnl              0.0099 LSB (ff)              0.1 LSB       met
dnl_mc           0.0224 LSB (tt, sample 39)   0.1 LSB       met
inl              0.0060 LSB (ff)              0.1 LSB       met
inl_mc           0.0146 LSB (tt, sample 39)   0.1 LSB       met
top_parasitic    3.66 % (ff)                  15 %          met
area             98 418 µm²                   100 000 µm²   met
settling         34.7 ns (ss_cold)            100 ns        met
tracking         48.9 ns (ss)                 100 ns        met
tracking_hot     22.1 ns (ff_hot)             100 ns        met
top_range        53.5 mV (ss_cold)            100 mV        met
ktc_noise        37.5 µV (ss)                 50 µV         met
hold_droop       20.6 µV (ss)                 49 µV         met
hold_droop_hot   36.2 µV (ff_hot)             49 µV         met
stress_range     2.320 V (ff)                 1.98 V        missed
stress_settling  2.211 V (ff)                 1.98 V        missed
===============  ===========================  ============  ======

Every measured figure of this datasheet is tagged with the run that made
it. The runs are listed below. Each was made from the project's root on a
clean clone of the commit given, after ``make``. At 9cabe48 ``make``
stops with an error at the deck of the range bench, whose schematic is
not part of the commit, after it has built every layout, netlist and
other testbench deck, and the runs of that commit used what it had built.

.. list-table::
   :header-rows: 1
   :widths: 6 64 10 12 8

   * - Run
     - Command
     - Commit
     - Date
     - signoff
   * - D
     - ``signoff run signoff/cdac6.toml``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - D2
     - ``.ci/run`` (``make``, ``make test``, ``signoff run
       signoff/cdac6.toml``) in a clean clone with an empty HOME
     - 104dadd
     - 2026-12-23
     - 1.6c
   * - D3
     - ``.ci/run`` in a clean clone with an empty HOME, the first with
       the noise bench
     - 186973b
     - 2026-12-24
     - 1.6c
   * - N1
     - ``signoff sim signoff/cdac6.toml noise --corner tt,ss,ss_cold,ff
       -j 4 --out build/signoff/cdac6.sim.noise``
     - ba59dc7
     - 2026-12-24
     - 1.6c
   * - N2
     - ``signoff sim signoff/cdac6.toml noise --corner ff --at temp=125
       --at events=250 -j 1 --out build/signoff/cdac6.sim.noise250``
     - ba59dc7
     - 2026-12-24
     - 1.6c
   * - N3
     - ``signoff sim signoff/cdac6.toml noise --corner tt --at
       noise_scale=0 -j 1 --out build/signoff/cdac6.sim.noise0``
     - ba59dc7
     - 2026-12-24
     - 1.6c
   * - N4
     - ``signoff sim signoff/cdac6.toml noise_long --corner ff --at
       temp=125 --at events=250 -j 1 --out build/signoff/cdac6.sim.hot``
     - bee70fe
     - 2026-12-24
     - 1.6c
   * - S1
     - ``signoff sim signoff/cdac6.toml switch_track --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out build/signoff/cdac6.sim.switch_track``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S2
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out build/signoff/cdac6.sim.switch_order``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S3
     - ``signoff sim signoff/cdac6.toml switch_unit --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out build/signoff/cdac6.sim.switch_unit``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S4
     - ``signoff sim signoff/cdac6.toml switch_ron --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out build/signoff/cdac6.sim.switch_ron``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S5
     - ``signoff sim signoff/cdac6.toml switch_leak --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out build/signoff/cdac6.sim.switch_leak``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S6
     - ``signoff sim signoff/cdac6.toml switch_unit --corner ff --at
       temp=125 --schematic --out build/signoff/cdac6.sim.switch_unit_ff125``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S7
     - ``signoff sim signoff/cdac6.toml switch_leak --corner ff --at
       temp=125 --schematic --out build/signoff/cdac6.sim.switch_leak_ff125``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - S8
     - ``ngspice -b`` on copies of the decks of runs S1 and S2 for each
       corner, with their analyses replaced by the same transient and
       reads of the extreme voltages and terminal differences of the
       top-switch devices, and two more reads of the S2 deck at ff (the
       copies are not committed)
     - 9cabe48
     - 2026-12-23
     -
   * - S9
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ss,ss_cold,ff -j 2 --out DIR``, the deck of run S2 on the slices
       of D3
     - 28296c4
     - 2026-12-24
     - 1.6c
   * - S10
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ss,ss_cold,ff --at input=0 -j 2 --out DIR``, the extended deck on
       the slices of D3
     - b2d35ba
     - 2026-12-24
     - 1.6c
   * - S11
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ss,ss_cold,ff --at input=0.5,0 -j 2 --out DIR``, slices that hold
       VREFN until the falling units are on
     - e0f13da
     - 2026-12-24
     - 1.6c
   * - S12
     - ``signoff run signoff/cdac6.toml --only drc,lvs,pex -j 2 --out DIR``
     - e0f13da
     - 2026-12-24
     - 1.6c
   * - S13
     - ``signoff sim signoff/cdac6.toml switch_order --corner ss_cold,ff
       --at input=0 -j 2 --out DIR``, extracted cells
     - e0f13da
     - 2026-12-24
     - 1.6c
   * - S14
     - the command of run S13 on the slices of D3
     - b2d35ba
     - 2026-12-24
     - 1.6c
   * - E1
     - ``signoff sim signoff/cdac6.toml settling --corner tt,ss,ss_cold,ff
       -j 2 --out build/signoff/cdac6.sim.settling``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - H1
     - ``signoff sim signoff/cdac6.toml hold --corner ss --at
       temp=27,85,125 -j 2 --out build/signoff/cdac6.sim.hold_temp``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - H2
     - ``signoff sim signoff/cdac6.toml hold --corner tt,ss,ss_cold,ff -j 2
       --out build/signoff/cdac6.sim.hold``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - H3
     - ``signoff sim signoff/cdac6.toml hold_paths --schematic --corner ss
       --at temp=27,85,125 -j 2 --out build/signoff/cdac6.sim.hold_paths``
     - 9cabe48
     - 2026-12-23
     - 1.6c
   * - R0
     - ``signoff sim signoff/cdac6.toml range --schematic --corner tt,ss -j
       2 --out DIR``, break-before-make slices
     - 28b5c07
     - 2026-12-23
     - 1.6c
   * - R1
     - ``signoff sim signoff/cdac6.toml range --schematic --corner
       tt,ss,ss_cold,ff -j 4 --out DIR``, delay 5.5 ns
     - work tree of 3a79f51 before its commit, same circuits
     - 2026-12-23
     - 1.6c
   * - R2
     - ``signoff sim signoff/cdac6.toml range_delay --corner
       ss,ss_cold,tt,ff -j 2 --out DIR``
     - work tree of 3a79f51 before its commit, same circuits
     - 2026-12-23
     - 1.6c
   * - R3
     - ``signoff sim signoff/cdac6.toml range --corner ss,ss_cold,tt,ff -j
       2 --out DIR``, delay 11.5 ns
     - 64f0759
     - 2026-12-23
     - 1.6c
   * - R4
     - ``signoff sim signoff/cdac6.toml range --corner ss,ss_cold,tt,ff -j
       2 --out DIR``, delay 11.5 ns, slices of Section 4.1
     - e0f13da
     - 2026-12-24
     - 1.6c
   * - L1
     - ``signoff sim signoff/cdac6.toml linearity -j 2 --out
       build/signoff/cdac6.sim.linearity``
     - d3404fb
     - 2026-12-23
     - 1.6c
   * - L2
     - ``signoff sim signoff/cdac6.toml parasitic -j 2 --out
       build/signoff/cdac6.sim.parasitic``
     - d3404fb
     - 2026-12-23
     - 1.6c
   * - M
     - ``make`` in the fresh clone
     - 9cabe48
     - 2026-12-23
     -
   * - T
     - ``make test BENCHES="hold hold_paths settling"``
     - 9cabe48
     - 2026-12-23
     -
   * - G
     - ``.venv/bin/python blocks/cdac6/layout.py --out DIR CELL``, once for
       each of the five cells
     - 9cabe48
     - 2026-12-23
     -

Runs L1 and L2 were made before the top switch was redesigned and are
listed for their run times only (Section 11). Runs E1 and H2 gave the
same figures as run D.


1. Unit capacitor
=================

The unit is a ``sky130_fd_pr__cap_mim_m3_1`` drawn by
``miltile.capacitor``. Its values are listed below.

======================================  =======================  ==================================================
Quantity                                Value                    Source
======================================  =======================  ==================================================
Drawn capm, W by L                      5 µm by 5 µm             ``blocks/cdac6/layout.py``
Capacitance, nominal                    53.05 fF                 kit model, 2 fF/µm² on (W + 0.15 µm)(L + 0.15 µm)
Capacitance, ngspice AC                 within 0.1 % of nominal  kit model, ``tests/test_capacitor.py`` in run T
Mismatch σu                             0.091 %                  kit model, 0.47 % over the root of the area in µm²
Bottom plate (met3) margin around capm  0.14 µm                  rule capm.3
Bottom-plate tab                        1 µm by 1 µm             lower left corner, holds the ``B[i]`` port
via3 field on capm                      12 by 12 cuts            rules via3.1_a, via3.2 and capm.4
======================================  =======================  ==================================================

The capacitance corners of the kit move the MIM density by +11.5 %
(high) and -11 % (low).


2. Array
========

The array is a 10 by 10 field at 12 µm pitch. The 8 by 8 active core sits
inside a ring of 36 dummy units, so every active unit has eight unit
neighbours. The nominal active capacitance is 64 × 53.05 fF = 3.395 pF.

The layers are used as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Layer
     - Use in ``cdac6_array``
   * - met5
     - TOP leaves the array on one 1.6 µm strap, joined to the north stub
       of the unit at row 7, column 3 through one via4
   * - met4 and capm
     - TOP grid over the core. Every active unit carries the same plate
       and four 1.2 µm stubs to its cell edges. Dummy top plates are
       joined around the ring on VSS
   * - met3
     - one bottom plate for each unit. Dummy plates are joined around the
       ring and shorted to their top plates by via3 between units

The ports of the array are listed below.

==============  =====  ============================================
Port            Layer  Function
==============  =====  ============================================
TOP             met5   top plate of the 64 active units
VSS             met4   dummy ring, top and bottom plates
B[0] to B[63]   met3   bottom plate of one active unit each, labelled on its tab
==============  =====  ============================================


3. Common-centroid map
======================

The map is made by ``miltile.maps.conventional_map`` and committed as
``blocks/cdac6/map.csv``. Bit 0 and the terminating unit sit on one
diagonal of the central 2 by 2 and bit 1 on the other. Every other group
is made of point-symmetric pairs, so its centroid is the core centre. Bit
5 takes one colour of the checkerboard whole and one more pair. The
remaining groups share the other colour, and their pairs are chosen so
that each group's second moments come as close as possible to the whole
core's.

The bottom-plate index of each group is listed below. Within a group the
index follows the row and then the column.

=====  =====  ================
Group  Units  Ports
=====  =====  ================
b0     1      B[0]
b1     2      B[1] to B[2]
b2     4      B[3] to B[6]
b3     8      B[7] to B[14]
b4     16     B[15] to B[30]
b5     32     B[31] to B[62]
T      1      B[63]
=====  =====  ================

The map is shown below with row 7 at the top.

.. code-block:: text

   7  b5  b4  b5  b4  b5  b3  b5  b4
   6  b4  b5  b2  b5  b3  b5  b2  b5
   5  b5  b3  b5  b4  b5  b5  b5  b4
   4  b3  b5  b4  b1   T  b5  b4  b5
   3  b5  b4  b5  b0  b1  b4  b5  b3
   2  b4  b5  b5  b5  b4  b5  b3  b5
   1  b5  b2  b5  b3  b5  b2  b5  b4
   0  b4  b5  b3  b5  b4  b5  b4  b5
       0   1   2   3   4   5   6   7


4. Switches
===========

Every active unit has its own bottom-plate slice ``cdac6_slice``, the
terminating unit has ``cdac6_slice_term``, and ``cdac6_topswitch``
connects TOP to VCM. The switches were sized on the schematic netlists,
and every figure of this section is schematic-level. Sections 7 and 8
repeat the settling, tracking and hold figures on the extracted block.


4.1 Circuits
------------

The ports of the three cells are listed below in netlist order.

====================  ==========================================
Cell                  Ports
====================  ==========================================
``cdac6_slice``       B VIN VREFP VREFN D SAMPLE VDD VSS
``cdac6_slice_term``  B VIN VSUB SAMPLE VDD VSS
``cdac6_topswitch``   TOP VCM SAMPLE_TOP VDD VSS
====================  ==========================================

In ``cdac6_slice`` the plate B is connected to VIN by a transmission gate
of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``, to VREFP by a ``pfet_01v8``
with the active-low gate PG, and to VREFN by an ``nfet_01v8`` with the
gate NG. Static CMOS gates in the slice order the switches as listed
below.

=====  ==================================================
Net    Function
=====  ==================================================
REN    NAND2(SAMPLE, TGN), enable of the reference devices
DBL    INV(D) with a cascoded pull-down, slow to fall
PG     NAND3(REN, D, NGBD)
NGB    NAND3(REN, DBL, PG)
NG     INV(NGB)
NGBD   NG through three inverters (NGB1, NGB2, NGBD)
HOLDB  NAND3(TGN, PG, NGBD), NMOS stack topped by a cascode on VDD
HOLD   INV(HOLDB)
TGP    NOR2(SAMPLE, HOLD), gate of the VIN PMOS
TGN    INV(TGP), gate of the VIN NMOS
=====  ==================================================

NG needs PG high, and PG can fall only after NG has been low for three
gate delays. VREFP and VREFN are therefore never on together while D is
steady through the fall of SAMPLE and every D level lasts longer than
these three gate delays.

In a SAR step a unit moving from VREFP to VREFN turns its PMOS off one
gate delay after D and its NMOS on two gate delays later. A unit moving
up keeps its NMOS on until DBL has fallen, and DBL falls through two
NMOS of L = 1.35 µm in series, so the rising units leave VREFN only
after the falling units' NMOS are on. The upper of the two has its gate
on VDD and keeps the gate charge of the D device off DBL (Section 13.2). The rising unit's PMOS then turns on four gate
delays after its NMOS has turned off. A falling D passes DBL through the
short PMOS, and the falling units keep the speed of the earlier slices.
TOP therefore moves down first, while every plate other than the
falling ones is held on its reference, and then up. Rising units leading
could push TOP above VDD. The earlier slices turned the rising units'
NMOS off one gate delay after D, and those plates then floated while the
falling units pulled TOP down and followed it below ground (design
review, row W2). Section 4.5 gives the measured order.

Both ends of sampling are make-before-break, so every plate is driven
at every instant while D is steady through the fall of SAMPLE. When
SAMPLE rises, the VIN gate closes on SAMPLE
alone, and REN falls only once TGN is high. The VREFP device then turns
off one gate delay after REN and the VREFN device two, so each reference
device overlaps the closed VIN gate by two to four gate delays. In the
slices of run D3 the reference devices opened first, and the plates
on VREFN floated while the plates that reached VIN first kicked TOP
below ground through the array. Those plates followed TOP to -0.63 V at
ff, with the gate of their VREFP switch at VDD (Section 13.2).

When SAMPLE falls, REN rises at once, and the VIN gate stays closed
until the selected reference device is on. HOLD keeps the gate closed
through that interval, as a latch set by TGN and cleared once PG has
fallen or NG has been high for three gate delays. The VREFP
device turns on two gate delays after SAMPLE falls and the VREFN device
three. The VIN gate opens three to four gate delays after the VREFP
device has turned on and six to seven after the VREFN device. Section
4.5 gives the overlaps measured on the slices of run S11, which opened
the VIN gate two gate delays sooner and have not been measured on the
present slices. During the overlap the plate sits between
VIN and its reference, and a short current flows from the reference
into the input source. TOP floats at that moment, and a plate left
floating while the other plates are driven follows TOP, so the whole
floating group moves with the driven plates.
With break-before-make the first group of reference devices to turn on
therefore pulled TOP by nearly the full plate swing. At VIN = VDD the
VREFN units led and TOP fell to -0.45 V on the schematic (-0.19 V on the
extracted block), far past the 100 mV of the row top_range. With every
plate driven at every instant, TOP moves between its held value and its
final value, and only the gate feedthrough of the switches adds to that
(Section 9).

The order of the inputs in each NMOS stack is set by the voltage stress
of Section 13. A node between two off devices floats, and an input that
falls next to it kicks it about 0.47 V below ground, where the junction
clamps it. If the device above that node has the output at VDD on its
drain, it then holds VDD plus 0.47 V from drain to source (2.45 V at ff,
run SO1). REN therefore sits at the foot of the PG and NGB stacks, where
its fall as sampling starts kicks only the node next to VSS, and the
node above it stays at least one threshold below VDD. In the HOLDB stack
PG or NGBD falls first, depending on D, and TGN last, so no order of the
three inputs is safe, and an NMOS with its gate on VDD tops the stack. It
holds the node below it within one threshold of HOLDB whenever HOLDB is
high.

``cdac6_slice_term`` has two transmission gates of lvt devices, VIN to
B and VSUB to B. VSUB spans VREFN to VREFP, and near mid-supply at
1.62 V and -40 °C regular-Vt devices would both stay below their
body-affected thresholds, so the VSUB gate would not conduct there. Its
NMOS (2 µm at L = 0.5 µm) is as strong at VSUB = 0 as the VREFN switch
of a slice, so that the plate on VSUB holds as firmly as the plates on
VREFN while TOP moves in a conversion step. Its PMOS is 3 µm long, so
that its off current at ff and 125 °C stays small against the VIN gate
while the plate tracks VIN. The VIN gate is driven by VN and VP and the
VSUB gate by SUBN and SUBP, with SUBN = INV(SAMPLE), SUBP = INV(SUBN), VN = NOR2(SUBN, Y),
VP = INV(VN) and Y = NOR2(SAMPLE, VN). The VSUB gate closes as SAMPLE
falls, and the VIN gate opens one gate delay later, so this slice is
make-before-break at the end of sampling as well.

``cdac6_topswitch`` connects TOP to VCM through one ``nfet_01v8``, MSW.
While SAMPLE_TOP is high its gate G rides on a boot capacitor whose lower
plate CN follows the lower of TOP and VCM, so G stands a fixed boost
above the source of MSW whichever side that is. The boot capacitor MCB
is an ``nfet_01v8`` with its gate on CP and its source and drain on CN.
The nets of the cell are listed below.

=====  ==========================================================
Net    Function
=====  ==========================================================
G      gate of MSW, boosted while SAMPLE_TOP is high and at VSS
       while it is low
SB     INV(SAMPLE_TOP), made by MI1
CN     lower plate of the boot capacitor, at VSS through MCN while
       SAMPLE_TOP is low; while it is high, pulled down to TOP
       through MT and held near VCM through MN4
CP     upper plate of the boot capacitor, charged to VDD through MP1
       while G is low
VX     gate of MN5, one lvt threshold above VCM (diode MR fed by MPR
       and MF) while SAMPLE_TOP is high and at VSS through MXR while
       it is low
VT     gate of MT and of the capacitor MCT, passed from VX by ME
       while G is up, and held at CN by MXT while H is high
H      gate of MP2, MN3 and MXT, at CN through MN5 while SAMPLE_TOP is
       high and at VDD through MP4 and its cascode MP4B while it is low
X      node between the two pull-down devices of G
=====  ==========================================================

While SAMPLE_TOP is low, CP is charged to VDD with CN at VSS, and MN3
and MN2 hold G at CN, so at VSS. When SAMPLE_TOP rises, MF and MPR lift
VX and MN5 pulls H down to CN. MP2 then connects CP to G, and MN3 and
MXT release G and VT at the same instant, so G is never left floating
while MP2 takes it over. Once G is up, ME passes VX to VT, MT and MN4
lift CN to the lower of TOP and VCM, and CP and G ride on the boot
capacitor to about CN + 0.82 VDD. When SAMPLE_TOP falls, MCN pulls CN to
VSS and MP4 lifts H to VDD, so MP2 stops feeding G while MN3 and MN2
pull it down. MN2 has its gate on VDD and keeps the drain of MN3 below
VDD while G is boosted.

MT keeps the gate of MSW from holding its boost against a TOP kicked
below VCM. Its gate sits one threshold of the lvt diode MR above VCM, so
MT conducts strongly once TOP falls below VCM, and CN, and with it G,
follows TOP down. When TOP is kicked above VCM, MT turns off near
CN = VCM and MN4 holds CN there. MN4 is about ten times weaker than MT,
so it holds CN only a little above a low TOP. MCT adds 2 µm² of gate to
VT, so that VT is not coupled down through the gate of MT when TOP falls
fast, which would leave CN behind TOP. MT must not move CN before G is
up. Otherwise CP rises while MP1 is still on and returns part of the
boot charge to VDD, which left an earlier form of the cell with a boost
of 0.70 VDD. ME, whose gate is G, gives that order. MR and MPR draw a
small current from VDD into VCM while SAMPLE_TOP is high. MP4B keeps
MP4 within VDD when H follows CN below ground. Its gate is on VSS,
because with the gate on VCM it hardly conducts at ss_cold, and H then
stays below the threshold of MN3 in the hold phase, so G is never
pulled down.

CP rises above VDD, so MP1 and MP2 sit in an n-well of their own tied to
CP. Every other PMOS body is on VDD and every NMOS body on VSS. The top
switch has no PMOS on TOP, because TOP is driven above VDD when the
input steps during sampling and a PMOS drain would then forward-bias
into its n-well. The cell has no device that pulls H up to CP while G
is low. Such a device latches with MP2 and gives the cell a second
operating point with SAMPLE_TOP high (G near VCM and MSW off).


4.2 Devices
-----------

The device sizes are listed below. W is the total width of a device, so
each of its nf fingers is W/nf wide. Logic devices not listed separately
are nfet_01v8 of 0.42 µm and pfet_01v8 of 0.84 µm, both at L = 0.15 µm.

==========  =================  =====================  ==========  =====  ==  =========================================
Cell        Device             Type                   W (µm)      L      nf  Function
==========  =================  =====================  ==========  =====  ==  =========================================
slice       MVINN              nfet_01v8_lvt          1           0.5    1   VIN gate, NMOS
slice       MVINP              pfet_01v8_lvt          2           0.75   1   VIN gate, PMOS
slice       MREFP              pfet_01v8              4           0.15   2   VREFP switch
slice       MREFN              nfet_01v8              1           0.15   1   VREFN switch
slice       MDBL_N1            nfet_01v8              0.42        1.35   1   pull-down of DBL, gate D, the slow fall
slice       MDBL_N2            nfet_01v8              0.42        1.35   1   cascode on VDD between MDBL_N1 and DBL
slice       MNGB_N1 to N3      nfet_01v8              0.84        0.15   1   pull-down of the NAND3 that makes NGB
slice       MHOLDB_N4          nfet_01v8              0.42        0.15   1   cascode on VDD atop the HOLDB stack
slice_term  MVINN              nfet_01v8_lvt          1           0.5    1   VIN gate, NMOS
slice_term  MVINP              pfet_01v8_lvt          2           0.75   1   VIN gate, PMOS
slice_term  MSUBN              nfet_01v8_lvt          2           0.5    1   VSUB gate, NMOS
slice_term  MSUBP              pfet_01v8_lvt          2           3      1   VSUB gate, PMOS
topswitch   MSW                nfet_01v8              4           0.25   2   TOP to VCM
topswitch   MCB                nfet_01v8              12          2      4   boot capacitor, gate CP, source/drain CN
topswitch   MT                 nfet_01v8              2           0.25   1   CN to TOP, gate VT
topswitch   MN4                nfet_01v8              0.42        0.5    1   CN to VCM, gate G
topswitch   MCN                nfet_01v8              1           0.15   1   CN to VSS, gate SB
topswitch   MR                 nfet_01v8_lvt          4           0.5    2   diode from VX to VCM
topswitch   MPR                pfet_01v8              0.42        1      1   VDD to VX, gate SB
topswitch   MF                 nfet_01v8              1           0.15   1   SAMPLE_TOP to VX, gate SAMPLE_TOP
topswitch   MXR                nfet_01v8              1           0.15   1   VX to VSS, gate SB
topswitch   ME                 nfet_01v8              1           0.15   1   VX to VT, gate G
topswitch   MXT                nfet_01v8              1           0.15   1   VT to CN, gate H
topswitch   MCT                nfet_01v8              2           1      1   capacitor on VT, gate VT, source/drain VSS
topswitch   MP1                pfet_01v8              1           0.15   1   CP to VDD, gate G, body CP
topswitch   MP2                pfet_01v8              2           0.15   1   CP to G, gate H, body CP
topswitch   MN5                nfet_01v8_lvt          1           0.15   1   H to CN, gate VX
topswitch   MP4                pfet_01v8              1           0.15   1   VDD to H4, gate SAMPLE_TOP
topswitch   MP4B               pfet_01v8              1           0.15   1   H4 to H, gate VSS
topswitch   MN2                nfet_01v8              1           0.15   1   G to X, gate VDD
topswitch   MN3                nfet_01v8              1           0.15   1   X to CN, gate H
topswitch   MI1_N, MI1_P       nfet_01v8, pfet_01v8   0.42, 0.84  0.15   1   inverter that makes SB
==========  =================  =====================  ==========  =====  ==  =========================================

L is in µm. Every size is kept once, in ``blocks/cdac6/switches.py``,
which the layout generator reads. ``make sizes`` writes the sizes into
the three schematics (``blocks/cdac6/schematic.py``), and every netlist
build fails while a schematic differs from the table. The slice sizes
depart from the starting point (VIN gates of 1 µm at L = 0.15 µm and
0.35 µm, a VREFP switch at L = 0.15 µm and minimum logic) in four
places, for the reasons below. The runs on the starting sizes are not
repeated by the committed decks, so only the figures of the sized cells
are given (Sections 4.4 to 4.6).

- The VIN gates use L = 0.5 µm for the NMOS and a 2 µm by 0.75 µm PMOS.
  The shorter lvt PMOS leaks with no gate drive at ss and 125 °C. The lvt
  NMOS conducts better at L = 0.5 µm than at 0.15 µm at ss_cold. The
  VSUB gate is of lvt devices as well, at the sizes of Section 4.1.
- The VREFP switch is two fingers of 2 µm at L = 0.15 µm, so that it
  holds its plate against the falling units of a SAR step about as well
  as the VREFN switch holds its own against the rising ones
  (Section 9.4). The first slices used 2 µm at L = 0.18 µm, because the
  shorter device leaks more at ss and 125 °C. That current flows through
  the VREFN switch that is on, and the hold droop at ss did not change
  with the wider device (7.11 µV in run D2 against 7.14 µV in run D).
- DBL is pulled down by two NMOS of 0.42 µm at L = 1.35 µm in series,
  the upper one a cascode with its gate on VDD. Its fall sets how long a
  rising unit stays on VREFN after the falling units' NMOS have turned on
  (Section 4.5). The two devices keep the fall of the single 3 µm device
  that they replace (Section 13.2). That interval must cover the fall of TOP,
  whose time constant in the step is 0.03 ns to 0.17 ns (Section 4.4),
  also at ff, where every gate is fastest.
- The NAND3 that makes NGB has 0.84 µm pull-down devices, so that a
  falling unit's NMOS turns on as early as in the earlier slices, whose
  NOR3 with 1.68 µm pull-ups drove NG directly.

The top switch replaced an ``nfet_01v8_lvt`` of 16 fingers of 2 µm
at L = 0.5 µm, whose gate two inverters swung from VSS to VDD. Design
review row V1 and the issue "hold droop" give the reason. At VIN = VDD
the first conversion step leaves TOP about 15 mV above ground, where the
off lvt channel leaked 790 pA at ss, and the held top plate of the
previous layout drifted 186 µV in 1 µs against the 49 µV of the row
hold_droop. The regular-Vt device leaks little with its gate at VSS, and
the boosted gate keeps its on-resistance between 200 Ω and 500 Ω over
the corners (Section 4.4). At ss and 125 °C its hold leakage is about
30 pA of drain junction current, and 45 pA through the channel with TOP
at ground (Section 8.5).

TOP is on the shared inner region of the two fingers of MSW only, and
that region is 0.59 µm wide. The contact rules would allow 0.32 µm, but
the channel router lifts every pin straight up on met2, and the stub
must clear the via pads of the gate contacts beside it, which it does
from 0.59 µm. The schematic gives MSW the drawn drain area and perimeter
on TOP (ad = 1.18 µm², pd = 5.18 µm).


4.3 Testbenches
---------------

The sizing testbenches are plain ngspice decks in ``benches/cdac6``,
written by ``benches/cdac6/make_decks.py``. Where a deck holds the whole
block, it instantiates ``cdac6_array``, 63 slices, the terminating slice
and the top switch by name. Every source is ideal, with VREFP = VDD,
VREFN = VSUB = 0 and VCM = VDD/2. Settling is measured with
reltol = 1e-5 to a band of VDD/32768 around the ideal final value. The
decks are listed in ``signoff/cdac6.toml``, and no specification row
reads them, so ``signoff run`` leaves them out and they run through
``signoff sim`` (runs S1 to S7). The five decks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Deck
     - Load
     - Method
   * - switch_track
     - whole block
     - D at mid-code and sampling throughout. VIN steps from 0 to VDD and
       back with 1 ns edges, then by 10 mV at 0.56 VDD, the level where
       the VIN gates conduct least at ss_cold. The figure is the time
       until TOP and every plate stay within the band. The time constant
       of TOP is read from the fall of its error from 0.5 mV to 0.05 mV.
       The highest and lowest TOP during the two full steps are printed
       as ``top_peak_v`` and ``top_dip_v``.
   * - switch_order
     - whole block
     - One sampling event, then SAR steps that move 32 units down and 16
       up, and back. VIN is the parameter ``input`` times VDD, 0.5 unless
       ``--at input=`` sets it. The switch instants of units 31 and 15 and
       of the terminating slice are read at half the gate swing, and again
       where each device crosses its threshold, measured from the lower
       (NMOS) or higher (PMOS) of its own terminals. Every margin is
       positive when the intended order holds. The gate G of the top
       switch is timed at VDD/2. Over the 32-down, 16-up step the bench
       prints the lowest plate of a rising unit (B15) and of a unit held on
       VREFN (B0), and the largest gate-to-source, gate-to-drain and
       drain-to-source voltage of MREFP and MVINP in units 31, 15 and 0,
       both the peak and the largest held for 100 ps.
   * - switch_unit
     - array, TOP held at VCM
     - One slice and the terminating slice. Time constants of each switch
       into its plate, and the plate errors with VIN at the far rail.
   * - switch_ron
     - single cells
     - Two-point on-resistance of every switch at 1 mV, largest VIN and
       VSUB gate resistance over the input range, square-law hand value
       of the top switch and single-pole estimates. The top switch is
       closed by SAMPLE_TOP at 5 ns and read at the end of a 100 ns
       transient, because its gate needs the boot capacitor.
   * - switch_leak
     - whole block
     - TOP forced to VCM and VCM ± VDD/4 with the top switch open.
       Current, TOP capacitance by AC and droop in 1 µs. A released top
       switch on its own array copy gives the free droop as a second
       method.


4.4 Tracking, settling and on-resistance
----------------------------------------

The sizing figures are listed below. The full-scale input step settles
in 29.7 ns at ss against the 100 ns of the tracking row. With the
bootstrapped gate the hot corner is the slowest for the full step, and
ss_cold has the largest small-step time constant, 3.75 ns.

========================================================  ======  ======  =======  ======  ===
Figure                                                    tt      ss      ss_cold  ff      Run
========================================================  ======  ======  =======  ======  ===
Full-scale tracking, TOP and every plate (ns)             15.9    29.7    21.3     9.3     S1
Falling input step alone (ns)                             12.2    22.5    14.9     7.3     S1
Highest TOP during the rising step (V)                    2.27    2.15    2.14     2.33    S1
Lowest TOP during the falling step (V)                    -0.26   -0.35   -0.32    -0.08   S1
Tracking time constant of TOP, at 0.56 VDD (ns)           1.47    2.91    3.75     0.78    S1
Single-pole estimate (R_top + R_VIN / 64) C_array (ns)    1.46    2.82    3.60     0.78    S4
Top switch at VCM, two-point (Ω)                          301     496     331      201     S4
Top switch, square-law hand value (Ω)                     518     716     498      424     S4
Top switch, Vov/(2 Id) (Ω)                                332     491     331      253     S4
Gate G of the closed top switch (V)                       2.45    2.20    2.21     2.69    S4
Largest VIN gate resistance (kΩ)                          9.61    15.1    37.5     5.68    S4
Input level of that resistance (V)                        1.12    0.97    0.91     1.28    S4
Plate time constant through the VIN gate, 0.56 VDD (ns)   0.53    1.02    2.56     0.23    S3
Hand value, largest VIN gate R × C_array / 64 (ns)        0.51    0.93    2.30     0.26    S4
VSUB gate time constant at VSUB = 0 (ns)                  0.07    0.12    0.08     0.05    VU1
Largest VSUB gate resistance (kΩ)                         31.8    47.1    82.2     19.0    VR1
VSUB level of that resistance (V)                         1.22    1.11    0.99     1.36    VR1
VREFP switch resistance (kΩ)                              2.28    2.85    2.84     1.86    S4
VREFN switch resistance (kΩ)                              0.98    1.54    0.99     0.69    S4
VREFP switch time constant into one unit (ns)             0.117   0.178   0.173    0.092   S3
VREFN switch time constant into one unit (ns)             0.051   0.097   0.058    0.030   S3
TOP time constant in the 32-down, 16-up step (ns)         0.030   0.166   0.071    0.042   S11
TOP settled to VDD/32768 after either step (ns)           1.53    2.66    1.97     0.96    S11
Array capacitance (pF)                                    3.39    3.93    3.93     2.91    S4
Pedestal on TOP when the top switch opens (mV)            -1.16   -0.87   -0.83    -1.56   S11
========================================================  ======  ======  =======  ======  ===

The three rows of run S11 come from the slices of Section 4.1, whose
rising units turn on later (Section 4.5). The highest TOP lies 0.35 V
(ff) to 0.53 V (ss) above the VDD of the corner, and the lowest lies
down to 0.35 V below ground (ss). The gate of the closed switch lies
0.857 VDD (ff) to 0.864 VDD (ss_cold) above VCM.

The square law no longer describes the top switch. Its hand value is
1/gm of a copy of the cell in saturation at the same gate and source
level, which at L = 0.15 µm is limited by velocity saturation, so it
lies 1.44 (ss) to 2.11 (ff) times above the two-point value. The form
Vov/(2 Id) from the same operating point, with the overdrive taken from
the measured gate less VCM and the threshold, is within 1 % of the
two-point value at ss and ss_cold and 26 % above it at ff
(Vth = 0.936 V at ss_cold, ``top_vth_v`` of run S4). The single-pole
estimate of the tracking time constant is 4 % below the simulated one at
ss_cold. At 0.56 VDD the VIN gates give 587 Ω of the 917 Ω in that
estimate at ss_cold, so the VIN gates are the larger term there.

The VSUB gate conducts over the whole range from VREFN to VREFP. Over
tt, ss and ff at 1.62 V and at -40 °C, 27 °C and 125 °C its largest
resistance lies between 34.6 kΩ (ff, 125 °C) and 82.2 kΩ (ss, -40 °C)
(run VR2).


4.5 Switch order
----------------

The margins of the switch order are listed below, each the smaller of the
two units or the two steps where both occur, with VIN = VDD/2. A positive
margin means that the events happen in the intended order. At the start
of sampling that order is break-before-make, and the margin is the gap
between the reference device turning off and the VIN gate turning on. At
the end of sampling it is make-before-break, and the margin is the
overlap of the reference device and the VIN gate. The rows marked
"slices of D3" come from the slices signed off in run D3, before the
change of Section 4.1, which turned a rising unit's NMOS off one gate
delay after D. Run S10 has VIN = 0, and in run S11 the timing at VIN = 0
differs from that at VIN = VDD/2 by a few picoseconds.

====================================================  =======  =======  =======  =======  ===
Margin at half gate swing (ps)                        tt       ss       ss_cold  ff       Run
====================================================  =======  =======  =======  =======  ===
Sampling starts, VREFP device off before VIN gate on  165      306      221      106      S11
Sampling starts, VREFN device off before VIN gate on  211      339      320      147      S11
Terminating slice, VSUB gate off before VIN gate on   82       102      130      66       S11
Sampling ends, VREFP device on before VIN gate off    195      294      321      136      S11
Sampling ends, VREFN device on before VIN gate off    226      344      345      162      S11
Terminating slice, VSUB gate on before VIN gate off   139      214      201      99       S11
Falling unit, PMOS off before NMOS on                 109      166      161      75       S11
Rising unit, NMOS off before PMOS on                  240      394      338      167      S11
Falling unit's NMOS on before rising unit's PMOS on   556      950      743      337      S11
Falling unit's NMOS on before rising unit's NMOS off  316      556      405      170      S11
The same, slices of D3                                -138     -158     -250     -114     S10
Delay from D to NMOS on, falling unit                 272      347      382      223      S11
The same, slices of D3                                270      341      398      222      S9
Delay from D to PMOS on, rising unit                  836      1309     1134     565      S11
The same, slices of D3                                385      597      504      284      S9
====================================================  =======  =======  =======  =======  ===

The same orderings measured at the device thresholds are listed below.

====================================================  =======  =======  =======  =======  ===
Margin at device threshold (ps)                       tt       ss       ss_cold  ff       Run
====================================================  =======  =======  =======  =======  ===
Sampling starts, VREFP device off before VIN gate on  75       112      199      45       S11
Sampling starts, VREFN device off before VIN gate on  248      392      427      170      S11
Terminating slice, VSUB gate off before VIN gate on   66       85       154      47       S11
Sampling ends, VREFP device on before VIN gate off    186      310      244      127      S11
Sampling ends, VREFN device on before VIN gate off    239      356      345      175      S11
Terminating slice, VSUB gate on before VIN gate off   140      214      162      105      S11
Falling unit, PMOS off before NMOS on                 63       104      161      28       S11
Rising unit, NMOS off before PMOS on                  193      302      349      129      S11
Falling unit's NMOS on before rising unit's PMOS on   520      870      752      311      S11
Falling unit's NMOS on before rising unit's NMOS off  327      568      403      182      S11
====================================================  =======  =======  =======  =======  ===

Every ordering holds at half swing and at the thresholds at every corner.

The two tables are of the slices of run S11. The present slices are
make-before-break as sampling starts, and ``switch_order`` now reports
the first two rows of each table as the overlap of the reference device
and the VIN gate. On the present slices (run VO3, VIN = VDD/2) every
margin is positive at ff and ss_cold. The overlap as sampling starts is
at least 195 ps at ff and 357 ps at ss_cold at the device thresholds.
The least margin of all is that of the terminating slice as sampling
starts, its VSUB gate off before its VIN gate on, with 26 ps at ff and
44 ps at ss_cold at half swing (37 ps and 149 ps at the device
thresholds), because the gate of the lvt VSUB PMOS slows SUBP. The
bench was not run at tt and ss.

A rising unit now stays on VREFN for 170 ps (ff) to 556 ps (ss) after
the falling units' NMOS have turned on, where the slices of D3 turned it
off 114 ps to 250 ps before them. The delay from D to a falling unit's
NMOS is within 16 ps of its earlier value at every corner. The rising
units turn their PMOS on 281 ps (ff) to 712 ps (ss) later than before,
which lengthens the settling of the step on TOP (Section 4.4). The
settling and tracking rows of Section 7 were not rerun on these slices.

The plate and device voltages over the 32-down, 16-up step are listed
below. VIN = 0 is the condition of design review row W2, where the
floating plates of the D3 slices followed TOP below ground. The terminal
differences are the largest gate-to-source, gate-to-drain or
drain-to-source voltage of MREFP and MVINP in the falling, rising and
held units (units 31, 15 and 0). The held figure is the largest that
lasts 100 ps, as in the rows stress_range and stress_settling, read on
the 10 ps grid of the transient.

=====================================================  =======  =======  =======  =======  ===
Over the 32-down, 16-up step (V)                       tt       ss       ss_cold  ff       Run
=====================================================  =======  =======  =======  =======  ===
Lowest rising plate, VIN = 0                           -0.32    -0.30    -0.25    -0.33    S11
Lowest rising plate, VIN = 0, slices of D3             -0.77    -0.67    -0.71    -0.73    S10
Lowest rising plate, VIN = VDD/2                       -0.32    -0.30    -0.24    -0.33    S11
Lowest rising plate, VIN = VDD/2, slices of D3         -0.77    -0.67    -0.71    -0.73    S9
Lowest plate held on VREFN, VIN = 0                    -0.32    -0.30    -0.25    -0.33    S11
Lowest plate held on VREFN, VIN = 0, slices of D3      -0.37    -0.36    -0.29    -0.35    S10
MREFP, largest difference, VIN = 0                     2.12     1.92     1.87     2.33     S11
MREFP, largest held for 100 ps, VIN = 0                2.04     1.90     1.85     2.17     S11
MVINP, largest difference, VIN = 0                     2.12     1.92     1.87     2.31     S11
MVINP, largest held for 100 ps, VIN = 0                2.04     1.90     1.84     2.14     S11
MREFP, largest held for 100 ps, VIN = VDD/2            2.04     1.90     1.85     2.16     S11
MVINP, largest held for 100 ps, VIN = VDD/2            2.04     1.90     1.84     2.14     S11
MREFP, largest difference, VIN = 0, slices of D3       2.57     2.29     2.33     2.71     S10
MREFP, largest held for 100 ps, VIN = 0, slices of D3  2.39     2.26     2.24     2.37     S10
MVINP, largest difference, VIN = 0, slices of D3       2.54     2.27     2.32     2.68     S10
MVINP, largest held for 100 ps, VIN = 0, slices of D3  2.36     2.24     2.23     2.34     S10
Lowest TOP, VIN = VDD/2                                -0.03    -0.03    -0.03    -0.06    S11
Lowest TOP, VIN = VDD/2, slices of D3                  -0.06    -0.12    -0.07    -0.02    S9
=====================================================  =======  =======  =======  =======  ===

The rising plates no longer float while TOP falls. They now dip exactly
as far as the plates held on VREFN throughout, -0.25 V to -0.33 V
against -0.67 V to -0.77 V before, and that dip is not a floating
interval. While the 32 falling units discharge through their NMOS, the
charge they take from TOP is supplied by the units that stay on VREFN,
and those plates sit below ground by that current times the resistance
of their own NMOS. MREFP and MVINP then hold more than 1.98 V for 100 ps
at tt (2.04 V) and ff (2.17 V), against 1.90 V at ss and 1.85 V at
ss_cold, so the rows stress_range and stress_settling will still be
missed at tt and ff by a bench that runs this step. A slower turn-on of
the falling units' NMOS would lower that dip at the cost of the speed
that this change keeps, and it was not tried. The charge on TOP is kept,
since after the two steps return to mid-code TOP is within 4.6 µV of its
value before them.

The same bench was run once on the extracted cells at the two corners
where the margins are smallest (runs S13 and S14), with VIN = 0, and its
half-swing figures are listed below. The device thresholds cannot be read
there, because the extracted devices carry other names, so ngspice
reports errors for those reads and the threshold margins are missing.
The figures are read from the run logs.

=========================================================  ===========  ===========  ===========  ===========
Extracted cells, VIN = 0                                   S14 ss_cold  S14 ff       S13 ss_cold  S13 ff
=========================================================  ===========  ===========  ===========  ===========
Falling unit's NMOS on before rising unit's NMOS off (ps)  -782         -329         982          421
Delay from D to NMOS on, falling unit (ps)                 1025         482          942          468
Delay from D to PMOS on, rising unit (ps)                  1472         691          3347         1506
Sampling ends, VREFP device on before VIN gate off (ps)    834          310          818          300
Sampling ends, VREFN device on before VIN gate off (ps)    1161         470          1166         491
TOP settled to VDD/32768 after either step (ns)            2.98         1.42         4.78         2.27
Lowest rising plate (V)                                    -0.69        -0.62        -0.11        -0.13
Lowest plate held on VREFN (V)                             -0.14        -0.15        -0.12        -0.14
MREFP, largest held for 100 ps (V)                         2.28         2.51         1.79         2.11
MVINP, largest held for 100 ps (V)                         2.28         2.50         1.73         2.10
=========================================================  ===========  ===========  ===========  ===========

On the extracted cells the rising unit stays on VREFN for 421 ps (ff)
to 982 ps (ss_cold) after the falling units' NMOS have turned on, and the
falling units reach their NMOS sooner than in the slices of D3. The
rising plates dip no further than the held ones, and the wiring and
junction capacitance of the extracted plates keeps that dip to less than
half of the schematic's. MREFP and MVINP still hold 2.10 V to 2.11 V at
ff for 100 ps. The rising units' PMOS turns on 1.9 ns later than in the
slices of D3 at ss_cold, and TOP settles 1.8 ns later.

The gate of the top switch is timed in the same runs, as listed below.
SAMPLE_TOP leads SAMPLE by 5 ns in this bench.

=================================  =======  =======  =======  =======  ===
Top-switch gate (ps)               tt       ss       ss_cold  ff       Run
=================================  =======  =======  =======  =======  ===
SAMPLE_TOP rising to G at VDD/2    137      163      175      118      S11
SAMPLE_TOP falling to G at VDD/2   174      225      216      145      S11
G falling from 0.9 VDD to 0.1 VDD  62       104      66       42       S11
=================================  =======  =======  =======  =======  ===


4.6 Hold leakage
----------------

The schematic hold figures are listed below. The ff corner at 125 °C
lies outside the sign-off corners and comes from runs S7 and VU1.

=================================================  =====  =====  =======  =====  ==========  ======
Figure                                             tt     ss     ss_cold  ff     ff, 125 °C  Run
=================================================  =====  =====  =======  =====  ==========  ======
TOP leakage at VCM (pA)                            0.90   30.7   0.81     0.99   30.8        S5, S7
TOP leakage at VCM - VDD/4 (pA)                    0.45   30.3   0.40     0.49   30.3        S5, S7
TOP leakage at VCM + VDD/4 (pA)                    1.35   31.1   1.21     1.48   31.3        S5, S7
TOP droop in 1 µs at VCM (µV)                      0.27   7.80   0.21     0.34   10.6        S5, S7
TOP droop in 1 µs of a released switch (µV)        0.27   7.80   0.04     0.34   10.6        S5, S7
TOP capacitance (pF)                               3.40   3.93   3.93     2.91   2.91        S5, S7
Plate error at VREFP with VIN = 0 (µV)             -0.17  -4.2   -0.00    -0.01  -74         VU1
Plate error at VREFN with VIN = VDD (µV)           0.08   3.5    0.00     0.00   57          VU1
Terminating plate at VSUB = 0 with VIN = VDD (µV)  0.09   3.8    0.00     0.01   70          VU1
=================================================  =====  =====  =======  =====  ==========  ======

With TOP between VCM - VDD/4 and VCM + VDD/4 the hold leakage of TOP is
the reverse current of the drain junction of MSW, so it hardly depends
on the TOP level. At 125 °C it is 31 pA, and TOP droops by 7.8 µV in
1 µs at ss and 10.6 µV at ff, against the 49 µV of the hold_droop row.
The lvt switch that MSW replaced gave 122 pA and 31 µV at ss in the same
bench (design review, row D1). At the other corners the current equals
the simulator's gmin of 1e-12 S times the TOP level, and the real
leakage is lower. Near ground the channel of MSW leaks as well, which
this bench does not reach. Section 8 covers it on the extracted block.

The plate errors come from the open gates of a slice leaking into its
plate through the reference switch. They stay below 5 µV at ss and reach
74 µV at ff and 125 °C. Run VU1 ends with an ngspice error at ff and
125 °C, because there the VREFP plate never enters the band and its
time constant is not printed, so signoff voids that run. Its three
plate errors are read from the run's log.


4.7 Voltage stress
------------------

G and CP of the top switch rise above VDD in normal operation, and TOP
is kicked outside the supplies when the input steps during sampling.
The largest terminal differences of
its devices (gate to source, gate to drain and drain to source) are
listed below. Run S8 reads them from 20 ns on in copies of the decks of
runs S1 and S2. In the deck of run S1 SAMPLE_TOP is high throughout and
VIN steps from 0 to VDD and back with 1 ns edges.

===========================================================  =====  =====  =======  =====  ======
Figure (V)                                                   tt     ss     ss_cold  ff     Run
===========================================================  =====  =====  =======  =====  ======
Highest G                                                    2.48   2.23   2.24     2.73   S8
Highest CP                                                   2.47   2.22   2.23     2.71   S8
MSW gate to drain, falling input step                        2.66   2.50   2.49     2.73   S8
Gate of S4 less the lowest TOP of S1                         2.70   2.55   2.53     2.76   S1, S4
MSW gate to source                                           1.58   1.42   1.43     1.74   S8
Every other device, SAMPLE_TOP steady                        1.80   1.62   1.62     1.98   S8
Every other device, at the edges of SAMPLE_TOP               1.93   1.74   1.76     2.12   S8
Forward bias of the source junction of MP1                   0.28   0.27   0.26     0.30   S8
===========================================================  =====  =====  =======  =====  ======

G reaches 2.73 V at ff. While SAMPLE_TOP is steady, every device keeps
its terminal differences within VDD except MSW, whose gate-to-drain
difference grows while TOP is kicked. The falling input step takes TOP
below ground with G still boosted, so MSW sees 2.50 V (1.54 VDD) at ss
and 2.73 V (1.38 VDD) at ff until TOP recovers. The gate voltage of
run S4 less the lowest TOP of run S1 gives the same figure from the
committed benches, 0.03 V to 0.06 V high, because G follows TOP down a
little.

The edges of SAMPLE_TOP were read on a copy of the deck of run S2, in
which SAMPLE_TOP rises at 20 ns and falls at 120 ns, with 0.1 ns edges,
and the SAR steps follow. The largest excursions come at the rising
edge. MN5 pulls H to CN while MP2 shares the charge of CP with G, so CN
and H dip about 0.14 V below ground, SB overshoots VDD by 0.06 V and CP
falls 0.30 V below VDD (figures at ff). MN5, MP4, MP1, MCN, MN2, MN3 and
MI1 then exceed VDD by up to 8 %, and the source junction of MP1 is
forward-biased by up to 0.30 V. At ff these excursions last 38 ps to
159 ps in all, and the forward bias exceeds 0.1 V for 0.41 ns. In the
same run MSW sees 2.42 V from gate to drain at ff between 20.2 ns and
20.8 ns, while TOP is still rising from below VCM at the first turn-on.
A slower edge of SAMPLE_TOP than the 0.1 ns of the benches was not
tried.

The VREFP switch and the VIN PMOS of the slices are read over a
conversion step in runs S10 and S11, and their figures are given in
Section 4.5.


4.8 Layout
----------

Each switch cell is drawn by ``miltile.switchcell`` from strips of
``miltile.mos``. The PMOS devices of a cell sit in one row inside n-wells
closed by n-tap rings, and every NMOS sits in one row inside a p-tap
ring. In the slices one n-tap ring on VDD and the p-tap ring on VSS are
the only well and substrate ties. The top switch has a third ring: MP1,
MP2 and MP3 sit in an n-well of their own with an n-tap ring on CP,
beside the VDD n-well of MI1_P and MP4, and the two wells are spaced by
the kit's rule for n-wells at different potentials (nwell.2a). Each gate
has its own poly contact on the side facing the other row, and the
supply regions are strapped to their ring on li1. Every other gate and
region is a pin, taken up to met2 and joined on met3 tracks in the
channel between the rings, and the CP ring joins the router through a
pin of its own. Tracks are shared by nets that do not overlap, and a pin
of the P row that nearly shares an x with a pin of the N row gets the
higher track, so no two met2 stubs meet. The ports are met3 tracks that
reach the left edge of the cell. Their sign-off results are in
Section 5.

The slice of Section 4.1 has one gate more than the slice of run D3 and
a wider DBL pull-down, and its cell grows from 686.4 µm² to 771.1 µm²
(run S12). The block grows from 86 114 µm² to 94 134 µm², and drc, lvs
and pex pass for all five cells in run S12.


5. Block layout
===============

The block is the array between two banks of switch cells, as shown in the
picture below. Each bank holds 3 columns of 11 positions. The upper bank
holds the 31 data slices of the units that leave the array through its
top edge, the terminating slice and the top switch, and the lower bank
holds the other 32 data slices. A channel of 12.7 µm runs left of every
column. It carries one met2 line for each bottom plate (B) and met4 lines
for the data bits (D), VSUB, VCM, SAMPLE_TOP and the buses VIN, VREFP,
VREFN and SAMPLE. Every port of a switch cell is a met3 stub that reaches
its line in the channel. The buses join on met3 straps at the outer edge
of each bank and run between the banks on met4 along the right edge. VSS
and VDD run on met1 and met2 spines along the left edge, with a met1
strap to every ring of the first column and from ring to ring across the
channels. The VDD strap that leaves the top switch starts at its VDD
ring and runs over its CP well, clear of the CP ring, to the next cell.
The bus lines are 0.34 µm of met4.

.. image:: cdac6_layout.png
   :width: 40%

The picture is made from ``build/gds/cdac6.gds`` by ``make views``
(``blocks/cdac6/view.py``).

Every bottom plate is taken from its tab by a via2 and a met2 jog to a
met1 route under the plates of its column, which leaves the array through
the nearer edge. The four routes of a column half lie 0.90 µm and 1.36 µm
either side of the column centre, clear of the vertical met4 stub, so no
route runs under TOP wiring outside the plates. Between the array and each
bank the routes are joined to the B lines by met2 stubs and shared met3
tracks. TOP leaves the array on its met5 strap, which runs straight up to
the top switch. It crosses the upper transition channel, where it lies
over the met3 tracks of a few bottom-plate routes.

The ports of ``cdac6`` are listed below.

==========================  ==========  ==========================================
Port                        Layer       Place
==========================  ==========  ==========================================
TOP                         met5        strap between the array and the top switch
D[0] to D[62]               met4        outer edge of the bank that holds the slice
VIN, VREFP, VREFN, SAMPLE   met4        right edge, at the lower bank's straps
VSUB, VCM, SAMPLE_TOP       met4        outer edge of the upper bank
VDD, VSS                    met2, met1  spines on the left edge
==========================  ==========  ==========================================

The sign-off results of the five cells in run D are listed below. drc
found no violation in the kit's KLayout deck (FEOL, BEOL and grid) nor in
Magic's full rules for any cell, and lvs compares each layout with its
xschem netlist.

====================  ================================  ==========  =======================
Cell                  lvs                               Area (µm²)  Wiring capacitance (fF)
====================  ================================  ==========  =======================
``cdac6_array``       100 devices and 66 ports match    13 714      665.1
``cdac6_slice``       38 devices and 8 ports match      630.2       111.1
``cdac6_slice_term``  18 devices and 6 ports match      298.3       49.3
``cdac6_topswitch``   13 devices and 5 ports match      398.5       45.6
``cdac6``             2 525 devices and 73 ports match  80 796      10 580
====================  ================================  ==========  =======================

6. Linearity and top-plate parasitic
====================================

The linearity of the 6-bit DAC and the parasitic capacitance of the top
plate are measured on the extracted block by the benches ``linearity``
and ``parasitic`` of ``signoff/cdac6.toml``. They serve the rows dnl,
dnl_mc, inl, inl_mc and top_parasitic, and in run D every one of these
rows is met at every corner and in every sample.


6.1 Linearity bench
-------------------

``linearity`` is the command ``python3 benches/cdac6/linearity.py
weights``, which signoff runs once for each corner and each mismatch
sample. It reads the extracted netlist of ``cdac6`` with
``miltile.linearity`` and keeps its capacitors and its
``sky130_fd_pr__cap_mim_m3_1`` instances. The transistors and every other
element are dropped. The MIM units stay kit instances, so each sample
draws its own unit values from the kit's mismatch model. TOP and the 64
bottom plates keep their nets, every other net is tied to AC ground, and
TOP gets a 1e15 Ω resistor to ground as its DC path.

One ngspice run on one thread drives each plate in turn with 1 V AC at
1 MHz while the other plates are held at AC ground. It writes the 64
values of v(TOP) to ``weights.txt`` in the run folder, and these are the
unit weights. The 64 analyses share one circuit, so a sample keeps the
same unit values from the first plate to the last. A missing or garbled
netlist or weight file, or a plate net that cannot be found, stops the
command with a non-zero exit.

The level V(c) of code c is the sum of the weights of the groups b0 to b5
(Section 3) whose bits are set in c. The terminating unit is left out.
With LSB = (V(63) - V(0))/63 the bench computes the two errors below.

- DNL(c) = (V(c + 1) - V(c))/LSB - 1 for c = 0 to 62, the step from c
  to c + 1
- INL(c) = (V(c) - V(0))/LSB - c for c = 0 to 63

The figures of the bench are listed below. The rows have a lone maximum,
so the error of largest magnitude is printed without its sign, and a
negative DNL cannot pass by its sign alone.

================================  =============================================================
Figure                            Meaning
================================  =============================================================
``dnl_lsb``                       largest \|DNL\| over c = 0 to 62, read by the rows dnl and dnl_mc
``dnl_signed_lsb``, ``dnl_code``  the same DNL with its sign, and its code c
``inl_lsb``                       largest \|INL\| over c = 0 to 63, read by the rows inl and inl_mc
``inl_signed_lsb``, ``inl_code``  the same INL with its sign, and its code c
``unit_spread_pct``               standard deviation of the 63 data-unit weights over their mean
================================  =============================================================


6.2 Parasitic bench
-------------------

``parasitic`` is the deck ``benches/cdac6/parasitic.sp``, written by
``benches/cdac6/make_decks.py``. Every D is high, SAMPLE and SAMPLE_TOP
are low, and VSUB is tied to VREFP, so all 64 plates sit on VREFP and
the top switch is open. TOP starts at VCM from an initial condition and
then floats. At 5 ns VREFP rises by 10 mV in 1 ns, and TOP and VREFP are
read at 4 ns and 12 ns. The plates follow VREFP through their reference
switches with time constants below 0.18 ns (Section 4.4), so the VREFP
step is the plate step. The figure is

   top_ratio_pct = (plate step / TOP step - 1) × 100,

which is the capacitance from TOP to every net that does not move, as a
share of the capacitance that moves with the plates (the 64 units and
their fringe to TOP). The step is kept at 10 mV because a full step would
drive TOP beyond the rails, where the top switch clamps it. The deck runs
with reltol = 1e-6.


6.3 Results at the corners
--------------------------

The figures of the four corners in run D are listed below. DNL and INL
are given with their signs and codes, and the rows read their magnitudes.

=======  =========  ====  =========  ====  =============  =============  ===============
Corner   DNL (LSB)  Code  INL (LSB)  Code  top_ratio_pct  TOP step (mV)  Unit spread (%)
=======  =========  ====  =========  ====  =============  =============  ===============
tt       -0.00529   15    +0.00469   11    2.868          9.721          0.096
ss       -0.00461   47    +0.00408   11    2.515          9.755          0.084
ss_cold  -0.00461   47    +0.00408   11    2.501          9.756          0.084
ff       -0.00612   15    +0.00542   11    3.307          9.680          0.111
=======  =========  ====  =========  ====  =============  =============  ===============

The limits are 0.1 LSB and 15 %, so the worst corner (ff) leaves a margin
of 16 times on DNL, 18 times on INL and 4.5 times on the parasitic.

Without mismatch the units differ only by their fringe to TOP. That
fixed spread weighs most at ff, where the kit's low capacitance corner
makes the unit smallest, and least at ss and ss_cold, where the high
corner makes it largest. The kit's MIM model has no temperature term, so
ss and ss_cold give the same weights. The parasitic share also follows
the unit capacitance. Its difference between ss and ss_cold comes from
the device capacitance of the top switch, the only part of it that
depends on temperature.


6.4 Monte Carlo
---------------

The rows dnl_mc and inl_mc run 40 fixed-seed mismatch samples (seeds 1 to
40) at tt. Their statistics over the 40 samples of run D are listed
below. The mean and standard deviation are taken over the 40 rows of
each in ``build/signoff/cdac6/spec/values.csv``.

===================  ============  ============
Statistic            dnl_mc (LSB)  inl_mc (LSB)
===================  ============  ============
Worst, sample 4      0.0218        0.0124
Least                0.0029        0.0027
Mean                 0.00871       0.00693
Standard deviation   0.00370       0.00255
===================  ============  ============

The worst sample leaves a margin of 4.6 times on DNL and 8.1 times on
INL. The unit spread printed by the 40 samples lies between 0.114 % and
0.146 %, with an rms value of 0.129 %. Taking the fixed spread of 0.096 %
of tt out in quadrature leaves 0.086 %, close to the σu of 0.091 % of
Section 1.


6.5 Second method
-----------------

The bench ``linearity_steps`` (``python3 benches/cdac6/linearity.py
steps``) is the second method of the linearity bench. No row reads it,
so it runs only through ``signoff sim`` at tt. It simulates the whole
extracted block with its transistors. SAMPLE and SAMPLE_TOP are low, so
TOP floats from VCM, and every plate rests on VREFN. Each unit has its
own 10 ns slot, in which its D is high for 5 ns and moves its plate from
VREFN to VREFP and back through its own slice. The terminating unit is
moved by VSUB through ``cdac6_slice_term``. The TOP step 4.5 ns after
each rising edge, over VDD, is the weight of that unit. The same command
then measures the AC weights on the same netlist and header, and the
capacitance of TOP to all other nets in the capacitor network, which
turns each AC weight into a unit capacitance. The run uses reltol = 1e-6.

The step transient is allowed 60 minutes in ``signoff/cdac6.toml`` and
was not run on 9cabe48, so this datasheet gives none of its figures. It
is run with ``signoff sim signoff/cdac6.toml linearity_steps --corner tt
--out build/signoff/cdac6.sim.linearity_steps``.


7. Settling and tracking
========================

The rows settling and tracking are measured on the extracted block by
the bench ``settling`` of ``signoff/cdac6.toml``, and ``tracking_hot``
by the same bench at ff_hot. All three are met at every corner in run
VF1, and the figures of this section are of that run and of runs VF2
and VF3 at the slow, cold crossings.


7.1 Settling bench
------------------

``settling`` is the xschem testbench ``benches/cdac6/tb_settling.sch``,
netlisted by ``make`` to ``build/benches/cdac6/settling.spice``. It holds
the whole block with ideal sources, VREFP = VDD, VREFN = 0 and
VCM = VDD/2, and runs one transient of 2 µs with reltol = 1e-5. VSUB is
0 until the sub-DAC steps. The band is VDD/32768 in every case.

SAMPLE_TOP is high from 10 ns to 600 ns and SAMPLE from 20 ns to 610 ns.
During sampling VIN steps from 0 to VDD at 100 ns and back to 0 at
300 ns, with 1 ns edges. The tracking time of a step is the time from
the step until TOP stays within the band around VCM and every one of the
64 plates within the band around VIN, and ``track_ns`` is the larger of
the two steps. VIN then moves to 0.56 VDD, the level where the VIN gates
conduct least at ss_cold, and at 550 ns it steps by 10 mV. The time
constant ``tau_top_ns`` is the time that the error of TOP takes to fall
from 0.5 mV to 0.05 mV, over ln 10.

After sampling the bits are driven through the slices as the SAR logic
drives them, with the code stepping 100000, 010000, 100000, 011111 and
100000 at 650 ns, 800 ns, 950 ns and 1100 ns. The settling time of a
step is the time from its D edge until TOP stays within the band around
the value that it holds at the end of the step, 149 ns later. That value
must have moved by less than a quarter of the band in the last 20 ns, or
the step prints no figure.

The code then stays at 100000, and VSUB steps as the resistor sub-DAC
drives it in a search, to 0.5, 0.75, 0.625, 0.5625 and 0.59375 VDD at
1250 ns, 1400 ns, 1550 ns, 1700 ns and 1850 ns, with 0.1 ns edges. Only
the terminating plate moves, and TOP by about a 64th of each step. The
search crosses mid-supply and ends near it, where the VSUB gate conducts
least at 1.62 V and -40 °C. Each VSUB step is timed from its edge in the
same way as a main-DAC step, and ``time_ns`` is the longest of the nine
steps.


7.2 Results at the corners
--------------------------

The figures of the corners are listed below. The columns tt to ff_hot
are of run VF1, and the last two are the crossings at 1.62 V of tt at
-40 °C (run VF2) and of ss at 27 °C (run VF3).

===================================================  =====  =====  =======  =====  ======  ========  =======
Figure (ns)                                          tt     ss     ss_cold  ff     ff_hot  tt, cold  ss, 27
===================================================  =====  =====  =======  =====  ======  ========  =======
Settling, longest step (``time_ns``)                 14.7   24.5   34.7     8.18   10.6    23.0      27.7
Step 100000 to 010000                                3.88   6.14   5.59     2.59   3.16    4.49      5.86
Step 010000 to 100000                                3.88   6.22   5.48     2.59   3.24    4.44      5.81
Step 100000 to 011111                                3.89   6.25   5.54     2.61   3.24    4.48      5.83
Step 011111 to 100000                                3.87   6.22   5.50     2.60   3.24    4.47      5.82
VSUB step 0 to 0.5 VDD                               1.82   3.70   2.96     0.93   1.63    2.16      3.19
VSUB step 0.5 to 0.75 VDD                            14.7   24.5   22.7     8.18   10.6    17.4      24.1
VSUB step 0.75 to 0.625 VDD                          11.4   19.9   34.7     5.36   4.45    23.0      27.7
VSUB step 0.625 to 0.5625 VDD                        3.35   7.22   18.5     1.52   1.93    9.85      10.2
VSUB step 0.5625 to 0.59375 VDD                      3.55   7.32   21.7     1.54   1.73    11.6      11.7
Tracking, larger step (``track_ns``)                 25.3   48.9   34.0     13.9   22.1    26.2      40.3
Rising step, TOP                                     25.3   48.9   34.0     13.9   22.1    26.2      40.3
Rising step, slowest plate                           21.8   41.3   29.7     12.2   19.3    22.8      34.7
Falling step, TOP                                    20.7   39.1   25.3     11.4   18.8    19.9      31.5
Falling step, slowest plate                          16.0   29.8   19.2     9.07   14.7    15.2      23.9
Time constant of TOP at 0.56 VDD (``tau_top_ns``)    2.18   4.28   5.12     1.09   1.83    2.87      4.10
===================================================  =====  =====  =======  =====  ======  ========  =======

The settling row has a margin of 2.9 times at ss_cold and the tracking
row one of 2.0 times at ss. The longest step is a VSUB step at every
corner, the one that ends nearest the level where the VSUB gate conducts
least. That level lies at 0.61 VDD at ss_cold and at 0.68 VDD to
0.69 VDD at tt, ss and ff (run VR1, Section 4.4). The main-DAC steps
settle in 6.3 ns or less.
TOP is the last net to settle in every tracking case. The bootstrapped
switch is slowest hot, so ss sets the tracking figure, while ss_cold,
where the VIN gates are slowest, has the largest time constant. On the
extracted block the tracking figures are 1.24 (ff) to 1.85 (ss_cold)
times those of the schematic (run S1, Section 4.4).


7.3 Second method
-----------------

The time constant of TOP is compared with the single-pole estimate
(R_top + R_VIN/64) C_array of ``switch_ron`` (Section 4.4) at ss_cold,
the corner where it is largest. The bench gives 5.17 ns (run E1) and the
estimate 3.60 ns (``tau_top_hand_ns`` of run S4), so the bench is 1.43
times the estimate and the two do not agree within 10 %. On the
schematic the same step gives 3.75 ns (run S1), 4 % above the estimate,
so the difference comes with the extracted block. Its TOP capacitance is
4.20 pF at ss_cold (run H2) against 3.93 pF of the schematic array,
which accounts for 7 % of it. The rest was not separated in these runs.

The longest VSUB step at ss_cold, 0.75 VDD to 0.625 VDD, is compared
with a single-pole estimate. It ends at 1.01 V, next to the largest
resistance of the VSUB gate, 82.2 kΩ at 0.99 V (run VR1). The plate
sees its unit in series with the other 63, 60.4 fF of the 3.93 pF array,
so the time constant is 4.96 ns. TOP moves by a 64th of the step, 64
times the band, so the estimate is 4.96 ns × ln 64 = 20.6 ns. The same
bench on the schematic gives 24.0 ns (run VSC1, read from its log,
because ``stress.py`` needs the extracted netlist and voids the run), 16 %
above the estimate, and the extracted block 34.7 ns (run VF1), 1.45
times the schematic. The extracted plate carries the wiring and the
junctions of its four switches, which the estimate leaves out, and that
part was not separated.


8. Hold
=======

The row hold_droop is measured on the extracted block by the bench
``hold`` of ``signoff/cdac6.toml``. It is met at every corner in run D
with a margin of 6.9 times, and runs H1 and H2 repeat the bench with
``signoff sim``. The bench ``hold_paths`` splits the leakage of TOP by
path on the schematic. Those runs were made with the earlier slices.
With the present slices the droop at ss is 7.11 µV (run D2), and the
other figures of this section were not repeated.


8.1 Hold bench
--------------

``hold`` is the xschem testbench ``benches/cdac6/tb_hold.sch``, netlisted
by ``make`` to ``build/benches/cdac6/hold.spice``. It holds the whole
block with ideal sources, VREFP = VDD, VREFN = VSUB = 0 and VCM = VDD/2,
and runs a transient of 3.9 µs with reltol = 1e-5, abstol = 1e-15 and
gmin = 1e-15, solved with KLU. Its largest step is 10 ns, which bounds
only the quiet hold intervals. With 2 ns the droop at ss was 7.1151 µV,
and with 10 ns 7.1116 µV (run Z3).

There are three sampling events, 1.3 µs apart, at VIN = 0, VDD/2 and
VDD. In each, SAMPLE_TOP is high for 160 ns and SAMPLE falls 10 ns after
it. The bits stay at mid-code (the 32 units of bit 5 on VREFP, the other
31 on VREFN and the terminating unit on VSUB), so after each event the
plates leave VIN for the mid-code state and TOP holds close to
VDD - VIN. The drift of TOP is read from 10 ns after SAMPLE falls to 1 µs
later, once for each event. ``droop_uv`` is the largest magnitude of the
three drifts, and the row reads it. TOP is tied to a forcing source
through 1e15 Ω, which draws less than 2 fA in the transient.

The second method follows in the same deck. The resistor to the forcing
source drops to 1 mΩ, an AC run at 1 MHz gives the capacitance of TOP,
and for each event an ``.op`` with TOP forced at the level held in the
transient gives the leakage current, the current that the block draws
from TOP. That current times 1 µs over the capacitance, with its sign
turned, is the drift that the second method predicts. The bench
prints the three levels (``top_*_v``), drifts (``drift_*_uv``)
and currents (``leak_*_pa``) and the capacitance (``c_top_pf``).
The second method runs only above 0 °C, for the reason given in
Section 8.4, so at ss_cold and ff the bench prints the levels and
drifts alone.


8.2 Droop against temperature
-----------------------------

The figures at ss from 27 °C to 125 °C in run H1 are listed below. The
drift is given with its sign, and a negative drift means that TOP falls.

==================================  =======  =======  =======
Figure at ss                        27 °C    85 °C    125 °C
==================================  =======  =======  =======
TOP held after VIN = 0 (V)          1.599    1.599    1.599
TOP held after VIN = VDD/2 (V)      0.809    0.809    0.809
TOP held after VIN = VDD (V)        0.019    0.019    0.019
Drift after VIN = 0 (µV)            -0.007   -0.293   -7.10
Drift after VIN = VDD/2 (µV)        -0.012   -0.299   -7.14
Drift after VIN = VDD (µV)          +0.003   +0.732   +3.52
``droop_uv`` (µV)                   0.012    0.732    7.14
TOP capacitance (pF)                4.204    4.204    4.204
==================================  =======  =======  =======

The droop rises tenfold from 85 °C to 125 °C. At the two upper levels TOP
falls, because the drain junction of MSW discharges it. At the lowest
level, 19 mV above ground, TOP rises, because the channel of MSW from
VCM charges it faster than the junction discharges it (Section 8.5). At
85 °C the channel dominates, so that level sets the droop, and at
125 °C the junction current has grown enough to set it at the middle
level.


8.3 Results at the corners
--------------------------

The figures of the four corners in run H2 are listed below. Run D gave
the same figures.

==================================  =======  =======  =======  =======
Figure                              tt       ss       ss_cold  ff
==================================  =======  =======  =======  =======
TOP held after VIN = 0 (V)          1.774    1.599    1.599    1.947
TOP held after VIN = VDD/2 (V)      0.899    0.809    0.809    0.988
TOP held after VIN = VDD (V)        0.024    0.019    0.019    0.030
Drift after VIN = 0 (µV)            -0.010   -7.10    -0.010   +0.021
Drift after VIN = VDD/2 (µV)        0.000    -7.14    -0.006   -0.012
Drift after VIN = VDD (µV)          +0.109   +3.52    -0.043   -0.005
``droop_uv`` (µV)                   0.109    7.14     0.043    0.021
TOP capacitance (pF)                3.672    4.204    4.204    3.188
==================================  =======  =======  =======  =======

Only ss, the corner at 125 °C, leaks noticeably, and its 7.14 µV is the
figure of the row. The previous lvt switch drifted 186 µV at ss (design
review, row V1), so the droop is 26 times smaller. At the other corners
the drifts stay below 0.11 µV.


8.4 Second method
-----------------

The drift predicted by the ``.op`` leakage is compared with the bench
below, at ss and the temperatures of run H1, for every level where the
``.op`` gives a current. The ratio is that of the prediction to the
bench drift.

=======  ===========  ================  ===============  =====
Temp.    Level        Bench drift (µV)  Prediction (µV)  Ratio
=======  ===========  ================  ===============  =====
125 °C   VIN = 0      -7.103            -7.085           0.997
125 °C   VIN = VDD/2  -7.137            -7.112           0.997
125 °C   VIN = VDD    +3.524            +3.555           1.009
85 °C    VIN = 0      -0.293            -0.270           0.923
85 °C    VIN = VDD/2  -0.299            -0.270           0.906
85 °C    VIN = VDD    +0.732            +0.724           0.989
27 °C    VIN = VDD    +0.003            +0.019           6.3
=======  ===========  ================  ===============  =====

At ss and 125 °C, the corner of the row, the two methods agree within
1 % at every level, well within 10 %. At 85 °C they agree within 10 %,
the prediction falling up to 9.4 % short at the upper levels. At 27 °C
the ``.op`` gives zero current at the two upper levels and 0.08 pA at
the lowest, where the bench drifts are below 0.013 µV, and the two
methods do not agree. At tt the prediction is 9.6 % below the bench at the
lowest level and zero at the other two.

At ss_cold and ff (both at -40 °C) the ``.op`` of the second method does
not converge by gmin or source stepping, and ngspice's transient
fallback leaves microamperes in the forcing source (1.8 µA to 10.9 µA
in run Y0). Those currents are meaningless, and each such ``.op`` took
about a minute with KLU and almost four minutes with the sparse solver
(run Z1). The bench therefore leaves the second method out below 0 °C.
No row reads it, and the bench drift there is below 0.2 µV.


8.5 Leakage by path
-------------------

``hold_paths`` is the xschem testbench ``benches/cdac6/tb_hold_paths.sch``
on the schematic block with the top switch open. It forces TOP through
1 mΩ at 0.95 VDD, VCM, 0.05 VDD and 0 V, runs an ``.op`` at each with
reltol = 1e-6, abstol = 1e-16 and gmin = 1e-15, and reads the drain
current, the drain-junction current and the GIDL current of MSW. MSW is
the only device on TOP, so its channel and junction are the only paths.
The currents at ss in run H3 are listed below, positive when they flow
out of TOP. The droop is the fall of TOP in 1 µs that the total current
gives on the schematic TOP capacitance of 3.93 pF, negative where TOP
rises.

=======  ===========  =======  =============  ============  ==========  ==========
Temp.    Level        TOP (V)  Junction (pA)  Channel (pA)  Total (pA)  Droop (µV)
=======  ===========  =======  =============  ============  ==========  ==========
125 °C   0.95 VDD     1.539    29.85          0.00          29.85       7.60
125 °C   VCM          0.810    29.85          0.00          29.85       7.60
125 °C   0.05 VDD     0.081    25.04          -5.04         20.00       5.09
125 °C   ground       0        0.00           -45.27        -45.27      -11.52
85 °C    0.95 VDD     1.539    1.205          0.000         1.205       0.307
85 °C    VCM          0.810    1.204          0.000         1.204       0.306
85 °C    0.05 VDD     0.081    1.045          -0.581        0.464       0.118
85 °C    ground       0        0.000          -6.680        -6.680      -1.700
27 °C    0.95 VDD     1.539    0.004          0.000         0.006       0.001
27 °C    VCM          0.810    0.004          0.000         0.004       0.001
27 °C    0.05 VDD     0.081    0.003          -0.009        -0.007      -0.002
27 °C    ground       0        0.000          -0.169        -0.169      -0.043
=======  ===========  =======  =============  ============  ==========  ==========

The model gives MSW no GIDL current at any of these points, and junction
and channel make up the whole current at 85 °C and 125 °C. At 27 °C the
remainder is the gmin of 1e-15 S. Above a few tenths of a volt the
leakage is the drain junction of MSW alone, 30 pA at 125 °C. Near ground
the channel from VCM takes over, because the gate sits at VSS and TOP
becomes the source. With TOP at ground it carries 45 pA into TOP at
125 °C, and with TOP at 0.05 VDD it has fallen to 5 pA. The level that
the hold bench holds after VIN = VDD, 19 mV, lies between the two, where
the channel still outweighs the junction and TOP rises.


9. Top-plate range
==================

The row top_range holds TOP within 100 mV of the supply rails over two
sampling events. It is measured on the extracted block by the bench
``range`` of ``signoff/cdac6.toml``, and it is met at every corner in
run R3.


9.1 Range bench
---------------

``range`` is the xschem testbench ``benches/cdac6/tb_range.sch``,
netlisted by ``make`` to ``build/benches/cdac6/range.spice``. It holds
the whole block with ideal sources, VREFP = VDD, VREFN = VSUB = 0 and
VCM = VDD/2, and follows the cycle of the architecture, Section 3.2, in
one transient of 260 ns with reltol = 1e-4.

The input is 0 before the first event, VDD during the first and 0 during
the second, so the events are the two worst cases of the input range.
Each event starts with D at mid-code and TOP floating, then SAMPLE_TOP
rises, SAMPLE follows by the published delay (Section 9.2), SAMPLE_TOP
falls 65 ns later and SAMPLE 10 ns after it. The first event is followed
by a conversion that steps the code up to 111111, and the second event
starts from there with the return to mid-code. After the second event
the code steps from 100000 to 010000, the step that would take TOP
furthest above VDD if the rising units switched first.

In operation D must hold its first trial code (100000) from before
SAMPLE_TOP rises until after SAMPLE falls, as it does in this bench.
After power-up, SAMPLE_TOP must be low for one hold phase before the
first sample, because the boot capacitor charges only while SAMPLE_TOP
is low.

The bench reads the lowest and highest TOP in three parts of each event:
the step to mid-code, tracking, and the release of SAMPLE with the
conversion step that follows. The excess of a part is how far TOP goes
below 0 or above VDD, and ``top_excess_mv`` is the largest of the six.
An event that swings TOP by less than VDD/4 has not run, and the bench
then prints no figure.


9.2 SAMPLE_TOP to SAMPLE delay
------------------------------

When SAMPLE_TOP rises, TOP is still at the mid-code level that the
previous conversion left, up to VDD/2 away from VCM. When SAMPLE rises,
the plates move from mid-code to VIN and kick TOP by up to VDD/2 again,
so whatever the top switch has not yet removed adds to the kick. The
bench ``range_delay`` finds the least delay for which the tracking parts
of both events stay within the row, by a bisection of eight transients
over 0.2 ns to 20 ns.

The least delays found on the extracted block (run R2) are listed below.

========  =================  ==================
Corner    Least delay (ns)   Excess at it (mV)
========  =================  ==================
tt        3.14               90.1
ss        7.63               94.8
ss_cold   4.84               95.7
ff        1.44               84.1
========  =================  ==================

The bootstrapped switch is slowest at ss (125 °C, 1.62 V). The published
delay was 1.5 times the largest, rounded up to 0.5 ns, which was 11.5 ns.

The top switch of attempt 10 (Section 13.4) has MSW at L = 0.25 µm, and
the search was repeated on the present block (run RD1, ``signoff sim
signoff/cdac6.toml range_delay --corner ss,ss_cold,tt,ff,ff_hot -j 2
--out build/signoff/RD1`` at 203f64e, where the ff_hot run was stopped
to free memory, and run RD2, the same at ff_hot alone). The least delays
are listed below.

========  =================  ==================
Corner    Least delay (ns)   Excess at it (mV)
========  =================  ==================
tt        5.46               80.5
ss        11.34              92.3
ss_cold   9.48               92.3
ff        2.83               68.7
ff_hot    3.76               82.2
========  =================  ==================

The published delay is now 1.5 times 11.34 ns, rounded up to 0.5 ns,
which is 17.5 ns, and the range bench runs with exactly that delay at
every corner. On
the schematic the largest least delay was 3.6 ns, which gave the earlier
5.5 ns; the extracted TOP is slower by the wiring capacitance and
resistance of the block (Section 7.3), so the delay is taken from the
extracted block.


9.3 Results at the corners
--------------------------

The figures of the four corners on the extracted block (run R3) are
listed below.

========================================  ======  ======  =======  ======
Figure                                    tt      ss      ss_cold  ff
========================================  ======  ======  =======  ======
Excess (``top_excess_mv``, mV)            0.12    1.42    1.43     0
Lowest TOP (V)                            0.016   0.014   0.010    0.019
Highest TOP (V)                           1.800   1.621   1.621    1.974
VDD (V)                                   1.80    1.62    1.62     1.98
Excess in the step to mid-code (mV)       0       0       0        0
Excess while tracking (mV)                0       0       0        0
Excess at the release (mV)                0.12    1.42    1.43     0
========================================  ======  ======  =======  ======

The whole excess comes from the release of the second event, where the
plates rise from 0 to VREFP and the gate feedthrough of the VIN gates
lifts TOP by about a millivolt past VDD. With the slices of Section 4.1
(run R4) the excess is 0.46 mV at ss and 0 at the other three corners,
again from the release, and the lowest TOP is 10.8 mV (ss_cold). On the schematic with the
earlier 5.5 ns delay (run R1) the excess was 34 mV to 52 mV, worst at ff,
again from the release.

On the present block with the delay of 17.5 ns (run RG1) the excess is
18.4 mV (tt), 1.9 mV (ss), 53.5 mV (ss_cold) and 30.2 mV (ff). At tt,
ss_cold and ff it comes from the step to mid-code after the conversion
at VIN = VDD, where TOP ends below ground, and at ss from the release.
With the delay of 11.5 ns the same block gave 82.8 mV at ss, all of it
while tracking (run Y3). The kick of that step agrees with the
charge-sharing hand value within 0.6 mV at every corner of run RG1
(``step_kick_mv`` against ``step_hand_mv``, -394.10 mV against
-394.02 mV at ss_cold).


The CACE datasheet of the present block (``make datasheet`` at ea9dd85,
on the schematic) misses the row at 10 of its 27 points, at every point
at -40 °C (101 mV to 171 mV) and at ss, 1.62 V and 27 °C (103 mV), each
in the step to mid-code after the conversion at VIN = VDD or in the
first event. Run RX1 (``signoff sim signoff/cdac6.toml range --corner
tt,ss --at temp=-40,27 -j 2`` at 8aeeb48, before the VSUB gate changed)
ran two of those points and their neighbours on the extracted block,
and run RX2 the point at ss, 1.98 V and -40 °C on the present block. The
extracted block meets the row at all five, as listed below with the
schematic figures of the datasheet.

=======  ======  ======  ================  ==================  ======
Corner   VDD     °C      Extracted (mV)    Schematic (mV)      Run
=======  ======  ======  ================  ==================  ======
tt       1.8     -40     39.1              124                 RX1
tt       1.8     27      18.0              77.9                RX1
ss       1.62    -40     53.4              171                 RX1
ss       1.62    27      23.4              103                 RX1
ss       1.98    -40     33.0              101                 RX2
=======  ======  ======  ================  ==================  ======

The extracted figures at tt, 27 °C and ss, -40 °C lie within 0.4 mV of
those of the corners tt and ss_cold in run RG1 (18.4 mV and 53.5 mV),
made before DBL was cascoded, and run VF1 gives 18.2 mV and 53.5 mV on
the present block. The schematic gives two to four times the excess of
the extracted block, and its cause was not analysed. The other cold
points of the datasheet (tt at 1.62 V and 1.98 V, ss at 1.8 V and ff at
every supply) were not run on the extracted block.

9.4 End of sampling
-------------------

With break-before-make at the end of sampling, as in the first slices,
the first group of reference devices to turn on pulled the floating TOP
and every floating plate with it. At VIN = VDD the VREFN devices led, and
TOP fell to -0.45 V at tt on the schematic. Stronger VREFP devices moved
the undershoot to the other event (VIN = 0, TOP above VDD) without
removing it, because a skew of a few tens of picoseconds between the
two groups is enough when the floating group has only its parasitic
capacitance to ground. The make-before-break slices of Section 4.1 keep
every plate driven, and the release part of the row fell from
453 mV to 46 mV at tt on the schematic (runs R0 and R1). On the
extracted block it is 1.43 mV at worst (run R3).

The VREFP switch was widened from 2 µm at L = 0.18 µm to two fingers of
2 µm at L = 0.15 µm, so that a unit held at VREFP follows the falling
units in a SAR step as closely as a unit held at VREFN follows the rising
ones. With the narrower device the return from 111111 to mid-code took
TOP 0.21 V below ground at tt on the schematic.


9.5 Second method
-----------------

The conversion step 100000 to 010000 at VIN = 0 moves TOP by
-16 C_unit (VREFP - VREFN) / C_top by charge sharing, where C_top is the
whole capacitance on TOP and C_unit that of one plate, both found by an
AC run of the same deck (``c_top_pf`` and ``c_unit_ff``). The bench
prints the transient step as ``step_kick_mv`` and the hand value as
``step_hand_mv``.

The two figures at each corner (run R3) are listed below.

==========================  ========  ========  ========  ========
Figure                      tt        ss        ss_cold   ff
==========================  ========  ========  ========  ========
``step_kick_mv``            -437.50   -395.15   -395.16   -479.21
``step_hand_mv``            -437.19   -394.89   -395.11   -478.83
``c_top_pf``                3.674     4.205     4.203     3.189
``c_unit_ff``               55.77     64.07     64.07     48.21
==========================  ========  ========  ========  ========

The transient and the hand value agree within 0.1 % at every corner. A
factor of 2 in the capacitance or a step of the wrong sense would show
at once.


10. Sampled noise
=================

The row ktc_noise holds the standard deviation of the held top-plate
voltage about its mean to 50 µV, over at least 60 sampling events. It is
measured on the extracted block by the bench ``noise`` of
``signoff/cdac6.toml``, and it is met at every corner in runs D3 and N6,
with a margin of 1.51 times at ss in run N6.


10.1 Noise bench
----------------

``noise`` is the xschem testbench ``benches/cdac6/tb_noise.sch``,
netlisted by ``make`` to ``build/benches/cdac6/noise.spice``. It holds
the whole block at mid-code with VIN = VCM = VDD/2 and ideal references,
and runs in three steps.

1. **Gate level.** The top switch is bootstrapped, so its gate G has no
   DC level of its own. A transient of 10 ns with both sample signals
   high gives the level of G while tracking (``gate_on_v``).
2. **Sizing at DC.** With SAMPLE and SAMPLE_TOP held high and G forced
   to that level, AC runs give the on-resistance of every VIN gate and
   the capacitance of every plate (a unit current across each gate at
   1 kHz and 1 MHz), the on-resistance of the top switch and the
   capacitance of TOP (a unit current into TOP), and the tracking time
   constant of TOP (the phase of VIN to TOP at 1 MHz). ``.noise`` at
   1 kHz then gives the density of the top switch at TOP, where no other
   device reaches at that frequency, and that of a VIN gate at its own
   plate, for plate 0 (a data slice) and plate 63 (the terminating
   slice). The 63 data slices are one cell, so every other data gate
   takes the density of plate 0 scaled by its own resistance. The three
   ``.noise`` runs use the sparse solver, because ngspice has no noise
   analysis under KLU, the solver of the rest of the bench (run Y1 gave
   no figure before that).
3. **Events.** The samples of every source are spaced NT and drawn
   from the run's seed, with the variance S/(2 NT) of its density S,
   and each source is linear between its samples as trnoise draws them.
   trnoise itself draws anew in every run whatever the seed, so it is
   not used. NT is a fifth of the smallest RC of the block, the top
   switch with TOP or a VIN gate with its plate, rounded down to 1 ps.
   The top switch has its source in series, in its VCM line (ENTOP
   under VCMS), so it acts only while the switch is closed. The
   extracted block leaves no place in series with a VIN gate, so each
   gate has the Norton form of its source, a current GN from VIN to its
   plate.

Each event closes the top switch for three tracking time constants,
rounded up to NT, with the sources on from its start until 1 ns after
SAMPLE_TOP falls, when G is down (``gate_release_v``). TOP is then read
after six time constants of the slowest plate, at least 2 ns, and the
next event starts 0.5 ns later. Two events before the 60 counted ones
settle the block. SAMPLE stays high throughout, so the plates stay on
VIN. The charge on TOP is fixed once the top switch is open, and moving
the plates to the references afterwards would shift the held level by
the same amount in every event through the linear MIM capacitors, so
the spread is the same without that step and the run is shorter. This
follows from charge conservation; a run with the plates moved to the
references was not made.

The control block writes the samples to three files of 22 columns
(``noise_a.txt`` to ``noise_c.txt`` in the run's folder), which the
XSPICE ``filesource`` instances ANOISEA to ANOISEC read during the
transient. A PWL source makes ngspice cut the step to a tenth after each
of its corners, which cost four to five time points a step NT in the
bench of run D3. filesource sets no breakpoints. While the sources are
on, the transient's largest step is NT, so that every sample is seen
(Section 10.5). Between these windows TOP holds and the plates settle,
and the step is bounded only by the truncation error and by 5 NT, about
the plate's time constant. The bound changes within one transient
through the Verilog-A model ``benches/cdac6/stepbound.va``, whose
``$bound_step`` is NT from 5 NT before each window opens until one NT
after it closes and 5 NT elsewhere. ``make`` compiles it with OpenVAF to
``build/osdi/stepbound.osdi``, and the deck loads it by ``pre_osdi``
with the absolute path that xschem writes at netlisting. The model
carries no current. The following properties of filesource shape the
bench.

- It reads its file again at the start of every analysis, so the bench
  writes files of zeros before the sizing runs and the samples just
  before the transient.
- It reads each line into 512 characters, which allows 22 columns a file.
- Outside its first and last rows it reads memory past its data. The
  files therefore begin one quiet event before the run and end one after
  it.
- With XSPICE devices in the circuit ngspice lowers trtol to 1 for the
  whole circuit, and ``set xtrtol=7`` keeps the default of 7.

``sampled_uv`` is the standard deviation of the 60 held levels about
their mean, with N - 1, so the charge-injection pedestal (``pedestal_mv``)
does not count. It is printed only when all 60 events were read and
every source, resistance, capacitance and time constant of step 2 came
out positive with G above VCM. The bench prints ``ktc_uv``,
sqrt(kT/C_top) of the corner's own TOP capacitance, beside it.

The held levels are also written to ``held.txt``, one row an event.
Before commit 65066e7 the bench wrote them against the time of the
transient, so ``wrdata`` read far past the end of the vector; in run C6
(Section 11) the stand-in case just inside the limit then stopped before
printing its figures, and the same case passed when run again. The
bench now writes them in a plot of their own whose scale is the event
number, and ``tests/test_noise.py`` checks the rows.

The noise of the reference switches is not simulated: they are open
while the charge is taken. The noise of the logic, of the bootstrap
devices and of VCM and VIN themselves is left out as well. With 60
events the figure spreads by about 1/sqrt(2 × 59), 9 %, about its true
value.


10.2 Results at the corners
---------------------------

The figures of the present block are listed below. Run NW1 is
``signoff sim signoff/cdac6.toml noise --corner tt,ss,ss_cold,ff -j 4
--out build/signoff/NW1`` at 4c536b8, with six events that settle the
block before the 60 counted. Run Y3 (203f64e) ran the same block with
two settling events, and its figures are given beside those of NW1,
together with the spread of the same held levels without the first
counted event.

============================================  ======  ======  =======  ======
Figure                                        tt      ss      ss_cold  ff
============================================  ======  ======  =======  ======
Sampled noise, run NW1 (``sampled_uv``, µV)   28.17   37.48   30.21    25.61
Sampled noise, run Y3 (µV)                    74.40   56.49   115.42   76.23
Run Y3 without its first counted event (µV)   27.6    36.7    29.4     29.5
kT/C of the corner's TOP (``ktc_uv``, µV)     33.53   36.10   27.63    31.71
Ratio of NW1 to kT/C                          0.840   1.038   1.093    0.808
Capacitance of TOP (pF)                       3.685   4.217   4.217    3.202
Top switch on-resistance (Ω)                  452     847     492      273
VIN gate on-resistance at VCM (kΩ)            6.39    11.66   18.06    3.36
Plate capacitance (fF)                        84.2    94.6    90.1     76.5
Step NT (ps)                                  107     220     325      51
Tracking time constant of TOP (ns)            2.21    4.66    3.67     1.13
Event period (ns)                             12.09   23.54   24.38    6.99
Pedestal, run NW1 (mV)                        -2.90   -2.30   -2.07    -3.72
G when the sources stop, run NW1 (mV)         55.8    425.9   61.8     29.1
Time points of the transient, run NW1         10743   10518   9016     11922
============================================  ======  ======  =======  ======

The first counted event of run Y3 lay 333 µV (ss) to 866 µV (ss_cold)
below the mean of the others. Without noise (run NQ1, ``signoff sim
signoff/cdac6.toml noise --corner ss_cold,tt --at noise_scale=0 --at
events=14 -j 2 --out build/signoff/NQ1`` at 203f64e) the held level of
events 3 to 7 lies 890, 97, 11, 1 and 0 µV below its final value at
ss_cold and 528, 53, 5.4, 0.7 and 0.1 µV at tt. The boot capacitor of
the present top switch is recharged only partly in the short gaps
between events, so the switch reaches its periodic state over about
five events, where the earlier switch needed two. The bench therefore
settles the block with six events, which adds 4 of 66 events to the
transient. G stands at most 0.43 V above ground when the sources stop
(ss), 0.38 V below TOP, so the top switch is off by then.

The figures of the earlier block, with the top switch before attempt 10
of Section 13.4, are listed below.

Run N6 is ``signoff sim signoff/cdac6.toml noise --corner
tt,ss,ss_cold,ff -j 3 --out build/signoff/sim.noise.N6`` at 784a21b, and
the sampled noise and run times of run D3 (186973b) are given beside it.
The sizing figures are the same in both runs.

==========================================  ======  ======  =======  ======
Figure                                      tt      ss      ss_cold  ff
==========================================  ======  ======  =======  ======
Sampled noise, run N6 (``sampled_uv``, µV)  32.76   33.13   27.80    30.55
Sampled noise, run D3 (µV)                  28.29   31.33   25.63    32.56
kT/C of the corner's TOP (``ktc_uv``, µV)   33.59   36.16   27.67    31.78
Ratio of N6 to kT/C                         0.975   0.916   1.004    0.961
Capacitance of TOP (pF)                     3.672   4.204   4.204    3.188
Top switch on-resistance (Ω)                366     703     515      208
VIN gate on-resistance at VCM (kΩ)          6.39    11.66   18.06    3.36
Plate capacitance (fF)                      82.8    91.6    88.7     75.1
Top switch RC, VIN gate RC (ns)             1.35,   2.96,   2.17,    0.66,
                                            0.53    1.07    1.60     0.25
Step NT (ps)                                105     213     320      50
Tracking time constant of TOP (ns)          1.88    4.04    3.75     0.92
Tracking time, event period (ns)            5.67,   12.14,  11.52,   2.80,
                                            11.03   21.30   24.64    6.30
Density against 4kTR, top switch            0.861   0.878   0.855    0.818
Density against 4kTR, VIN gates             0.843   0.837   0.822    0.847
Pedestal, run N6 (mV)                       -1.20   -0.92   -0.85    -1.57
G when the sources stop, run N6 (mV)        1.8     4.2     1.9      1.3
Time points of the transient, run N6        9450    9260    8131     10147
Wall time of the corner, run N6 (min)       18.6    17.5    16.6     21.8
CPU time of the corner, run N6 (min)        18.5    17.4    16.5     20.6
Wall time of the corner, run D3 (min)       28.1    27.5    23.6     31.5
==========================================  ======  ======  =======  ======

Every corner reads all 60 events in both runs. In run D3 the figure is
largest at ff, where the capacitance is lowest, and in both runs it is
smallest at ss_cold, where the temperature is lowest. The plate capacitance is the unit and about 25 fF
to 28 fF of bottom-plate wiring and switch diffusion, so the VIN gates
set the step at every corner. G is within 5 mV of ground when the
sources stop, so the top switch is open by then. The run times of D3
are wall times of the corners within run D3, where the machine's 8 cores
were shared with the other benches and with runs outside it. In run N6
three corners ran at a time, with up to seven other simulations on the
8 cores, and the CPU time of each corner was read from ``/proc`` every
5 s. The four corners took 73 minutes of CPU time in all. In run D3 they
took 111 minutes of wall time, which bounds their CPU time there, because
each runs on one thread.

The figures of run N6 lie 15.8 %, 5.7 % and 8.5 % above those of run D3
at tt, ss and ss_cold and 6.2 % below at ff. The bench of N6 draws its
samples in another count and order, so the two runs hold different
samples. Each figure spreads by about 9 % about its true value, so two
draws differ by about 13 % rms, and the change at tt is 1.2 times that.
With the same samples, the sources of run D3 and those of run N6 gave
figures 1.6 % apart (runs N7 and N8, Section 10.5). The change is
therefore that of the draw and not of the bench.


10.3 Second method
------------------

Where every source is thermal and all sit at one temperature, the held
charge on TOP has the variance kT C_TT, with C_TT the capacitance of TOP
with every other node held, whatever the resistances and however the
noise divides between the top switch and the VIN gates. The held level
then spreads by sqrt(kT/C_top). The densities that ``.noise`` gives are
0.82 to 0.88 times 4kTR of the resistance that the AC runs find
(``top_excess``, ``vin_excess``), so the expected figure lies near
sqrt(0.85) of ``ktc_uv``.

The bench was checked against this on an ideal stand-in of the block
(``tests/cases/noise_standin.spice``: resistors of 400 Ω and 6 kΩ,
units of 50 fF and 200 fF on TOP, kT/C = 34.91 µV at 27 °C). Run with
400 counted events outside the tests, it gave 34.96 µV, 0.15 % above
the hand value; with the top switch's resistor made noiseless it gave
13.4 µV, the share of the VIN gates. The tests hold the 60-event figure
of the stand-in within 27 % of the hand value and find the step, the
resistances and the capacitances within 0.1 % of theirs.

At the four corners of run D3 the figure lies between 0.84 and 1.02
times ``ktc_uv``. Against sqrt(kT/C_top) scaled by the mean of the two
density ratios it lies 9 % below at tt, 6 % below at ss, 1 % above at
ss_cold and 12 % above at ff, each within about 1.3 times the 9 %
spread of 60 events. In run N6 it lies 6 % above at tt, 1 % below at ss,
10 % above at ss_cold and 5 % above at ff, between 0.92 and 1.00 times
``ktc_uv``. In run NW1, on the present block, it lies 9 % below at tt,
12 % above at ss, 19 % above at ss_cold and 11 % below at ff, between
0.81 and 1.09 times ``ktc_uv``. The largest, at ss_cold, is 2.1 times
the spread of 60 events. A factor of 2 in the capacitance would move the
figure by 29 % or 41 %, and a variance taken as S/NT or S/(4 NT) in
place of S/(2 NT) by the same, so either would show. The architecture's
hand values (Section 3.3 there: 34.9, 38.1, 29.2 and 32.6 µV) use the
array alone at its nominal and corner densities; the extracted TOP
capacitance is 5 % to 12 % above those arrays, which the bench's own
``ktc_uv`` includes.


10.4 Noiseless events, the first runs and the hot crossing
----------------------------------------------------------

Three runs outside CI used the bench as first committed (ba59dc7), which
tracked for 3.5 time constants and took C_top/64 as the plate
capacitance for the step. The method is otherwise the same.

- **Noiseless events (run N3).** With every source scaled to zero
  (``--at noise_scale=0``) the 60 held levels at tt spread by 1.91 µV.
  This is what the block leaves from event to event without noise; its
  cause was not looked into. It adds in quadrature to the noise, 0.2 %
  of a 30 µV figure.
- **Four corners (run N1).** 30.95 µV at tt, 26.75 µV at ss and
  26.52 µV at ss_cold, against kT/C of 33.59, 36.16 and 27.67 µV. The
  ff run did not finish within its 60 minutes, with 8 simulations on the
  8 cores. Against kT/C scaled as in Section 10.3, the figure at ss lay
  20 % below, 2.2 times the spread of 60 events. Run D3 draws anew with the
  bench of that run and lies 6 % below at ss.
- **Hot, low-capacitance crossing (run N2).** 250 events at ff and
  125 °C, where the architecture's hand value is 42.7 µV, did not finish
  within the bench's 60 minutes and gave no figure.

The noiseless events were run again with the bench of 784a21b (run N16,
``signoff sim signoff/cdac6.toml noise --corner tt --at noise_scale=0
-j 1 --out build/signoff/sim.noise.N16``). The 60 held levels spread by
10.11 µV, and all of it comes from the first two counted events, which
lie 76.9 µV and 2.8 µV below the mean of the others. From the third
counted event on, the levels stay within 0.5 µV of each other. The two
events that settle the block are therefore too few, and the first
counted event still carries the settling. With noise it adds about
100 µV² to the variance of 60 events, about 5 % on a figure of 30 µV,
inside the 9 % spread. This was found after run N6, so N6 and the
bench of 784a21b keep two settling events; four would remove it for
3 % more run time, and were not run. The bench of run D3 settles the
block with the same two events, and whether its first counted event
carries the same offset was not checked.

The crossing was started again as run N4 with the bench of run D3 and
the bench ``noise_long`` (time-out 240 minutes), and it gave no figure
because it was not finished. Run NL2 ran it on the block with the
cascoded DBL pull-down at 730e5ba, with ``noise_long`` at ff_hot (ff,
1.98 V, 125 °C, low R and C) and 250 counted events (Section 13.5). It
gave 38.0 µV against 41.4 µV of kT/C of its TOP capacitance, a ratio of
0.92, near the architecture's hand value of 42.7 µV and inside the
50 µV of the limit.


10.5 Time step
--------------

The step of the transient was chosen on the block at tt with four
counted events, every run drawing the same samples (runs N7 to N11 and
N15, variants of the deck of 7c370e0 run by batch ngspice in a local
folder).
The held levels were compared event by event with run N10, which feeds
the samples through PWL sources at a largest step of NT/8. The
differences are listed below as their rms about their own mean, because
an offset common to all events does not change the figure.

===  ==========================  ============  ===========  ===========  =========  ===========
Run  Sources                     Largest step  Time points  CPU time     rms (µV)   Figure (µV)
===  ==========================  ============  ===========  ===========  =========  ===========
N7   PWL, as in run D3           1 ns          1977         7 min 21 s   0.59       44.29
N8   filesource                  NT            938          5 min 48 s   1.21       43.56
N9   filesource                  NT/2          1523         6 min 50 s   0.62       43.36
N10  PWL                         NT/8          6466         11 min 31 s  reference  43.75
N11  filesource, reltol = 1e-3   NT/2          1320         6 min 7 s               none
N15  filesource, abstol = 1e-10  NT            938          4 min 48 s   1.21       43.56
===  ==========================  ============  ===========  ===========  =========  ===========

The figures of four events lie within 2.1 % of each other. At the step
NT that the bench uses, the held levels differ from N10 by 1.2 µV rms,
twice as much as with the PWL sources of run D3 (N7). Added in
quadrature to a figure of 30 µV that is 0.08 %, far inside the 9 %
spread of 60 events. A step of NT/2 halves the difference for 60 % more
time points. The transient took 70 s in N8 and 133 s in N7, read from
ngspice's rusage, with 3.4 and 3.1 Newton iterations a point. With
reltol = 1e-3 the transient stopped with a time step too small in the
fourth event (N11), so reltol stays at 1e-4. abstol = 1e-10 in place of
1e-12 (N15) moved no held level by more than 2 nV and saved 1 % of the
Newton iterations, so it was not kept. chgtol was not tried.

Reading the netlist and the models takes most of the rest of each run.
In a run at tt with two events and time stamps in the control block
(run N12), reading took 208 s of wall time, the gate-level transient
22 s, the five AC runs 21 s, the three noise runs 10 s and a reset of the
circuit 88 s. The bench of 7c370e0 read the circuit again that way
before the transient, to make filesource open the new files; the bench
of 784a21b does without it, because filesource reads its file at the
start of every analysis. Every run of this section shared the 8 cores
with up to nine other simulations, which lengthens its times.

The step between the windows of samples was then left to the truncation
error. Runs NB1 to NB3 are batch ngspice on copies of the tt deck of
``signoff sim signoff/cdac6.toml noise --corner tt --at events=4`` at
8e86d8e, in a local folder and without signoff's ``.spiceinit``. NB1 is
the deck as it was, with the largest step NT everywhere. NB2 and NB3
bound the step to NT from one coarse step before each window until one
NT after it, and to the coarse step elsewhere. The held levels are
compared with NB1 below.

===  ============  ===========  ==============  ===================  ===========
Run  Coarse step   Time points  Transient (s)   Differences (µV)     Figure (µV)
===  ============  ===========  ==============  ===================  ===========
NB1  none, NT      1652         79.3            reference            34.367
NB2  0.5 ns        1396         65.9            -0.40 to -2.15,      34.371
                                                0.73 rms
NB3  1 ns          1419         71.2            -0.47 to -2.56,      33.747
                                                0.78 rms
===  ============  ===========  ==============  ===================  ===========

The rms is taken about the differences' own mean, as above. A coarse
step of 1 ns gave more time points than 0.5 ns, because the step that
enters each window falls from a larger value. The bench therefore takes
5 NT, about the plate's time constant (535 ps at tt). Within each
window, the edges of SAMPLE_TOP take most of the points beyond one a
step NT: about 23 points in the nanosecond around the rising edge and
33 around the falling edge in run NB3, against 9 at the step NT. Run NB4
is ``signoff sim signoff/cdac6.toml noise --corner tt,ss,ss_cold,ff -j 4
--out NB4`` on the work tree of 8e86d8e with the step bound, the bench
that was then committed. Its figures and time points are given below
against run NW1, the same block at the step NT.

=============================  ======  ======  =======  ======
Figure                         tt      ss      ss_cold  ff
=============================  ======  ======  =======  ======
Sampled noise, NB4 (µV)        28.17   37.49   30.19    25.71
Sampled noise, NW1 (µV)        28.17   37.48   30.21    25.61
Time points, NB4               9143    9299    7784     9778
Time points, NW1               10743   10518   9016     11922
=============================  ======  ======  =======  ======

The figures move by at most 0.4 %, far inside the 9 % spread of 60
events, and the transient takes 12 % to 18 % fewer time points. NB4 ran
four simulations at a time on a machine shared with the CACE datasheet,
so its run times (652 s to 726 s) are not compared with those of
run C7 (Section 11).

11. Run time and CI budget
==========================

The measured times of the runs are listed below. Every run had the 8
cores of the machine to share with other work. The ``signoff sim`` runs
used at most two of them (``-j 2`` or a single corner), but for run N1
with four, and runs D, D2 and D3 were left to choose their own.

===  =================================================  ================  ================
Run  What ran                                           Wall time         CPU time
===  =================================================  ================  ================
M    ``make``, venv, five layouts, netlists and decks   9.1 s             8.7 s
G    ``layout.py``, one cell at a time                  0.28 s to 0.67 s  0.28 s to 0.67 s
T    ``make test``, 310 tests                           27.0 s            27.1 s
D    ``signoff run``, 5 cells, 7 faults, 56 bench runs  11 min 52 s       44 min 57 s
E1   ``settling``, 4 corners                            10 min 3 s        19 min 25 s
H1   ``hold``, ss at 3 temperatures                     7 min 5 s         10 min 40 s
H2   ``hold``, 4 corners                                16 min 42 s       32 min 48 s
H3   ``hold_paths``, ss at 3 temperatures               1 min 2 s         1 min 39 s
L1   ``linearity``, 4 corners and 40 samples (d3404fb)  26.0 s            42.1 s
L2   ``parasitic``, 4 corners (d3404fb)                 44.8 s            1 min 13 s
S1   ``switch_track``, 4 corners                        5 min 0 s         9 min 51 s
S2   ``switch_order``, 4 corners                        3 min 11 s        6 min 21 s
S3   ``switch_unit``, 4 corners                         2.8 s             5.3 s
S4   ``switch_ron``, 4 corners                          1 min 50 s        2 min 11 s
S5   ``switch_leak``, 4 corners                         1 min 17 s        2 min 17 s
S6   ``switch_unit``, ff at 125 °C                      1.5 s             1.8 s
S7   ``switch_leak``, ff at 125 °C                      31.9 s            32.1 s
S8   terminal differences, 8 corner runs and 3 at ff    11 min 55 s       18 min 38 s
S9   ``switch_order``, 4 corners                        5 min 37 s        10 min 31 s
S10  ``switch_order``, 4 corners at VIN = 0             6 min 9 s         11 min 57 s
S11  ``switch_order``, 4 corners at two inputs          15 min 35 s       28 min 57 s
S12  ``signoff run --only drc,lvs,pex``                 41.9 s            1 min 7 s
S13  ``switch_order``, extracted cells, 2 corners       4 min 29 s        8 min 46 s
S14  ``switch_order``, extracted cells, 2 corners       4 min 30 s        8 min 16 s
R4   ``range``, 4 corners                               14 min 18 s       27 min 27 s
D3   ``.ci/run`` with the noise bench                   40 min 39 s       207 min
N1   ``noise``, 4 corners, ff stopped at 60 min         35 to 60 min      about 3 h 10 min
N3   ``noise`` without noise, tt                        42 min            42 min
N5   ``noise``, 4 corners (7c370e0), no figure          18 min 26 s (tt)  15 min 50 s (tt)
N6   ``noise``, 4 corners (784a21b)                     38 min 32 s       73 min 27 s
N7   ``noise`` at tt, N7 to N12, N15 (Section 10.5)     4 min 49 s to     4 min 48 s to
                                                        11 min 34 s       11 min 31 s
N13  ``noise``, tt and 4 events (76a2c65)               5 min 13 s        5 min 15 s
N14  ``noise``, tt and 4 events (7c370e0)               2 min 57 s        2 min 58 s
N16  ``noise`` without noise, tt (784a21b)              20 min 15 s       20 min 17 s
===  =================================================  ================  ================

Run M ends with the error at the range deck described at the start of
this datasheet, after it has built everything else. Run T was made as
``make test BENCHES="hold hold_paths settling"``, which hands the list
of decks on to the ``make decks`` that the hold and settling tests call,
and all 310 tests passed. A plain ``make test`` at 9cabe48 gives 293
passed and 17 errors in 22.4 s, every error at the setup of a hold or
settling test, where ``make decks`` stops at the range deck. In run G
the array took 0.28 s, the three switch cells 0.34 s to 0.44 s and the
block 0.67 s. Within run D, signoff reported 13 s for drc, 8.2 s each
for lvs and pex, 25 s for the faults and 687 s for the spec rows, partly
in parallel. Runs E1 and H2 repeat benches of run D on two cores. The
runs S1 to S8, H1 and H3 and the step transient of Section 6.5 are not
part of CI.

The CI budget is recounted below from run D3, the whole of ``.ci/run``
on a clean clone of 186973b with an empty HOME, the first with the noise
bench. The machine had 8 cores, shared during the run with up to five
noise runs outside it, and ``signoff run`` chose its own parallelism.
The budget is now split as 5 minutes each for ``make`` and ``make test``,
40 minutes for the cdac6 sign-off and 10 for the strongarm sign-off.

========================================  ======  ===============  ===============
Step                                      Budget  Measured (D3)    Share of budget
========================================  ======  ===============  ===============
``make``: venv, layouts, netlists, decks  5 min   15 s             5 %
``make test``, 394 tests                  5 min   1 min 30 s       30 %
``signoff run signoff/cdac6.toml``        40 min  38 min 50 s      97 %
``strongarm``                             10 min  not built
========================================  ======  ===============  ===============

The whole of ``.ci/run`` took 40 min 39 s of wall time and 207 min of
CPU time. Within the sign-off run the spec rows took 2315 s, and drc,
lvs, pex and the faults together about 70 s. The four noise runs took
24 to 32 minutes each and are the longest chain of the run; the hold
bench at ff and ss_cold comes next. The run fits the 60 minutes, but
the cdac6 step is at 97 % of its share, so a machine with fewer free
cores would pass 60 minutes, and the strongarm sign-off has 10 minutes
left. The noise bench of run D3 took four to five time points a step NT
inside each window, because ngspice cuts the first step after every
corner of a PWL source.

The noise bench now reads its samples through filesource (Section 10.1).
Run N6 is the four corners of that bench at 784a21b, and it took
16.5 to 20.6 minutes of CPU time a corner, against 23.6 to 31.5 minutes
of wall time in run D3, so the bench is about 1.5 times cheaper, not
several times. Of a corner's time, reading the netlist and the models
takes 2 to 3.5 minutes (105 s in the rusage of run N8, 208 s of wall
time in run N12) and the sizing runs 1 minute, and the transient takes
the rest. It makes 1.3 to 1.7 time points a step NT, at about 90 ms a
point on the loaded machine of run N6 and 3.4 Newton iterations a point
(run N8). ``.ci/run`` was not run again.
Taking run D3 and replacing its noise runs by those of N6 gives about
170 minutes of CPU time, which is still above the 90 minutes of two
cores for 45 minutes, and that figure is an estimate, not a measurement.

Run C4 is ``.ci/run`` on a clean clone of 82bfc6b with an empty HOME,
started under ``taskset -c 2-5``, so ``signoff run`` took four
simulations at a time. Run C2 is the same on cores 0 and 1 with two at a
time, started a minute later. Their times are listed below.

==================================  ===================  ===================
Step                                C4, four cores       C2, two cores
==================================  ===================  ===================
``make``                            16 s                 16 s
``make test``, 476 tests            52 s                 59 s
``signoff run`` and the whole run   72 min 40 s,         not finished after 104 min
                                    261 CPU minutes
==================================  ===================  ===================

Run C4 ended SIGNOFF FAIL, not OPEN, because two hold runs (ss_cold and
ff) had not finished after signoff's 30-minute time-out. Its CPU time
rose from the 207 minutes of run D3 to 261 minutes, with the cheaper
noise bench, because the ff_hot corner adds a hold and a settling run,
the hold runs took longer, and every range and settling run now writes
its waveforms for ``stress.py``. The largest resident size of one
transient in run C4 was 2.93 GB, in the noise bench.

At -40 °C the operating points of the hold bench (the one before the
transient and the three of the second method) fail gmin and source
stepping and converge only through ngspice's transient fallback. Run Y0
(``signoff sim signoff/cdac6.toml hold --corner ss_cold,ff -j 2 --out
build/signoff/h1`` at 220ef91) finished both in 39 min 37 s of wall time
and 75 min 25 s of CPU time, with droops of 0.0136 µV (ss_cold) and
0.0155 µV (ff).

Four changes followed, each measured by ``ngspice -b`` on copies of the
extracted decks (runs Z1 to Z4, not committed) before it was made.

- **Solver.** With KLU in place of the default sparse solver, the
  operating point of the hold deck at ss_cold took 46.1 s in place of
  220.3 s (run Z1, with 7.9 s and 120.6 s of factoring), and a 200 ns
  hold transient 114.9 s in place of 457 s (run Z2). Every bench of the
  extracted block now solves with KLU, except the three ``.noise`` runs
  of the noise bench, which ngspice does not offer under KLU.
- **Hold step.** A largest step of 10 ns in place of 2 ns gave 7.1116 µV
  against 7.1151 µV at ss in 1906 time points against 3397 (run Z3).
- **Range step.** A largest step of 0.5 ns in place of 0.1 ns moved the
  stress figure at ff by 4 mV and the check lines of its second method
  1.6 mV apart (run Y2), so the range bench keeps 0.1 ns.
- **Second method of the hold bench.** It runs only above 0 °C, because
  its three operating points at -40 °C gave meaningless currents and
  took about a minute each with KLU (Section 8.4).

A largest step of 2 ns in the settling bench gave 6.494 ns and 47.22 ns
at ss against 6.50 ns and 47.7 ns (run Z4), but the series-RC case of
``tests/test_settling.py`` then missed its hand value (16.21 ns against
16.64 ns), so that bench keeps its step. The runs of the whole
specification that followed are listed below. Each had the 8 cores of
the machine to share with other runs.

====  =========================================  ========  ===========  ===========  ===============
Run   Command                                    Commit    Wall time    CPU time     Result
====  =========================================  ========  ===========  ===========  ===============
Y1    ``signoff run signoff/cdac6.toml -j 4``    a7a08bd   33 min 11 s  112 min 53 s FAIL, no noise
                                                                                     figure under KLU
Y2    ``signoff run signoff/cdac6.toml -j 2``    0608fe4   55 min 9 s   108 min 1 s  OPEN
Y3    ``signoff run signoff/cdac6.toml -j 4``    203f64e   29 min 12 s  105 min 54 s FAIL, ktc_noise
Y4    ``signoff run signoff/cdac6.toml -j 6``    e348b50   20 min 52 s  113 min 43 s OPEN
====  =========================================  ========  ===========  ===========  ===============

Run Y3 is the block before the noise bench took six settling events
(Section 10.2), before the range bench took the delay of 17.5 ns
(Section 9.2) and before DBL was cascoded (Section 13.2), and run Y4 is
the present block. Their CPU time by bench is listed below, from the
times of each run folder's deck and log. Run Y4 ran six simulations at
a time on the 8 cores, which slows each of them.

=========  ====  ======================  ======================  ===========  ===========
Bench      Runs  One run, Y3 (s)         One run, Y4 (s)         Y3 (min)     Y4 (min)
=========  ====  ======================  ======================  ===========  ===========
noise      4     633 to 752              761 to 870              47.1         54.5
settling   5     261 to 315              269 to 315              24.1         24.6
hold       5     144 to 290              158 to 264              16.7         17.0
range      4     190 to 224              198 to 228              13.9         14.2
parasitic  4     30 to 49                25 to 42                2.6          2.2
=========  ====  ======================  ======================  ===========  ===========

Each of these runs first reads the extracted block and the kit's models,
and that alone takes about three minutes. ngspice on the settling deck
at tt with its control block reduced to ``quit`` took 179 s, of which
177 s went to subcircuit and parameter expansion, and it held 2.99 GB
(run Z5). ``set ng_nomodcheck`` changed it to 177 s (run Z6), and the
deck without its 16 000 capacitors took 170 s (run Z7). The block has
3042 transistors, and each is an instance of a kit subcircuit that
carries its own copies of the binned models, whose parameters depend on
the instance. Reading the netlist thus takes about 50 of the 106 CPU
minutes of run Y3 and most of the memory of each run, and only fewer
devices would reduce it. The models and their inclusion are signoff's.
The largest resident size of one simulation was 3.27 GB in run Y3 and
3.34 GB in run Y4.

Run C7 is ``.ci/run`` on a clean clone of 8e86d8e with an empty HOME,
started under ``taskset -c 0,1``, so ``make -s signoff-jobs`` gave two
simulations at a time. The other six cores ran the CACE datasheet (two
simulations), three noise runs at tt (runs NB1 to NB3 of Section 10.5)
and, in its last 12 minutes, the drc, lvs and pex of other cells. It
ended SIGNOFF OPEN with exit 0. Its steps are listed below against the
budget.

========================================  ======  ===============  ===============
Step                                      Budget  Measured (C7)    Share of budget
========================================  ======  ===============  ===============
``make``: venv, layouts, netlists, decks  5 min   12 s             4 %
``make test``, 495 tests                  5 min   53 s             18 %
``signoff run signoff/cdac6.toml -j 2``   40 min  51 min 4 s       128 %
``strongarm``                             10 min  not built
Whole of ``.ci/run``                      60 min  52 min 13 s      87 %
========================================  ======  ===============  ===============

The run took 99.1 minutes of CPU time, and the largest resident size of
one process was 3.34 GB. Within the sign-off run the spec rows took
3029 s, drc, lvs and pex 60 s and the faults 34 s. The time of each
bench, from the times of each run folder's deck and log, is listed
below. With two simulations on two cores, wall time and CPU time of a
run are about equal.

=========  ====  ===============  ===========
Bench      Runs  One run (s)      All (min)
=========  ====  ===============  ===========
noise      4     662 to 747       45.9
settling   5     232 to 270       21.2
hold       5     124 to 252       15.0
range      4     176 to 194       12.3
parasitic  4     24 to 35         1.9
=========  ====  ===============  ===========

Run C6, the same on a clean clone of e3cbbf7, stopped at ``make test``
after 1 min 9 s, where the stand-in case just inside the noise limit
printed no figure (Section 10.1). The two-core run thus ends within the
60 minutes but not within the 45 minutes that leave room for the
comparator, and the cdac6 step takes 128 % of its share. Reading the
netlist of the extracted block takes about three minutes in each of its
18 runs, about 54 of the 99 minutes, and that part does not shrink with
fewer time points.

The settling bench has since taken the five VSUB steps of Section 7.1,
which lengthen its transient from 1.25 µs to 2 µs and add 44 % to its
time points (3697 points before 1250 ns and 1621 after it at ss_cold in
run VS1). Run T1 ran the tt deck of run VF1 beside a copy of it cut to
1250 ns on the shared machine. The whole deck took 583 s of CPU time and
peaked at 4.45 GB, and the cut one 507 s and 4.00 GB, so the VSUB steps
add about 15 % to a settling run, or about 6 CPU minutes to the five
settling runs of ``.ci/run``. Under ``signoff run`` the largest resident
size of one simulation was 3.78 GB in run VF1, against 3.34 GB in run
Y4, so ``make signoff-jobs`` now allows five simulations in its 20 GB.

Run C11 is ``.ci/run`` on a clean clone of bf37e9c, the first with the
VSUB steps, with an empty HOME under ``taskset -c 0,1``. The CACE
datasheet ran two simulations on the other cores throughout. It ended
SIGNOFF OPEN for both blocks with exit 0, after 1 h 45 min 16 s of wall
time and 196.6 minutes of CPU time. ``make`` took 24 s, ``make test``
(562 tests) 88 s and the cdac6 sign-off 6189 s. The times of its
benches are listed below against run C7.

=========  ====  ===============  ================  =====
Bench      Runs  One run, C7 (s)  One run, C11 (s)  Ratio
=========  ====  ===============  ================  =====
noise      4     662 to 747       1244 to 1322      1.87
settling   5     232 to 270       607 to 712        2.60
hold       5     124 to 252       245 to 409        1.75
range      4     176 to 194       309 to 329        1.73
parasitic  4     24 to 35         40 to 69          1.97
=========  ====  ===============  ================  =====

The ratio is that of the bench's total time. The benches that the VSUB
steps did not touch ran 1.83 times slower in all than in run C7, so the
machine was slower than on the day of run C7, and the settling runs
shared it with the CACE settling points. Scaled by 1.83, run C11 stands
for about 58 minutes at the speed of run C7, and its settling bench for
42 % more than in run C7, where run T1 gives 15 % for the VSUB steps
alone. Neither figure is a measurement. On this machine the two-core run
took 1 h 45 min, well beyond the 60 minutes of CI.


Run N5, the first run of the filesource bench (7c370e0), gave no figure.
At tt and ss the transient stopped with a time step too small in the
last event, where filesource read past its last row, and ss_cold and ff
were stopped unfinished after that. Its times in the table are those of
tt, whose transient ran to its last event. Runs N13 and N14 are the
bench of run D3 and the filesource bench at tt with four counted events
through ``signoff sim --at events=4``, extraction included, on a less
loaded machine.


12. Planted faults
==================

Each fault below is a patch in ``tests/faults/`` that the ``faults``
check of ``signoff run signoff/cdac6.toml`` applies to a copy of the
project before it rebuilds the layouts. signoff needs a name of its own
for every entry, so the second entry of a fault carries a suffix. Every
fault was caught in run D and again in run Y3.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Fault
     - Planted as
     - Caught by
   * - ``msb_unit_dropped``
     - capm and via3 of the first bit-5 unit (B[31]) left out, its met3
       plate kept
     - lvs (63 MIM units against 64), and as ``msb_unit_dropped_dnl`` by
       the row ``dnl`` (0.945 LSB to 0.958 LSB over the corners, close to
       the full LSB that the missing unit takes from the mid-code step)
   * - ``dummy_ring_removed``
     - the array generator draws no dummy ring
     - ``make check-matching`` (units without their eight neighbours)
   * - ``guard_ring_removed``
     - the p-tap ring of every switch cell left out
     - lvs (NMOS bodies on an untied substrate), and as
       ``guard_ring_removed_deck`` by ``make check-matching`` (one tap
       ring where two are expected in ``cdac6_slice``)
   * - ``unit_single_via3``
     - every unit capacitor gets one via3 cut in place of its field
     - ``make check-matching`` (a unit with one of the 144 via3 cuts)
   * - ``map_adjacent_swap``
     - a bit-4 unit and its bit-5 neighbour trade places in the committed
       map
     - ``make check-matching`` (the centroid of group b4 off the core
       centre)

Three probe patches in ``tests/probes/`` are run outside CI on a copy.
Their results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - Probe
     - Planted as
     - Result
   * - ``vin_nmos_narrow``
     - the VIN NMOS of every slice at W = 0.42 µm in place of 1 µm, in
       layout and schematic
     - ``signoff run signoff/cdac6.toml -j 2`` on 9cabe48 with the patch:
       lvs passes (2 525 devices) and every row met in run D stays met at
       every corner. The falling tracking step slows from 22.7 ns to
       25.0 ns at ss_cold (31.7 ns to 35.9 ns at ss), while the rising
       step stays the worst (47.7 ns at ss).
   * - ``topswitch_lvt``
     - the top switch MSW drawn and netlisted as ``nfet_01v8_lvt``
     - ``signoff sim signoff/cdac6.toml hold --corner ss,tt`` on 9cabe48
       with the patch: hold droop 32.8 µV at ss (met). On the present
       top switch (patch rebased to MSW at L = 0.25 µm) the droop at
       ff_hot is 53.6 µV against the design's 36.0 µV (runs P2 and Y3),
       so the row ``hold_droop_hot`` catches it. It is not in the
       ``faults`` list, because a further extracted hold run does not
       fit the two-core CI time (Section 11), and it stays on the
       pending list for that reason.
   * - ``vsub_regular_vt``
     - the VSUB gate of the terminating slice drawn and netlisted as
       ``nfet_01v8`` of 1 µm at L = 0.15 µm and ``pfet_01v8`` of 2 µm at
       L = 0.5 µm
     - The devices of the patch are those of c8ef73d, on which the
       settling bench ran at tt, ss, ss_cold and ff (run VS1), at tt,
       1.62 V, -40 °C (run VS2) and at ss, 1.62 V, 27 °C (run VS3).
       The row ``settling`` catches it at ss_cold and at both
       crossings, where three, three and two of the five VSUB steps
       have not settled at the end of their 150 ns windows, so the
       runs give no ``time_ns``. At ss_cold the terminating plate is
       still 139 mV off VSUB 149 ns after the step to 0.5625 VDD. The
       probe is not in the ``faults`` list, because a further extracted
       settling run does not fit the two-core CI time (Section 11).


13. Device voltage stress and the fast, hot crossing
====================================================

No transistor of the block may hold more than 1.98 V between any two of
its gate, source and drain for 100 ps or longer. The rows
``stress_range`` and ``stress_settling`` hold the range and settling
benches to that at tt, ss, ss_cold and ff. The corner ff_hot (ff,
1.98 V, 125 °C, low R and C) holds the rows ``hold_droop_hot`` and
``tracking_hot``.


13.1 Stress figure
------------------

The range and settling benches write every node of the run to
``stress.raw`` right after their transient, and ``benches/cdac6/stress.py``
runs as the bench's ``post`` script in the run folder. It reads the
extracted netlist that the run simulated (``cells.spice``), takes every
``nfet`` and ``pfet`` of the block with the nets on its drain, gate and
source, maps the block's ports to the deck's nets through the one
instance of ``cdac6``, and forms the three differences of each device.
For each difference, in either sense, the held value is the largest V
such that the difference stays at V or above for 100 ps, with the
waveform taken as linear between the simulator's points. The figure
``stress_v`` is the largest held value of all devices, and
``stress_t_ns`` the start of that device's 100 ps window, where its
difference crosses the held value. A line beside them names the device (its number in the
extracted netlist) and its two nets. The run's first part is left out
as start-up, up to the first edge of SAMPLE_TOP (2 ns in the range
bench and 10 ns in the settling bench), and no edge of SAMPLE_TOP,
SAMPLE or D falls inside it. A missing raw file, a node of the netlist
with no vector, a header without its counts, data shorter than the
header states or a time that does not rise end the script with an
error and no figure.

The held value of each difference is found by bisection to 10 µV on the
length of the longest interval above a level. Differences whose peak
lies below the best held value found so far are skipped, so a run of
the whole block reads in about 20 s. The raw file of the settling bench
is about 250 MB, and the script deletes it once read.

``tests/test_stress.py`` runs ngspice on a stand-in cell of two devices
whose terminals are set by sources. The cases are listed below.

======================================================  ==================================
Case                                                    Expected
======================================================  ==================================
1.982 V held for 101 ps                                 figure just above 1.98 V
2.18 V for 90 ps on a 1.5 V level                       1.5 V, below the limit
Two devices, 1.99 V and 1.985 V, in both orders         1.99 V and the device that holds it
Gate driven to -2.1 V                                   2.1 V, gate to source
Start-up interval holding a 2.5 V pulse                 pulse left out
Node without a vector, truncated data, garbled header   error, no figure
Missing raw file, missing cell, two instances           error, no figure
======================================================  ==================================


13.2 Stress at the corners
--------------------------

The stress figures of the block of run Y3, whose DBL was pulled down by
a single NMOS of L = 3 µm, are listed below with the device that holds
each. The range bench with the delay of 17.5 ns (run RG1) moved each of
its figures by less than 0.5 mV. The figures with the present DBL
pull-down follow the second method below. "MREFN, start of sampling" is the VREFN switch
of a unit on VREFP, from its gate NG at ground to its plate, "MDBL_N, D
rising" is the slow pull-down of DBL from its drain to VSS, and "MSW,
input step" is the top switch from its gate G to TOP.

=========  ========================  ========================  ========================  ========================
Bench      tt                        ss                        ss_cold                   ff
=========  ========================  ========================  ========================  ========================
range      2.102 V, MREFN, start     1.944 V, MDBL_N, D        1.913 V, MDBL_N, D        2.318 V, MREFN, start
           of sampling               rising                    rising                    of sampling
settling   2.101 V, MDBL_N, D        1.944 V, MDBL_N, D        1.943 V, MSW, input       2.212 V, MDBL_N, D
           rising                    rising                    step                      rising
=========  ========================  ========================  ========================  ========================

The settling bench at ff_hot, which holds no stress row, gave 2.258 V on
MDBL_N in the same run.

Both ends of sampling are make-before-break in the present slices
(Section 4.1), so no plate floats as sampling starts. In the slices of
run X12 the plates on VREFN floated while the plates that reached VIN
first kicked TOP below ground, and MREFP held 2.404 V (tt), 2.154 V
(ss), 2.305 V (ss_cold) and 2.605 V (ff). The row ``stress_range`` is
now met at ss and ss_cold. It is still missed at tt and ff, at the
first sampling event of the range bench, where VIN = VDD and the code is
100000. Once its NMOS has opened, each plate on VREFN moves up to VIN
and kicks TOP up through the array. The plates that stay at VDD are then
held by their VIN gate alone, because MREFP opens one gate delay before
MREFN, and they are pushed 0.30 V (tt) and 0.34 V (ff) above VDD. At ff
VDD is 1.98 V itself, so a plate held outside the supplies for 100 ps
misses the row there however little it overshoots. The mirror case, the
plates on VREFN at VIN = 0, reached 2.136 V at ff (check lines of run
SO5 at 147.34 ns).

A plate held by its VIN gate alone follows the kick of TOP through a
high pass of its own time constant, so it overshoots by roughly the kick
times the ratio of that time constant to the time constant of TOP. At
ff the two are 0.26 ns and 0.87 ns (``vin_rc_ps`` and ``top_rc_ps`` of
the noise bench, run Y3), and with the kick of 0.8 V (0.99 V to 0.17 V in
0.3 ns at the first sampling event of the settling bench, run TP7) the
ratio gives 0.24 V, against the 0.34 V measured.
A VIN gate twice as strong would halve the overshoot without removing
it. A plate stays inside the supplies only while its reference device
still holds it, and a slice cannot tell whether its plate stays or
moves, because that depends on VIN. The row is therefore out of reach
at ff with sizing alone. What is left is a change to the start of
sampling, such as a limited slew of the reference devices' release or a
release in groups, and neither was tried.

In the step from 100000 to 010000 at VIN = 0 the plates held on VREFN
dip below ground while the falling units discharge TOP. The plate of
the terminating slice, held on VSUB by an lvt NMOS of 1 µm at
L = 0.5 µm, dipped to -0.31 V at tt (2.109 V on its VIN PMOS, run SO4).
With a VSUB NMOS as strong as a VREFN switch it is not the worst case
(runs SO6 and VF1), and the step was not read on its own.

In run Y3 the row ``stress_settling`` was held by the slow pull-down of
DBL at tt, ss and ff, which stood 0.30 V (tt), 0.32 V (ss) and 0.23 V
(ff) above VDD for more than 100 ps as D rose. At ss and ss_cold that
stays within 1.98 V, because VDD is 1.62 V there. The top switch held
this row at every corner before the present cell (2.231 V to 2.510 V,
runs SO7 and SO9), and in run Y3 MSW was the worst device only at
ss_cold (1.943 V in the falling full-scale input step). The first version of the present slices put REN in the
middle of the PG stack, and its fall as sampling started kicked the
stack node below it to -0.47 V with PG at VDD, 2.453 V at ff (run SO1).
Section 4.1 gives the stack order that removed it.

The second method reads the worst device at ff directly in the same run.
The range bench measures the gate and the drain of MREFN of unit 52 with
``meas ... FIND ... AT`` at both ends of the 100 ps window that
``stress.py`` reported there, and prints their differences as
``stress_check_start_v`` and ``stress_check_end_v``. The comparison is
listed below. The window moved by 6 ns with the published delay, and
the check lines moved with it to 28.3541 ns. In run RG1 the two ends
agree with the figure within 0.8 mV, against the 1 mV allowed. With
the cascoded DBL pull-down the window moved by 5 ps and the check lines
were set to it, and in run RG2 both ends agree within 0.01 mV. The
bench's check lines name that device and instant, so they must follow
the worst case when the design changes.

============================================  ==========  ==========  ==========
Figure at ff (V)                              Run SO6     Run RG1     Run RG2
============================================  ==========  ==========  ==========
``stress_v`` from ``stress.py``               2.31832     2.31840     2.31709
Window start (ns)                             22.3541     28.3518     28.3569
Gate less drain at the window start, meas     2.318427    2.318969    2.317086
Gate less drain at the window end, meas       2.318265    2.317664    2.317095
============================================  ==========  ==========  ==========

In the slices of run Y3 (``signoff run signoff/cdac6.toml -j 4`` at
203f64e) DBL was pulled down by one NMOS of L = 3 µm, and in the
settling bench that device was the worst of the block at tt, ss, ff and
ff_hot. It held DBL above VSS for 100 ps at 2.101 V (tt), 1.944 V (ss),
2.212 V (ff) and 2.258 V (ff_hot) at the code steps where D rises. As D
rises, the channel of the long device forms and draws part of its charge
from DBL while the PMOS turns off, so DBL is pushed above VDD and the
weak pull-down needs more than 100 ps to bring it back. The pull-down is
now two NMOS of L = 1.35 µm in series, MDBL_N1 with its gate on D and
above it MDBL_N2 with its gate on VDD, so the channel that D turns on
sits at the middle node DBL_N1. The slice is 0.6 µm longer and the block
grows from 97 532 µm² to 98 418 µm². The figures of the extracted block
with these slices are listed below, with those of run Y3 in parentheses.

==========================  ==============  ==============  ==============  ==============  ==============  =========
Figure                      tt              ss              ss_cold         ff              ff_hot          Run
==========================  ==============  ==============  ==============  ==============  ==============  =========
Settling, ``time_ns``       3.90 (3.96)     6.23 (6.32)     5.59 (5.71)     2.61 (2.65)     3.24            DB1, DB2,
                                                                                                            DB4
Tracking, ``track_ns``      25.3 (25.3)     48.9 (48.9)     34.0 (34.0)     13.9 (13.9)     22.1 (22.1)     DB1, DB2,
                                                                                                            DB4
Settling, ``stress_v``      2.031 (2.101)   1.862 (1.944)   1.943           2.211 (2.212)   2.253 (2.258)   DB1, DB2,
                                                                                                            DB4
Range, ``top_excess_mv``                    81.7 (82.8)     53.3 (53.2)                                     DB2
Range, ``stress_v``                         1.881 (1.944)   1.865 (1.913)                                   DB2
==========================  ==============  ==============  ==============  ==============  ==============  =========

The whole specification was run again on the present block (run VF1,
at 73f9165). Its stress figures are 2.103 V (tt), 1.885 V (ss),
1.868 V (ss_cold) and 2.320 V (ff) in the range bench, every one on
MREFN of unit 52 at the start of sampling, and 2.031 V, 1.862 V,
1.943 V and 2.211 V in the settling bench, with 2.253 V at ff_hot. The
VSUB steps of the settling bench hold none of these figures. Both
stress rows are met at ss and ss_cold and missed at tt and ff. The
check lines of the second method sit at the window that ``stress.py``
reported at ff in run Y4 (28.3569 ns). In run VF1 that window starts at
28.3564 ns, and both check lines agree with the figure within 0.2 mV.

DBL no longer holds the worst figure at any corner run. The settling
figure at tt, ff and ff_hot is now held by a reference switch of unit 26
while that unit stays on VREFP and its plate is pushed above VDD in the
same code steps (MREFN from its gate NG at tt and ff_hot, MREFP from its
gate PG at ff). At ss and ss_cold it is held by MSW in the input step,
and the range figure at ss and ss_cold by MREFN of unit 52 at the start
of sampling. The row ``stress_settling`` is therefore still missed at
tt, ff and ff_hot. At ff the figure falls by 1 mV only, because the
plate of unit 26 held 2.204 V already in the slices of run Y3 (run DB8),
7 mV below its present figure.

DBL still leaves the supplies when D rises at ff and ff_hot, by less.
The terminal differences on DBL and DBL_N1 were read from the waveforms
with the definition of ``stress.py``, at ff for the slices of run Y3
(run DB8) and at tt, ff and ff_hot for the present slices (runs DB10,
DB5 and DB11), and are listed below.

=====================================================  =======  =======  =======  =======
Held for 100 ps (V)                                    ff       tt       ff       ff_hot
                                                       DB8      DB10     DB5      DB11
=====================================================  =======  =======  =======  =======
DBL as D rises, MDBL_N (DB8) or MNGB_N2 gate           2.212    1.941    2.089    2.130
VDD above DBL_N1 as D falls (gate of MDBL_N2)          none     1.955    2.057    2.145
DBL below ground as SAMPLE falls (MDBL_P)              2.049    1.884    2.051    2.058
DBL above VDD as SAMPLE rises, D low (MDBL_P)          2.022    1.847    2.024    2.024
D above DBL_N1 as SAMPLE falls (MDBL_N1)               none     1.842    2.016    2.019
=====================================================  =======  =======  =======  =======

As D rises at ff, DBL_N1 is kicked from 1.44 V to 2.63 V, for less
than 100 ps above 1.98 V, and DBL still rises to 2.18 V and stays above
1.98 V for about 190 ps (run DB5). On a lumped deck of the DBL gate
(run DB9) the PMOS alone lifts DBL 0.10 V above VDD as it turns off, and
MDBL_N2 adds the rest, because its channel forms as DBL_N1 falls and
draws charge from DBL in turn. As D falls, DBL_N1 is kicked to -0.27 V
with the gate of MDBL_N2 at VDD, which is a new case of 2.057 V at ff
and 2.145 V at ff_hot. At tt every difference on DBL and DBL_N1 is
within 1.98 V.

The order of the conversion step is kept, as measured on the schematic
(runs DB3 and DB7). A rising unit stays on VREFN 307.6 ps (tt) and
154.0 ps (ff) after the falling units' NMOS have turned on at half gate
swing, against 279.1 ps and 142.0 ps with the single device, and its
PMOS turns on 15 ps (ff) to 33 ps (tt) later. Every margin of the bench
stays positive, and the least one, of the terminating slice, changes by
less than 1 ps.


13.3 Fast, hot crossing
-----------------------

The figures at ff_hot are listed below. Run Y3 is the present block,
and run X6 the block with the top switch before attempt 10 of Section
13.4.

==========================================  ========  ========  ======  ========
Figure at ff_hot                            Y3        X6        Limit   Unit
==========================================  ========  ========  ======  ========
Tracking, TOP and every plate               22.1      16.6      100     ns
Hold droop, worst of the three levels       36.0      69.1      49      µV
Drift at the VIN = 0 level                  -36.0     -9.41             µV
Drift at mid-code                           -31.8     -9.40             µV
Drift at the VIN = VDD level                -6.01     69.1              µV
TOP at the VIN = VDD level                  31.0      30.1              mV
Leakage of TOP at the VIN = 0 level         115.0                       pA
Leakage of TOP at the VIN = VDD level       18.8      -220.7            pA
Conversion settling                         3.30      2.28              ns
==========================================  ========  ========  ======  ========

At ff_hot the off VREFP switch of the first slices (2 fingers of 2 µm at
L = 0.15 µm) leaked 0.76 µA into each plate. While sampling at VIN = 0
that current flowed through the closed VIN gate, and every plate stood
1.77 mV above VIN, so the tracking figure was never reached (run X2).
The leakage of a single 2 µm ``pfet_01v8`` with no gate drive and
1.98 V across it at ff_hot falls with L as listed below (run K1).

=======  ===========
L (µm)   Off current
=======  ===========
0.15     381 nA
0.18     7.81 nA
0.20     0.817 nA
0.25     28.4 pA
0.50     0.275 pA
=======  ===========

The VREFP switch is therefore drawn at L = 0.25 µm, two fingers of 2 µm
as before, and the settling and tracking figures at ss and ss_cold moved
by less than 0.4 ns with it (run X6). The VSUB PMOS of the terminating
slice must be an lvt device (Section 4.1). At 2 µm and L = 0.75 µm it
leaked 55.7 nA (run K1) and held the terminating plate 234 µV below VIN,
so it is drawn at L = 3 µm. With both switches ``tracking_hot`` is met
(run VF1). With these switches and the new slice logic together, the
excess of ``top_range`` rose from at most 0.46 mV (run R4, slices alone)
to 41.0 mV at ss_cold and 18.8 mV at ff (runs X8 and X12), in the step
to mid-code after the conversion at VIN = VDD, where TOP ends near
ground. The row is still met, and the cause of the rise was not
analysed. The conversion settling at ss rose from 4.31 ns to 6.50 ns,
because a rising unit's PMOS now turns on later.

The SAMPLE_TOP-to-SAMPLE delay was searched again on the slices of run
X12 at ss and ff_hot (runs X14 and X15), where the least delay was
7.16 ns at ss and 1.44 ns at ff_hot, and once more on the present block
at every corner and at ff_hot (runs RD1 and RD2, Section 9.2), which
raised the published delay to 17.5 ns.

The plate errors in hold at ff_hot, from ``switch_unit`` on the extracted
cells (design review row W4), are listed below. Each is the error of a
plate 49 ns after VIN was moved to the far rail, with its reference
switch on.

==================================================  ================  ================
Plate error at ff_hot (µV)                          VREFP L 0.15 (X4)  VREFP L 0.25 (X5)
==================================================  ================  ================
Plate on VREFP, VIN = 0                             -41.0             -66.9
Plate on VREFN, VIN = VDD                           697               48.5
Terminating plate on VSUB = 0, VIN = VDD            132               132
==================================================  ================  ================

With the present slices and the mid-code state of the first conversion
step, these errors move TOP by about -33 µV at VIN = 0 (32 plates on
VREFP) and +26 µV at VIN = VDD (31 plates on VREFN and the terminating
plate), a gain error near 0.5 LSB of 14 bits at 1.98 V. No row holds it,
and it is listed here and in the design review.

The row ``hold_droop_hot`` is met on the present top switch, with
36.0 µV at ff_hot (run Y3). With the earlier switch TOP drifted 69.1 µV
at the VIN = VDD level, where it sits 30 mV above ground with VCM
across the off MSW, whose channel carried about 220 pA into TOP (run
X6, design review row W3). With MSW at L = 0.25 µm in place of 0.15 µm
the current at that level is 18.8 pA. The worst level is now VIN = 0,
where TOP stands at 1.94 V and 115.0 pA leave it. The paths of that
current were not split on the present switch. The second method agrees
with the drift, since 115.0 pA over 1 µs on 3.200 pF is 35.9 µV. The
probe ``topswitch_lvt``, an lvt MSW of the same size, drifts 53.6 µV at
the VIN = VDD level (run P2), so the row catches it, by 9 % over the
limit.


13.4 Attempts on the top switch
-------------------------------

Design review rows W1 and W3 need a top switch whose gate follows TOP on
the low side, because a gate held at a fixed boost above VCM stands
VCM + 0.84 VDD above a TOP kicked to ground, and whose off channel leaks
little with TOP near ground. The attempts are listed below. Attempts 1
to 9 were made on a branch outside the block, with lumped decks of the
cell (runs TS1 and TS2) and with the extracted block (runs TS3 to TS7),
on the slices of run D3. Attempt 10 is the present cell.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Change
     - Result
   * - 1
     - Present switch, MSW boosted from VCM
     - 2.39 V (range) and 2.64 V (settling) at ff on the block schematic
   * - 2
     - Lower boot plate CN pulled to TOP by MT, whose gate VX sits one
       regular-Vt threshold above VCM, weak MN4 to VCM, cascoded MP4
     - 2.05 V to 2.06 V on MP1 to MP3 as SAMPLE_TOP rises, because VX is
       slow and G stays below ground for about 200 ps
   * - 3
     - As 2, with VX lifted fast from SAMPLE_TOP
     - at most 1.986 V at ff in the lumped deck
   * - 4
     - MSW length swept at W = 4 µm to 8 µm
     - channel leakage at ff_hot with TOP at 20 mV: -160 pA
       (L = 0.15 µm), -14 pA (0.25 µm), -68 pA (0.35 µm), -87 pA
       (0.5 µm); tracking at ss_cold 37.0 ns to 49.3 ns
   * - 5
     - Weak MT (0.42 µm wide, L = 1 µm to 4 µm)
     - CN lags TOP, MSW 2.03 V to 2.36 V
   * - 6
     - Strong MT with a regular-Vt diode setting VX
     - MT gate to source 2.00 V to 2.13 V at tt and ff
   * - 7
     - Strong MT with an lvt diode setting VX
     - within 1.98 V at every corner in the lumped deck
   * - 8
     - MP3 removed, because the range bench's operating point latched
       through it with G low; MSW at L = 0.25 µm
     - on the extracted block: MSW 1.96 V (range) and 1.79 V (settling)
       at ff, but MP1 and MP2 2.014 V at the rising edge of SAMPLE_TOP
       and MT 2.001 V in the falling input step; hold droop 36.2 µV at
       ff_hot and 20.6 µV at ss (met); tracking 69.3 ns at ss (met);
       ``top_range`` 323.5 mV at ss (missed), because MT lifts CN before
       G is up and the boost ends at 0.70 VDD in place of 0.84 VDD
   * - 9
     - Boot capacitor twice as long, a delayed gate for MT, a stronger
       MSW, a weaker MP1
     - each worse than 8 on stress or on the turn-on at ss
   * - 10
     - Attempt 8 on the present slices, with the gate VT of MT passed
       from VX by ME (gate G), VT and G held at CN by MXT and MN3
       (gate H) until MP2 is on, a boot capacitor of four fingers, MN4
       of 0.42 µm at L = 0.5 µm, the capacitor MCT on VT and MP4B with
       its gate on VSS (the present cell, Section 4.1)
     - on the extracted block: top_range 39.6 mV (ss_cold) and 17.3 mV
       (ff); hold droop 36.1 µV at ff_hot; tracking 34.0 ns (ss_cold)
       and 13.9 ns (ff); MSW 2.11 V from gate to TOP at ff where the
       plates kick TOP down at the start of sampling, and 2.01 V in the
       falling input step; MP4B, MN3, MXT and MN5 2.00 V to 2.015 V at
       the rising edge of SAMPLE_TOP at ff (runs TP12 to TP16, slices
       of run X12). With the present slices: hold droop 36.0 µV at
       ff_hot, tracking 48.9 ns (ss) and 22.1 ns (ff_hot), top_range
       53.5 mV at ss_cold with the
       delay of 17.5 ns (82.8 mV at ss with 11.5 ns), MSW the worst device only at ss_cold (1.943 V, runs
       Y3 and RG1), and ktc_noise 25.6 µV to 37.5 µV once the noise
       bench settles the block with six events (run NW1)

The stress figures of these attempts come from a reader of the same
definition as ``stress.py`` run on copies of the decks, not from the
committed benches. Attempt 8 shows that following the lower of TOP and
VCM solves the gate stress of MSW and the hold droop at ff_hot, and that
the order of the boost at turn-on is what remains: the boot plate may
follow TOP only once G is up.

Attempt 10 gives that order. The block rows it changes are met at every
corner, and both stress rows stay missed at tt and ff, held by the
slices (Section 13.2). The switch slows the tracking of TOP, so the
published SAMPLE_TOP-to-SAMPLE delay rose from 11.5 ns to 17.5 ns
(Section 9.2). The top
switch alone still exceeds 1.98 V at ff in the cases listed in the
table. The figures of the top switch alone come from ``stress.py``
restricted to the devices that touch a net of the cell, run on the
waveforms of the committed benches.


13.5 Runs
---------

The runs of this section are listed below. Each was made from the
project's root after ``make``.

.. list-table::
   :header-rows: 1
   :widths: 6 64 18 12

   * - Run
     - Command
     - Commit
     - Date
   * - X1
     - ``signoff sim signoff/cdac6.toml range settling --corner ff -j 2
       --out build/signoff/stress_ff``
     - work tree of 9fd5a34 before its commit, same files
     - 2026-12-24
   * - X2
     - ``signoff sim signoff/cdac6.toml hold settling --corner ff_hot -j 2
       --out build/signoff/hot``
     - 9fd5a34
     - 2026-12-24
   * - X3
     - ``signoff sim signoff/cdac6.toml settling --corner ff_hot -j 1 --out
       build/signoff/fix1``
     - work tree of fabdbe5 before its commit, same files
     - 2026-12-24
   * - X4
     - ``signoff sim signoff/cdac6.toml switch_unit --corner ff_hot,ff -j 2
       --out build/signoff/unit_hot``
     - 9fd5a34
     - 2026-12-24
   * - X5
     - ``signoff sim signoff/cdac6.toml switch_unit --corner ff_hot -j 1
       --out build/signoff/unit_hot2``
     - fabdbe5
     - 2026-12-24
   * - X6
     - ``signoff sim signoff/cdac6.toml settling hold --corner
       ss_cold,ss,ff_hot -j 2 --out build/signoff/fix2``
     - fabdbe5
     - 2026-12-24
   * - X7
     - ``signoff sim signoff/cdac6.toml range settling --corner ff -j 2
       --out build/signoff/x7`` (the range run was stopped to free
       memory, and only settling gave figures)
     - 2087aa8
     - 2026-12-24
   * - X8
     - ``signoff sim signoff/cdac6.toml range --corner ff,ss_cold -j 2
       --out build/signoff/x8``
     - 3df34c3
     - 2026-12-24
   * - X10
     - ``signoff sim signoff/cdac6.toml range --corner ff -j 1 --out
       build/signoff/x10``, ``stress.py`` printing the window start
     - work tree of c116331 before its commit, same ``stress.py``
     - 2026-12-24
   * - X11
     - ``signoff sim signoff/cdac6.toml range --corner ff -j 1 --out
       build/signoff/x11``, with the check lines of the second method
     - c116331
     - 2026-12-24
   * - X12
     - ``signoff sim signoff/cdac6.toml range settling --corner
       tt,ss,ss_cold -j 4 --out build/signoff/x12``
     - d4eff41
     - 2026-12-24
   * - X13
     - ``signoff run signoff/cdac6.toml --only drc,lvs,pex -j 3``
     - 2087aa8
     - 2026-12-24
   * - X14
     - ``signoff sim signoff/cdac6.toml range_delay --corner ss,ff_hot -j 2
       --out build/signoff/x14`` (the ff_hot run was stopped to free
       memory)
     - 82bfc6b
     - 2026-12-24
   * - X15
     - ``signoff sim signoff/cdac6.toml range_delay --corner ff_hot -j 1
       --out build/signoff/x15``
     - 82bfc6b
     - 2026-12-24
   * - X16
     - ``signoff sim signoff/cdac6.toml hold --corner ss_cold,ff -j 2 --out
       build/signoff/x16``
     - be8d220
     - 2026-12-24
   * - C4
     - ``.ci/run`` in a clean clone with an empty HOME, under
       ``taskset -c 2-5``
     - 82bfc6b
     - 2026-12-24
   * - C2
     - ``.ci/run`` in a clean clone with an empty HOME, under
       ``taskset -c 0,1``
     - 82bfc6b
     - 2026-12-24
   * - TP12 to TP16
     - ``signoff sim signoff/cdac6.toml BENCH --corner CORNER -j 1
       --out build/signoff/TPn`` with range at ss_cold (TP12) and ff
       (TP13), settling at ss_cold (TP14) and ff (TP15) and hold at
       ff_hot (TP16), the waveforms kept for the top-switch reading
     - 37849d4
     - 2026-12-24
   * - TS1 to TS7
     - Runs of the top-switch attempts on a branch outside this
       repository (its commit 70067c3, slices of run D3): ``ngspice -b``
       on lumped decks of the cell (TS1, TS2), ``signoff sim
       signoff/cdac6.toml range settling hold --corner
       ff,ff_hot,ss,ss_cold,tt -j 2``, stopped after 8 of 15 runs (TS3),
       ``signoff sim signoff/cdac6.toml hold --corner
       ff_hot,ss,ff,tt,ss_cold -j 1`` (TS4), ``ngspice -b`` on copies of
       the extracted range and settling decks at ff (TS5, TS6) and
       ``signoff sim signoff/cdac6.toml range --corner ss`` (TS7)
     - none in this repository
     - 2026-12-24
   * - K1
     - ``ngspice -b`` on two operating-point decks of single devices at
       ff_hot with the kit's ff models (not committed)
     - none
     - 2026-12-24
   * - P1
     - ``signoff sim signoff/cdac6.toml hold --corner ff_hot -j 1``, on a
       clone of 9fd5a34 with ``tests/probes/topswitch_lvt.patch`` applied
     - 9fd5a34 and the probe
     - 2026-12-24
   * - SO1
     - ``signoff sim signoff/cdac6.toml range --corner ff,ss_cold -j 2
       --out build/signoff/SO1``, REN in the middle of the PG stack
     - 1808acc
     - 2026-12-24
   * - SO2
     - ``signoff sim signoff/cdac6.toml range settling --corner ff -j 2
       --out build/signoff/SO2``
     - work tree of a27bdf5 before the gate columns were reordered, same
       circuit
     - 2026-12-24
   * - SO3
     - ``signoff sim signoff/cdac6.toml range settling --corner ss_cold -j 2
       --out build/signoff/SO3``
     - a27bdf5
     - 2026-12-24
   * - SO4
     - ``signoff sim signoff/cdac6.toml range settling --corner tt -j 2
       --out build/signoff/SO4``
     - a27bdf5
     - 2026-12-24
   * - SO5
     - ``signoff sim signoff/cdac6.toml range settling --corner ff,ss -j 2
       --out build/signoff/SO5``
     - a27bdf5
     - 2026-12-24
   * - SO6
     - ``signoff sim signoff/cdac6.toml range --corner ff,tt -j 2 --out
       build/signoff/SO6``
     - work tree of 2f3539d before its commit, same files
     - 2026-12-24
   * - SO7
     - ``signoff sim signoff/cdac6.toml settling --corner ff,ss_cold -j 2
       --out build/signoff/SO7``
     - 2f3539d
     - 2026-12-24
   * - SO8
     - ``signoff sim signoff/cdac6.toml range --corner ss_cold,ss -j 1
       --out build/signoff/SO8``
     - 2f3539d
     - 2026-12-24
   * - SO9
     - ``signoff sim signoff/cdac6.toml settling --corner tt,ss -j 1 --out
       build/signoff/SO9``
     - 2f3539d
     - 2026-12-24
   * - SO11
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       ff,ss_cold --at input=0.5 -j 2 --out build/signoff/SO11``
     - work tree of 339ec13 with the threshold reads of the regular-Vt
       VSUB devices, as committed next
     - 2026-12-24
   * - DB1
     - ``signoff sim signoff/cdac6.toml settling --corner tt,ff -j 2 --out
       build/signoff/DB1``
     - 6aabee9
     - 2026-12-24
   * - DB2
     - ``signoff sim signoff/cdac6.toml settling range --corner ss,ss_cold
       -j 2 --out build/signoff/DB2``
     - 6aabee9
     - 2026-12-25
   * - DB3
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ff -j 2 --out build/signoff/DB3``
     - 6aabee9
     - 2026-12-24
   * - DB4
     - ``signoff sim signoff/cdac6.toml settling --corner ff_hot -j 1 --out
       build/signoff/DB4``
     - 6aabee9
     - 2026-12-25
   * - DB5
     - ``ngspice -b run.sp`` in a copy of the ff folder of run DB1 (its
       ``run.sp``, ``cells.spice`` and the ``.spiceinit`` that signoff
       writes), the raw file kept and read per device with the functions
       of ``stress.py`` (not committed); its figures equal those of DB1
     - 6aabee9
     - 2026-12-25
   * - DB6
     - ``signoff sim signoff/cdac6.toml settling --corner ff -j 1 --out
       build/signoff/DB6``, in a work tree of 4c536b8 (the slices of run
       Y3)
     - 4c536b8
     - 2026-12-25
   * - DB7
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       tt,ff -j 1 --out build/signoff/DB7``, in the same work tree
     - 4c536b8
     - 2026-12-25
   * - DB8
     - As DB5, in a copy of the ff folder of run DB6; its figures equal
       those of DB6
     - 4c536b8
     - 2026-12-25
   * - DB9
     - ``ngspice -b`` on lumped decks of the DBL gate at tt, ss and ff, with
       the NGB gate devices and 2 fF as the load of DBL (not committed)
     - none
     - 2026-12-24
   * - DB10, DB11
     - As DB5, in copies of the tt folder of run DB1 (DB10) and of the
       ff_hot folder of run DB4 (DB11); their figures equal those of DB1
       and DB4
     - 6aabee9
     - 2026-12-25
   * - Y0
     - ``signoff sim signoff/cdac6.toml hold --corner ss_cold,ff -j 2
       --out build/signoff/h1``
     - 220ef91
     - 2026-12-24
   * - Y1
     - ``signoff run signoff/cdac6.toml -j 4``
     - a7a08bd
     - 2026-12-24
   * - Y2
     - ``signoff run signoff/cdac6.toml -j 2``
     - 0608fe4
     - 2026-12-24
   * - Y3
     - ``signoff run signoff/cdac6.toml -j 4``
     - 203f64e
     - 2026-12-24
   * - Z1 to Z7
     - ``ngspice -b`` on copies of extracted decks of run Y0 and later
       (not committed): the hold operating point at ss_cold with the
       sparse solver and KLU (Z1), a 200 ns hold transient at ss_cold
       (Z2), the hold bench at ss with largest steps of 2 ns and 10 ns
       (Z3), the settling bench at ss with 2 ns (Z4), and the settling
       deck of run Y3 at tt read and left at once, as it is (Z5), with
       ``set ng_nomodcheck`` (Z6) and without its capacitors (Z7)
     - 220ef91 to 203f64e
     - 2026-12-24
   * - P2
     - ``signoff sim signoff/cdac6.toml hold --corner ff_hot -j 1 --out
       build/signoff/P2``, on a clone of 203f64e with
       ``tests/probes/topswitch_lvt.patch`` applied
     - 203f64e and the probe
     - 2026-12-24
   * - RD1
     - ``signoff sim signoff/cdac6.toml range_delay --corner
       ss,ss_cold,tt,ff,ff_hot -j 2 --out build/signoff/RD1`` (the ff_hot
       run was stopped to free memory)
     - 203f64e
     - 2026-12-24
   * - RD2
     - ``signoff sim signoff/cdac6.toml range_delay --corner ff_hot -j 1
       --out build/signoff/RD2``
     - 203f64e
     - 2026-12-25
   * - NQ1
     - ``signoff sim signoff/cdac6.toml noise --corner ss_cold,tt --at
       noise_scale=0 --at events=14 -j 2 --out build/signoff/NQ1``
     - 203f64e
     - 2026-12-24
   * - NW1
     - ``signoff sim signoff/cdac6.toml noise --corner tt,ss,ss_cold,ff
       -j 4 --out build/signoff/NW1``
     - 4c536b8
     - 2026-12-24
   * - RG1
     - ``signoff sim signoff/cdac6.toml range --corner ff,ss,tt,ss_cold
       -j 2 --out build/signoff/RG1``
     - 730e5ba
     - 2026-12-25
   * - NL2
     - ``signoff sim signoff/cdac6.toml noise_long --corner ff_hot --at
       events=250 -j 1 --out build/signoff/NL2``
     - 730e5ba
     - 2026-12-25
   * - Y4
     - ``signoff run signoff/cdac6.toml -j 6``
     - e348b50
     - 2026-12-25
   * - RG2
     - ``signoff sim signoff/cdac6.toml range --corner ff -j 1 --out
       build/signoff/RG2``
     - 14cde04
     - 2026-12-25
   * - RX1
     - ``signoff sim signoff/cdac6.toml range --corner tt,ss --at
       temp=-40,27 -j 2 --out RX1``
     - 8aeeb48
     - 2026-12-25
   * - C6
     - ``taskset -c 0,1 .ci/run`` on a clean clone, empty HOME
     - e3cbbf7
     - 2026-12-25
   * - C7
     - ``taskset -c 0,1 .ci/run`` on a clean clone, empty HOME
     - 8e86d8e
     - 2026-12-25
   * - NB1 to NB3
     - ``ngspice -b run.sp`` on copies of the tt deck of ``signoff sim
       signoff/cdac6.toml noise --corner tt --at events=4 -j 1``, NB2
       and NB3 with the step bound
     - 8e86d8e and work tree
     - 2026-12-25
   * - NB4
     - ``signoff sim signoff/cdac6.toml noise --corner tt,ss,ss_cold,ff
       -j 4 --out NB4``
     - work tree of 8e86d8e, committed as the step bound
     - 2026-12-25
   * - VS1
     - ``signoff sim signoff/cdac6.toml settling --corner tt,ss,ss_cold,ff
       -j 4 --out build/signoff/VS1``
     - c8ef73d
     - 2026-12-25
   * - VS2
     - ``signoff sim signoff/cdac6.toml settling --corner tt --at vdd=1.62
       --at temp=-40 -j 1 --out build/signoff/VS2``
     - c8ef73d
     - 2026-12-25
   * - VS3
     - ``signoff sim signoff/cdac6.toml settling --corner ss --at vdd=1.62
       --at temp=27 -j 1 --out build/signoff/VS3``
     - c8ef73d
     - 2026-12-25
   * - VR1
     - ``signoff sim signoff/cdac6.toml switch_ron --schematic --corner
       ss_cold,tt,ss,ff,ff_hot -j 2 --out build/signoff/VR1``
     - work tree of c8ef73d with the lvt VSUB gate, as committed in
       73f9165
     - 2026-12-25
   * - VR2
     - ``signoff sim signoff/cdac6.toml switch_ron --schematic --corner
       tt,ss,ff --at temp=-40,27,125 --at vdd=1.62 -j 2 --out
       build/signoff/VR2``
     - the same work tree as VR1
     - 2026-12-25
   * - VU1
     - ``signoff sim signoff/cdac6.toml switch_unit --schematic --corner
       tt,ss,ss_cold,ff,ff_hot -j 3 --out build/signoff/VU1``
     - the same work tree as VR1
     - 2026-12-25
   * - VF1
     - ``signoff run signoff/cdac6.toml -j 5 --out build/signoff/VF1``
     - 73f9165
     - 2026-12-25
   * - VF2
     - ``signoff sim signoff/cdac6.toml settling --corner tt --at vdd=1.62
       --at temp=-40 -j 1 --out build/signoff/VF2``
     - 73f9165
     - 2026-12-25
   * - VF3
     - ``signoff sim signoff/cdac6.toml settling --corner ss --at vdd=1.62
       --at temp=27 -j 1 --out build/signoff/VF3``
     - 73f9165
     - 2026-12-25
   * - VO3
     - ``signoff sim signoff/cdac6.toml switch_order --schematic --corner
       ss_cold,ff --at input=0.5 -j 2 --out build/signoff/VO3``
     - ea9dd85
     - 2026-12-25
   * - VSC1
     - ``signoff sim signoff/cdac6.toml settling --schematic --corner
       ss_cold -j 1 --out build/signoff/VSC1``
     - ea9dd85
     - 2026-12-25
   * - T1
     - ``ngspice -b run.sp`` under ``/usr/bin/time -v`` on two copies of
       the tt deck of run VF1, one of them cut to 1250 ns, both at once
     - 73f9165
     - 2026-12-25
   * - C11
     - ``taskset -c 0,1 .ci/run`` on a clean clone, empty HOME
     - bf37e9c
     - 2026-12-25
   * - DS1
     - ``make datasheet`` on a clean clone, two simulations at a time,
       beside run C11
     - ea9dd85
     - 2026-12-25
   * - RX2
     - ``signoff sim signoff/cdac6.toml range --corner ss --at vdd=1.98
       --at temp=-40 -j 1 --out build/signoff/RX2``
     - ea9dd85
     - 2026-12-25
