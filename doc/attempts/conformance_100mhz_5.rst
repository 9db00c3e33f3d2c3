=============================================================
Conformance at 100 MHz, attempt 5: exchanged squarer halves
=============================================================

This record holds the runs of the fifth attempt on the rows
conformance_100mhz_40_200 (5 %) and conformance_100mhz_20 (10 %). It is the
design of DORMS design notes, section 1.30.

Two identical squarer halves of 27u/0.45u ng=4 exchanged the main and
replica roles at about 12 MHz, from a current-starved ring at twice that
frequency with a toggle stage. Per-half PMOS and NMOS copies in the
transconductor switched their gates between the load diodes and zero-signal
references, the drain switches took each half to ISA or REP, and the
correction currents and the servo's sense followed the replica half. The
correction resistors were 3.3 um long. These runs used the transconductor's
first references, whose 4 um single-finger copies put about 7 uA into both
input nodes. Each run was a `signoff sim signoff/dorms.toml BENCH --corner
tt --schematic` on the project with these cells.

The conformance bench at tt, without mismatch, printed:

.. code-block:: text

   conformance tt: law_error_20_pct=-1.6435, law_error_40_pct=0.40033,
   error_40_200_pct=1.167, error_20_pct=1.6435, gain_signed_pct=2.0301,
   ripple_200_pct=1.0472, drift_40_pct_us=-0.51307, drift_pct_us=0.51307

and took 13 min 13 s of CPU for its 19.5 us, against about 1.5 min for the
static core. An exchange bench at zero input with Ib of 14 uA printed
exchange_charge_fc=10.667, the charge into a half over 20 ns after an edge.

The hf bench was not run. At 0.25 ns steps its 24.5 us would take well over
an hour of CPU a corner, and the ten-seed conformance rows alone would need
some 26,000 CPU seconds against the 14,400 of a 30-minute CI run on 8
cores. The attempt therefore has no 100 MHz figure, and the exchange was not
taken into the macro.
