Amplifier sizing
================

The amplifier is a two-stage rail-to-rail amplifier. An NMOS and a PMOS input pair feed a folded-cascode summing circuit, whose top sources are fixed and whose bottom is a cascoded NMOS mirror. The mirror branch holds a floating current source, a single PMOS device, and the output branch a floating class-AB pair, both biased from two diode stacks, so the translinear loop of each stack sets the quiescent current of the output devices. Two Miller branches, each a cmim capacitor in series with an rppd nulling resistor, connect OUT to the gates of the two output devices. A current switch with a 1:3 mirror moves the tail current of whichever pair is cut off near a rail to the other pair, and a keep-alive source holds the gate of each 1:3 mirror while its switch is off.

The sizing code, ``python3 -m protrace.sizing.amp``, reads the gm/ID tables in ``protrace/sizing/tables``, chooses gm/ID and L per device group, computes the widths at tt and writes the parameter object ``cells/amp.py``. The netlister writes the subcircuit ``build/spice/amp.spice`` from that object, one instance per unit. ``make`` runs both, and sign-off's ``rebuilt`` check holds the committed object, tables and subcircuit equal to the ones just built.

gm/ID tables
------------

``make gmid`` sweeps one sg13_hv_nmos and one sg13_hv_pmos of 10 um width at lengths of 0.45, 0.6, 1, 2 and 4 um, over gate voltage in 25 mV steps at drain voltages of 0.3, 0.8 and 1.65 V, at tt 27 °C, ss 85 °C and ff -40 °C. Each table holds ID/W, gm/ID, gm/gds, fT, threshold voltage and gate capacitance per width. The gate capacitance includes the overlap capacitances, so fT is lower than the intrinsic figure (0.42 GHz against 0.57 GHz for the NMOS at L = 1 um, gm/ID 14 and 1 V). The point at L = 1 um, 0.7 V gate and 0.8 V drain of the tt NMOS table is compared with a direct ngspice operating point in ``tests/test_gmid.py`` within 1%.

Budget
------

All currents are drawn from the 3.3 V supply and scale with the 5 uA of IBIAS. The bias mirrors use a unit of 2.5 uA.

.. list-table::
   :header-rows: 1

   * - Item
     - Current at tt
     - Units of 2.5 uA
   * - bias reference and three bias legs
     - 20 uA
     - 2 each
   * - PMOS tail (the NMOS tail is drawn through the top sources)
     - 12.5 uA
     - 5
   * - summing-circuit top sources
     - 2 x 45 uA
     - 18 each
   * - class-AB bias stacks
     - 2 x 5 uA
     - 2 each
   * - output devices, quiescent
     - 65 uA
     -
   * - keep-alive sources and the PMOS 1:3 mirror's copy
     - about 1 uA
     -
   * - total
     - 198.5 uA
     -

After the hand-over one pair carries four times its tail, 50 uA, so each input device carries 25 uA. Each top source must carry more than that plus the branch current, because a starved cascode branch gives the output branch a stable state with no current. The sizing code therefore sizes the cascodes for a branch of 18 uA and sets the top sources to 45 uA, the 43 uA of input device and branch rounded up to whole units, and at every corner it refuses a design whose top source leaves 10 uA or less. The branch was 15 uA until the amplifier was laid out. Its folding nodes then carry about 90 fF of wiring each, and with 15 uA the phase margin at fast_cold and 2.7 V fell below 55 deg in 15 of 40 mismatch samples of the extracted amplifier (``doc/amp_layout.rst``). That check uses the tables' output conductance to estimate the error of the 1:3 mirror and of the top sources at their drain voltages. Unit counts are even wherever a mirror is placed in common centroid: the 1:3 switch mirrors are 2 and 6 units and each summing cascode is 2 units. The cmsweep bench measures the least cascode-branch current over an input sweep from 0 to 3.3 V. It gave 15.9, 15.7 and 15.7 uA at tt, slow_hot and fast_cold (the project's stretch row cmsweep_branch in ``signoff sim signoff/amp.toml cmsweep --schematic`` at commit e90e579), against the sizing code's estimate of 17.1, 17.3 and 16.7 uA, and 14.8, 14.8 and 14.4 uA after extraction (``signoff run signoff/amp.toml`` at the same commit). Before the keep-alive sources the bench gave 17.7, 17.4 and 17.7 uA (commit 76064db) against an estimate of 18.0, 18.2 and 17.6 uA; the keep-alive currents lower the branch, and the estimate counts them at their table figures, which the narrow devices exceed. The same bench with 14 units per top source gives 7.2 uA at tt (commit 76064db), and the sizing code refuses that design.

