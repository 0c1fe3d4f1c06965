Channel router
==============

``protrace/router.py`` joins the pins of cells placed in two rows through the channel between them. Its trunks run on Metal2 along the channel and its branches on Metal3 from a trunk to each pin, on the 0.5 um routing grid.

Inputs and plan
---------------

A pin is given by its net, its column (x on the grid), the side of the channel its cell lies on, the y where its branch ends, and its metal. The router joins the pins of each net by one trunk over the net's columns. It orders the trunks by the vertical constraints, where a top pin and a bottom pin of two nets share a column and the top net's trunk must lie above. A top pin and a bottom pin in neighbouring columns are ordered the same way where their branches, at the widths of their nets, would stand closer than the Metal3 space, which happens only beside a net wider than a plain wire. A cycle of constraints is broken by a dogleg: one net of the cycle is split at a free column between its pins that keeps the Metal3 space to the pins and jogs of other nets, and the two parts are joined there by a Metal3 jog. A part can be split again by a later cycle. Each of its two new parts then keeps the jogs on its own side, and every trunk runs over its pins and its jogs, so that the net stays joined however often it is split. The trunks are then placed by the left-edge rule, each track filled from the left with the pieces whose upper neighbours are already placed, as far apart as the track rule of the proof requires. A net wider than a plain 0.2 um wire takes as many tracks as keep the Metal2 space to plain wires beside it, which the block gives for nets above 100 uA.

The channel is one pitch taller than its tracks at each edge. Given a fixed channel, the router refuses one that is too short. It also refuses a pin off the grid, two nets on one pin column, a pin on a side or a metal it does not know, a net width that is not a number of at least 0.2 um, a net whose pins all share one column on one side, a cycle with no free column for a dogleg, a plan that fails its proof, and a segment over a keepout box (the resistor bodies of comp). Two pins on one side whose branches would stand closer than the Metal3 space cannot be separated by the order of the tracks, and such a plan fails the column rule of the proof. A cell's pin is found by its label on the text purpose over a pin shape, and a missing pin is refused. Every refusal comes before a shape is drawn, and the build writes no view of a cell that fails.

At each pin the branch goes up or down through the cuts to the pin's metal, with landing pads on the metals in between. Where a branch or a jog meets its trunk, the Via2 is enclosed by the two wires themselves. The Metal3 ends 0.145 um past the centre of that cut, half the 0.19 um cut and the 0.05 um endcap enclosure of Via2 by Metal3 (M3.c1), so that two branches leaving adjacent tracks in opposite directions in one column stand exactly the Metal3 space apart (0.5 - 2 x 0.145 um). At the pin the branch runs 0.19 um past, half the 0.38 um landing pad, or half its width where that is larger. A Metal3 wire below the least Metal3 area of 0.144 um2 (0.72 um of a plain wire) is lengthened, a branch on the side of its pin and a jog about its middle.

Proof
-----

The router proves every plan before ``plan`` returns it, and ``draw`` proves the plan again before its first shape, because a plan can be changed in between. A plan that breaks a rule is refused with a ``ProofError``, a ``RouterError`` whose message names each net and rule broken and whose ``problems`` hold them as (net, rule, detail). Nothing of a refused plan is drawn.

