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

The table below is copied from ``spec/table.md`` of the sign-off run of the
previous revision, whose squarer had a cascoded M3 and whose servo was
referenced to MID. Every figure in it comes from the schematic. The figures
of this revision, on the extracted core, are listed in the README until its
own sign-off run is recorded here.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - conformance error at 10 MHz, 40 to 200 mV peak, after gain normalisation at 100 mV peak, extracted core
     - at most 5
     - 3.7773
     - % of reading
     - fast sample 3
     - met on the schematic
   * - conformance error at 10 MHz, 20 mV peak, after gain normalisation at 100 mV peak, extracted core
     - at most 10
     - 7.7712
     - % of reading
     - fast sample 3
     - met on the schematic
   * - added error at 100 MHz relative to 10 MHz, 100 mV peak, extracted core
     - at most 5
     - 1.6503
     - %
     - slow
     - met on the schematic
   * - output ripple at 10 MHz, 200 mV peak
     - at most 4
     - 1.1514
     - % p-p of DC output
     - slow
     - met on the schematic
   * - settling from zero input to 100 mV peak at 10 MHz, into a 5% band
     - at most 10
     - 0.7882
     - us
     - fast
     - met on the schematic
   * - untrimmed test-mode trip current at the 100 uA level, against the threshold current
     - at most 15
     - 11.625
     - % of threshold
     - slow sample 5
     - met on the schematic
   * - total supply current, VDDA at 3.3 V plus VDDD, 200 mV peak at 10 MHz
     - at most 4.5
     - 3.1491
     - mA
     - tt
     - met on the schematic
   * - model against transistors, conformance error at 10 MHz and 200 mV peak, same corner
     - at most 1.5
     - 
     - % of reading
     - 
     - not measured
   * - model error at crest factor 3
     - at most 5
     - 
     - %
     - 
     - not measured (stretch)
   * - untrimmed conversion gain at 100 mV peak, 10 MHz, against 7.07 V per V rms
     - at most 12
     - 6.1292
     - % of nominal
     - slow
     - met on the schematic (stretch)
   * - whole macro in normal mode: reading of a 10 MHz trapezoid against a 100 mV peak sine, scaled by their RMS
     - at most 3
     - 1.2128
     - %
     - tt
     - met on the schematic
   * - whole macro in test mode with the sequencer: wrong pass bits at threshold fractions 0.8 and 1.25
     - at most 0
     - 0
     - bits
     - tt
     - met on the schematic
   * - RMS loop response to a 100 to 140 mV peak input step at 10 MHz
     - at most 10
     - 0.87132
     - %
     - slow
     - met on the schematic
   * - phase margin of the offset servo loop around SQIN, at 100 mV peak
     - at least 45
     - 82.376
     - degrees
     - slow
     - met on the schematic
   * - power-up with 100 mV peak at 10 MHz applied: time from VDDA reaching 90% to VOUT inside a 5% band
     - at most 10
     - 6.4785
     - us
     - fast
     - met on the schematic
   * - VOUT with zero input, 2 ms after a 10 us VDDA ramp: the loop is alive and has not run away
     - at least 0.1, at most 5
     - 0.19547
     - mV
     - slow
     - met on the schematic
   * - self-checking sequencer testbench around the detector model
     - at most 0
     - 
     - 
     - 
     - not measured
   * - Icarus reset test, outputs with an unknown value
     - at most 0
     - 
     - 
     - 
     - not measured
   * - stock OpenROAD flow, routing and DRC violations
     - at most 0
     - 
     - 
     - 
     - not measured
   * - worst setup or hold slack at the slow Liberty corner, 5% derate
     - at least 0
     - 
     - ns
     - 
     - not measured
   * - worst setup or hold slack at the fast Liberty corner, 5% derate
     - at least 0
     - 
     - ns
     - 
     - not measured
   * - replica pedestal over the main one at zero input, Ib from 10 nA to 150 uA; never negative, so the zero-input state keeps its equilibrium
     - at least 0
     - 0.58393
     - %
     - fast
     - met on the schematic
   * - conformance error at 100 MHz, 40 to 200 mV peak, normalised at 100 mV peak and 10 MHz
     - at most 5
     - 32.174
     - % of reading
     - fast
     - missed on the schematic
   * - conformance error at 100 MHz, 20 mV peak, normalised at 100 mV peak and 10 MHz
     - at most 10
     - 81.84
     - % of reading
     - fast
     - missed on the schematic
   * - transconductor Gm into the squarer at 1.5 V common mode
     - at least 0.9, at most 1.1
     - 1.0687
     - mS
     - fast
     - met on the schematic
   * - transconductor systematic output offset, servo absent
     - at least -0.5, at most 0.5
     - 0.078012
     - uA
     - slow
     - met on the schematic
   * - test level error, worst of 25, 50 and 100 uA
     - at most 1
     - 0.87802
     - %
     - tt, 3sigma of 10 samples
     - met on the schematic
   * - current into SQIN with TEN low
     - at most 10
     - 0.24219
     - nA
     - fast
     - met on the schematic
   * - level shifter delay into 50 fF
     - at most 5
     - 2.3612
     - ns
     - slow
     - met on the schematic
   * - level shifter output edge into 50 fF
     - at most 2
     - 0.69995
     - ns
     - fast
     - met on the schematic
   * - comparator resolves ±1 mV at 0.08, 0.24 and 0.5 V common mode
     - at least 1
     - 1
     - 
     - tt
     - met on the schematic
   * - comparator input offset at 0.24 V with unequal tap impedances, three sigma of ten seeds
     - at most 3.5
     - 1.9908
     - mV
     - tt, 3sigma of 10 samples
     - met on the schematic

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

The conformance error against input level is shown below for ten mismatch
seeds at each corner, normalised at 100 mV. It comes from the schematic in
the sign-off run named at the end of section 6 (``python3 -m dorms.plots build/signoff/dorms
doc/figures`` made the figure).

.. image:: figures/conformance.png

6. Limitations
==============

The following are known and open in this revision.

- 20 and 40 mV do not hold their conformance limits at 100 MHz. The
  squarer's input pole falls with Ib, and the squarer's own capacitance
  dominates SQIN. On the extracted core with 40u/1u squarer devices, 40 mV
  read -8.4 % (slow) to -12.7 % (fast) and 20 mV -21.7 % to -30.0 % at
  100 MHz. The 60u/1u devices of this revision read lower still. 100 mV at
  100 MHz stays within 5 % of its 10 MHz reading, and 20 mV is not acquired
  from zero input at 100 MHz within 11.5 us.
- The 8:1 ratio of the averaging array misses its block budget with ten
  seeds. It is a gain error, which the conformance rows normalise out and the
  trip row holds within its limit.
The figures of sections 3 and 5 come from ``signoff run signoff/dorms.toml`` as ``.ci/run`` ran it on a clean clone of commit 0a8e045.
