# protrace

protrace is a Python library of SG13G2 analog layout primitives written on klayout.db, and the blocks built from them. The first block is the 3.3 V rail-to-rail baseband amplifier of a 915 MHz direct-conversion receiver, built from sg13_hv_nmos and sg13_hv_pmos devices. Every cell is described by one frozen parameter object in `cells/`, and the same object gives the cell's layout, SPICE subcircuit, CDL netlist, LEF abstract and report.

Devices are the kit's SG13_dev PCells, so the layout generators run inside `klayout -zz -r` with `KLAYOUT_PATH` at the kit's klayout folder. Layer numbers and design rules are read from the kit's own files at run time.

## Cells

Every primitive instance of the amplifier is a cell of its own, built and signed off alone, that takes its device sizes, unit counts and nets from the sized parameter object in `cells/amp.py`; a new sizing reaches every layout at the next `make`. Each cell has its own guard ring, and its ports are the amplifier's nets that leave it. The cell amp places the fourteen parts (thirteen transistor cells and comp) as instances in four rows and joins them with the channel router; its floorplan is in `cells/amp_block.py`.

| Cell | Devices | Placement | Ring |
| --- | --- | --- | --- |
| amp | the 3.3 V rail-to-rail amplifier, sized by `protrace.sizing.amp`: every device in one of the parts below | PMOS rows above with pair_hvp's own well and comp at the end of the top row, NMOS rows below, three routing channels | the parts' own rings tied to VDD and VSS on Metal1, and an outer ptap ring on VSS |
| pair_hvn | MN1, MN2: the NMOS input pair, four units each | ABBA, a dummy at each end | ptap on VSS |
| pair_hvp | MP1, MP2: the PMOS input pair, four units each | two-row cross-coupled quad, own NWell | ntap on STP, its common source and bulk |
| mirror_bias_n | MB0 (IBIAS reference), MB1 to MB3, MTN | one point-symmetric row | ptap on VSS |
| mirror_bias_p | MPB (PB reference), MTP, MP3, MP4, MT1, MT2 | three point-symmetric rows with two fillers | ntap on VDD |
| mirror_switch_n | MXN1 (XN reference), MXN3: the 1:3 switch mirror as 2 and 6 units | BABBBBAB | ptap on VSS |
| mirror_switch_p | MXP1 (XP reference), MXP3 | BABBBBAB | ntap on VDD |
| mirror_sum_n | MM1, MM2 and their cascodes MC3, MC4 | ABBA under CDDC | ptap on VSS |
| row_cascode_p | MC1, MC2, MPC, MSWP, MSU, MKN (XN keep-alive) | one row | ntap on VDD |
| row_cascode_n | MNC, MSWN, MKP (XP keep-alive) | one row | ptap on VSS |
| row_classab_p | MFP (the floating current source), MAP, MSP1, MSP2 | one row | ntap on VDD |
| row_classab_n | MAN, MSN1, MSN2 | one row | ptap on VSS |
| row_output_p | MOP, eight units | one row | ntap on VDD |
| row_output_n | MON, two units | one row | ptap on VSS |
| miller_caps | CM1, CM2: one 20 x 20 um cmim unit each | side by side on one bottom plate, mirror images, no dummies | ptap on VSS |
| nulling_resistors | RZ1, RZ2: two rppd units in series each | ABBA, a dummy at each end | ptap on VSS |
| comp | both Miller branches: miller_caps and nulling_resistors placed as instances and joined by the channel router (M1, M2) | the cap array above, the resistor array below, the channel over their abutting ring sides | the two arrays' ptap rings on VSS, abutting |

