Layout checks
=============

``python3 -m protrace.checks`` judges a cell's GDS in three checks, centroid, ring and pin, and fails all three on a file it cannot read. ``make`` runs it on every cell with the matched sets and unit counts of the cell's parameter object and writes the report to ``build/report/CELL.json``. The rules are listed in the README under Checks.

Units
-----

A MOS unit is the set of gate fingers that share one poly polygon, one diffusion polygon and one pair of source and drain nets, so a kit PCell with ``ng=2`` is one unit of two fingers. A cmim unit is one MIM body, and a resistor unit one body under SalBlock. A unit belongs to a matched net when its drain or one of its terminals lies on that net. Resistor strings are followed through unnamed nets.

A matched set passes when every net is found on exactly one drawn net, no two of its names are one net, no unit lies on two of its nets, every unit has the same size (W and L of each finger, or area and perimeter of a MIM body), every net holds the declared unit count, and the centroids lie within 5 nm of each other. The centroid is the plain mean of unit centres. It is not weighted by gate area, which is why unequal units fail.

A group may also be given as NET/OTHER, the units with one end on NET and the other on OTHER, so that a cascoded mirror can declare its mirror devices (G1/VSS) apart from the cascodes on the same net (D/G1). A cell whose parameter object declares no matched set, such as a device row, is checked with ``--no-matched``, and its centroid check then judges extraction only.

