=====================================================
Conformance at 100 MHz, attempt 1: M3 cascode removed
=====================================================

This record holds the figures of the first attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %), as DORMS
design notes, section 1.12, gives them. The run folders were not kept.

The cascode of the squarer's copy device M3 was removed to take its
capacitance off SQIN, and the squarer devices stayed at 40u/1u. The hf bench
(schematic, normalised at 100 mV and 10 MHz) then read at the fast corner:

.. list-table::
   :header-rows: 1

   * - Level at 100 MHz
     - Error
   * - 20 mV peak
     - -89 %
   * - 40 mV peak
     - -46 %
   * - 100 mV peak
     - -10 %

The input pole falls with Ib, so a lower reading lowers the pole further.
Below about 20 mV at 100 MHz the loop has a second equilibrium near its floor,
where it settled.
