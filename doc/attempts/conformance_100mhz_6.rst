=================================================================
Conformance at 100 MHz, attempt 6: squarer at 40u/0.67u
=================================================================

This record holds the runs of the sixth attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %). It is the
design of DORMS design notes, section 1.35.

Every squarer and bias-pair device was taken from 60u/1u ng=6 to 40u/0.67u
ng=4, the same W/L of 60 at 0.44 times the gate area, between the 30u/0.5u
of attempt 4 and the present devices. The end dummies followed at 0.67 um,
and the correction resistors XRC and XRC2 were cut from 5 um to 4 um. The
rest of the macro was the present one, with the n-well estimate of 29 fF
on SQIN and SQR. Each run was a `signoff sim signoff/dorms.toml BENCH
--corner C --schematic` on a copy of the project with these cells, with
`--samples 10` where seeds are named.

In earlier runs of this attempt, whose logs were lost with the machine
that ran them, the conformance bench read the 20 mV law error at 10 MHz
without mismatch as -0.26 % (tt) and -2.30 % (slow), and with the ten seeds
the worst 20 mV and 40 to 200 mV errors were 5.95 and 3.13 % at tt and 8.25
and 4.42 % at slow. The ten fast seeds, rerun for this record, printed:

.. code-block:: text

   conformance fast: law_error_20_pct=-0.09978, law_error_40_pct=0.45801,
   error_40_200_pct=1.3443, gain_signed_pct=-1.9317, drift_pct_us=0.094352
   conformance fast mismatch: law_error_20_pct=-5.7045..5.5472(sigma 4.03),
   law_error_40_pct=-2.5772..3.3711(sigma 2.09),
   error_40_200_pct=0.84077..3.3711(sigma 0.936),
   error_20_pct=0.38981..5.7045(sigma 2.2),
   gain_signed_pct=-14.899..9.3683(sigma 7.33),
   ripple_200_pct=0.56093..0.87621(sigma 0.0937),
   drift_40_pct_us=-0.050401..0.38145(sigma 0.121),
   drift_pct_us=0.028114..0.38145(sigma 0.101)
   row conformance_40_200, met on the schematic: 3.37112 % of reading (at most 5) at fast sample 2
   row conformance_20, met on the schematic: 5.70448 % of reading (at most 10) at fast sample 7
   row conformance_drift, missed on the schematic: 0.381455 %/us (at most 0.2) at fast sample 7; 10 values from 0.028114 to 0.38145, 2 outside
   row ripple_seeds, met on the schematic: 0.876215 % p-p (at most 4) at fast sample 7

The trip bench with the ten seeds at slow printed:

.. code-block:: text

   row trip_100ua, not measured: 1 of 10 runs gave no value: at slow sample 7,
   the post of bench trip exited with 1

and the run log of sample 7 ends with "trip above the search range", so
that seed does not trip inside the bench's search range and the locked row
trip_100ua is lost. In an earlier run whose log was lost, the worst trip
error of the ten fast seeds was 14.5 % (sample 7) of the 15 % limit.

The hf bench at fast, from zero input upward, normalised at 100 mV and
10 MHz, printed:

.. code-block:: text

   hf fast: law_error_100mhz_20_pct=-14.962, law_error_100mhz_40_pct=-4.7184,
   law_error_100mhz_100_pct=-2.3226, law_error_100mhz_200_pct=-4.3159,
   added_error_pct=2.3226, error_100mhz_40_200_pct=4.7184,
   error_100mhz_20_pct=14.962, acquire_100mhz_us=5.1257,
   drift_100mhz_20_pct_us=0.00040903, drift_pct_us=0.045786
   row conformance_100mhz_40_200, met on the schematic: 4.71839 % of reading (at most 5) at fast
   row conformance_100mhz_20, missed on the schematic: 14.9623 % of reading (at most 10) at fast

At tt and slow the hf runs of this attempt did not end within the time given
to them, and they were stopped, so no 100 MHz figure of those corners exists
for this attempt.

So 20 mV at 100 MHz missed its 10 % at fast, while the ten-seed rows at
10 MHz were already lost at trip_100ua (slow) and conformance_drift (fast).
The attempt was not taken into the macro.

Sizing not tried
----------------

Between attempts 4, 6 and the present devices, W/L 60 was run at 0.5, 0.67
and 1 um. Not tried: 50u/0.83u, which would lie between the present ten-seed
margin and attempt 6's 100 MHz loss; a lower W/L at a longer channel, which
the headroom at 3.0 V and -40 C limits, because the overdrive at 141 uA
grows as the square root of L/W; and a larger gate area for M1 and M1R only,
which adds their capacitance to SQIN as well. None of these changes the
cause: at this inversion level the low-level pedestal mismatch follows the
gate area alone, and SQIN's capacitance follows it too.
