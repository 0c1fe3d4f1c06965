Design review
=============

A design review of the architecture came before any design work. It worked by reading and calculation without simulation, and reported only faults shown by a failing case. A second reading of the plan added R9, and a review of the plan for the amplifier's layout and the kit's LVS deck added R10 to R13. The plan was corrected for every fault, and no limit of the specification was changed. The table keeps each failing case, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Follower at 2.7 V common mode. The cut-off PMOS pair hands its tail to the NMOS pair, whose devices then draw more than the 20 uA top sources supply, so the cascode branches starve and the output branch can rest at zero current.
     - serious
     - Each fixed summing source carries the largest input-device current after the hand-over plus its branch current: 12 uA tails and 34 uA sources, 190 uA in total.
     - The gbw and phase_margin rows at 0.6 V and 2.7 V on the schematic, the sizing code's refusal of a top source that leaves 10 uA or less at any corner, and the cmsweep bench at every corner, run by sign-off on the extracted amplifier through the project's own stretch row and held above 10 uA by a goal (16.4 uA at fast_cold in ``make test`` at commit d709c27, 17.4 uA at slow_hot on the schematic), and again on the schematic in the test suite. The tails are 12.5 uA and the sources 45 uA. Simulation found a second way into the starved state, through both current switches at once, which the start-up device MSU closes and the latch bench covers.
   * - R2
     - Fast_cold at 2.7 V. Input gm counted for one pair, nulling resistors at half the value, and the folding-node pole left out of the budget give 51 to 53 degrees of phase margin.
     - serious
     - Gm is budgeted for both pairs and after the hand-over, the Miller capacitance is 1.2 pF, each nulling resistor is at least 1/gm of the output device it wraps (2.5/gm in the present sizing), and the folding poles sit above 350 MHz.
     - The phase_margin row at every corner and common mode, and the sizing estimate at fast_cold and 2.7 V (73.0 degrees) compared with the loop bench there in the test suite. After the layout the folding nodes carried about 90 fF of wiring each and their poles fell near 245 MHz, which left 57.05 degrees at fast_cold and 2.7 V and 15 of 40 mismatch samples below 55 degrees. The cascodes are now sized for an 18 uA branch, the top sources carry 45 uA and pair_hvn sits one row nearer the cascodes, and the project's row phase_margin_mismatch judges 40 samples at 2.7 V at every corner on the extracted amplifier (67.2 degrees nominal and 61.2 degrees the least of the samples, at fast_cold, in ``make test`` at commit d709c27; the tracing is in the Amplifier layout document).
   * - R3
     - A PMOS cell in an ntap ring drawn like the kit's ntap1 (no nSD). A ring check that looks for nSD fails every PMOS cell, and nSD may not be drawn outside rhigh.
     - serious
     - A ptap is Activ under pSD outside NWell, and an ntap is Activ inside NWell not under pSD.
     - Ring-check tests on kit-style rings of both kinds, and the dropped-ring-side faults on pair_hvn (ptap) and pair_hvp (ntap). In place.
   * - R4
     - Output devices, the floating class-AB pair, the floating source and the current switches are neither a pair nor a mirror, yet no device could stand outside a primitive.
     - serious
     - The matched transistor array is the engine, with the differential pair, the ratioed mirror and the device row as its forms, and each amplifier device maps to one primitive instance.
     - The ring check on amp (every device body of the block in a closed ring of its kind), the mapping test, the netlister's refusal of an unmapped device, and a test that the fifteen primitive cells together hold exactly the amplifier's devices with their sizes and nets. amp places the fourteen parts as instances and draws no device of its own.
   * - R5
     - The PMOS pair's own well was drawn inside the VDD well. One well is one net, so the common source is shorted to VDD.
     - serious
     - The PMOS pair has its own NWell on its common source STP, at least 1.8 um (NW.b1) from the VDD well.
     - pair_hvp carries its own well on STP, and amp places it 1.5 um from its VDD neighbours, which with the parts' margins keeps 2.26 um between the wells. Sign-off's drc and lvs on amp and the quiescent_current row after extraction (all met in ``make test`` at commit d709c27, quiescent current 228.2 uA at slow_hot). The outer ptap ring ties the substrate under pair_hvp, which pair_hvp's own extraction shows untied. Closed.
   * - R6
     - TIA with a 1 MHz RC corner at tt. At slow_hot rppd and cmim rise by about 22% together, so the bandwidth is 0.82 MHz.
     - minor
     - The nominal corner is 1.3 MHz, and tia_ac measures with the amplifiers in place.
     - The tia_bandwidth row at slow_hot. Not built yet.
   * - R7
     - Five faults, each rebuilding the whole project, against a sign-off budget of under 20 minutes.
     - minor
     - Each fault rebuilds only what it touches, and the first full run is timed and recorded.
     - The time record of the first full run with the amplifier laid out, in ``doc/ci.rst``: 6 min 24 s on a fresh clone of commit 49a6e45, of which sign-off took 133 s with its six faults in 85 s. Each layout fault builds only ``make draw-CELL`` in its copy.
   * - R8
     - With the first budget, halving the Miller capacitance left 60 to 67 degrees of phase margin, so the planted fault would not be caught.
     - minor
     - The sizing code reports phase margin with the nominal and the halved capacitance at every corner and common mode.
     - That report (43.5 degrees estimated with the halved capacitance at fast_cold and 2.7 V) and the halved_miller_cap fault, which sign-off's phase_margin row catches on the extracted amplifier at 30.8 degrees at fast_cold and 2.7 V (``make test`` at commit d709c27).
   * - R9
     - An rppd array of two resistors placed ABAB. The centroids lie a unit pitch apart, but a centroid check that finds units only as GatPoly over Activ sees no device and passes, and a ring check with no gate to test passes a resistor outside its ring. A cap_cmim array escapes in the same way.
     - serious
     - Both checks also find cmim units (MIM) and resistor units (GatPoly under SalBlock), and fail a cell with no device. Matched resistors are placed ABBA.
     - Centroid-check tests with rppd and cmim arrays placed ABAB (fail) and ABBA (pass), ring-check tests with a resistor and a MIM outside the ring and with no device. The cells nulling_resistors (ABBA) and miller_caps (ABBA columns) pass the centroid and ring checks, and their tests fail a swapped unit and an open ring on copies.
   * - R10
     - open_router_segment built with ``make comp`` once ``make`` runs the kit's LVS deck. The patched layout no longer matches its CDL view, the build fails, and sign-off counts a fault whose build fails as no catch.
     - serious
     - Every cell has a ``draw-CELL`` target that writes its views without the own checks or the kit's deck, and the faults that sign-off judges on a layout build with it. The own check's catch of the same patch is a test of its own.
     - Sign-off's faults check, where open_router_segment builds with ``make draw-comp`` and is caught by lvs, and a test that applies the patch to a copy of the project, builds ``draw-comp`` cleanly and sees ``make comp`` fail on the kit deck's mismatch.
   * - R11
     - amp's flattened layout, where the NMOS pair's drains F1 and F2 are also the drains of the PMOS summing sources. A centroid check that groups units by drain net over the whole block puts NMOS pair units and PMOS source units of another width in one set.
     - serious
     - amp's matched sets are the parts' own, each confined to its instance (NET@INSTANCE), so a set holds only units of one instance and device kind.
     - amp's own checks in ``make`` with the declared sets (every set passes with the counts of its part alone), and the check tests: a set confined to one instance of two passes with that primitive's counts, the same nets unconfined hold the units of both, and a set that spans two instances, mixes confined and plain groups, names an instance not placed or placed twice, is refused.
   * - R12
     - The floorplan with PMOS rows above, NMOS rows below and comp at a row end. The fold nodes, the inputs and the bias nets reach rows that no one channel touches, and no wire between parts may be drawn outside the router.
     - serious
     - A global step gives each net the channels between its highest and lowest row, a feedthrough column in a gap of every row between, and a port lead in a gap of the row above its first channel. Each channel is routed alone, and the block's proof joins every net across channels and feedthroughs.
     - Sign-off's lvs on amp (a match in ``make test`` at commit d709c27, sixteen feedthroughs and four port leads across three channels), and the block tests: a net whose pin is left out of its channel, a top pin below its channel, overlapping instances, a part missing from the placement, a pin with no free column and a channel with an unbreakable cycle are each refused before any file is written.
   * - R13
     - The cap_cmim array, the rppd array and comp under the kit's LVS deck with a view of M cards alone. The deck's netlist reader takes cmim and rppd as capacitor and resistor devices with their models and sizes, so X calls for them match nothing in the layout.
     - serious
     - The CDL view writes M cards for MOS devices, C cards with the cap_cmim model and R cards with the rppd model and the bulk as third terminal, and leaves out a dummy whose every terminal sits on one net, as the deck's extraction does.
     - The kit's deck on every cell in ``make`` (16 of 16 cells match), and a test that runs it on a MOS row, miller_caps, nulling_resistors and comp and sees a 1% wider or narrower device of each kind fail.
   * - R14
     - After extraction, the quiescent current, judged at 1.65 V only, read as holding over the input range, yet exceeds the limit near its upper end.
     - minor
     - Datasheet and crossings document name the 1.65 V condition.
     - Datasheet and crossings tests.
