# miltile

miltile is a Python library that draws SKY130 layout primitives for precision mixed-signal blocks with `klayout.db`. It draws unit-capacitor arrays of `sky130_fd_pr__cap_mim_m3_1` with dummy rings and common-centroid maps, multi-finger `nfet_01v8` and `pfet_01v8` devices and their lvt variants, guard rings and via stacks, and matched transistor groups: interdigitated pairs and mirrors in common centroid (`miltile/pair.py`), which are not yet signed off as cells. Every rule value the library draws with is read from the kit's own KLayout deck and Magic tech file under `$PDK_ROOT`, and the stricter of the two is used.

The first release proves the library on two blocks. `cdac6` is the 6-bit unit-element main CDAC of a 14-bit capacitor-resistor SAR ADC for image-sensor columns. `strongarm` will be a StrongARM comparator drawn in xschem from the library's pair and mirror cells. The pair and mirror generators exist, but the comparator's cells, their sign-off and the comparator itself do not yet, and every `strongarm` item stands open in `signoff/pending`.

## 1. Getting started

On a fresh machine of the project's kind (SKY130 in `$PDK_ROOT`, with xschem, KLayout, Magic, netgen, ngspice, OpenVAF and `signoff` on the PATH), two commands are needed.

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and schematic netlist under `build/`, runs `signoff run` on `signoff/<block>.toml` of every block that has one (`signoff/cdac6.toml` and `signoff/strongarm.toml`) and prints `signoff/pending` |
| `make test` | runs the library tests with pytest |
| `make datasheet` | installs CACE into `.venv`, runs the CACE datasheet of `cdac6` over supply, temperature and process corners on the schematic and rewrites `doc/cdac6_datasheet.rst`; outside CI, and it took 129 minutes for 51 points with two simulations at a time on a shared machine (ea9dd85) |

`make` alone builds the layouts and netlists, and installs the Python dependencies (`klayout`, `numpy`, `pytest`, `pyyaml`) into `.venv`. `make map` rewrites the committed common-centroid map from its generator.

The `Makefile` holds only generic rules. Each block names its cells, sources, testbenches and `make check-matching` commands in its fragment `blocks/<block>/block.mk`, which the `Makefile` includes. Its layouts are drawn by `python -m blocks.<block>.layout`, and `python -m blocks.<block>.schematic --check` gates its netlists. The names that a fragment sets are listed at the head of the `Makefile`, and `.ci/run` signs off the same blocks as `make signoff`, those that `make signoff-configs` prints.

## 2. Sign-off

The project needs the `signoff` command that is installed on the machine. It runs the kit's DRC in KLayout and Magic, extracts each layout with Magic, runs LVS in netgen and simulates the benches on the extracted netlists. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

The limits are the specification's. They are kept in `signoff/cdac6.limits.toml` and `signoff/strongarm.limits.toml`, which are unchanged copies of the locked files, and `signoff/cdac6.toml` and `signoff/strongarm.toml` include them.

`.ci/run` and `make signoff` give `signoff run` a bounded number of simulations at a time, because without `-j` it starts as many as the process has cores. `make signoff-jobs` prints the number: the cores that the process may use, but at most five. One simulation of the extracted block peaked at 3.78 GB (run VF1 of `doc/cdac6.rst`), most of it ngspice's copies of the kit's models for each of the block's transistors, so five fit in 20 GB and leave room on the 24 GB of the smallest machine for signoff itself and the system. On a machine of two cores `signoff run` takes two at a time.

## 3. Blocks

The state of each cell is listed below, from `signoff run signoff/cdac6.toml -j 5` on commit 73f9165 (run VF1 of `doc/cdac6.rst`).

| Cell | State | drc | lvs | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|
| `cdac6_array` | 8 by 8 active core of 5 µm units inside one dummy ring, with its plate routes | pass | pass | 13 714 | 665.1 |
| `cdac6_slice` | bottom-plate slice, make-before-break at both ends of sampling, a rising unit held on VREFN until the falling units' NMOS are on, DBL pulled down through a cascode | pass | pass, 46 devices | 816.4 | 148.3 |
| `cdac6_slice_term` | terminating-unit slice, VIN and VSUB gates of lvt devices | pass | pass | 352.8 | 54.5 |
| `cdac6_topswitch` | bootstrapped top-plate switch to VCM whose boot plate follows the lower of TOP and VCM | pass | pass | 767.6 | 83.5 |
| `cdac6` | whole block: array, 63 slices, terminating slice and top switch | pass | pass, 3 037 devices | 98 418 | 13 055 |

