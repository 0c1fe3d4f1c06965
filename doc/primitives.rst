Primitives
==========

Every device of the amplifier belongs to exactly one primitive instance, and every primitive instance is a cell with its own ring, built and signed off alone. The cell modules in ``cells/`` read the sizes, unit counts and nets of their devices from the amplifier's parameter object in ``cells/amp.py``, so a new sizing reaches the layouts at the next ``make``. A test holds the union of the primitive cells' subcircuits to the amplifier's netlist, instance by instance, with sizes and nets.

Three generators draw the cells. The matched transistor array (``protrace/array.py``) draws the pairs, the mirrors and the device rows. ``protrace/caparray.py`` draws the cap_cmim array and ``protrace/resarray.py`` the rppd array. Each places the kit's own PCells (nmosHV, pmosHV, cmim, rppd) and draws the wiring and the ring around them.

Transistor arrays
-----------------

Units stand in rows, each unit one PCell instance, one row height and one lane depth for every row of a cell so that rows repeat at one pitch. Every unit has a poly strap below its fingers. Its gate stub runs down through the gate lane below the row, and its source and drain strips run up through the source and drain lane above it. Each lane holds one Metal2 track per net, and a net on tracks in several rows meets on a Metal3 spine at the right. A dummy unit stands at each row end, with its gate, source and drain tied to the ring. A filler is a dummy inside a row, wired to the ring net through the tracks like any unit.

A ratioed mirror places each class of equal devices in point symmetry about the centre of its rows. Every group takes pairs of mirrored places, in an interleaved order, and at most one group with an odd count takes the centre, so all groups of a class share one centroid. The amplifier is sized with even counts wherever a mirror needs them (the 1:3 switch mirrors as 2 and 6 units, the summing cascodes as 2 units each). The reference is diode-connected through its own tracks, since its drain and gate carry one net. A cascode class goes in rows of its own above the mirror devices. A device row holds one device kind, each device's units side by side, and no matched set.

Matched nets are drawn as mirror images of each other. In every lane that holds a matched net, twin nets (equal declared counts in one set, and no gate net) take the innermost tracks, the other matched nets stand beside them, and the common net of the lane takes a track at both ends as a shield. Spines follow the same order with a shield spine at both ends. Every strip and gate stub crosses its whole lane and every track spans the whole cell, so twin nets carry the same length on each metal, the same vias and the same neighbours. The test suite holds twin nets of every cell to equal length per metal within 5 nm and to equal via counts, from the wiring section of each cell's report.

Capacitor and resistor arrays
-----------------------------

miller_caps places CM1 and CM2 in ABBA columns over two rows on one Metal5 bottom plate (OUT), with the top plates of each capacitor joined on TopMetal1 by a strap below (CM1) or above (CM2) the array. The bottom plate leads out through both channels, so that each strap runs beside one lead. A ring of dummy units, both plates on VSS, surrounds the matched units. Each capacitor is 600 fF at tt, four units of 10 x 10 um at the kit's 1.5 fF/um2. The strap of the longer column plates ends short by their excess, so that the two top plates carry the same length of TopMetal1.

nulling_resistors places RZ1 and RZ2, two series units each, as ABBA in one row with a dummy at each end. The heads are wired on Metal2 tracks above and below the row, never over a body, one full-span track per net with the matched ends side by side. Each end has a pin column of its own, the matched ends M1 and M2 at opposite ends of the row, so that a router reaches every pin straight.

Parameter objects that cannot be drawn are refused before any file is written, with the cell and the parameter named: two groups of odd count in one mirror class, a branch with no unit, a device kind outside the kit, devices of two kinds or two bulks in one primitive, and cmim or rppd units outside the kit's limits.

Cells
-----

