===============================
DORMS true RMS-to-DC detector
===============================

1. Description
==============

DORMS is a true RMS-to-DC detector hard macro on IHP SG13G2 for the AGC loop
and transmit-level monitor of a wideband radio. It reads 20 to 200 mV peak at
10 to 100 MHz and gives 7.07 V per V rms at VOUT, about 1 V at 200 mV peak.
The analog core runs from 3.0 to 3.6 V on sg13_hv devices, and the comparator
and sequencer from 1.08 to 1.32 V.

The RMS value is computed implicitly. The input transconductor (Gm 1 mS) turns
the IF voltage into a bipolar current at SQIN. A stacked-gate PMOS squarer
biased at Ib gives Iin²/8Ib above a pedestal of 2·Ib, which a replica squarer
at zero input removes. The remainder is averaged by an NMOS diode with a
20 pF MIM capacitor, whose 8-unit copies return Ib to the squarer's bias pair
and to the output mirror. In steady state Ib equals the RMS input current, so
the squarer clips at a crest factor of 4. The output mirror copies Ib into a
load of nine rppd units of the degeneration unit's resistance, so the conversion
gain is a resistor ratio times Gm·Rdeg.

Three details set the accuracy. Both gates of the replica sit about 2 mV
beyond their counterparts in the main squarer, in two equal halves, which
cancels the moderate-inversion excess of the law at low level without moving
the replica's input node SQR. An offset servo with a crossover of 90 to 105 kHz
nulls the mean current into SQIN by comparing SQIN with SQR, which sits where
SQIN does at zero input, and its tail is a copy of Ib, so its loop gain does
not follow the level. A floor current of about 12 nA holds the loop alive at
zero input, and a power-on kick that turns itself off near Ib = 6 nA starts
it.

The loop averages over a time constant of about 0.3 us at 100 mV peak, longer
at low level. The reading therefore follows envelope changes slower than a
few MHz, and a signal whose envelope moves at 0.2 to 1.4 MHz reads as the
mean of its local RMS rather than its true RMS. This suits an AGC loop that
must settle on a short preamble. A transmit-level monitor on such modulated
signals needs the second range with a switched averaging capacitor, which is
not built yet.

The squarer, the averaging array with Cav and the output mirror with its
loads are drawn with the kit's PCells and simulated from their extracted
layouts. The pictures below were written by ``make layout``.

.. image:: figures/layout_dorms_sq.png
.. image:: figures/layout_dorms_avg.png
.. image:: figures/layout_dorms_out.png

2. Pins
=======

The macro's pins are listed below. Amplitudes are differential peak values.
PASS, DONE and TEST_EN belong to the sequencer, which is placed beside the
analog top level.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog core
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - comparator, level shifters and sequencer
   * - VSS
     - ground
     -
     - common ground
   * - INP, INN
     - input
     - VDDA
     - IF, 20 to 200 mV peak, 10 to 100 MHz, common mode 1.35 to 1.65 V
   * - IBIAS
     - input
     - VDDA
     - 10 uA reference current into the pin
   * - VOUT
     - output
     - VDDA
     - 7.07 V per V rms, load at least 10 Mohm and at most 2 pF
   * - ITEST
     - input
     - VDDA
     - tester reference current, 25 uA into the pin
   * - ITH
     - input
     - VDDA
     - tester threshold current into the pin
   * - TEST_EN
     - input
     - VDDD
     - high selects test mode, low holds the sequencer in reset
   * - TCLK
     - input
     - VDDD
     - tester clock, 10 MHz nominal, at most 20 MHz
   * - PASS[2:0]
     - output
     - VDDD
     - pass bits of the 25, 50 and 100 uA levels
   * - DONE
     - output
     - VDDD
     - high when the sequence has finished

3. Characteristics
==================

3.1 Electrical characteristics
------------------------------