The amplifier's ports are VDD, VSS, INP, INN, OUT and IBIAS (5 uA sourced into the cell from VDD). Its datasheet is `doc/amp.rst`, with the extraction report in `doc/extraction.rst` and the figures over the supply and temperature crossings in `doc/crossings.rst`. Its sizing, budget and measured figures are in `doc/sizing.rst`, its symbol and Verilog-A model in `doc/amp_model.rst`, the primitives' generators, placements and routing in `doc/primitives.rst`, the channel router in `doc/router.rst`, the amplifier's layout in `doc/amp_layout.rst`, and the time that CI takes in `doc/ci.rst`.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every cell (GDS, SPICE, LEF, CDL), runs the own checks, which write the report, and runs the kit's KLayout LVS deck on every cell |
| `make draw-CELL` | builds one cell's views without the own checks or the kit's deck, as the layout faults need |
| `make test` | runs `make`, writes sign-off's extracted netlist of every cell with `signoff extract` (for the coupling test), runs the test suite (`python3 -m pytest`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `make views` | copies the built SPICE, CDL and LEF views into `views/`, the gm/ID tables into `protrace/sizing/tables/` and the sized parameter object into `cells/amp.py`, for committing |
| `make amp` | builds the amplifier's layout and views, runs its own checks and the kit's LVS deck, like any cell |
| `make gmid` | sweeps the gm/ID tables, one single-threaded ngspice run per device and corner |
| `make sizing` | sizes the amplifier from the committed tables into `build/sizing/amp.py`, which sign-off compares with `cells/amp.py` |
| `make veriloga` | compiles the amplifier's Verilog-A model with OpenVAF into `build/veriloga/amp.osdi` |
| `make veriloga-model` | fits the model to the last sign-off run in `build/signoff/amp` and writes `views/veriloga/amp.va` and `views/veriloga/amp_figures.json`, for committing |
| `make veriloga-compare` | runs the op, swing and loop benches at tt on the model and on the extracted amplifier and writes `doc/amp_model_figures.rst` |
| `make datasheet` | writes the amplifier's datasheet `doc/amp.rst`, its plots in `doc/figures/` and the extraction report `doc/extraction.rst` from the last sign-off run in `build/signoff/amp`, and refuses a run whose inputs have changed since |
| `make datasheet-case` | cuts the last sign-off run down to the small copy in `tests/cases/datasheet/` on which the datasheet's test builds it |
| `make crossings` | runs the op, loop and swing benches on the extracted amplifier at the supply, temperature and passive crossings outside sign-off's corners, outside CI, and writes `doc/crossings.rst` |
| `make loop-crossings` | runs the loop bench on the schematic at ss -40 C and ff 85 C, each at 3.0, 3.3 and 3.6 V, outside CI, and writes `doc/sizing_crossings.rst` |

`.ci/run` installs what CI needs and calls `make test`.

## Outputs

| Output | Path |
| --- | --- |
| GDS | build/gds/CELL.gds |
| SPICE subcircuit | build/spice/CELL.spice, committed in views/spice/ |
| LEF abstract | build/lef/CELL.lef, committed in views/lef/ |
| CDL netlist | build/cdl/CELL.cdl, committed in views/cdl/ |
| xschem symbol of amp | views/symbols/amp.sym |
| Verilog-A model of amp | views/veriloga/amp.va with its subcircuit wrapper views/veriloga/amp_model.spice and the figures it was fitted to, views/veriloga/amp_figures.json |
| kit LVS report | build/kitlvs/CELL.json: the verdict, the first error, the schematic's device count and the deck's time; the deck's own files in build/kitlvs/CELL/ |
| routing report | build/route/amp.json: the parts' places, each channel's tracks against its density, the feedthroughs and port leads, per net the length on each metal and the count of each via type that the router and the feedthroughs drew, and every shape drawn outside the router (port leads, ring ties, the VDD strap, the outer ring) |
| report | build/report/CELL.json: area, bounding box, centroid and found and declared unit counts of every matched group, rings, pin centres, pin labels without a shape, and per net the drawn length on each metal and the count of each via type |
| gm/ID tables | build/gmid/DEVICE_CORNER.csv, committed in protrace/sizing/tables/ |
| sizing report | build/sizing/amp.json: the branch currents after the hand-over, the phase-margin estimates and the simulated headroom of every device that must stay saturated, at every corner and common mode |

## Benches

The benches in `benches/` are plain ngspice decks that sign-off runs on the amplifier at tt, slow_hot and fast_cold. Sources, loads and probes in them are ideal. Each prints its figures as `name = value`.

