===========================================================
Conformance at 100 MHz, attempt 3: less capacitance on SQIN
===========================================================

This record holds the figures of the third attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %), as DORMS
design notes, section 1.12, gives them. The run folders were not kept.

The transconductor's output devices, the servo and the test source were cut
to about 40, 10 and 10 fF on SQIN, the degeneration zero Cz to 2 x 38 fF, and
the squarer devices stayed at 40u/1u. The hf bench on the extracted core,
normalised at 100 mV and 10 MHz, gave as its best figures:

.. list-table::
   :header-rows: 1

   * - Level at 100 MHz
     - slow
     - tt
     - fast
   * - 40 mV peak
     - 8.4 %
     - 10.1 %
     - 12.7 %
   * - 20 mV peak
     - 21.7 %
     - 24.6 %
     - 30.0 %

The squarer's own capacitance is then about 275 fF, and its input
conductance at 14 uA is 0.36 to 0.44 mS, so 20 mV cannot reach 100 MHz
without a smaller squarer, which the pedestal match of the 10 MHz rows does
not allow with static sizing.