The table below is ``spec/table.md`` of ``signoff run signoff/dorms.toml`` as
``.ci/run`` ran it on a clean clone (the run is named at the end of section
6), with the worst figure over tt, slow and fast, where it was found, and the
range over every run of the row, ten mismatch seeds a corner where the row
asks for them. The source column says which netlist was simulated. Where it
says extracted core, the squarer, the averaging array and the output mirror
with its loads come from their extracted layouts and every other block from
its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Range
     - Source
     - Status
   * - conformance error at 10 MHz, 40 to 200 mV peak, after gain normalisation at 100 mV peak, extracted core
     - at most 5
     - 2.73
     - % of reading
     - slow sample 4
     - 0.539 to 2.73
     - extracted core
     - met
   * - conformance error at 10 MHz, 20 mV peak, after gain normalisation at 100 mV peak, extracted core
     - at most 10
     - 5.46
     - % of reading
     - slow sample 4
     - 0.123 to 5.46
     - extracted core
     - met
   * - added error at 100 MHz relative to 10 MHz, 100 mV peak, extracted core
     - at most 5
     - 2.86
     - %
     - slow
     - 2.86 to 2.86
     - extracted core
     - met
   * - output ripple at 10 MHz, 200 mV peak
     - at most 4
     - 0.624
     - % p-p of DC output
     - fast
     - 0.459 to 0.624
     - extracted core
     - met
   * - settling from zero input to 100 mV peak at 10 MHz, into a 5% band
     - at most 10
     - 0.665
     - us
     - slow
     - 0.639 to 0.665
     - extracted core
     - met
   * - untrimmed test-mode trip current at the 100 uA level, against the threshold current
     - at most 15
     - 9.5
     - % of threshold
     - slow sample 4
     - 0.5 to 9.5
     - extracted core
     - met
   * - total supply current, VDDA at 3.3 V plus VDDD, 200 mV peak at 10 MHz
     - at most 4.5
     - 2.58
     - mA
     - tt
     - 2.58 to 2.58
     - extracted core
     - met
   * - model against transistors, conformance error at 10 MHz and 200 mV peak, same corner
     - at most 1.5
     - 
     - % of reading
     - 
     - 
     - 
     - not measured
   * - model error at crest factor 3
     - at most 5
     - 
     - %
     - 
     - 
     - 
     - not measured (stretch)
   * - untrimmed conversion gain at 100 mV peak, 10 MHz, against 7.07 V per V rms
     - at most 12
     - 3.2
     - % of nominal
     - fast
     - 0.334 to 3.2
     - extracted core
     - met (stretch)
   * - whole macro in normal mode: reading of a 10 MHz trapezoid against a 100 mV peak sine, scaled by their RMS
     - at most 3
     - 0.0963
     - %
     - tt
     - 0.0963 to 0.0963
     - extracted core
     - met
   * - whole macro in test mode with the sequencer: wrong pass bits at threshold fractions 0.8 and 1.25
     - at most 0
     - 0
     - bits
     - tt
     - 0 to 0
     - extracted core
     - met
   * - RMS loop response to a 100 to 140 mV peak input step at 10 MHz
     - at most 10
     - 7.94e-05
     - %
     - fast
     - 5.65e-05 to 7.94e-05
     - extracted core
     - met
   * - phase margin of the offset servo loop around SQIN, at 100 mV peak
     - at least 45
     - 75
     - degrees
     - tt
     - 75 to 75
     - schematic servo and transconductor, extracted squarer
     - met
   * - power-up with 100 mV peak at 10 MHz applied: time from VDDA reaching 90% to VOUT inside a 5% band
     - at most 10
     - 3.25
     - us
     - slow
     - 0 to 3.25
     - extracted core
     - met
   * - VOUT with zero input, 2 ms after a 10 us VDDA ramp: the loop is alive and has not run away
     - at least 0.1, at most 5
     - 0.359
     - mV
     - slow
     - 0.359 to 1.26
     - extracted core
     - met
   * - self-checking sequencer testbench around the detector model
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - Icarus reset test, outputs with an unknown value
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - stock OpenROAD flow, routing and DRC violations
     - at most 0
     - 
     - 
     - 
     - 
     - 
     - not measured
   * - worst setup or hold slack at the slow Liberty corner, 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - worst setup or hold slack at the fast Liberty corner, 5% derate
     - at least 0
     - 
     - ns
     - 
     - 
     - 
     - not measured
   * - drift of VOUT across each conformance reading window, worst level
     - at most 0.2
     - 0.106
     - %/us
     - fast sample 7
     - 0.0177 to 0.106
     - extracted core
     - met
   * - drift of VOUT across each 10 and 100 MHz reading window, worst level
     - at most 0.2
     - 2.38
     - %/us
     - fast
     - 0.505 to 2.38
     - extracted core
     - missed
   * - drift of VOUT across the ripple window
     - at most 0.2
     - 0.00435
     - %/us
     - fast
     - 0.00112 to 0.00435
     - extracted core
     - met
   * - drift of VOUT across the window of the final reading after settling
     - at most 0.2
     - 0.000787
     - %/us
     - fast
     - 0.000538 to 0.000787
     - extracted core
     - met
   * - drift of VOUT across the windows before and after the 100 to 140 mV step
     - at most 0.2
     - 0.0147
     - %/us
     - fast
     - 0.00306 to 0.0147
     - extracted core
     - met
   * - time after the 100 to 140 mV peak step until the period-averaged VOUT stays within 0.5% of its final value
     - at most 5
     - 0.698
     - us
     - slow
     - 0.579 to 0.698
     - extracted core
     - met
   * - drift of VOUT across the supply current window
     - at most 0.2
     - 0.00247
     - %/us
     - tt
     - 0.00247 to 0.00247
     - extracted core
     - met
   * - drift of VOUT across the sine and trapezoid windows
     - at most 0.2
     - 0.000227
     - %/us
     - tt
     - 0.000227 to 0.000227
     - extracted core
     - met
   * - drift of VOUT across the window of the final reading after power-up
     - at most 0.2
     - 4.95e-05
     - %/us
     - slow
     - 1.14e-06 to 4.95e-05
     - extracted core
     - met
   * - acquisition of 20 mV peak at 10 MHz from the zero-input floor, into a 5% band of the final reading
     - at most 10
     - 3.18
     - us
     - fast
     - 1.39 to 3.18
     - extracted core
     - met
   * - acquisition of 20 mV peak at 100 MHz from the zero-input floor, into a 5% band of the final reading
     - at most 10
     - 8.84
     - us
     - fast
     - 5.12 to 8.84
     - extracted core
     - met
   * - drift of VOUT across the window of each final acquisition reading
     - at most 0.2
     - 0.403
     - %/us
     - fast
     - 0.000898 to 0.403
     - extracted core
     - missed
   * - replica pedestal over the main one at zero input, Ib from 10 nA to 150 uA; never negative, so the zero-input state keeps its equilibrium
     - at least 0
     - 0.721
     - %
     - fast
     - 0.721 to 1.09
     - extracted squarer
     - met
   * - added error at 100 MHz relative to 10 MHz, 100 mV peak, at the corners beside the specification's slow one
     - at most 5
     - 6.99
     - %
     - fast
     - 4.78 to 6.99
     - extracted core
     - missed
   * - conformance error at 100 MHz, 40 to 200 mV peak, normalised at 100 mV peak and 10 MHz
     - at most 5
     - 19.4
     - % of reading
     - fast
     - 13.2 to 19.4
     - extracted core
     - missed
   * - conformance error at 100 MHz, 20 mV peak, normalised at 100 mV peak and 10 MHz
     - at most 10
     - 43.2
     - % of reading
     - fast
     - 31.6 to 43.2
     - extracted core
     - missed
   * - transconductor Gm into the squarer at 1.5 V common mode
     - at least 0.9, at most 1.1
     - 1.05
     - mS
     - fast
     - 0.983 to 1.05
     - schematic
     - met
   * - transconductor systematic output offset, servo absent
     - at least -0.5, at most 0.5
     - -0.06
     - uA
     - fast
     - -0.06 to 0.00588
     - schematic
     - met
   * - phase margin of the offset servo loop around SQIN at zero input, Ib near 0.1 uA
     - at least 45
     - 58.5
     - degrees
     - slow
     - 58.5 to 130
     - schematic servo and transconductor, extracted squarer
     - met
   * - phase margin of the offset servo loop around SQIN at 20 mV peak, Ib near 14 uA
     - at least 45
     - 72.6
     - degrees
     - tt
     - 72.6 to 73
     - schematic servo and transconductor, extracted squarer
     - met
   * - phase margin of the offset servo loop around SQIN at 200 mV peak, Ib near 141 uA
     - at least 45
     - 75.3
     - degrees
     - slow
     - 75.3 to 75.8
     - schematic servo and transconductor, extracted squarer
     - met
   * - test level error, worst of 25, 50 and 100 uA
     - at most 1
     - 0.898
     - %
     - tt, 3sigma of 10 samples
     - -0.0655 to 0.898
     - schematic
     - met
   * - current into SQIN with TEN low
     - at most 10
     - 0.245
     - nA
     - fast
     - 0.179 to 0.245
     - schematic
     - met
   * - level shifter delay into 50 fF
     - at most 5
     - 2.36
     - ns
     - slow
     - 1.93 to 2.36
     - schematic
     - met
   * - level shifter output edge into 50 fF
     - at most 2
     - 0.7
     - ns
     - fast
     - 0.593 to 0.7
     - schematic
     - met
   * - comparator resolves ±1 mV at 0.08, 0.24 and 0.5 V common mode
     - at least 1
     - 1
     - 
     - tt
     - 1 to 1
     - schematic
     - met
   * - comparator input offset at 0.24 V with unequal tap impedances, three sigma of ten seeds
     - at most 3.5
     - 1.99
     - mV
     - tt, 3sigma of 10 samples
     - -1.81 to 1.99
     - schematic
     - met