In a block, units of different parts share drain nets (the NMOS pair's drains F1 and F2 are also drains of the PMOS summing sources), so a group is written NET@INSTANCE or NET/OTHER@INSTANCE, and only the units whose centre lies inside that instance's boundary count. amp declares its parts' own sets this way, each confined to its part. A set whose groups name two instances, mix confined and plain groups, or name an instance that the top cell places not exactly once, is refused (design review R11).

Rings
-----

Every hole of a merged tap polygon is the inside of a ring. Sides that meet only at a corner point are kept apart in the merge, so a ring is closed only through diffusion of nonzero width. A body outside NWell must lie inside a ptap ring. A body in NWell must lie inside an ntap ring that lies in the same NWell polygon, and a body across the well edge fails.

Pins
----

Every pin shape in the top cell must have its centre exactly on the 0.5 um routing grid, whose origin is the cell origin, and must lie on drawn metal of its layer. It must carry one name, labelled on both the pin purpose (datatype 2) and the text purpose (datatype 25) of its metal, with each label placed on the pin shape. Magic reads the pin-purpose label as a port and the kit's KLayout LVS deck reads the text purpose, so a label on either purpose alone fails. Labels on the drawing or label purpose name the shape in the report but do not count toward this rule.

The centre is judged without tolerance. Twice the centre in database units is compared with twice the grid pitch, so the centre of a box with an odd-nm side lies 0.5 nm off the grid and fails. A cell whose database unit does not divide the pitch cannot be judged and fails.

A label on the pin purpose with no pin shape under it fails, and one label name on two unconnected nets fails. A label on the text purpose alone, over no pin shape, names a net without making it a port, as comp does for the nets its router joins.

Each failure names the pin by its label and its centre. The figure of the check is the largest offset in nm.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Fault
     - Message
   * - centre off the grid
     - ``pin E on Metal3.pin at 3.0010,4.0000 is off the 0.5 um grid by 1 nm in x``
   * - label missing on one purpose
     - ``pin E on Metal3.pin at 3.0000,4.0000 lacks its label on Metal3.text (datatype 25)``
   * - two names on one pin shape
     - ``pin shape on Metal3.pin at 3.0000,4.0000 carries 2 names (E on Metal3.pin, F on Metal3.text)``
   * - database unit not dividing the pitch
     - ``pin centres cannot be judged: the database unit of 0.0003 um does not divide the 0.5 um routing grid``

Wiring
------

The report's ``wiring`` section gives, for every net with metal or cut shapes, the drawn length on each metal layer and the cut count of each via type, read from the shapes that the extraction puts on the net. A net is named by its labels joined by commas, and a net without a label by the lower-left corner of its metal and cuts, as in ``unnamed@1.250,-0.500``. Layers and via types that a net does not use are left out.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Contents
   * - ``length_um``
     - drawn length in um on each of Metal1 to Metal5, TopMetal1 and TopMetal2
   * - ``vias``
     - cut count of each of Cont, Via1 to Via4, TopVia1, TopVia2 and Vmim

The length is measured on the merged shapes of the net on one layer. Each polygon is cut into cells by the horizontal and vertical lines through its corners. A cell leans horizontal when the polygon's horizontal run through it is the longer of its two runs, and vertical when the vertical run is. Every unbroken stack of cells that holds a horizontal cell adds its width, every unbroken row of cells that holds a vertical cell adds its height, cells with equal runs join either, and a cell with equal runs left in neither adds its side. A straight wire L long and W wide thus counts L, and a via landing pad on a wire, wider than the wire or not, adds only what it lengthens the wire by; a pad on its own counts its side. At a junction the shared cells go to the longer run, so an L with outside arms a and b and width W counts a + b - W, and a ring counts its centre line. A shape with slanted edges counts the longer side of each piece of its horizontal trapezoid decomposition, which is not a centre line. A router gets the same figures by passing the rectangles it draws to ``protrace.wiring.length``.

A via counts once per cut shape of the net, after merging, so a cut drawn twice counts once. A net whose shapes cannot be read stops the report with an error instead of counting zero. ``protrace.wiring.compare_matched`` lists the differences between the nets of each matched set: cut counts of every type must be equal and lengths on every layer within one grid step (5 nm). It is not part of the three checks.

Kit LVS deck
------------

``python3 -m protrace.kitlvs`` runs the kit's KLayout LVS deck (``run_lvs.py`` under ``libs.tech/klayout/tech/lvs``), unedited, on one cell's GDS against its CDL view, with the cell as top cell and in the run folder ``build/kitlvs/CELL/``. ``make`` runs it on every cell after the views are built, and a cell that does not match fails the build with the cell and the first unmatched device, net or pin named. The deck exits with status 0 on a mismatch, so the verdict is read from its log and from its cross-reference (``CELL.lvsdb``), and both must say that the netlists match. Before the deck starts, every line of the view must parse as one of the forms below, and the view must hold the cell's subcircuit with at least one device.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Device
     - Card in the CDL view
   * - sg13_hv_nmos, sg13_hv_pmos
     - ``MMN1_1 F1 INN STN VSS sg13_hv_nmos W=3.5u L=1u M=1``, W the total width of the unit
   * - cap_cmim
     - ``CCM1_1 M1 OUT cap_cmim W=10u L=10u M=1 C=151.6f``, top plate first
   * - rppd
     - ``RRZ1_1 M1 RZ1_1 VSS rppd W=1u L=2.5u B=0 M=1 R=716.12``, bulk third

The deck combines parallel units and series resistors on both sides before it compares, and it compares MOS W and L, cmim area and perimeter, and rppd w and l. The C and R values are typical ones from the kit's model files, and the deck does not compare them. A dummy whose every terminal lies on one net is left out of the view, because the deck drops such a device from the extracted layout as well, and a view that keeps it does not match.

The tests run the deck on a MOS row (row_output_n), miller_caps, nulling_resistors and comp, and on copies of their views with one device 1% wider or narrower, which must fail. A missing GDS or view, a view with an unparsed line or of another cell, a deck script that is missing, exits with an error or writes no log, and a kit that is not found each fail the step. A log that gives no verdict or both verdicts fails, and a match needs the log and the cross-reference to agree in either order. The open_router_segment fault, applied to a copy of the project, builds with ``make draw-comp`` and fails ``make comp`` on the deck's mismatch.

Run on a fresh clone at commit 0f36226 by ``.ci/run`` (serial ``make``), all 16 cells matched, and the deck took 3.9 to 6.7 s per cell, most of it KLayout's start and the layout extraction.

Cases judged wrongly before
---------------------------

Twelve kinds of layout were judged wrongly by an earlier version of the checks. Each has a case in ``tests/cases/review.py``, judged in ``tests/test_review.py`` together with its just-past neighbour and a garbled input for the rule that now judges it. All twelve are judged right now, and no case is listed as a miss.

.. list-table::
   :header-rows: 1
   :widths: 4 32 16 48

   * - Kind
     - Layout
     - Case
     - Fix
   * - 1
     - A and B joined by one Metal2 strap, so both centroids hold every unit
     - ``joined``
     - Two names on one net fail, as does a unit on two nets of a set. Also drawn on a patched pair_hvn with its two drains strapped on Metal3.
   * - 2
     - Two of A's four units left floating, centroids still equal
     - ``floating_half``
     - Each net must hold the unit count declared by the parameter object (``--matched A:4,B:4``), and the report gives found and declared counts.
   * - 3
     - One A unit 2.5 um wide, the others 1 um, centres equal
     - ``unequal_width``
     - Every unit of a set must have the same size. A finger 2 nm wider or narrower, or 10 nm longer, fails.
   * - 4
     - The A bus cut in two, an A label on each half
     - ``cut_bus``
     - One label name on two unconnected nets fails the pin check and any matched set that names it.
   * - 5
     - Ring sides that meet at one corner point
     - ``corner_ring``
     - Corner points do not join in the merge. A joint 1 nm long closes the ring.
   * - 6
     - A pin label off the grid with no pin shape under it
     - ``loose_pin_label``
     - A pin label on no pin shape of its metal fails and is reported. A pin shape without a label, or not covered by drawn metal, fails too. Also drawn on a patched pair_hvn with one drain's labels moved off its pin.
   * - 7
     - A reference to an undefined cell, and data after the end of the library
     - ``undefined_cell``, ``trailing_data``
     - Both fail as garbled input. Records are walked up to the end of the library, after which only zero padding may follow.
   * - 8
     - An ntap ring around NMOS units, a ptap ring around PMOS units, and an ntap ring on a well apart from the PMOS well
     - ``ntap_around_nmos``, ``ptap_around_pmos``, ``ntap_ring_on_other_well``
     - The ring kind follows the body's well, and an ntap ring must lie in the body's own well.
   * - 9
     - An NMOS pair in a ptap ring beside a PMOS pair in an ntap ring
     - ``two_rings``
     - Each body needs a ring of its kind, not one ring around all.
   * - 10
     - One ring with a middle bar, a pair in each hole
     - ``barred_ring``
     - Every hole of a tap polygon is a ring's inside.
   * - 11
     - A pin centre 1 nm off the grid, within the one database unit that was allowed
     - ``pin_off_grid``
     - The centre must lie exactly on the grid. A centre 1 nm off in x or in y fails, as does the 0.5 nm offset of a box with an odd-nm side. Also drawn on a patched pair_hvn with one drain pin moved 1 nm.
   * - 12
     - A pin labelled on the text purpose only
     - ``text_label_only``
     - A pin needs its label on both the pin and the text purpose. Either one alone fails, as does a label on the drawing or label purpose, on another metal, or blank. Also drawn on a patched pair_hvn with one drain's pin or text label removed.