Sign-off's op bench measured 212.6, 213.1 and 208.8 uA of quiescent current at tt, slow_hot and fast_cold, against the limit of 250 uA (``signoff sim signoff/amp.toml op --schematic`` at commit e90e579). In an operating point of the same deck at tt, the output devices carry 71.5 uA and each top source 47.5 uA, above the 65 uA and 45 uA of the budget, since the bias mirror units carry more than 2.5 uA at their larger drain voltages.

Quiescent current over mismatch
-------------------------------

The specification's quiescent_current row judges the nominal follower at 3.3 V. The current is highest at ff, 85 C and 3.6 V, where the output devices carry more than at tt, and most of its spread over mismatch comes from them: in 40 samples of the schematic of commit 9cbdf60 at that crossing (the kit's mismatch sections with seeds 1 to 40, as sign-off draws them) the supply current had a sigma of 9.3 uA and the NMOS output device's current 8.7 uA, with a correlation of 0.90 between the two. The translinear loop sets the output current from small stack devices (MSN1 is 1 um by 0.45 um), so the loop's threshold mismatch reaches the output devices with their gm/ID. The project's own row quiescent_current_mismatch holds the follower at that crossing to 250 uA in each of 40 samples, with its goal. At commit 9cbdf60 sign-off's samples of the extracted amplifier gave 222.6 to 257.3 uA, 11 of 40 over the limit (``signoff sim signoff/amp.toml op`` with the row added).

Larger stack devices would narrow the spread but not move its middle, which lay 5 uA under the limit, so the sizing lowers the output stage's budget instead. The stacks keep their size and the output devices shrink with the budget, so the translinear ratio gives the new current and the output devices' gate capacitance falls with their gm. The same 40 samples on the schematic, with the other repairs of this section in, gave these currents at the crossing:

.. list-table::
   :header-rows: 1

   * - Output budget at tt
     - Output devices (W of MOP, MON)
     - Supply current, least to most
     - Sigma
   * - 80 uA
     - 64 um, 17 um
     - 226.3 to 262.1 uA
     - 9.3 uA
   * - 70 uA
     - 56 um, 15 um
     - 216.6 to 249.5 uA
     - 8.5 uA
   * - 65 uA (chosen)
     - 52 um, 13 um
     - 209.3 to 239.6 uA
     - 7.7 uA
   * - 60 uA
     - 48 um, 12 um
     - 204.4 to 233.3 uA
     - 7.2 uA

At 70 uA the worst sample sat 0.5 uA under the limit, and 65 uA leaves 10 uA. The nulling resistors follow 1/gm of the output devices and grow from units of 6.5 um to 8 um. After extraction, sign-off's 40 samples give 213.6 to 232.2 uA at the crossing, and the least phase margin is 69.3 deg at fast_cold and 2.7 V, 67.2 deg over mismatch (``signoff run signoff/amp.toml`` at commit e90e579), against 67.2 deg and 61.2 deg in the sign-off run of commit cd8a9ff, before the repairs.

Start-up
--------

Without a start-up device the follower has a second stable state. With the fold nodes pulled low, the NMOS pair's devices sit in the linear region and its common source falls, so the NMOS current switch conducts and the PMOS 1:3 mirror feeds the PMOS pair. The summing mirror has no current, so the PMOS pair's drains rise to its common source and the PMOS switch conducts as well, and its 1:3 mirror feeds the NMOS pair. Each switch multiplies the other's current by three, so the NMOS pair draws more than the top sources supply and the fold nodes stay low. The output devices then conduct about 2 mA against each other, with the output near 2.8 V. A 10 us supply ramp reached this state at tt and slow_hot in an early power-up run, and a recovery run from it held there at all three corners.

The start-up device MSU (sg13_hv_pmos, 1.5 um by 1 um) has its gate on the left fold node and pulls the gate of the PMOS 1:3 mirror to the supply while that node is low, which opens the loop. With the fold node at its normal level, 0.38 V below the supply, it leaks 0.17 nA at tt and 0.93 nA at slow_hot into that gate, and the sizing code refuses a device that gives less than 50 uA with its gate low or leaks more than 1 nA at any corner. Three benches check the behaviour at every corner in ``tests/test_amp.py``: startup (supply ramps of 1, 10 and 100 us from zero), latch (the state above as the initial condition) and step (input steps between 0.1 V and 3.2 V). Each must leave the output within 10 mV of the input, and each gave under 0.5 mV. The step and startup benches allow 200 Newton iterations per time point and a charge tolerance of 1e-15, because at fast_cold the edge from 0.1 V to 3.2 V and the 10 us and 100 us supply ramps stop ngspice with a time step too small at the ibias node otherwise. With the tighter tolerance the same runs settle within 0.1 mV. The latch bench leaves the follower at 2.83 V at tt when MSU is taken out of the netlist, and at 1.65 V with it. Sign-off runs none of the three, because no specification row uses them.

