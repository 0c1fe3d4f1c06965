Butterworth channel filter
==========================

The receiver that protrace is modelled on selects its channel with a third-order Butterworth low-pass whose corner is at 600 kHz. Section II of the paper "A Low-Power CMOS Direct Conversion Receiver With 3-dB NF and 30-kHz Flicker-Noise Corner for 915-MHz Band IEEE 802.15.4 ZigBee Standard" derives that choice from the jamming resistance of IEEE 802.15.4. The standard asks for no rejection at the adjacent channel, 2 MHz from the wanted signal, and for 30 dB at the alternate channel, 4 MHz away. The authors add margin, take 40 dB at 4 MHz as enough, and credit the chosen filter with about 47 dB of rejection at that offset.

For the ideal response :math:`|H(f)| = 1/\sqrt{1 + (f/f_c)^{2n}}` the rejection :math:`-20\log_{10}|H|` at 4 MHz, with :math:`n = 3` and :math:`f_c` = 600 kHz, is :math:`10\log_{10}(1 + (4/0.6)^6)` = 49.43 dB. That is 2.43 dB more than the paper's rounded figure, and both clear the 40 dB the paper asks for. The paper does not say how it reached 47 dB, so the difference is recorded here without an explanation.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Order
     - Corner
     - Rejection at 4 MHz
   * - Computed by protrace.butterworth
     - 3
     - 600 kHz
     - 49.43 dB
   * - Receiver paper, Section II
     - 3
     - 600 kHz
     - about 47 dB
   * - Difference
     -
     -
     - 2.43 dB

This is a comparison and not a specification row. It describes an ideal filter without component spread, and no limit is set from it. The figure is printed by ``python3 -m protrace.butterworth`` as ``rejection_4mhz_db = 49.43``. The test ``tests/test_butterworth.py`` runs the same command and checks the function against the calculation written out in the test, the 3.01 dB point at the corner and the second- and fourth-order figures either side (32.96 dB and 65.91 dB).
