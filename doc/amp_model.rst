Amplifier symbol and model
==========================

An integrator draws the amplifier with its xschem symbol and simulates the chain around it either with the transistor-level subcircuit or with its Verilog-A model. Both views carry the subcircuit name amp and its port order, so one netlist serves either.

Symbol
------

``views/symbols/amp.sym`` is an op-amp triangle with INP (+) and INN (-) on the left, OUT on the right, VDD at the top, VSS at the bottom and IBIAS at the bottom right. Its type is primitive with the format ``@name @pinlist amp``, so xschem writes a plain X call and looks for no amp.sch. The netlist order is the order of the pin boxes in the file.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - inout
     - 3.3 V supply
   * - VSS
     - inout
     - ground and substrate
   * - INP
     - in
     - non-inverting input
   * - INN
     - in
     - inverting input
   * - OUT
     - out
     - class-AB output
   * - IBIAS
     - in
     - 5 uA bias reference, sourced into the pin from VDD

``tests/test_symbol.py`` netlists the test schematic ``tests/cases/amp_symbol.sch``, which connects every pin to a port of the same name, with xschem in batch mode and its own HOME and xschemrc. The test holds the instance line to the ``.subckt amp`` line of ``views/spice/amp.spice`` (names and order), holds each pin's direction to the table above, and shows that a copy of the symbol with the VDD and VSS pin boxes exchanged fails the comparison.

Model
-----

``views/veriloga/amp.va`` holds the module protrace_amp, a two-stage macromodel with the amplifier's ports. ``views/veriloga/amp_model.spice`` wraps it in the subcircuit amp, so a deck uses it in place of the transistor-level view by loading the compiled module (``osdi amp.osdi`` in ``.spiceinit``) and including the wrapper. ``make veriloga`` compiles it with OpenVAF into ``build/veriloga/amp.osdi``. The module name carries the project's prefix to stay clear of ngspice's own models.

The first stage is a transconductor gm1 that draws current from the first node, loaded by r1 and c1 to mid-supply. A Miller branch, cc in series with rz, joins the first node to OUT. The output stage is a transconductor gm2, interpolated between the three common modes like gm1, with an output resistance ro2, and its current is limited near each rail by a triode resistance (ron_high, ron_low), so the headroom grows with the load current as the output devices' does. The output current is split between VDD and VSS around iq_out, as a class-AB stage does, so the supply current rises with the load. Each input has the gate capacitance of one device of each input pair to VSS. The IBIAS pin is a resistor that sits at the amplifier's own pin voltage with 5 uA in it.

gm1, r1 and c1 are fitted at input common modes of 0.6, 1.65 and 2.7 V and interpolated between them by a quadratic in log scale, because the rail-to-rail input stage changes its operating point across the range. The input gm falls to half 0.1 V beyond either rail. The first-stage current is limited to 50 uA, the tail current after the hand-over, so the model slews at 50 uA over cc, a rate that is not fitted. The first node is clamped 0.5 V from mid-supply, so it stays bounded when the loop is open.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - gm1_low, gm1_mid, gm1_high
     - first-stage transconductance at 0.6, 1.65 and 2.7 V
     - fitted to GBW
   * - r1_low, r1_mid, r1_high
     - first-node resistance
     - fitted to DC gain
   * - c1_low, c1_mid, c1_high
     - first-node capacitance, standing for the poles beyond the second
     - fitted to phase margin
   * - cc, rz
     - both Miller branches as one (twice the cmim, half the rppd)
     - the parameter object at tt
   * - gm2_low, gm2_mid, gm2_high, ro2, iq_out
     - output devices at the budget's quiescent current times the current that the class-AB stacks' bias legs deliver, and at each common mode the bench's load split between them with their product held at the quiescent current squared
     - the gm/ID tables at tt
   * - cin
     - input capacitance of each input to VSS
     - the gm/ID tables at tt
   * - ron_high, ron_low
     - triode resistance of the output devices at each rail
     - fitted to the swing
   * - iq_core
     - supply current besides the output stage and IBIAS
     - fitted to the quiescent current
   * - vbias
     - IBIAS pin voltage at 5 uA
     - the op bench
   * - vos
     - the amplifier's own input offset (follower output minus input)
     - the op bench
   * - vos_mismatch
     - an instance parameter added to vos, for mismatch runs (``xdut ... amp vos_mismatch=1m``)
     - 0 by default

``make veriloga-model`` fits the model to the last sign-off run in ``build/signoff/amp``. It reads the rows at tt from the run's ``spec/values.csv`` and the follower output and IBIAS voltage from its op bench log, writes them with the run's name and the sha256 of the subcircuit and the three benches to ``views/veriloga/amp_figures.json``, and writes the model, whose first lines name the generator, the run, those hashes and the figures it was fitted to. For each common mode the fit solves the model's small-signal loop gain with the bench's load and INN's capacitance on OUT, which is what the bench's double injection measures, for gm1 and r1 at a given c1, and finds c1 by bisection on the phase margin. A phase margin above what the structure gives with the least c1 (1 fF) is refused. The amplifier's 90.6 deg at 0.6 V in the sign-off run of commit e90e579 was above the 90.2 deg that the structure gave with one output gm at the budget's 65 uA, while an operating point of its schematic at tt gives 71.5 uA in each output device at 1.65 V and 141.6 uA and 36.6 uA under the load at 0.6 V. The structure now takes the stacks' bias-leg current (67.3 uA at 1.65 V) and the load's split at each common mode, which gives 9% more output gm at 0.6 V, and the fit holds.

The model holds at tt only. It has no noise sources, no temperature or process dependence, and no fitted supply rejection or slew rate, so noise, flicker and offset spread stay with the transistor-level amplifier and its sign-off figures.

Comparison with the extracted amplifier
---------------------------------------

``tests/test_veriloga.py`` compiles the committed model, runs the op, swing and loop benches (the loop at all three common modes) at tt on it and on sign-off's extracted amplifier (``build/extracted/amp.spice``), one ngspice process and folder per run, and holds every point within these tolerances:

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
   * - DC gain
     - 1 dB
   * - GBW
     - 10%
   * - phase margin
     - 5 deg
   * - headroom to each rail
     - 50 mV
   * - quiescent current
     - 5%

A model with its GBW doubled (``tests/faults/doubled_gbw_model.patch``, applied to a copy: gm1 doubled and r1 halved, so the DC gain stays) must fail the comparison on GBW at all three common modes. The test suite also regenerates the model from ``views/veriloga/amp_figures.json`` and requires it to equal the committed file, and fails once the subcircuit or one of the three benches no longer has the hash that the model names, so a design change calls for a new sign-off run and ``make veriloga-model``. The fit's own figures are held to the run's at each common mode, the model's DC and mid-band loop gain to a hand calculation, and the offset parameter to a 1 mV shift of the follower's output.

.. include:: amp_model_figures.rst
