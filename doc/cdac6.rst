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

The unit capacitor array ``cdac6_array`` is drawn and signed off. The
switch slices, the top switch and the block layout are not drawn yet, and
every binding row of the block stands open in ``signoff/pending``.

Figures marked *run A* come from the sign-off run of 2026-12-23
(``signoff run signoff/cdac6.toml``, signoff 1.6c) on the sources of the
commit that added this datasheet.


1. Unit capacitor
=================

The unit is a ``sky130_fd_pr__cap_mim_m3_1`` drawn by
``miltile.capacitor``. Its values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Source
   * - Drawn capm, W by L
     - 5 µm by 5 µm
     - ``blocks/cdac6/layout.py``
   * - Capacitance, nominal
     - 53.05 fF
     - kit model, 2 fF/µm² on (W + 0.15 µm)(L + 0.15 µm)
   * - Capacitance, second method
     - 53.05 fF
     - ngspice AC on the kit model, ``tests/test_capacitor.py``
   * - Mismatch σu
     - 0.091 %
     - kit model, 0.47 % over the root of the area in µm²
   * - Bottom plate (met3) margin around capm
     - 0.14 µm
     - rule capm.3
   * - Bottom-plate tab
     - 1 µm by 1 µm
     - lower left corner, holds the ``B[i]`` port
   * - via3 field on capm
     - 12 by 12 cuts
     - rules via3.1_a, via3.2 and capm.4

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

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Function
   * - TOP
     - met5
     - top plate of the 64 active units
   * - VSS
     - met4
     - dummy ring, top and bottom plates
   * - B[0] to B[63]
     - met3
     - bottom plate of one active unit each, labelled on its tab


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

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Group
     - Units
     - Ports
   * - b0
     - 1
     - B[0]
   * - b1
     - 2
     - B[1] to B[2]
   * - b2
     - 4
     - B[3] to B[6]
   * - b3
     - 8
     - B[7] to B[14]
   * - b4
     - 16
     - B[15] to B[30]
   * - b5
     - 32
     - B[31] to B[62]
   * - T
     - 1
     - B[63]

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


4. Sign-off of the array
========================

The results of run A on ``cdac6_array`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (FEOL, BEOL and grid) nor in
       Magic's full rules
   * - lvs
     - 100 devices and 66 ports match the xschem netlist
   * - pex
     - 430.3 fF of wiring capacitance
   * - area
     - 13 330 µm² (``cdac6_array.area_um2``)

The wiring capacitance of run A is split by net pair below. The split was
summed from the coupling capacitors of the extracted netlist that run A
wrote. It is an early look at the top-plate parasitic, and the row
``top_parasitic`` will be measured by its own bench on the whole block.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net pair
     - Capacitance (fF)
     - Note
   * - TOP to B[i], all units
     - 168.0
     - 2.62 fF a unit, the same for every unit within 0.004 fF
   * - TOP to substrate
     - 93.8
     - met4 grid and met5 exit
   * - TOP to VSS
     - 3.9
     - dummy ring
   * - B[i] to substrate
     - 64.2
     - 1.00 fF a unit
   * - B[i] to B[j] and B[i] to VSS
     - 8.0
     -
   * - VSS to substrate
     - 92.5
     -

The fringe from TOP to each bottom plate adds to that unit's weight and
is the same for every active unit. TOP to the other nets is 97.7 fF, or
2.9 % of the array capacitance, against the specification's 15 %.


5. Run time
===========

The array is drawn in 0.4 s, and its drc, lvs and pex items take about
5 s in run A.