The comparator's cells and the pair and mirror generators at their smallest and largest sizes are listed below, from `signoff run signoff/strongarm.toml -j 2` on the work tree that was committed with them. Their sizes are kept in `blocks/strongarm/sizes.toml`, which the layout generator and the schematic writer both read. The comparator itself is not built yet, so its rows stay open in `signoff/pending`.

| Cell | Generator and devices | drc | lvs | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|---|
| `sa_input` | pair, `nfet_01v8`, 8 fingers of 2 µm by 0.3 µm a side, common source | pass | pass | 149.3 | 26.3 |
| `sa_latch_n` | pair, `nfet_01v8`, 4 fingers of 1 µm by 0.15 µm a side, two sources | pass | pass | 102.7 | 18.3 |
| `sa_latch_p` | pair, `pfet_01v8_lvt`, 4 fingers of 2 µm by 0.35 µm a side, common source | pass | pass | 93.4 | 24.5 |
| `sa_reset` | mirror of four `pfet_01v8` of 4 fingers of 0.5 µm by 0.15 µm, no diode | pass | pass | 135.4 | 36.0 |
| `pair_min` | pair, `nfet_01v8`, 2 fingers of 0.42 µm by 0.15 µm a side | pass | pass | 57.6 | 9.3 |
| `pair_big` | pair, `pfet_01v8`, 16 fingers of 1 µm by 0.15 µm a side, two sources | pass | pass | 350.3 | 97.4 |
| `mirror_min` | mirror, `nfet_01v8`, 2 and 2 fingers of 0.42 µm by 0.15 µm, diode | pass | pass | 45.7 | 6.2 |
| `mirror_big` | mirror, `nfet_01v8`, 16 and 32 fingers of 1 µm by 0.5 µm, diode | pass | pass | 264.9 | 49.8 |
| `strongarm` | not started | | | | |

The block's rows are listed below from run VF1, each the worst over the corners that the row names or the 40 samples. Every row but the two stress rows is met, and those two stand open in `signoff/pending`.

| Row | Figure | Limit | State |
|---|---|---|---|
| dnl | 0.0099 LSB6 (ff) | 0.1 | met |
| dnl_mc | 0.0224 LSB6 (tt, sample 39) | 0.1 | met |
| inl | 0.0060 LSB6 (ff) | 0.1 | met |
| inl_mc | 0.0146 LSB6 (tt, sample 39) | 0.1 | met |
| top_parasitic | 3.66 % (ff) | 15 % | met |
| settling | 34.7 ns (ss_cold), a VSUB step of the sub-DAC search | 100 ns | met |
| tracking | 48.9 ns (ss) | 100 ns | met |
| tracking_hot | 22.1 ns (ff_hot) | 100 ns | met |
| hold_droop | 20.6 µV (ss) | 49 µV | met |
| hold_droop_hot | 36.2 µV (ff_hot) | 49 µV | met |
| top_range | 53.5 mV (ss_cold) | 100 mV | met |
| ktc_noise | 37.5 µV (ss) | 50 µV | met |
| stress_range | 2.320 V (ff); 2.103 V at tt, met at ss and ss_cold | 1.98 V | missed, pending |
| stress_settling | 2.211 V (ff); 2.031 V at tt, met at ss and ss_cold | 1.98 V | missed, pending |
| area | 98 418 µm² | 100 000 µm² | met |