Keep-alive
----------

Away from the rails both current switches are off, and the gates of the two 1:3 mirrors, XP and XN, then had no DC path but leakage: the start-up device's leakage into XP, the switches' off currents and the junctions. At -40 C these are femtoamperes. On the extracted amplifier at ff, -40 C and 3.0 V the op bench with either set of passives, the loop bench at 1.65 V with the wcs passives and the swing bench with the bcs passives found no operating point (``make crossings`` at commits cd8a9ff and 2479fa6): gmin stepping, source stepping and the transient operating point all failed, the last with a time step too small at the ibias node. The circuit has one state there. On the extracted netlist of commit 9cbdf60, a 10 us supply ramp with the startup bench's options settles at 212.68 uA with the output at 1.6496 V, and the operating points that converge once one solver setting is changed (gmin of 1e-13 instead of 1e-12, or a 1e12 Ohm shunt on every node) give 212.68 and 212.69 uA. Between those two solutions XP moves by 0.36 V and XN by 0.18 V, while every other net keeps its voltage within 10 uV, so only these two gates were left undetermined. Those runs are copies of the crossings' decks with the one setting added; they changed no bench.

The design now gives each mirror's input a keep-alive source: MKP (sg13_hv_nmos, 0.3 um by 4 um, gate on IBIAS) sinks from XP, and MKN (sg13_hv_pmos, 0.3 um by 1 um, gate on PB) sources into XN. The sizing code sizes each at the gate voltage of its bias mirror's unit for at least 0.1 uA, a hundred times the start-up device's leakage limit, and the narrowest device the kit draws already carries more: the tables give 137 to 138 nA (MKP) and 167 nA (MKN) over the sign-off corners, and the narrow devices carry 1.3 to 2 times that, 183 to 226 nA and 228 to 335 nA, in operating points of the op bench's follower on the schematic of commit 0944084 at tt, ss and ff, at -40, 27 and 85 C, at 3.0 and 3.6 V and at each of the three common modes. MKP is 4 um long because its part's row is not the block's widest; MKN is 1 um long because its part lies in the widest row, which a 4 um MKN widened by 6 um in a trial build. The headroom check refuses a keep-alive source under 0.1 uA at any of its points, since a unit under 0.1 uA would otherwise pass there as cut off.

The PMOS mirror copies MKP's current three times into the PMOS tail, and near the upper rail the NMOS mirror copies the whole PMOS tail, MKN's current with it, three times again into the NMOS tail, so MKP's current reaches the NMOS pair nine times over there. That lowers each cascode branch at 2.7 V by about 1.3 uA at tt on the schematic (19.6 uA against 18.2 uA at a 3.2 V input in the cmsweep bench, commits 9cbdf60 and 0944084), and the sizing code's branch estimate counts both keep-alive currents at their table figures. With the keep-alive sources the extracted amplifier at ff, -40 C and 3.0 V converges with ngspice's own settings in every bench: 201.5 uA, 85.1 dB, 26.5 MHz and 83.3 deg at 1.65 V with the wcs passives, and 17.7 mV and 26.8 mV of headroom with the bcs passives (``make crossings`` at commit 0944084). ``tests/test_crossings_amp.py`` runs the op, swing and loop benches at both of these crossings in CI, on the schematic and on sign-off's extracted amplifier, and requires every point to be judged and met.

Compensation
------------

The Miller capacitance is 1.2 pF in total, one cmim unit of 20 um by 20 um in each branch (603 fF at tt). One unit per branch is the least area for the capacitance, since no row depends on the ratio of the two branches. Each nulling resistor is two rppd units in series, so that the two resistors can be placed ABBA. It is sized to 2.5 times 1/gm of the output device it wraps, at the corner where that is largest and scaled by the rppd corner spread, which puts the zero of each branch in the left half plane at 0.9 to 2.0 times the estimated second pole at every corner and common mode. With the resistor at 1/gm, as in the first sizing, the zero sat near infinity and fast_cold at 2.7 V kept 64 deg. The kit's corner files give the rppd sheet resistance and the cmim area capacitance that the sizing code uses, and ``tests/test_amp.py`` compares both formulas with an ngspice run of one unit within 2%.

