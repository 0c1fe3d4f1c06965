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
     - mirror_switch_p, row_cascode_p, row_classab_p, row_output_p
     - channel 1 below
   * - 2
     - mirror_sum_n, row_classab_n, row_output_n, row_cascode_n, mirror_switch_n
     - channel 1 above
   * - 3
     - mirror_bias_n, pair_hvn
     - channel 2 above

Channel k lies between rows k and k + 1. Parts in a row stand 1 um apart, 1.5 um where two wells of different nets meet (pair_hvp's well on STP beside mirror_bias_p's on VDD, 2.26 um of well spacing with the parts' own margins), and further apart where feedthroughs pass. Every part is aligned to the edge of its row that faces the channel named above, so that most branches are short. The rows and channels are stacked from the bottom, each channel as high as its tracks need plus one pitch. A 1 um wide ptap ring on VSS surrounds the block, 1 um from the parts.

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

The figures below are from ``make test`` at commit cdcfa18 (``build/route/amp.json`` and ``signoff run signoff/amp.toml``, which ended SIGNOFF PASS), and the schematic's from ``signoff sim ... --schematic`` on the same commit.

The block is 125.5 x 122.5 um, 15,374 um2, against the specification's 20,000 um2 and the plan's target of 10,000 um2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Share of the area
     - um2
     - %
   * - parts (their boundaries)
     - 8,721
     - 56.7
   * - channels (their height over the width inside the ring)
     - 2,229
     - 14.5
   * - outer ring, its margin and clearance
     - 1,215
     - 7.9
   * - empty (gaps between parts, rows shorter than the block, parts lower than their row)
     - 3,208
     - 20.9

The active share (gate, cmim plate and rppd body area) is 1,520 um2, 9.9% of the block: 257 um2 of NMOS gate, 437 um2 of PMOS gate, 800 um2 of cmim and 26 um2 of rppd.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Channel
     - Tracks
     - Density
     - Height
   * - 0 (rows 0 and 1)
     - 11
     - 4
     - 6.0 um
   * - 1 (rows 1 and 2)
     - 17
     - 11
     - 9.0 um
   * - 2 (rows 2 and 3)
     - 6
     - 3
     - 3.5 um

The twin bundles take most of the tracks above density: each pair takes four tracks wherever it runs. No channel needed a dogleg. Nineteen feedthroughs cross rows 1 and 2, and the ports come up at x = 76.5 and 77 um (INN, INP, row 0), 98 um (OUT, row 1) and 37.5 um (IBIAS, row 2).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Net
     - Metal2
     - Metal3
     - Via2
   * - INN, INP
     - 8.64 um
     - 84.845 um
     - 9
   * - F1, F2
     - 37.64 um
     - 103.845 um
     - 10
   * - G1, G2
     - 27.26 um
     - 66.84 um
     - 6
   * - OUT (0.6 um)
     - 36.2 um
     - 76.175 um
     - 6, with one Via3 and one Via4 to comp's Metal5 plate

The extracted coupling of INN and INP to OUT is 0.05 fF each. Of 55 comparisons of a twin with a third net (each pair on its own, the third net taken as its image where the circuit or the part that holds the pair mirrors it), 41 agree within 10% or 0.5 fF. The 14 that do not are listed in ``tests/test_coupling.py`` with their values. Five come from the parts themselves (row_cascode_p puts F1 beside PC and F2 beside C; mirror_sum_n as listed for the part alone; pair_hvn's INN and INP to VSS, which grow from 6.41 and 6.98 fF alone to 7.72 and 8.86 fF in the block). Four come from the twin pairs lying beside each other as shifted copies (C(INN, F2) 1.30 fF against C(INP, F1) 0.04 fF, C(F2, G1) 0.77 against C(F1, G2) 0.03 fF), which only mirrored pairs would avoid. The rest (F1 and F2 to VSS, G1 and G2 to NC, NAB and XP, 0.65 to 1.67 fF apart) arise in the block's routing and are not traced to a wire yet.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Row (limit)
     - Schematic, worst and where
     - Extracted, worst and where
   * - quiescent_current (at most 250 uA)
     - 221.7 uA, slow_hot
     - 220.0 uA, slow_hot
   * - dc_gain (at least 70 dB)
     - 79.64 dB, slow_hot at 0.6 V
     - 79.23 dB, slow_hot at 0.6 V
   * - gbw (at least 15 MHz)
     - 17.98 MHz, slow_hot at 1.65 V
     - 17.96 MHz, slow_hot at 1.65 V
   * - phase_margin (at least 55 deg)
     - 68.8 deg, fast_cold at 2.7 V
     - 57.1 deg, fast_cold at 2.7 V
   * - swing_high (at most 0.3 V)
     - 0.020 V, slow_hot
     - 0.029 V, slow_hot
   * - swing_low (at most 0.3 V)
     - 0.018 V, slow_hot
     - 0.027 V, slow_hot
   * - area (at most 20,000 um2)
     - none
     - 15,374 um2

Every binding row is met after extraction. The phase margin loses 11.7 degrees to the wiring, which leaves 2 degrees above the limit, and the swing rows lose 9 mV; neither loss is traced to a net yet. On the extracted netlist the planted halved_miller_cap gives 20.1 degrees at fast_cold and 2.7 V (32.9 degrees on the schematic), and the cmsweep bench's least cascode branch current is 10.96 uA at fast_cold (12.3 uA on the schematic). That bench first gave 9.8 uA after extraction, with OUT routed 0.2 um wide and its port in the top row. The two netlists agreed over the whole sweep but its last point: at an input of 3.3 V the output sat at 3.269 V, 14 mV below its devices' drains across the output's wiring (3.286 V on the schematic), and the cascode branch on the output side carried 10.2 uA instead of 12.4 uA at tt. OUT at 0.6 um with its port beside the output devices brought the least branch current to 10.96 uA.