The proof judges the plan as it will be drawn. The Metal2 of a trunk runs past its end columns by half the Via2 landing pad (0.19 um of the 0.38 um pad) or by half the wire width where that is larger. The proof takes the Metal3 of every branch and jog from the same geometry that ``draw`` draws.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Rule
     - Requirement
   * - joined
     - Every pin of the channel is held by a piece of its own net, every pin held is a pin of the channel, and its column lies on the trunk of that piece (from the piece's left to its right end). Two pieces of a net are joined where a jog column of both lies on both trunks, and the pieces of every net must form one connected set.
   * - track
     - Every piece has a track. Where the track bands of two nets' trunks overlap, their Metal2 as drawn must be at least 0.62 um apart, which is what two plain trunks leave with two pitches from one's end to the other's. A trunk's band is its track demand in pitches, centred on its y.
   * - column
     - The Metal3 branches and jogs of two nets, at their drawn widths and extents, must keep the Metal3 space in one column and across columns. Where their x edges are closer than the space, their y extents must be at least the space apart. The space is 0.21 um, or 0.24 um where either wire is wider than 0.39 um over a parallel run longer than 1.0 um. The problem names both nets, both wires and the gap against the least space.
   * - dogleg
     - Every jog lies on the routing grid at a column free of pins, every jog is listed among the doglegs, and every listed dogleg has its jog.
   * - via
     - Every branch via and jog via lies on the trunk of its own piece, on that piece's track, and every jog via is met by the same jog of another piece of its net.

A pin off its trunk breaks both the joined and the via rule. The column rule compares the wires as boxes, so at a corner it is stricter than the kit's space check, which measures the diagonal. It does not compare the Metal3 of one net with itself. That, and every shape that ``draw`` adds or leaves out after the proof, is left to sign-off's drc and lvs (the open_router_segment fault drops a drawn branch of a proven plan, and sign-off's lvs must refuse it).

The test ``test_twice_split_net_stays_joined`` routes three nets whose pins alternate between top and bottom twice along the channel. Net a is split at x = 3.0 um and both of its parts are split again, at x = 1.0 um and 5.0 um, which gives four pieces of a (0 to 1, 1 to 3, 3 to 5 and 5 to 6 um) on 3 tracks. Each of the three nets is read back from the drawn GDS as one net, apart from the other two. Parts that took their ends from their own pins alone would lose the jog at x = 3.0 um, and net a would be drawn in two unconnected parts, which the joined and via rules now refuse.

Report
------

``report`` gives, for every net of a plan, the length of each metal and the count of each cut and pad as ``draw`` draws them: both read one list of shapes, which the proof also judges, so the three cannot drift apart. A wire counts its long side. Each cell's report also reads the drawn length per metal and the cuts per via type of every net back from the GDS (see the wiring section of the layout checks). A test routes two nets and compares both with a hand count of the same geometry (3.38 um of Metal2, 3.67 um of Metal3 and two Via2 for one net, 4.58 um, 3.67 um and three Via2 for the other, from ``test_wiring_of_two_nets_by_hand``), and two more do the same for pins up the stack and for a dogleg. ``density`` is the most nets whose pins span one column, the least number of tracks without vertical constraints, and a channel's tracks against it are the router's figure of merit; two orders of the same pins give the same tracks and height.

Blocks
------

A block routes one channel between each two rows of parts, so a few cases arise that comp never met. A pin whose y lies inside the channel (a top pin below the upper edge, or a bottom pin above the lower edge) is refused by name before any plan, since its branch would cross the trunks. A net that crosses the channel in one column, a feedthrough or a branch into a part straight above another, keeps a trunk of one pad, grown to the least Metal2 area of 0.144 um2 (0.72 um of a plain wire). Each twin pair given to ``plan`` (INN and INP, and the fold nodes) is placed as one bundle of four tracks: its two trunks on the middle tracks, the first twin above, and the outer tracks left empty over the pair's span, so that the two see the same trunks beside them. A pair whose pins would need the lower twin above the upper one somewhere, or a dogleg inside the pair, is routed apart instead.

comp
----

comp holds both Miller branches of the amplifier. miller_caps is placed as drawn, with the top-plate pins of CM1 and CM2 on its lower ring side, and nulling_resistors is turned over below it so that its row of matched ends faces up and the two ptap rings abut. The channel's track runs over the abutting ring sides, and its branches land on the cap array's pins and on the resistor array's matched ends. The two arrays share one axis, so that M1 and M2 are mirror images. comp draws no ring of its own, because every body already lies in the ring of its array and the abutting rings join VSS, and apart from the router's wires it draws nothing.

The figures below are from ``signoff run signoff/amp.toml`` (sign-off 1.6c) at commit a3ca4fd, where comp passed drc, lvs, pex, lef and rebuilt and the open_router_segment fault was caught by lvs. The lengths and cuts are from comp's report in ``make``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 1650 um2 (44 um by 37.5 um), of which 1056 um2 is miller_caps, 275.5 um2 nulling_resistors and 337.5 um2 an empty band beside the resistor array (the two arrays overlap by 19 um2 of margin)
   * - tracks, channel height
     - 1 track (M1 and M2 share it, their spans apart), laid over the abutting ring sides
   * - M1 and M2 each
     - Metal1 2.765 um, Metal2 18.88 um, Metal3 4.17 um, Metal4 0.38 um, Metal5 0.62 um, TopMetal1 21.77 um; Cont 1, Via1 1, Via2 3, Via3 1, Via4 1, TopVia1 1, Vmim 225
   * - A and B each
     - Metal1 2.765 um, Metal2 14.5 um; Cont 1, Via1 1

comp_ac measures each branch on comp's extracted netlist. The sizing values come from the kit's corner files for the two series rppd units and the cmim unit of each branch.

.. list-table::
   :header-rows: 1

   * - Corner
     - R measured (Ohm)
     - R sizing (Ohm)
     - C measured (fF)
     - C sizing (fF)
   * - tt
     - 3410.4, 3411.8
     - 3499.8
     - 624.4, 624.3
     - 603.2
   * - slow_hot
     - 3777.0, 3778.5
     - 3835.8
     - 684.6, 684.5
     - 663.2
   * - fast_cold
     - 3057.1, 3058.6
     - 3163.9
     - 564.3, 564.2
     - 543.2

The two figures in each cell are branches A and B, which agree within 0.05%. The extracted capacitance is 21 fF above the sizing value, the wiring of M1 and M2 to ground that stands in parallel with the Miller capacitor at 1 MHz. The resistance is 1.5 to 3.4% below, because the capacitance of A to ground shunts the branch at 100 MHz. On comp's subcircuit without wiring at tt, ``tests/test_comp.py`` holds the bench within 3% of a hand calculation from the sizing, 3520 Ohm (2 x (260 x 6.5 + 2 x 35)) and 600 fF (400 x 1.5).