The phase margin is estimated at every corner and common mode (0.6, 1.65 and 2.7 V) from the input gm of the pairs that conduct there, the second pole of the output stage with the Miller capacitance and the 2 pF load, the nulling zero of each branch, the folding-node poles weighted by the share of each pair, and the doublet of the summing mirror. The output currents under the 105 uA load of the 0.6 V and 2.7 V points follow the square-root law of the translinear loop. The estimate is repeated with half the Miller capacitance, and at fast_cold and 2.7 V it falls to 40.1 deg, clearly below the 55 deg limit, so the halved_miller_cap fault is caught by the phase_margin row.

The estimate at fast_cold and 2.7 V is compared with the loop bench in ``tests/test_amp.py`` within 8 deg and 25% of GBW. The folding-node junction capacitance is taken as 0.3 fF per um of device width, the PSP drain junction of a 10 um device at 1 V of reverse bias.

DC gain and headroom
--------------------

The loop gain is highest at 2.7 V, where the NMOS pair takes the whole tail, and lowest at 0.6 V, where the PMOS pair does. At 0.6 V each summing-mirror device MM1 and MM2 carries the 45 uA of its top source and 25 uA of PMOS input current, against about 18 uA at 2.7 V. In the first sizing (L = 1.5 um at gm/ID 5.6, cascode bias 0.4 V above the cascode's own gate voltage) the mirror needed 0.36 V of vds at that current and had 0.34 V, so it left saturation and the gain at slow_hot and 0.6 V fell to 70.3 dB. The window for the mirror's drain lies between the mirror's own vdss at 70 uA and the gate of the NMOS output device less the cascode's vdss at 18 uA, and both ends move with the common mode. The sizing widens it from both sides: the mirror runs at gm/ID 7.5 (L = 1.5 um), the NMOS cascodes at gm/ID 10.5 and the PMOS cascodes at 8.5, and the cascode bias diodes sit 0.42 V (NMOS) and 0.38 V (PMOS) above the cascodes' gate voltage.

The sizing code simulates the loaded follower at each corner and common mode and reads vds and vdss of every conducting unit that must stay saturated: the bias legs, both tails, the 1:3 mirrors' outputs, the input devices, the top sources, the four cascodes, the summing mirror and the output devices. It refuses a sizing in which any of them keeps less than 50 mV above saturation, naming the device and the unit. It also judges the floating current source MFP, which carries the whole mirror branch, and the two keep-alive sources. The current switches and the start-up device are switches and are not judged. Neither is the floating class-AB pair, whose two devices share one branch current, so one of them leaves saturation wherever the load pushes the branch to one side. A unit under 0.1 uA is cut off at that point and is not judged, except a keep-alive source, which is refused there. The least headroom is 60 mV, kept by the summing mirror at fast_cold and 0.6 V, and the PMOS tail MTP, which the hand-over squeezes by design, keeps 72 mV at fast_cold and 2.7 V. MFP keeps at least 1.37 V, at slow_hot and 0.6 V. ``tests/test_headroom.py`` refuses the first sizing's mirror with the present bias at tt and 0.6 V.

The floating current source
---------------------------

The floating current source was a PMOS half MFP and an NMOS half MFN in parallel between the mirror branch's nodes C and D, biased from the class-AB stacks like the class-AB pair. Neither half fixes the branch current, which is the top source's current less the NMOS input device's. MFN's share is set by its gate voltage, NAB less D, and MFP takes the rest. D is the summing mirror's gate voltage at its current, which the common mode moves from 20 uA at 2.7 V to 72 uA at 0.6 V, and at tt and 3.3 V D fell from 0.946 V at 0.6 V to 0.772 V at 2.7 V. MFN sat in weak inversion (gm/ID 14), where a 0.17 V step moves its current by about a factor of 120. In an operating point of the op bench's follower at tt and 3.3 V (schematic of commit 9cbdf60), MFN carried 0.3 uA of the 47.5 uA branch at 0.6 V, 2.4 uA of 41.3 uA at 1.65 V and all 20.3 uA at 2.7 V, where MFP was cut off. MFN then held the whole branch in saturation, so C had no low-impedance path: the left input device's signal reached the mirror only through C's capacitance, and the loop gain had the doublet near 5 MHz that the review found. Its 0 dB crossing moved across the doublet between neighbouring points, and on the schematic the loop bench gave 29.9 MHz at ss, 85 C, bcs passives and 3.3 V against 19.6 MHz at 3.6 V. The least GBW at 2.7 V over the crossings was 16.2 MHz (ss, 85 C, wcs passives, 3.6 V; ``make crossings`` at commit 2479fa6), 8% above the 15 MHz row.

Both halves would conduct at every common mode only if MFN's share stayed between the 0.1 uA at which a unit counts as cut off and the whole branch over that factor of 120, and that needs the summing mirror in weak inversion, where D moves with the logarithm of the mirror's current. The noise study moves the mirror the other way, to lower gm/ID. At tt MFN carried under 6% of the branch below 2.7 V and all of it at 2.7 V, so the design takes MFN out. MFP alone carries the whole branch at every corner and common mode, in saturation, with its source C as the branch's low-impedance node, and the headroom check judges it. The repair is held to the second bar of the review: the GBW at 2.7 V must keep at least 20% above the row, 18 MHz. Over the 30 crossings on the extracted amplifier its least figure rose from 16.2 MHz to 24.3 MHz (ss, 85 C, wcs passives, 3.0 V), and the least phase margin at 2.7 V from 62.7 deg to 68.9 deg (``make crossings`` at commit 0944084). The project's own row gbw_mismatch holds the 18 MHz over 40 mismatch samples at 2.7 V at each sign-off corner in every sign-off run; after extraction its least figure is 25.8 MHz, at slow_hot (``signoff run signoff/amp.toml`` at commit e90e579).


Crossings
---------

The loop bench runs outside CI at the temperature crossings, ss at -40 C with the wcs passives and ff at 85 C with the bcs passives, each at 3.0, 3.3 and 3.6 V, with ``make loop-crossings``. It runs one ngspice process per point in a folder of its own and writes the table below.

.. include:: sizing_crossings.rst

Measured on the schematic
-------------------------

The figures below were measured by ``signoff sim signoff/amp.toml op loop swing noise offset psrr cmsweep --schematic`` (sign-off 1.6c) at commit e90e579, with the benches in ``benches/``. Every binding row is met at every corner, and the loop gain is at least 77.6 dB at every corner and common mode.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Corner
     - Limit
   * - quiescent_current
     - 213.1 uA
     - slow_hot
     - at most 250 uA
   * - dc_gain
     - 77.6 dB
     - slow_hot, 0.6 V
     - at least 70 dB
   * - gbw
     - 18.3 MHz
     - slow_hot, 1.65 V
     - at least 15 MHz
   * - phase_margin
     - 76.4 deg
     - fast_cold, 2.7 V
     - at least 55 deg
   * - phase_margin_mismatch (project row)
     - 74.7 deg
     - fast_cold, 2.7 V, 40 samples at each corner
     - at least 55 deg
   * - gbw_mismatch (project row)
     - 25.7 MHz
     - slow_hot, 2.7 V, 40 samples at each corner
     - at least 18 MHz
   * - quiescent_current_mismatch (project row)
     - 240.0 uA
     - ff, 85 C, bcs passives, 3.6 V, 40 samples
     - at most 250 uA
   * - swing_high
     - 0.024 V
     - slow_hot
     - at most 0.3 V
   * - swing_low
     - 0.023 V
     - slow_hot
     - at most 0.3 V
   * - noise_1mhz (stretch)
     - 33.9 nV/rtHz
     - slow_hot
     - at most 20 nV/rtHz, missed
   * - flicker_corner (stretch)
     - 127.5 kHz
     - fast_cold
     - at most 30 kHz, missed
   * - offset_sigma (stretch)
     - 4.03 mV
     - tt, 40 samples
     - at most 2 mV, missed
   * - psrr (stretch)
     - 91.0 dB
     - slow_hot
     - none
   * - cmsweep_branch (project row)
     - 15.7 uA
     - slow_hot
     - at least 10 uA

The three stretch misses come from the summing circuit. Its top sources and bottom mirror carry more current than the input devices, at lower gm/ID, so their noise and mismatch reach the input with a gain above one. The sizing code does not aim at noise or offset yet. A summing mirror of L = 2 um at the same gm/ID gave 2.63 mV of offset and a 95 kHz flicker corner in a trial run that was not kept, at 64.6 deg of phase margin against 68.8 deg for the sizing of that time (15 uA branches).


.. include:: sizing_figures.rst