Areas are from ``signoff run signoff/amp.toml`` (sign-off 1.6c) at commit 0382699, in which every cell passed drc, lvs, pex, lef and rebuilt. The worst centroid offset is the own check's, 0.0 nm in every cell with a matched set.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Matched sets
   * - pair_hvn
     - 316.25
     - F1, F2
   * - pair_hvp
     - 686.25
     - G1, G2
   * - mirror_bias_n
     - 648.0
     - IBIAS, PB, PC, PAB, STN (2, 2, 2, 2, 5 units)
   * - mirror_bias_p
     - 1650.75
     - PB, STP, NC, NAB, F1, F2 (2, 5, 2, 2, 16, 16 units)
   * - mirror_switch_n
     - 285.0
     - XN, STN (2, 6 units)
   * - mirror_switch_p
     - 486.75
     - XP, STP (2, 6 units)
   * - mirror_sum_n
     - 612.0
     - G1, G2 (mirror), D, B (cascodes)
   * - row_cascode_p
     - 569.75
     - none
   * - row_cascode_n
     - 228.0
     - none
   * - row_classab_p
     - 410.0
     - none
   * - row_classab_n
     - 273.0
     - none
   * - row_output_p
     - 348.75
     - none
   * - row_output_n
     - 180.0
     - none
   * - miller_caps
     - 4189.5
     - M1, M2 (4 units each)
   * - nulling_resistors
     - 199.5
     - M1, M2 (2 units each)

The fifteen primitive cells add up to 11,083.5 um2 before the amplifier's channels and outer ring. That is above the plan's area target of 10,000 um2 and 55% of the specification's limit of 0.02 mm2 (20,000 um2). The dummy ring of miller_caps holds 16 of its 24 units and takes about 2,500 um2 of that. Smaller units do not help much, because the gaps and straps grow with the unit count: with the Miller capacitors sized as 5 um units the array measured 3,586 um2, and with 7 um units 3,770 um2, in trial builds that were not kept.

Coupling of matched nets
------------------------

Sign-off's extraction gives each matched net's coupling to the other nets. The table compares the track order of commit 19c2c15 (tracks in the order the units meet them, each strip ending at its own track) with the mirror order of commit 0382699, for the nets whose twins were far apart. Figures are in fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Coupling
     - Before
     - After
   * - pair_hvn
     - F1 and F2 to STN
     - 4.06, 1.54
     - 5.39, 5.73
   * - pair_hvn
     - F1 to INN, F2 to INP
     - 0.47, 0.41
     - 0.45, 0.41
   * - pair_hvp
     - G1 and G2 to STP
     - 8.94, 6.76
     - 12.56, 12.54
   * - pair_hvp
     - G1 to INN, G2 to INP
     - 1.08, 1.45
     - 1.11, 1.05
   * - pair_hvp
     - G1 to INP, G2 to INN
     - 0.30, 1.31
     - 0.03, 0.09
   * - mirror_bias_p
     - F1 and F2 to VDD
     - 24.68, 16.37
     - 17.97, 18.16
   * - mirror_bias_p
     - F1 to NC, F2 to NAB
     - 0.05, 0.09
     - 21.80, 21.80
   * - mirror_bias_p
     - NC and NAB to VDD
     - 2.36, 2.91
     - 3.96, 3.96
   * - mirror_sum_n
     - G1 and G2 to VSS
     - 5.06, 3.47
     - 6.70, 5.88
   * - mirror_sum_n
     - G1 to D, G2 to B
     - 4.33, 1.65
     - 3.97, 4.10

The mirror order evens out the coupling of twins at the cost of more coupling in total, since every strip now crosses its whole lane. Two asymmetries remain. In mirror_sum_n, G1 and G2 still differ by 0.8 fF to VSS, because the reference side D is diode-connected and its wiring has no twin. In miller_caps, M1 couples 11.6 fF to VSS and M2 8.2 fF, because CM1 holds the outer columns of ABBA beside the dummy columns, and M1 7.2 fF to OUT against 7.9 fF for M2. In nulling_resistors each matched end couples 2.3 fF to the other and 2.2 fF to the far end of the other resistor.