The drawn blocks also have rows of their own, each simulated from its
extracted layout alone (signoff/dorms_sq.toml, signoff/dorms_avg.toml and
signoff/dorms_out.toml). They are listed in the README with the run's other
figures.

3.2 Frequency range
-------------------

The highest IF frequency at which each level holds its conformance limit is
given below for each corner. The staircase of 100, 40, 20 and 200 mV peak was
read at 10, 20, 30, 50, 70 and 100 MHz on the extracted core without
mismatch, and every reading was normalised at 100 mV peak and 10 MHz of its
own corner. A level is listed at the highest swept frequency up to which it
held its limit with a settled reading (drift of 0.2 %/us or less) at every
swept frequency. The error at that frequency is given in parentheses. The
figures were made by ``make bandwidth``.

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - slow
     - fast
   * - 20 mV peak (limit 10 %)
     - 50 MHz (-8.7 %)
     - 50 MHz (-9.2 %)
     - 30 MHz (-3.7 %)
   * - 40 mV peak (limit 5 %)
     - 50 MHz (-2.9 %)
     - 50 MHz (-3.4 %)
     - 50 MHz (-3.2 %)
   * - 100 mV peak (limit 5 %)
     - 100 MHz (-4.8 %)
     - 100 MHz (-2.9 %)
     - 70 MHz (-2.7 %)
   * - 200 mV peak (limit 5 %)
     - 100 MHz (-3.2 %)
     - 100 MHz (-0.9 %)
     - 70 MHz (-2.9 %)

