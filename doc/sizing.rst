Amplifier sizing
================

The amplifier is a two-stage rail-to-rail amplifier. An NMOS and a PMOS input pair feed a folded-cascode summing circuit, whose top sources are fixed and whose bottom is a cascoded NMOS mirror. The mirror branch holds a floating current source and the output branch a floating class-AB pair, both biased from two diode stacks, so the translinear loop of each stack sets the quiescent current of the output devices. Two Miller branches, each a cmim capacitor in series with an rppd nulling resistor, connect OUT to the gates of the two output devices. A current switch with a 1:3 mirror moves the tail current of whichever pair is cut off near a rail to the other pair.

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
     - 80 uA
     -
   * - total
     - 202.5 uA
     -

After the hand-over one pair carries four times its tail, 50 uA, so each input device carries 25 uA. Each top source must carry more than that plus the branch current, because a starved cascode branch gives the output branch a stable state with no current. The sizing code therefore sizes the cascodes for a branch of 18 uA and sets the top sources to 45 uA, the 43 uA of input device and branch rounded up to whole units, and at every corner it refuses a design whose top source leaves 10 uA or less. The branch was 15 uA until the amplifier was laid out. Its folding nodes then carry about 90 fF of wiring each, and with 15 uA the phase margin at fast_cold and 2.7 V fell below 55 deg in 15 of 40 mismatch samples of the extracted amplifier (``doc/amp_layout.rst``). That check uses the tables' output conductance to estimate the error of the 1:3 mirror and of the top sources at their drain voltages. Unit counts are even wherever a mirror is placed in common centroid: the 1:3 switch mirrors are 2 and 6 units and each summing cascode is 2 units. The cmsweep bench measures the least cascode-branch current over an input sweep from 0 to 3.3 V. It gave 17.7, 17.4 and 17.7 uA at tt, slow_hot and fast_cold (the project's stretch row cmsweep_branch in ``signoff sim signoff/amp.toml cmsweep --schematic`` at commit 76064db), against the sizing code's estimate of 18.0, 18.2 and 17.6 uA. The same bench with 14 units per top source gives 7.2 uA at tt, and the sizing code refuses that design.

Sign-off's op bench measured 228.1, 229.9 and 221.4 uA of quiescent current at tt, slow_hot and fast_cold, against the limit of 250 uA (``signoff sim signoff/amp.toml op --schematic`` at commit 76064db). In an operating point of the same deck at tt, the output devices carry 87.9 uA and each top source 47.5 uA, above the 80 uA and 45 uA of the budget. The bias mirror units carry 2.68 uA against 2.5 uA at their larger drain voltages.

Start-up
--------

Without a start-up device the follower has a second stable state. With the fold nodes pulled low, the NMOS pair's devices sit in the linear region and its common source falls, so the NMOS current switch conducts and the PMOS 1:3 mirror feeds the PMOS pair. The summing mirror has no current, so the PMOS pair's drains rise to its common source and the PMOS switch conducts as well, and its 1:3 mirror feeds the NMOS pair. Each switch multiplies the other's current by three, so the NMOS pair draws more than the top sources supply and the fold nodes stay low. The output devices then conduct about 2 mA against each other, with the output near 2.8 V. A 10 us supply ramp reached this state at tt and slow_hot in an early power-up run, and a recovery run from it held there at all three corners.

The start-up device MSU (sg13_hv_pmos, 1.5 um by 1 um) has its gate on the left fold node and pulls the gate of the PMOS 1:3 mirror to the supply while that node is low, which opens the loop. With the fold node at its normal level, 0.38 V below the supply, it leaks 0.17 nA at tt and 0.93 nA at slow_hot into that gate, and the sizing code refuses a device that gives less than 50 uA with its gate low or leaks more than 1 nA at any corner. Three benches check the behaviour at every corner in ``tests/test_amp.py``: startup (supply ramps of 1, 10 and 100 us from zero), latch (the state above as the initial condition) and step (input steps between 0.1 V and 3.2 V). Each must leave the output within 10 mV of the input, and each gave under 0.5 mV. The step and startup benches allow 200 Newton iterations per time point and a charge tolerance of 1e-15, because at fast_cold the edge from 0.1 V to 3.2 V and the 10 us and 100 us supply ramps stop ngspice with a time step too small at the ibias node otherwise. With the tighter tolerance the same runs settle within 0.1 mV. The latch bench leaves the follower at 2.83 V at tt when MSU is taken out of the netlist, and at 1.65 V with it. Sign-off runs none of the three, because no specification row uses them.

Compensation
------------

The Miller capacitance is 1.2 pF in total, one cmim unit of 20 um by 20 um in each branch (603 fF at tt). One unit per branch is the least area for the capacitance, since no row depends on the ratio of the two branches. Each nulling resistor is two rppd units in series, so that the two resistors can be placed ABBA. It is sized to 2.5 times 1/gm of the output device it wraps, at the corner where that is largest and scaled by the rppd corner spread, which puts the zero of each branch in the left half plane at 0.9 to 2.0 times the estimated second pole at every corner and common mode. With the resistor at 1/gm, as in the first sizing, the zero sat near infinity and fast_cold at 2.7 V kept 64 deg. The kit's corner files give the rppd sheet resistance and the cmim area capacitance that the sizing code uses, and ``tests/test_amp.py`` compares both formulas with an ngspice run of one unit within 2%.

