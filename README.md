# protrace

protrace is a Python library of SG13G2 analog layout primitives written on klayout.db, and the blocks built from them. The first block is the 3.3 V rail-to-rail baseband amplifier of a 915 MHz direct-conversion receiver, built from sg13_hv_nmos and sg13_hv_pmos devices. Every cell is described by one frozen parameter object in `cells/`, and the same object gives the cell's layout, SPICE subcircuit, LEF abstract and report.

Devices are the kit's SG13_dev PCells, so the layout generators run inside `klayout -zz -r` with `KLAYOUT_PATH` at the kit's klayout folder. Layer numbers and design rules are read from the kit's own files at run time.

## Cells

| Cell | Contents | Ring |
| --- | --- | --- |
| pair_hvn | sg13_hv_nmos differential pair, four units per side in ABBA with a dummy at each end | ptap on VSS |
| pair_hvp | sg13_hv_pmos differential pair, four units per side in a two-row cross-coupled pattern, in its own NWell | ntap on TAIL, the pair's common source and bulk |
| nulling_resistors | the amplifier's nulling resistors RZ1 and RZ2, two rppd units in series each, in one ABBA row with a dummy at each end | ptap on VSS |
| miller_caps | the Miller capacitors CM1 and CM2 of the amplifier as one cap_cmim array: 10 x 10 um units, four per capacitor in two rows of ABBA columns on one shared bottom plate, inside a ring of 16 dummy units | ptap on VSS |

| amp | the 3.3 V rail-to-rail amplifier, schematic only so far: sized by `protrace.sizing.amp`, parameter object in `cells/amp.py` | none yet |

The amplifier's ports are VDD, VSS, INP, INN, OUT and IBIAS (5 uA sourced into the cell from VDD). Its sizing, budget and measured figures are in `doc/sizing.rst`.

| Port | pair_hvn | pair_hvp |
| --- | --- | --- |
| INP, INN | gates of sides A and B | gates of sides A and B |
| DP, DN | drains of sides A and B | drains of sides A and B |
| TAIL | common source | common source, bulk and ring |
| VSS | bulk and ring | |

| Port | nulling_resistors |
| --- | --- |
| M1, A | ends of RZ1, whose two units meet at the inner node RZ1_1 |
| M2, B | ends of RZ2, whose two units meet at the inner node RZ2_1 |
| VSS | bulk, ring and both dummies |

nulling_resistors reads the unit size, unit count and nets of RZ1 and RZ2 from the amplifier's parameter object in `cells/amp.py`, so a new sizing reaches the layout at the next `make`. Its generator, `protrace/resarray.py`, places rppd units of one size in one row, every resistor in common centroid, and wires the heads on Metal2 tracks above and below the row, never over a resistor body. The dummies are tied to VSS and stand in its SPICE subcircuit, where sign-off's LVS drops them as shorted devices on both sides.
The cap array miller_caps takes the unit size and unit counts of CM1 and CM2 from the amplifier's parameter object in `cells/amp.py`, so a new sizing reaches its layout and subcircuit without editing the cell. Each capacitor fills whole columns, the columns form a palindrome, and the cell picks the squarest row count that keeps both capacitors in common centroid. A parameter object that cannot be drawn, such as unit counts with no common-centroid placement, a unit below the kit's cmim minimum or a capacitor with no unit, is refused before any file is written. Each capacitor's value is its unit count times the unit area times the kit's cmim area capacitance at tt, 600 fF for the present sizing.

The cell measures 73.5 by 57.0 um (4,190 um2). The dummy ring holds 16 of its 24 units; the same array without dummies measures 50.0 by 33.0 um (1,650 um2).

| Port | miller_caps | Layer |
| --- | --- | --- |
| M1 | top plates of CM1 | TopMetal1 |
| M2 | top plates of CM2 | TopMetal1 |
| OUT | shared bottom plate of CM1 and CM2 | Metal5 |
| VSS | both plates of every dummy unit, and the ring | Metal1 |

