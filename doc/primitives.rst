Primitives
==========

Every device of the amplifier belongs to exactly one primitive instance, and every primitive instance is a cell with its own ring, built and signed off alone. The cell modules in ``cells/`` read the sizes, unit counts and nets of their devices from the amplifier's parameter object in ``cells/amp.py``, so a new sizing reaches the layouts at the next ``make``. A test holds the union of the primitive cells' subcircuits to the amplifier's netlist, instance by instance, with sizes and nets.

Three generators draw the cells. The matched transistor array (``protrace/array.py``) draws the pairs, the mirrors and the device rows. ``protrace/caparray.py`` draws the cap_cmim array and ``protrace/resarray.py`` the rppd array. Each places the kit's own PCells (nmosHV, pmosHV, cmim, rppd) and draws the wiring and the ring around them.

Transistor arrays
-----------------

Units stand in rows, each unit one PCell instance, one row height and one lane depth for every row of a cell so that rows repeat at one pitch. Every unit has a poly strap below its fingers. Its gate stub runs down through the gate lane below the row, and its source and drain strips run up through the source and drain lane above it. Each lane holds one Metal2 track per net, and a net on tracks in several rows meets on a Metal3 spine at the right. A dummy unit stands at each row end, with its gate, source and drain tied to the ring. A filler is a dummy inside a row, wired to the ring net through the tracks like any unit.

A ratioed mirror places each class of equal devices in point symmetry about the centre of its rows. Every group takes pairs of mirrored places, in an interleaved order, and at most one group with an odd count takes the centre, so all groups of a class share one centroid. The amplifier is sized with even counts wherever a mirror needs them (the 1:3 switch mirrors as 2 and 6 units, the summing cascodes as 2 units each). The reference is diode-connected through its own tracks, since its drain and gate carry one net. A cascode class goes in rows of its own above the mirror devices. A device row holds one device kind, each device's units side by side, and no matched set.

Matched nets are drawn as mirror images of each other, so that each twin has the images of its twin's neighbours. Twin nets are the nets of one matched set with equal declared counts, leaving out a diode-connected reference, and the gates of the two sides of a pair (INP and INN). The image of a net is its twin, or the net in the same place on devices of one size that hang on twins (the cascode drains D and B of mirror_sum_n), and every other net is its own image. In every lane that holds twins, the twin pairs take the middle tracks, nested with the first pair innermost, and the common net of the lane takes a track at both sides of them as a shield. A net and its image stand just outside the shields, one at each side, and every other net stands beyond the shield on the side of the units. The gate lanes of pair_hvp alternate the order of INP and INN from row to row, and the first row has an STP track below its gate lane as the rows above have the top source and drain track of the row below. The single row of pair_hvn has a VSS track between INP and INN instead. Spines follow the lane order, a net whose image has a spine gets one as well, and the spines of a net and its image span the tracks of both. A row can show one twin to the dummies at both ends and the other twin to itself between its two middle units, as the cascode row of mirror_sum_n does with G1 and G2. Such a row gets a strip of the ring net between the middle units, as far from each as a dummy stands from the end unit and as long as a dummy's strips, so that the inner twin sees the ring net where the outer twin sees the dummies. The strip is tied to the nearest ring net track below the row, and the row grows by one strip pitch. Every strip and gate stub crosses its whole lane and every track spans the whole cell, so twin nets carry the same length on each metal and the same vias. The test suite holds twin nets of every cell to equal length per metal within 5 nm and to equal via counts, from the wiring section of each cell's report. ``tests/test_coupling.py`` reads sign-off's extracted netlist of every cell (``build/extracted/CELL.spice``, which ``make test`` writes) with ``protrace.coupling``, and for every twin pair and every third net, the coupling of the first twin to the net and of the second twin to the net's image must agree within 10% of the larger or 0.5 fF. Two differences in mirror_sum_n are listed as known misses, both because D is also the gate of both mirror sides. The gate poly, contacts and gate bars of MM1 and MM2 couple about 0.7 fF from D to each of G1 and G2, and B, the image of D, is no gate. G1 couples 6.58 fF to D and G2 5.86 fF to B, and G1 couples 0.11 fF to B and G2 0.85 fF to D.

Capacitor and resistor arrays
-----------------------------

miller_caps places CM1 and CM2 side by side on one Metal5 bottom plate (OUT), one 20 x 20 um cmim unit each, as mirror images about the cell's axis. Each capacitor wraps its own output device, so no specification row depends on the ratio of CM1 to CM2. The array therefore declares no centroid set and has no dummies, and what it keeps is equal wiring of the two top plates. Each top plate runs down on TopMetal1 to a strap on the lower side of the ptap ring, where its pin lies, and the bottom plate leads up over the upper ring side to the OUT pin on the axis. The TopMetal1 keeps the kit plate's 0.55 um inset from its MIM body, which leaves the TopMetal1 space between the two plates with the bodies only the MIM space (0.6 um) apart. The pins lie far enough below the bottom plate that a via stack from Metal3 lands on them with its Metal5 pad one Metal5 space from the plate. M1 and M2 carry the same TopMetal1 length and the same Vmim count, which the test suite holds from the cell's wiring. The generator keeps its common-centroid form for capacitors whose ratio matters, in ABBA columns with a ring of dummy units, and refuses the side-by-side form with unequal units, with dummies or with a column order.

nulling_resistors places RZ1 and RZ2, two series units each, as ABBA in one row with a dummy at each end. The heads are wired on Metal2 tracks above and below the row, never over a body, one full-span track per net with the matched ends side by side. Each end has a pin column of its own, the matched ends M1 and M2 at opposite ends of the row, so that a router reaches every pin straight.