The phase margin is estimated at every corner and common mode (0.6, 1.65 and 2.7 V) from the input gm of the pairs that conduct there, the second pole of the output stage with the Miller capacitance and the 2 pF load, the nulling zero of each branch, the folding-node poles weighted by the share of each pair, and the doublet of the summing mirror. The output currents under the 105 uA load of the 0.6 V and 2.7 V points follow the square-root law of the translinear loop. The estimate is repeated with half the Miller capacitance, and at fast_cold and 2.7 V it falls to 43.5 deg, clearly below the 55 deg limit, so the halved_miller_cap fault is caught by the phase_margin row.

The estimate at fast_cold and 2.7 V is compared with the loop bench in ``tests/test_amp.py`` within 8 deg and 25% of GBW. The folding-node junction capacitance is taken as 0.3 fF per um of device width, the PSP drain junction of a 10 um device at 1 V of reverse bias.

DC gain and headroom
--------------------

The loop gain is highest at 2.7 V, where the NMOS pair takes the whole tail, and lowest at 0.6 V, where the PMOS pair does. At 0.6 V each summing-mirror device MM1 and MM2 carries the 45 uA of its top source and 25 uA of PMOS input current, against about 18 uA at 2.7 V. In the first sizing (L = 1.5 um at gm/ID 5.6, cascode bias 0.4 V above the cascode's own gate voltage) the mirror needed 0.36 V of vds at that current and had 0.34 V, so it left saturation and the gain at slow_hot and 0.6 V fell to 70.3 dB. The window for the mirror's drain lies between the mirror's own vdss at 70 uA and the gate of the NMOS output device less the cascode's vdss at 18 uA, and both ends move with the common mode. The sizing widens it from both sides: the mirror runs at gm/ID 7.5 (L = 1.5 um), the NMOS cascodes at gm/ID 10.5 and the PMOS cascodes at 8.5, and the cascode bias diodes sit 0.42 V (NMOS) and 0.38 V (PMOS) above the cascodes' gate voltage.

The sizing code simulates the loaded follower at each corner and common mode and reads vds and vdss of every conducting unit that must stay saturated: the bias legs, both tails, the 1:3 mirrors' outputs, the input devices, the top sources, the four cascodes, the summing mirror and the output devices. It refuses a sizing in which any of them keeps less than 50 mV above saturation, naming the device and the unit. The current switches and the start-up device are switches and are not judged. Neither are the floating current source and the floating class-AB pair, whose two devices share one branch current, so one of each pair leaves saturation wherever the common mode or the load pushes the branch to one side. A unit under 0.1 uA is cut off at that point and is not judged. The least headroom is 61 mV, kept by the summing mirror at fast_cold and 0.6 V, and the PMOS tail MTP, which the hand-over squeezes by design, keeps 76 mV at fast_cold and 2.7 V. ``tests/test_headroom.py`` refuses the first sizing's mirror with the present bias at tt and 0.6 V.

At 2.7 V the PMOS half of the floating current source MFP is cut off at tt, slow_hot and ss -40 C, since the summing mirror's gate voltage falls with its current while the NMOS half's gate bias does not. The mirror branch node then sees only the NMOS half's drain and the loop gain shows a doublet near 5 MHz. At ss -40 C and 2.7 V this lowers GBW from 30 MHz to 24 MHz, still clear of the 15 MHz limit.

Crossings
---------

The loop bench runs outside CI at the temperature crossings, ss at -40 C with the wcs passives and ff at 85 C with the bcs passives, each at 3.0, 3.3 and 3.6 V, with ``make loop-crossings``. It runs one ngspice process per point in a folder of its own and writes the table below.

.. include:: sizing_crossings.rst

Measured on the schematic
-------------------------

The figures below were measured by ``signoff sim signoff/amp.toml BENCH --schematic`` (sign-off 1.6c) at commit 76064db (phase_margin_mismatch at every corner on the configuration of commit d709c27), with the benches in ``benches/``. Every binding row is met at every corner, and the loop gain is at least 78.5 dB at every corner and common mode.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Corner
     - Limit
   * - quiescent_current
     - 229.9 uA
     - slow_hot
     - at most 250 uA
   * - dc_gain
     - 78.5 dB
     - slow_hot, 0.6 V
     - at least 70 dB
   * - gbw
     - 17.9 MHz
     - slow_hot, 1.65 V
     - at least 15 MHz
   * - phase_margin
     - 72.3 deg
     - tt, 2.7 V
     - at least 55 deg
   * - phase_margin_mismatch (project row)
     - 69.8 deg
     - tt, 2.7 V, 40 samples at each corner
     - at least 55 deg
   * - swing_high
     - 0.020 V
     - slow_hot
     - at most 0.3 V
   * - swing_low
     - 0.018 V
     - slow_hot
     - at most 0.3 V
   * - noise_1mhz (stretch)
     - 34.9 nV/rtHz
     - slow_hot
     - at most 20 nV/rtHz, missed
   * - flicker_corner (stretch)
     - 126.9 kHz
     - fast_cold
     - at most 30 kHz, missed
   * - offset_sigma (stretch)
     - 3.95 mV
     - tt, 40 samples
     - at most 2 mV, missed
   * - psrr (stretch)
     - 90.8 dB
     - slow_hot
     - none
   * - cmsweep_branch (project row)
     - 17.4 uA
     - slow_hot
     - at least 10 uA

The three stretch misses come from the summing circuit. Its top sources and bottom mirror carry more current than the input devices, at lower gm/ID, so their noise and mismatch reach the input with a gain above one. The sizing code does not aim at noise or offset yet. A summing mirror of L = 2 um at the same gm/ID gave 2.63 mV of offset and a 95 kHz flicker corner in a trial run that was not kept, at 64.6 deg of phase margin against 68.8 deg for the sizing of that time (15 uA branches).


.. include:: sizing_figures.rst