The dummies are in the cell's subcircuit with both plates on VSS. Sign-off's LVS drops such shorted dummies on both sides, so it compares the two matched capacitors alone.

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every cell (GDS, SPICE, LEF) and runs the own checks, which write the report |
| `make test` | runs `make`, the test suite (`python3 -m pytest`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/` |
| `make views` | copies the built SPICE and LEF views into `views/`, the gm/ID tables into `protrace/sizing/tables/` and the sized parameter object into `cells/amp.py`, for committing |
| `make gmid` | sweeps the gm/ID tables, one single-threaded ngspice run per device and corner |
| `make amp` | sizes the amplifier from the committed tables and writes its subcircuit |

`.ci/run` installs what CI needs and calls `make test`.

## Outputs

| Output | Path |
| --- | --- |
| GDS | build/gds/CELL.gds |
| SPICE subcircuit | build/spice/CELL.spice, committed in views/spice/ |
| LEF abstract | build/lef/CELL.lef, committed in views/lef/ |
| report | build/report/CELL.json: area, bounding box, centroid and found and declared unit counts of every matched group, rings, pin centres, pin labels without a shape |
| gm/ID tables | build/gmid/DEVICE_CORNER.csv, committed in protrace/sizing/tables/ |
| sizing report | build/sizing/amp.json: the branch currents after the hand-over and the phase-margin estimates at every corner and common mode |

## Benches

The benches in `benches/` are plain ngspice decks that sign-off runs on the amplifier at tt, slow_hot and fast_cold. Sources, loads and probes in them are ideal. Each prints its figures as `name = value`.

| Bench | Circuit | Figures |
| --- | --- | --- |
| op | follower at 1.65 V, 10 kOhm and 2 pF to 1.65 V | iq_ua |
| loop | the same follower with a loop-gain probe at the output (double injection), at 0.6, 1.65 and 2.7 V | dc_gain_db, gbw_mhz, pm_deg |
| swing | open loop, 100 mV of overdrive each way | high_headroom_v, low_headroom_v |
| noise | follower, `.noise` | en_1mhz_nv, flicker_corner_khz |
| offset | follower, one run per mismatch sample | vos_mv |
| psrr | follower, AC on VDD | vdd_1khz_db |
| cmsweep | follower, input swept from 0 to 3.3 V | min_branch_ua, the least summing-circuit cascode current |
| startup | follower, supply ramps of 1, 10 and 100 us from zero | startup_error_mv |
| latch | follower started from a starved summing circuit | latch_error_mv |
| step | follower, input steps between 0.1 V and 3.2 V | step_error_mv |

Sign-off runs only the benches that a specification row uses. The test suite runs cmsweep, startup, latch and step at the three corners and holds their figures to the bounds given in `doc/sizing.rst`.

## Checks

| Invariant | Checked by |
| --- | --- |
| zero errors on the kit's KLayout DRC deck | `signoff`, check drc |
| clean LVS with device sizes | `signoff`, check lvs (Magic and netgen) |
| matched sets: distinct nets, disjoint units of one size, the declared unit count on each net, centroids within 5 nm | `protrace.checks`, run by `make` |
| every device body inside a closed ring of its kind: ptap outside NWell, ntap in the same NWell as the body | `protrace.checks`, run by `make` |
| every pin centre on the 0.5 um routing grid, every pin shape labelled, every pin label on a pin shape, no label name on two nets | `protrace.checks`, run by `make` |
| a readable GDS: records intact up to the end of the library, only zero padding after it, every referenced cell defined | `protrace.checks`, run by `make` |

LVS is sign-off's, done by Magic and netgen. The kit's KLayout LVS deck is not run by the project.

The checks find each unit from the drawn geometry and trace its nets through the drawn metal with klayout.db's netlist extraction. A MOS unit is the gate fingers (GatPoly over Activ) that share one poly polygon, one diffusion polygon and one pair of source and drain nets; a cmim unit is one MIM body and a resistor unit one GatPoly or PolyRes body under SalBlock. A unit belongs to a matched net when its drain or a terminal lies on it. Every unit of a matched set must have the same gate fingers (W and L of each) or the same body, because a set's centroid is the plain mean of its unit centres; the check does not weight by area. Each matched net must hold the unit count that the cell's parameter object declares, given to the check as `--matched DP:4,DN:4`, and the report gives the found and declared counts.

The cases behind these rules are in `doc/checks.rst`.

A ptap is Activ under pSD outside NWell, and an ntap is Activ inside NWell not under pSD, as the kit's ptap1 and ntap1 draw them. Every hole of a tap polygon is the inside of a ring, so a cell may hold several rings and a ring may have several holes. Tap sides that meet at one corner point do not close a ring; a joint needs diffusion of nonzero width. A body in NWell (a PMOS gate) needs an ntap ring that lies in its own well, a body outside NWell (an NMOS gate, a resistor or a capacitor) a ptap ring, and a body across the well edge fails.

## Sign-off

Sign-off is the `signoff` command installed on the machine, which the project needs but does not contain. The project configures it in `signoff/amp.toml`, which includes the locked `signoff/amp.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of rows, cells and faults not met or not built yet.

## Requirements

KLayout 0.30 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Magic, netgen, ngspice, GNU make and Python 3.11 with the klayout module. pytest is installed from PyPI by `.ci/run`.