At the next swept frequency 20 mV reads -17.8 % (tt) and -16.5 % (slow) at
70 MHz and -10.6 % at 50 MHz (fast), and 40 mV reads -6.2 to -8.0 % at
70 MHz. At the fast corner 100 and 200 mV read -7.0 % and -6.0 % at 100 MHz.
The 20 mV readings at 100 MHz, 40 mV at 100 MHz at tt and fast, and 20 and
40 mV at 70 MHz at fast were still falling by 0.20 to 2.4 %/us, so their
settled errors are larger still. Frequencies between the swept points were
not resolved, and mismatch adds to these nominal figures as in section 3.1.

3.3 Averaging time
------------------

The loop averages over a time constant of about 0.3 us at 100 mV peak, and
longer at low level (benches of the first cut's schematic). From zero input,
20 mV peak enters a 5 % band of its final reading within 1.4 to 3.2 us at
10 MHz and 5.1 to 8.8 us at 100 MHz (acquisition bench, extracted core,
tt, slow and fast). After a step from 100 to 140 mV peak the reading settles
within 0.5 % in 0.58 to 0.70 us (loop_step bench). A signal whose envelope
moves at 0.2 to 1.4 MHz therefore reads as the mean of its local RMS rather
than its true RMS, as section 1 describes.

4. Test mode
============

TEST_EN high releases the sequencer through a two-flop synchroniser. CHOP
toggles on every rising TCLK edge, so the test current is a ±I square wave at
half the clock rate, whose RMS equals its peak. For each level the sequence
below waits 128 cycles, takes eight comparator decisions and sets the level's
pass bit when at least five are high.

.. list-table::
   :header-rows: 1

   * - Level
     - SEL
     - Test current
     - Threshold
   * - 1
     - 001
     - ITEST
     - ITH
   * - 2
     - 010
     - 2·ITEST
     - 2·ITH
   * - 3
     - 100
     - 4·ITEST
     - 4·ITH

A pass bit is 1 when the reading exceeds the threshold. The comparator sees
one third of VOUT against the same tap of a replica load that carries the
threshold current, so the spread of the rppd sheet resistance cancels. The
tester sets ITH to a fraction of ITEST, for example 0.85 for a lower limit and
1.15 for an upper limit in a second run.

5. Typical curves
=================

The conformance error against input level at 10 MHz is shown below for ten
mismatch seeds at each corner, normalised at 100 mV, and the error at 100 MHz
for the nominal run of each corner against the same 10 MHz reading. Both come
from the extracted core in the sign-off run named at the end of section 6
(``make plots`` made the figures from its run folder).

.. image:: figures/conformance.png

.. image:: figures/conformance_100mhz.png

6. Limitations
==============

The following are known and open in this revision.

- 20 and 40 mV do not hold their conformance limits at 100 MHz, and at the
  fast corner neither do 100 and 200 mV. The squarer's input pole falls with
  Ib, and the squarer's own capacitance dominates SQIN. On the extracted core
  with 60u/1u squarer devices, 40 mV reads -13.2 % (slow) to -19.4 % (fast)
  and 20 mV -31.6 % to -43.2 % at 100 MHz. Section 3.2 gives the highest
  frequency at which each level holds its limit. Exchanging the roles of the
  main and replica squarers, which would make smaller squarer devices usable,
  is not built.
- The transconductor's Gm reads 1.154 mS at ff, 3.3 V, -40 C with bcs
  passives, above its 1.1 mS window (corner crossings, nominal).
- The 8:1 ratio of the averaging array misses its block budget with ten
  seeds. It is a gain error, which the conformance rows normalise out and the
  trip row holds within its limit.
- The second range with a switched averaging capacitor is not built.

The figures of sections 3.1, 3.3 and 5 come from ``signoff run signoff/dorms.toml``
as ``.ci/run`` ran it on a clean clone of commit f8f3a43.
