CI run time
===========

``.ci/run`` installs pytest and the klayout module, then calls ``make test`` with the serial make. That builds every cell with its own checks and the kit's LVS deck, the gm/ID tables and the sizing, writes sign-off's extracted netlist of every cell, runs the test suite and runs ``signoff run signoff/amp.toml``. The limit is 60 minutes.

The first full run with the amplifier laid out was timed on a fresh clone of commit 49a6e45 with an empty HOME. Each line of the output was stamped with the seconds since the start. Up to four single-threaded ngspice runs of other work shared the eight cores during the run.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Step
     - Ends at
     - Takes
   * - pytest and klayout from PyPI
     - 2 s
     - under 2 s
   * - 17 cells drawn, own checks and the kit's LVS deck on each (amp's deck 3.6 s)
     - 122 s
     - 120 s
   * - gm/ID tables and sizing
     - 126 s
     - 4 s
   * - extraction of 17 cells by ``signoff extract``
     - 143 s
     - 17 s
   * - test suite, 714 tests
     - 251 s
     - 108 s
   * - sign-off
     - 384 s
     - 133 s

Sign-off runs its groups side by side, so their times add up to more than its wall time. The groups took lef 1 s, rebuilt 1 s, lvs 3 s, pex 5 s, drc 13 s, spec 48 s (the binding and stretch rows at three corners, the offset over 40 samples, the cmsweep command and comp_ac), goals 0 s and faults 85 s (six faults, each built and judged in its own copy). The lock group is not applicable in a clone without the locked files. The whole run took 6 min 24 s and ended with SIGNOFF PASS.

A second run, on a fresh clone of commit 9e52d74 with nothing else on the machine, took 9 min 32 s and ended with SIGNOFF PASS. The cells took 141 s, the tables and sizing 6 s, the extraction 22 s, the 714 tests 108 s and sign-off 295 s. Sign-off grew by the project's phase_margin_mismatch row, whose 120 loop runs (40 samples at each corner) bring its spec group to 196 s. The faults took 98 s.

A run on a fresh clone of commit 1c6bf3c with an empty HOME, after the symbol and Verilog-A model tests joined the suite, took 12 min 9 s and ended with SIGNOFF PASS. Its lines were not stamped, so only the figures that the tools print are known: 761 tests passed with one listed miss in 164 s (the model's comparison runs five benches on the extracted amplifier, four at a time), sign-off's spec group took 261 s and its faults 102 s.

A run on a fresh clone of commit c6d2ed1 with an empty HOME, after the datasheet's and the crossings' tests joined the suite and matplotlib joined the installed packages, took 13 min 11 s and ended with SIGNOFF PASS. 839 tests passed with one listed miss in 179 s, sign-off's spec group took 320 s and its faults 112 s.

A run on a fresh clone of commit 9da93ef with an empty HOME, after the repairs added the cold fast crossings' tests on the schematic and the extracted amplifier and the project's rows gbw_mismatch (shared with phase_margin_mismatch's loop runs) and quiescent_current_mismatch (40 op runs), took 14 min 6 s and ended with SIGNOFF PASS. 846 tests passed with one listed miss in 242 s, sign-off's spec group took 303 s and its faults 106 s.
