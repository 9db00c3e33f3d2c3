==========================================================
Conformance at 100 MHz, attempt 4: squarer at 30u/0.5u
==========================================================

This record holds the runs of the fourth attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %). It is the
design of DORMS design notes, section 1.29.

Every squarer and bias-pair device was taken from 60u/1u ng=6 to 30u/0.5u
ng=4, the same W/L of 60 at a quarter of the gate area, with the
correction resistors XRC and XRC2 cut from 5 um to 3 um. The rest of the
macro was the present one, with the n-well estimate of 29 fF on SQIN and
SQR. Each run was a `signoff sim signoff/dorms.toml BENCH --corner C
--schematic` on a copy of the project with these sizes.

The hf bench at fast, from zero input upward, normalised at 100 mV and
10 MHz, printed:

.. code-block:: text

   hf fast: law_error_100mhz_20_pct=-4.8041, law_error_100mhz_40_pct=-1.2367,
   law_error_100mhz_100_pct=-1.4823, law_error_100mhz_200_pct=-4.1325,
   added_error_pct=1.4823, error_100mhz_40_200_pct=4.1325,
   error_100mhz_20_pct=4.8041, acquire_100mhz_us=3.4732, drift_pct_us=0.14937

So both 100 MHz rows were met at fast. The conformance bench at 10 MHz
without mismatch read, at 20 and 40 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - 20 mV
     - 40 mV
   * - tt
     - +0.52 %
     - +0.42 %
   * - slow
     - -1.22 %
     - -0.50 %
   * - fast
     - +0.38 %
     - +0.61 %

With the ten seeds at fast it printed:

.. code-block:: text

   conformance fast mismatch: law_error_20_pct=-7.8158..13.583(sigma 6.64),
   law_error_40_pct=-3.539..7.0816(sigma 3.32),
   error_40_200_pct=0.76418..7.0816(sigma 2.08),
   error_20_pct=1.2558..13.583(sigma 3.98),
   gain_signed_pct=-18.002..20.06(sigma 11.1),
   drift_pct_us=0.029995..0.73096(sigma 0.205)
   row conformance_40_200, missed on the schematic: 7.08155 % of reading (at most 5) at fast sample 2
   row conformance_20, missed on the schematic: 13.5827 % of reading (at most 10) at fast sample 2
   row conformance_drift, missed on the schematic: 0.730958 %/us (at most 0.2) at fast sample 7

The binding ten-seed rows at 10 MHz were therefore lost, so the attempt was
not taken into the macro.