| Bench | Circuit | Figures |
| --- | --- | --- |
| op | follower at 1.65 V, 10 kOhm and 2 pF to 1.65 V | iq_ua, and vout_v and ibias_v for the Verilog-A model |
| loop | the same follower with a loop-gain probe at the output (double injection), at 0.6, 1.65 and 2.7 V | dc_gain_db, gbw_mhz, pm_deg |
| swing | open loop, 100 mV of overdrive each way | high_headroom_v, low_headroom_v |
| noise | follower, `.noise` | en_1mhz_nv, flicker_corner_khz |
| offset | follower, one run per mismatch sample | vos_mv |
| psrr | follower, AC on VDD | vdd_1khz_db |
| cmsweep | follower, input swept from 0 to 3.3 V | min_branch_ua, the least summing-circuit cascode current |
| startup | follower, supply ramps of 1, 10 and 100 us from zero | startup_error_mv |
| latch | follower started from a starved summing circuit | latch_error_mv |
| step | follower, input steps between 0.1 V and 3.2 V | step_error_mv |
| comp_ac | comp, each branch driven from its resistor end with OUT at ground | r_a_ohm, c_a_ff, r_b_ohm, c_b_ff: the series resistance from the impedance at 100 MHz and the capacitance from 1 MHz |

Sign-off runs only the benches that a specification row uses. The project adds its own stretch rows in `signoff/amp.toml`: one on cmsweep, with a goal that holds the least branch current above 10 uA (the deck probes the summing cascodes by name, which the extraction renumbers, so sign-off runs it through `protrace.probes`, which finds their fingers in the extracted netlist by nets and widths and sums their currents), four on comp_ac, run on comp's extracted netlist, with goals around the sizing values that the kit's rppd and cmim corners allow, one on the phase margin over 40 mismatch samples at 2.7 V at every corner, with a goal of at least 55 deg (the specification's row judges the nominal amplifier only), and one that prints the area against the plan's target of 10,000 um2. The test suite runs cmsweep, startup, latch and step at the three corners and holds their figures to the bounds given in `doc/sizing.rst`.

## Checks

| Invariant | Checked by |
| --- | --- |
| zero errors on the kit's KLayout DRC deck | `signoff`, check drc |
| clean LVS with device sizes | `signoff`, check lvs (Magic and netgen) |
| a clean match on the kit's KLayout LVS deck, with device sizes | `protrace.kitlvs`, run by `make`: the kit's `run_lvs.py`, unedited, on the cell's GDS and CDL view |
| matched sets: distinct nets, disjoint units of one size, the declared unit count on each net, centroids within 5 nm | `protrace.checks`, run by `make` |
| every device body inside a closed ring of its kind: ptap outside NWell, ntap in the same NWell as the body | `protrace.checks`, run by `make` |
| every pin centre exactly on the 0.5 um routing grid; every pin shape on drawn metal and labelled on the pin and the text purpose (datatype 25), as the kit's LVS deck reads ports; every pin label on a pin shape; no label name on two nets | `protrace.checks`, run by `make` |
| a readable GDS: records intact up to the end of the library, only zero padding after it, every referenced cell defined | `protrace.checks`, run by `make` |
| twin nets of every cell couple alike to every third net (or its mirror image) in sign-off's extracted netlist, within 10% or 0.5 fF; two differences in mirror_sum_n are listed misses | `protrace.coupling`, run on every cell by `tests/test_coupling.py` in `make test` |
| every amplifier device that must stay saturated keeps at least 50 mV of vds above vdss in the loaded follower at every corner and at 0.6, 1.65 and 2.7 V, and each keep-alive source carries at least 0.1 uA there | `protrace.sizing.headroom`, run by `make sizing` with ngspice |
| the symbol netlists to amp's port names and order, with each port's direction | `tests/test_symbol.py`, with xschem in batch mode |
| the datasheet's plots belong to the run they are drawn from: each loop-gain curve crosses 0 dB within 2% of its run's GBW with its phase margin within 1 deg and its gain at 10 Hz within 0.1 dB, each swing curve gives its run's headroom within 1 mV, and the offset samples give the reported sigma | `protrace.datasheet`, run by `make datasheet` and by `tests/test_datasheet.py` on `tests/cases/datasheet/` |
| the Verilog-A model's DC gain, GBW and phase margin at 0.6, 1.65 and 2.7 V, its swing and its quiescent current lie within 1 dB, 10%, 5 deg, 50 mV and 5% of the extracted amplifier's at tt | `protrace.veriloga`, run by `tests/test_veriloga.py` with OpenVAF and ngspice |

Sign-off's lvs is done by Magic and netgen, so it cannot judge the match on the kit's KLayout LVS deck that the specification asks for, and that row stays in `signoff/pending` as a 'tool:' row. `make` stands in: it runs the kit's deck on every cell against the cell's CDL view and fails on any mismatch. The CDL view is written from the same parameter object as the SPICE view, with M, C and R cards in the forms that the deck's netlist reader takes and without the dummies that the deck's extraction drops. The SPICE view keeps the X calls and dummies that ngspice and sign-off read. The step and the view are described in `doc/checks.rst`.

The checks find each unit from the drawn geometry and trace its nets through the drawn metal with klayout.db's netlist extraction. A MOS unit is the gate fingers (GatPoly over Activ) that share one poly polygon, one diffusion polygon and one pair of source and drain nets; a cmim unit is one MIM body and a resistor unit one GatPoly or PolyRes body under SalBlock. A unit belongs to a matched net when its drain or a terminal lies on it. Every unit of a matched set must have the same gate fingers (W and L of each) or the same body, because a set's centroid is the plain mean of its unit centres; the check does not weight by area. Each matched net must hold the unit count that the cell's parameter object declares, given to the check as `--matched DP:4,DN:4`, and the report gives the found and declared counts. In a block, whose drain nets are shared by units of different parts, each set is a part's own and is confined to that part's instance (`--matched F1@pair_hvn:4,F2@pair_hvn:4`), so that only the units inside the instance's boundary count; a set that spans two instances is refused.

The cases behind these rules are in `doc/checks.rst`.

A ptap is Activ under pSD outside NWell, and an ntap is Activ inside NWell not under pSD, as the kit's ptap1 and ntap1 draw them. Every hole of a tap polygon is the inside of a ring, so a cell may hold several rings and a ring may have several holes. Tap sides that meet at one corner point do not close a ring; a joint needs diffusion of nonzero width. A body in NWell (a PMOS gate) needs an ntap ring that lies in its own well, a body outside NWell (an NMOS gate, a resistor or a capacitor) a ptap ring, and a body across the well edge fails.

## Sign-off

Sign-off is the `signoff` command installed on the machine, which the project needs but does not contain. The project configures it in `signoff/amp.toml`, which includes the locked `signoff/amp.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells and faults not met or not built yet.

The planted faults are patches in `tests/faults/`, listed in `signoff/amp.toml`. Sign-off counts a fault whose build fails as no catch, and `make` fails on the own checks and on the kit's deck. So a fault that sign-off judges on a layout builds with `make draw-CELL`: open_router_segment, caught by lvs, halved_miller_cap, caught by the phase_margin row on the extracted amplifier, and shorted_classab_pair, a Metal1 bar in amp's own cell that joins the output gates A and B and is caught by the quiescent_current row. That `make` fails on open_router_segment (kit deck) and on shorted_classab_pair (centroid check and kit deck) is tested on its own. The faults that the own checks catch (swapped_pair_units, dropped_ring_side) run `make` itself and name the check's failure line. One more patch, `doubled_gbw_model.patch`, is not a sign-off fault: the test suite applies it to a copy of the Verilog-A model and requires the comparison with the extracted amplifier to fail on GBW.

## Requirements

KLayout 0.30 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Magic, netgen, ngspice, xschem, OpenVAF, GNU make and Python 3.11 with the klayout module. pytest and matplotlib, which draws the datasheet's plots, are installed from PyPI by `.ci/run`, and xschem from Debian where it is missing. OpenVAF has no Debian package, so `.ci/run` stops with its name where it is not on PATH.