The own rule deck for matched arrays, tap rings, pairs and mirrors runs as `make check-matching`, with each block's commands in its fragment `blocks/<block>/block.mk`. For a pair or a mirror it reads each device's fingers from the GDS and fails where a finger centroid lies more than a tenth of the finger pitch off the cell's centroid, where finger counts, widths or lengths differ from the pattern, or where the tap ring is open or of the wrong type. The datasheet of `cdac6` is `doc/cdac6.rst`, with the switch sizing runs in its Section 4 and the settling, hold, range and noise benches in Sections 7 to 10. Its CACE datasheet `cace/cdac6.yaml` covers the settling, range and hold benches over the whole supply, temperature and process range on the schematic, and `make datasheet` writes it out as `doc/cdac6_datasheet.rst`. The committed one was generated at ea9dd85, the present block. On the schematic, `top_range` is missed at 10 of its 27 points, at every point at -40 °C (101 mV to 171 mV) and at ss, 1.62 V and 27 °C (103 mV), while the extracted block meets the row at tt and -40 °C (39.1 mV) and at ss, 1.62 V and 27 °C (23.4 mV) (run RX1 of `doc/cdac6.rst`, Section 9.3, on the block before the VSUB gate changed) and at ss, 1.98 V and -40 °C (33.0 mV, run RX2, the present block). The other cold points have not been run on the extracted block, and the crossings row of `signoff/pending` holds them. The settling row is met at every point of the schematic, at most 24.0 ns (ss, 1.62 V, -40 °C), and the hold droop on the schematic is at most 40.6 µV (ff, 1.98 V, 125 °C). The review of the plan and the tests or runs that cover each finding are kept in `doc/design_review.rst`.

## 4. Packages

Every package that the requirements name is served here and used as named: `klayout.db` for drawing, xschem for schematics, Magic and netgen through `signoff`, ngspice, and CACE for the datasheet runs.

CACE is the PyPI package `cace`, pinned in the extra `datasheet` of `pyproject.toml`, which `make datasheet` installs into `.venv`. It runs `cace/cdac6.yaml` on the schematic netlist of `cdac6`. Its templates are the testbenches `benches/cdac6/tb_range.sch`, `tb_settling.sch` and `tb_hold.sch`, each with one code block added by `cace/datasheet.py` for the corner's models, the temperature, `vdd` and the netlist. The data file that CACE reads at each point is left empty by that block, and the figures are read by CACE's post-processing hook of the ngspice tool, `postprocess` in `cace/datasheet.py`, from the `name = value` lines that ngspice prints. CACE runs all three testbenches, so none of them is run by batch ngspice outside it. The linearity and parasitic benches read the capacitors of the extracted block and stay with `signoff`. CACE does not run the noise bench `benches/cdac6/tb_noise.sch`: it forces the gate of the top switch by its extracted net name, which the schematic does not have, and one point takes 13 to 15 minutes of one core (run Y4). It reads its noise samples through the XSPICE code model `filesource` of ngspice, from `analog.cm`, which ngspice's own `spinit` loads. Its step is bounded in each event's window of samples by the Verilog-A model `benches/cdac6/stepbound.va`, which `make` compiles with OpenVAF to `build/osdi/stepbound.osdi` and the deck loads by `pre_osdi`. Batch ngspice runs it instead, through `signoff run` at the four corners and through `signoff sim` at the hot, low-capacitance crossing (`doc/cdac6.rst`, Section 10).

## 5. Repository

| Path | Contents |
|---|---|
| `miltile/` | the library: kit values, unit capacitor, array, maps, MOS strips and devices, logic gates, guard rings, via stacks, channel router, switch cells |
| `blocks/` | one package for each block, whose modules are imported as `blocks.<block>.<module>` |
| `blocks/cdac6/` | block generators, make fragment and the committed map |
| `blocks/strongarm/` | size table of the comparator's cells, their layout generator, schematic writer and make fragment |
| `benches/cdac6/` | testbench decks and their generator, and the Verilog-A step bound of the noise bench |
| `xschem/` | schematics, symbols and the project `xschemrc` |
| `signoff/` | sign-off configuration, limit copies, `pending` |
| `cace/` | CACE datasheet `cdac6.yaml` and `datasheet.py`, which writes its templates, reads its figures and writes `doc/cdac6_datasheet.rst` |
| `tests/` | pytest files, `cases/` for own inputs, `faults/` for the planted-fault patches |
| `doc/` | datasheets and the design review table |