comp places miller_caps as drawn and nulling_resistors mirrored, so that the row of its matched ends faces up, with the two rings abutting. The channel router's track runs over the abutting ring sides, and its branches land on the plus pins of the cap array and on the matched ends of the resistor array. The two arrays share one axis, so that M1 and M2 are mirror images. comp draws no ring of its own, because every body already lies in its array's ring and the abutting rings join VSS, and its boundary is that of the two arrays. Only the resistor array keeps a centroid set. RZ1 and RZ2 stand as ABBA between two dummies, so that a gradient of sheet resistance along the row shifts both resistors alike and every unit has a neighbour on both sides. The amplifier's sizing gives both branches one resistor value, and the placement keeps them at that one value. A built comp must hold M1 and M2, and A and B, to equal wiring, and a cap array in common centroid is refused, since its plus pins do not face the channel.

Parameter objects that cannot be drawn are refused before any file is written, with the cell and the parameter named: two groups of odd count in one mirror class, a branch with no unit, a device kind outside the kit, devices of two kinds or two bulks in one primitive, and cmim or rppd units outside the kit's limits.

Cells
-----

Areas are from ``signoff run signoff/amp.toml`` (sign-off 1.6c) on the tree of commit 76064db, in which every cell passed drc, lvs, pex, lef and rebuilt. The worst centroid offset is the own check's, 0.0 nm in every cell with a matched set.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Matched sets
   * - pair_hvn
     - 330.0
     - F1, F2
   * - pair_hvp
     - 697.5
     - G1, G2
   * - mirror_bias_n
     - 648.0
     - IBIAS, PB, PC, PAB, STN (2, 2, 2, 2, 5 units)
   * - mirror_bias_p
     - 1810.5
     - PB, STP, NC, NAB, F1, F2 (2, 5, 2, 2, 18, 18 units)
   * - mirror_switch_n
     - 285.0
     - XN, STN (2, 6 units)
   * - mirror_switch_p
     - 486.75
     - XP, STP (2, 6 units)
   * - mirror_sum_n
     - 930.25
     - G1, G2 (mirror), D, B (cascodes)
   * - row_cascode_p
     - 650.0
     - none
   * - row_cascode_n
     - 228.0
     - none
   * - row_classab_p
     - 392.0
     - none
   * - row_classab_n
     - 282.75
     - none
   * - row_output_p
     - 348.75
     - none
   * - row_output_n
     - 180.0
     - none
   * - miller_caps
     - 1056.0
     - none (M1 and M2 wired alike)
   * - nulling_resistors
     - 275.5
     - M1, M2 (2 units each)
   * - comp
     - 1650.0
     - A, B (the resistor array's ends)

The fifteen primitive cells (all but comp) add up to 8,601 um2, and the thirteen transistor cells with comp, which the amplifier places, to 8,919.5 um2 before its channels and outer ring. That is 89% of the plan's area target of 10,000 um2 and 45% of the specification's limit of 0.02 mm2 (20,000 um2). The Miller capacitors' plates take 76% of miller_caps. In comp the only area beyond its two arrays is a band of 337.5 um2 beside the resistor array, where the cap array is wider.

Coupling of matched nets
------------------------

``tests/test_coupling.py`` reads sign-off's extracted netlist of every cell (``signoff extract``, run by ``make test``) and holds each twin's coupling to every third net, or to that net's image, within 10% or 0.5 fF of its twin's, whichever is larger. The table gives the pairs that missed at commit 04f6102, before the mirrored neighbours, and their figures at commit a3ca4fd. Figures are in fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Coupling
     - Before
     - After
   * - pair_hvn
     - INN to VSS, INP to VSS
     - 2.76, 3.35
     - 6.41, 6.98
   * - pair_hvp
     - INN to STP, INP to STP
     - 6.80, 9.23
     - 10.81, 10.82
   * - mirror_bias_n
     - PB to IBIAS, PC to IBIAS
     - 0.33, 7.82
     - 0.31, 0.31
   * - mirror_bias_n
     - PB to STN, PC to STN
     - 7.61, 0.11
     - 0.13, 0.13
   * - mirror_bias_p
     - F1 to PB, F2 to PB
     - 5.58, 21.26
     - 2.66, 2.65
   * - mirror_bias_p
     - F1 to STP, F2 to STP
     - 19.01, 3.01
     - 0.53, 0.52
   * - mirror_sum_n
     - G1 to VSS, G2 to VSS
     - 6.70, 5.88
     - 9.10, 8.83
   * - mirror_sum_n
     - G1 to D, G2 to B
     - 3.97, 4.10
     - 6.58, 5.86 (listed miss)
   * - mirror_sum_n
     - G1 to B, G2 to D
     - 0.64, 2.48
     - 0.11, 0.85 (listed miss)
   * - miller_caps
     - M1 to VSS, M2 to VSS
     - 11.56, 8.20
     - 2.48, 2.48
   * - comp
     - M1 to VSS, M2 to VSS
     - 13.43, 10.07
     - 3.86, 3.82

The two misses that stay come from D, the gate of both summing-mirror devices and the drain of the cascode above G1. Its gate poly, contacts and bars run beside the drain strips of G1 and G2 and add about 0.7 fF to each, while its image B is no gate. They are listed in the test with their figures and do not fail it. mirror_sum_n grew by 14.75 um2 for the VSS strip between its middle cascodes, pair_hvn by 13.75 um2 for a VSS track between its inputs and pair_hvp by 11.25 um2 for an STP track under its first gate lane.
