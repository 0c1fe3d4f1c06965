Amplifier layout
================

The cell amp is drawn from its parts: the thirteen transistor cells and comp, each signed off alone, placed as instances. amp draws no device of its own. Its parameter object in ``cells/amp_block.py`` holds the sized circuit (``cells/amp.py``), the parts' parameter objects and the floorplan, and ``protrace/block.py`` computes the placement, the routing and the supply ties from the parts' sizes and pins at every ``make``. The SPICE view is the sized circuit's netlist, so sign-off's lvs compares the layout with the same schematic that the benches simulate.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Row
     - Parts, left to right
     - Lined up against
   * - 0
     - mirror_bias_p, pair_hvp, comp
     - channel 0 below
   * - 1
     - mirror_switch_p, row_cascode_p, row_output_p, row_classab_p
     - channel 0 above
   * - 2
     - row_cascode_n, pair_hvn, mirror_sum_n, row_classab_n, row_output_n
     - channel 1 above
   * - 3
     - mirror_bias_n, mirror_switch_n
     - channel 2 above

Channel k lies between rows k and k + 1. Parts in a row stand 1 um apart, 1.5 um where two wells of different nets meet (pair_hvp's well on STP beside mirror_bias_p's on VDD, 2.26 um of well spacing with the parts' own margins), and further apart where feedthroughs pass. Every part is aligned to the edge of its row that faces the channel named above, so that most branches are short. The rows and channels are stacked from the bottom, each channel as high as its tracks need plus one pitch. A 1 um wide ptap ring on VSS surrounds the block, 1 um from the parts. pair_hvn lies in row 2, across channel 1 from row_cascode_p, so that the folding nets F1 and F2 cross channels 0 and 1 only (see Phase margin after extraction).

Global routing
--------------

VDD and VSS are not routed (see Supplies). Every other net between parts, and every port, is given the channels between the highest and the lowest row that hold it. A pin in the top or bottom row of that span goes to the channel beside it; a pin in a row between goes to the channel that its row is aligned to. Each row between gets a feedthrough: a Metal3 column in a gap of that row, in the gap nearest the net's pins, with a pin in the channel above and one in the channel below. A port (INP, INN, OUT, IBIAS) comes up in a gap of the row above the channel that holds most of its net's pins, as a 0.5 um Metal3 lead that carries the pin; where the net already has a feedthrough in that row, the pin sits on the feedthrough.

A branch reaches a part's net on the Metal2 track that the part's pin label marks. The tracks of the primitive cells run across the whole cell, so a branch can land on any column of the 0.5 um grid where the branch, its landing pad and the Via2 keep the Metal3 and via spaces to everything the part has drawn on those layers, including its Metal3 spines and comp's own channel. Each pin takes the free column nearest the mean of its net's other pins in that channel. The columns beside a twin pair and, for a wide net, as many as its width needs are kept empty.

Each channel is then routed alone by the channel router, as the Channel router document describes. The block's own proof refuses a plan with overlapping instances, a part inside a channel or the outer ring, a pin on the wrong side of its channel, a feedthrough over a part or on a taken column, a feedthrough without its two pins, or a net whose parts do not join through its channels and feedthroughs. Bad input is refused with the cell named and before any file is written: a part missing from the placement or placed twice, a net with no free column on a part, a channel that the router cannot route. The tests in ``tests/test_block.py`` give one case of each.

Twin nets
---------

INN and INP, F1 and F2, and G1 and G2 are routed alike. In every part and every gap they take neighbouring columns in the same order, with an empty column at each side, and in every channel their trunks lie on neighbouring tracks between two empty tracks (the router's twin bundle). Where their Metal3 lengths still differ, because the parts' tracks of the two nets lie at different heights, the shorter net's branch into one part runs past its landing by the difference. OUT is routed 0.6 um wide, since it carries the load current.

Supplies
--------

The rings of neighbouring parts of one supply are joined by 1 um Metal1 ties across the gap, at the end of the ring sides nearest the row's channel. The VSS rows are tied to the outer ring at both ends and comp to its right side. The VDD rows are tied at their left end to a 1 um Metal1 strap inside the outer ring, which carries the VDD pin; the VSS pin is on the outer ring. Metal1 crosses the channels freely, since the router uses Metal2 and Metal3 only. pair_hvp's ring is its own well's tap on STP, which is routed like any net. The outer ptap ring also ties the substrate under pair_hvp, which pair_hvp's own extraction shows untied (design review R5).

Report
------

``build/route/amp.json`` gives the parts' places, each channel's tracks and density (the most nets whose pins span one column), the feedthroughs and ports, per net the length on each metal and the count of each via type that the router and the feedthroughs drew, and every shape drawn outside the router: the port leads, the ring ties, the VDD strap and the outer ring. The router's count is checked by hand on one inter-cell net in ``tests/test_block.py`` and against the drawn geometry in ``tests/test_router.py``.

Figures
-------

The figures below are from ``make test`` at commit d709c27 (``build/route/amp.json`` and ``signoff run signoff/amp.toml``, sign-off 1.6c, which ended SIGNOFF PASS), and the schematic's from ``signoff sim signoff/amp.toml BENCH --schematic`` at commit 76064db, whose schematic is the same.

The block is 130.5 x 120 um, 15,660 um2, against the specification's 20,000 um2 and the plan's target of 10,000 um2, which the project's stretch row area_target prints on every run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Share of the area
     - um2
     - %
   * - parts (their boundaries)
     - 8,920
     - 57.0
   * - channels (their height over the width inside the ring)
     - 1,883
     - 12.0
   * - outer ring, its margin and clearance
     - 1,228
     - 7.8
   * - empty (gaps between parts, rows shorter than the block, parts lower than their row)
     - 3,631
     - 23.2

The active share (gate, cmim plate and rppd body area) is 1,551 um2, 9.9% of the block: 265 um2 of NMOS gate, 460 um2 of PMOS gate, 800 um2 of cmim and 26 um2 of rppd.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Channel
     - Tracks
     - Density
     - Height
   * - 0 (rows 0 and 1)
     - 10
     - 4
     - 5.5 um
   * - 1 (rows 1 and 2)
     - 14
     - 5
     - 7.5 um
   * - 2 (rows 2 and 3)
     - 3
     - 3
     - 2.0 um

The twin bundles take most of the tracks above density: each pair takes four tracks wherever it runs. No channel needed a dogleg. Sixteen feedthroughs cross rows 1 and 2, and the ports come up at x = 81, 81.5 and 83 um (INN, INP and OUT, row 0) and 25.5 um (IBIAS, row 2).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Metal2
     - Metal3
     - Via2
   * - INN, INP
     - 31.76 um
     - 51.675 um
     - 7
   * - F1, F2
     - 10.26 um
     - 69.675 um
     - 8
   * - G1, G2
     - 1.76 um
     - 65.34 um
     - 6
   * - OUT (0.6 um)
     - 28.7 um
     - 62.37 um
     - 8, with one Via3 and one Via4 to comp's Metal5 plate

The extracted coupling of INP to OUT is 0.10 fF, and the extraction gives none of INN to OUT. In the extraction of commit 0944084, after the repairs described at the end of this document, 38 of 48 comparisons of a twin with a third net (each pair on its own, the third net taken as its image where the circuit or the part that holds the pair mirrors it) agree within 10% or 0.5 fF. The 10 that do not are listed in ``tests/test_coupling.py`` with their values. Five come from the parts themselves: row_cascode_p puts F1 beside PC and beside PB, the gate of its keep-alive source MKN, and F2 beside C, and mirror_sum_n gives its two as listed for the part alone. The other five (INN and INP to G2 and G1 in both orders, INN and INP to NAB and to PAB, F1 to NAB against F2 to NC, 0.80 to 1.35 fF apart) arise in the block's routing and are not traced to a wire yet. At commit d709c27, before the repairs, 38 of 48 agreed as well; INN and INP to VSS and F1 and F2 to VSS were misses then and agree now, and INN and INP to PAB and F1 and F2 to PB are new.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Row (limit)
     - Schematic, worst and where
     - Extracted, worst and where
   * - quiescent_current (at most 250 uA)
     - 229.9 uA, slow_hot
     - 228.2 uA, slow_hot
   * - dc_gain (at least 70 dB)
     - 78.54 dB, slow_hot at 0.6 V
     - 78.09 dB, slow_hot at 0.6 V
   * - gbw (at least 15 MHz)
     - 17.94 MHz, slow_hot at 1.65 V
     - 17.89 MHz, slow_hot at 1.65 V
   * - phase_margin (at least 55 deg)
     - 72.3 deg, tt at 2.7 V
     - 67.2 deg, fast_cold at 2.7 V
   * - phase_margin_mismatch, project row (at least 55 deg)
     - 69.8 deg, tt at 2.7 V, least of 40 samples at each corner
     - 61.2 deg, fast_cold at 2.7 V, least of 40 samples at each corner
   * - swing_high (at most 0.3 V)
     - 0.020 V, slow_hot
     - 0.028 V, slow_hot
   * - swing_low (at most 0.3 V)
     - 0.018 V, slow_hot
     - 0.030 V, slow_hot
   * - area (at most 20,000 um2)
     - none
     - 15,660 um2
   * - noise_1mhz, stretch (at most 20 nV/rtHz)
     - 34.9 nV/rtHz, slow_hot
     - 35.0 nV/rtHz, slow_hot
   * - flicker_corner, stretch (at most 30 kHz)
     - 126.9 kHz, fast_cold
     - 125.9 kHz, fast_cold
   * - offset_sigma, stretch (at most 2 mV)
     - 3.95 mV, tt, 40 samples
     - 3.96 mV, tt, 40 samples
   * - psrr, stretch (no limit), least
     - 90.8 dB, slow_hot
     - 91.7 dB, slow_hot
   * - cmsweep_branch, project row (at least 10 uA)
     - 17.4 uA, slow_hot
     - 16.4 uA, fast_cold
   * - area_target, stretch (at most 10,000 um2)
     - none
     - 15,660 um2

Every binding row is met after extraction at tt, slow_hot and fast_cold, each at its own condition (the loop rows at the three common modes, the quiescent current at 1.65 V). The stretch rows noise_1mhz, flicker_corner, offset_sigma and area_target are missed. The sizing does not aim at noise or offset yet, and the area is 57% above the plan's target. Over the 40 samples at 2.7 V the extracted GBW stays between 20.5 and 44.8 MHz at the three corners, which no row judges. The planted shorted_classab_pair raises the quiescent current to 1,844 to 2,991 uA over the three corners, and halved_miller_cap leaves 30.8 deg at fast_cold and 2.7 V.

Phase margin after extraction
-----------------------------

With the sizing and the floorplan that came before, the phase margin at fast_cold and 2.7 V fell from 68.8 deg on the schematic to 57.05 deg after extraction (the design of commit c871d5c). At 2.7 V the PMOS pair is off and the NMOS pair carries the whole tail, so each folding cascode kept only 14.8 uA at fast_cold, about 0.29 mS of gm, and the folding nodes were the weakest nodes of the summing circuit. The loss was traced with sign-off's loop deck for that point, run by ngspice with each net's extracted capacitors lumped onto the schematic and, in the other direction, removed from the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 12 44 20 24

   * - Net
     - Extracted wiring capacitance, largest couplings
     - Phase margin, added to the schematic
     - Node pole or capacitance, schematic to extracted
   * - F2
     - 44.0 fF to ground, F1 24.0, NAB 22.0, A 6.3 fF
     - -5.5 deg
     - 542 to 261 MHz
   * - F1
     - 47.8 fF to ground, F2 24.0, NC 22.3, PC 6.7 fF
     - -5.5 deg
     - 504 to 229 MHz
   * - C
     - 4.3 fF to ground, D 13.6, F1 6.4, B 5.6, PAB 5.5 fF
     - -5.0 deg
     - 571 to 217 MHz
   * - STP
     - 28.2 fF to ground, PB 24.8, G1 12.1, G2 11.7, INN 11.0 fF
     - -2.3 deg
     - 200 to 274 fF
   * - G2
     - 10.4 fF to ground, G1 31.8, STP 11.7, B 6.0 fF
     - -2.3 deg
     - 551 to 381 MHz

The nets' shares overlap, and added one after another in the order of the table they cost 15.6 of the 17.1 deg that the whole wiring capacitance costs on the schematic's devices. The wire resistance gives back 1.2 deg, and the extracted devices, which the kit's model takes without its pre-layout allowances (pre_layout=0), 5.6 deg. The Miller network (OUT, M1, M2 and the resistor nodes) moves the margin by less than 0.12 deg each, and the bias currents agree within 3 uA, so neither is the cause. The wiring doubled the folding nodes' capacitance and put the folding poles near 245 MHz, below the 350 MHz that design review R2 budgets. Of F1's 121 fF about 94 fF lie inside the parts (65 fF in mirror_bias_p, mostly to VDD and NC), and most of C's couplings lie inside row_cascode_p and the class-AB rows, so a floorplan alone can win back only part of it.

Over 40 mismatch samples at fast_cold and 2.7 V, 15 of that design's extracted amplifiers fell below 55 deg (50.6 to 62.8 deg), since a mismatch of top source and input device moves the few microamperes that the weaker branch keeps. The specification's row judges the nominal amplifier only, so the project's row phase_margin_mismatch now judges 40 samples at 2.7 V at each corner, with a goal of at least 55 deg.

Two changes were made, each measured alone on the extracted amplifier first.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Design
     - Area (um2)
     - Phase margin, fast_cold at 2.7 V
     - Least over mismatch
     - Quiescent current, slow_hot
   * - before (commit c871d5c)
     - 15,374
     - 57.05 deg
     - 50.6 deg (fast_cold only)
     - 220.0 uA
   * - floorplan alone: the present floorplan with the sizing before
     - 14,868
     - 60.4 deg
     - not run
     - not run
   * - sizing alone: cascodes for 18 uA, top sources of 45 uA (commit 76064db)
     - 15,996
     - 64.2 deg
     - 57.3 deg at tt
     - 228.2 uA
   * - both (commit d709c27)
     - 15,660
     - 67.2 deg
     - 61.2 deg at fast_cold
     - 228.2 uA

The floorplan was chosen from a random search of about 45,000 four-row placements, of which 55 were built and measured on the extracted amplifier at fast_cold and 2.7 V. Across those builds the margin followed the coupling of C to B (about -0.75 deg per fF) more closely than the length of F1 and F2. Shortening F1 and F2 to 79 um in a floorplan that put C beside B left 56.6 deg. The sizing change also raised cmsweep's least branch current after extraction from 10.96 to 16.4 uA and lowered the dc gain at slow_hot and 0.6 V from 79.23 to 78.09 dB.

Swing after extraction
----------------------

The swing rows lose 8 and 13 mV after extraction, all of it to wire resistance: with every extracted resistor set to 1 mOhm the extracted amplifier gives the schematic's 0.0200 and 0.0178 V at slow_hot. Set net by net, the output's own wiring takes 5.4 mV of the high swing and 9.8 mV of the low swing, VDD's wiring 2.9 mV of the high swing and VSS's 2.9 mV of the low swing, at the 162 uA that the 10 kOhm load draws (swing bench at slow_hot, commit d709c27). OUT runs from the output devices in rows 1 and 2 to its port in row 0.

OUT's first after-extraction run gave a cmsweep least branch current of 9.8 uA, with OUT routed 0.2 um wide. The two netlists agreed over the whole sweep but its last point: at an input of 3.3 V the output sat at 3.269 V, 14 mV below its devices' drains across the output's wiring (3.286 V on the schematic), and the cascode branch on the output side carried 10.2 uA instead of 12.4 uA at tt. OUT at 0.6 um brought it to 10.96 uA at that sizing, and the 18 uA branch to 16.4 uA.

After the repairs
-----------------

The repairs of the crossing without an operating point, of the floating current source and of the quiescent current over mismatch (``doc/sizing.rst``) changed five parts. row_cascode_n holds the keep-alive source MKP (0.3 um by 4 um) and grew from 19 x 12 um to 27 x 12.5 um, row_cascode_p holds MKN (0.3 um by 1 um) and grew from 32.5 x 20 um to 34.5 x 20.5 um, row_classab_n lost MFN and shrank from 19.5 x 14.5 um to 16.5 x 13.5 um, the output rows shrank with the 65 uA budget (row_output_p 22.5 x 14 um, row_output_n 12 x 13 um), and the nulling resistors' 8 um units made nulling_resistors 19 x 16 um and comp 44 x 39 um. amp is 130.5 x 122.5 um, 15,986 um2, 326 um2 more than before: the widest row keeps its width, and the block grows by the 1.5 um that comp gained and 1 um more in the rows and channels (``signoff run signoff/amp.toml`` at commit e90e579, SIGNOFF PASS).
