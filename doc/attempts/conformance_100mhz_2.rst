=========================================================
Conformance at 100 MHz, attempt 2: 80u/0.5u squarer units
=========================================================

This record holds the figures of the second attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %), as DORMS
design notes, section 1.12, gives them. The run folders were not kept.

The squarer devices were made 80u/0.5u, the same 40 um² with a shorter
channel, and the low-level correction was retuned. With the offset servo
mended, the hf bench (schematic, normalised at 100 mV and 10 MHz) read at the
fast corner:

.. list-table::
   :header-rows: 1

   * - Level at 100 MHz
     - Error
   * - 20 mV peak
     - -26 %
   * - 40 mV peak
     - -7.5 %

Ten fast seeds of the 10 MHz conformance bench then spread the untrimmed
gain with a sigma of 13 % and read up to 24 % at 20 mV, because the short
devices have a much larger pedestal mismatch. The devices went back to
40u/1u.
