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
the replica's input node SQR. An offset servo with a crossover of 90 to 103 kHz at a reading
nulls the mean current into SQIN by comparing SQIN with SQR, which sits where
SQIN does at zero input, and its tail is a copy of Ib, so its loop gain does
not follow the level. A floor current of about 13 nA holds the loop alive at
zero input, and a power-on kick that turns itself off near Ib = 6 nA starts
it.

The loop averages over a time constant of about 0.3 to 0.37 us at 100 mV
peak (63 % step time 0.28 us in the model, ISA time constant 0.37 us at
Ib = 70 uA in the model bench of the run named in section 7), longer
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

The table below gives every row of the sign-off run named at the end of
section 7 (``signoff run signoff/dorms.toml``), with the typical value from
the nominal run of each corner and the minimum and maximum over that run and
the corner's mismatch seeds.

.. include:: characteristics.rst

A dash marks a corner at which the row is not run, and a typical value where
the run recorded only the corner's seeds. A row judged on the 3-sigma spread
of ten seeds gives the mean minus and plus three sigma as its minimum and
maximum. In the source column, extracted core means that every drawn block
in the bench (the squarer, the averaging array and the output mirror with its
loads) was simulated from its extracted layout, and every other block from its
schematic with estimated wire loads. Model rows come from the model bench,
which takes the model's parameters from block simulations and compares the
model with the transistors. RTL rows simulate the sequencer in Icarus, and
routed-layout rows check the sequencer after the stock OpenROAD flow.

The drawn blocks also have rows of their own, each simulated from its
extracted layout alone (signoff/dorms_sq.toml, signoff/dorms_avg.toml and
signoff/dorms_out.toml). They are listed in the README with the run's other
figures.

3.2 Frequency range
-------------------

The highest IF frequency at which each level holds its conformance limit is
given below for each corner. The bandwidth bench's staircase of 100, 40, 20
and 200 mV peak was read at 10, 20, 30, 50, 70 and 100 MHz on the extracted
core without mismatch, and every reading was normalised at 100 mV peak and
10 MHz of its own corner. A level is listed at the highest swept frequency up
to which it held its limit with a settled reading (drift of 0.2 %/us or less)
at every swept frequency. The error at that frequency is given in
parentheses. The figures were made by ``make bandwidth`` on the circuit of
commit 2cdf847 (4050 CPU seconds).

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - slow
     - fast
   * - 20 mV peak (limit 10 %)
     - 30 MHz (-3.8 %)
     - 30 MHz (-5.5 %)
     - 30 MHz (-4.3 %)
   * - 40 mV peak (limit 5 %)
     - 50 MHz (-3.5 %)
     - 50 MHz (-3.9 %)
     - 50 MHz (-4.0 %)
   * - 100 mV peak (limit 5 %)
     - 70 MHz (-2.1 %)
     - 100 MHz (-3.6 %)
     - 70 MHz (-3.1 %)
   * - 200 mV peak (limit 5 %)
     - 100 MHz (-3.6 %)
     - 100 MHz (-1.2 %)
     - 70 MHz (-3.1 %)

The same run read, at 100 MHz:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - slow
     - fast
   * - 20 mV peak
     - -41.6 % (unsettled)
     - -36.9 % (unsettled)
     - -48.9 % (unsettled)
   * - 40 mV peak
     - -18.7 % (unsettled)
     - -15.8 %
     - -22.8 % (unsettled)
   * - 100 mV peak
     - -5.7 %
     - -3.6 %
     - -8.1 %
   * - 200 mV peak
     - -3.6 %
     - -1.2 %
     - -6.4 %

At 50 MHz 20 mV reads -10.4 % (tt), -10.7 % (slow) and -12.6 % (fast), just
beyond its limit. This bench falls from 100 mV to 40 and 20 mV, where the
loop settles slowly, so its 100 MHz readings at low level still drift. The
sign-off's hf bench climbs from zero input instead and holds each level
until it has settled (section 3.1). The previous revision held 20 mV to
50 MHz at tt and slow; this one carries the n-well estimate of 29 fF on SQIN
(section 7), which the previous one did not. Frequencies between the swept points were not
resolved, and mismatch adds to these nominal figures as in section 3.1.

3.3 Averaging time
------------------

The loop averages the squared input on the ISA node, whose time constant
falls as Ib rises. The model of section 3.5 (``make records``, parameters
of the sign-off run named at the end of section 7) gives the response of VOUT
to a 10 % level step at 10 MHz and the transfer of a small amplitude
modulation in the table below, for tt. Slow and fast lie within 8 % of the
tt times and within 11 % of its -3 dB frequencies.

.. list-table::
   :header-rows: 1

   * - Level
     - 63 % time
     - Within 0.5 %
     - AM -3 dB frequency
   * - 20 mV peak
     - 0.49 us
     - 1.18 us
     - 372 kHz
   * - 50 mV peak
     - 0.35 us
     - 0.79 us
     - 565 kHz
   * - 100 mV peak
     - 0.28 us
     - 0.60 us
     - 744 kHz
   * - 200 mV peak
     - 0.23 us
     - 0.49 us
     - 905 kHz

On the transistors (extracted core, tt, slow and fast), 20 mV peak enters a
5 % band of its final reading from zero input within 1.4 to 3.2 us at 10 MHz
(acquisition bench) and 7.0 to 10.2 us at 100 MHz (hf bench), and after a step from 100
to 140 mV peak the reading settles within 0.5 % in 0.58 to 0.70 us (loop_step
bench).

The reading is the RMS of the input over about one averaging time. A signal
whose envelope moves more slowly than the AM -3 dB frequency reads as the mean
of its local RMS rather than its true RMS, and reads low by an amount that
grows with its crest factor (section 3.6). The detector suits an AGC loop that
must settle on a short preamble. A transmit-level monitor on a modulated
signal needs the second range with a larger averaging capacitor, which this
revision does not have.

3.4 Output noise
----------------

The output noise below is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. At zero
input it is the noise of the macro's DC operating point. At a reading it adds
three parts, each taken at the zero-signal operating point with Ib held at
the level's value: the noise current at SQIN beside the carrier, folded into
Ib, the baseband noise of the loop core, and the output stage. The rppd
units make their thermal noise in .noise (one load unit reads within 0.03 %
of 4kTR). The figures come from ``make noise`` with NOISE_CORNERS set to tt,
slow and fast, nominal, on the extracted core of commit 2cdf847, integrated
from 1 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Input
     - tt
     - slow
     - fast
   * - zero input, uV rms
     - 18.1
     - 15.2
     - 20.5
   * - 20 mV peak at 10 MHz, uV rms (% of reading)
     - 140 (0.136)
     - 140 (0.125)
     - 135 (0.145)
   * - 100 mV peak at 10 MHz, uV rms (% of reading)
     - 314 (0.061)
     - 310 (0.056)
     - 307 (0.066)
   * - 200 mV peak at 10 MHz, uV rms (% of reading)
     - 455 (0.044)
     - 448 (0.040)
     - 444 (0.048)

At zero input the rppd load makes 80 to 90 % of the noise power. At a
reading the loop core dominates, mostly the D16 and S16 units and the
squarer's pedestal devices, and the transconductor's tails and degeneration
make most of the noise at SQIN. The loop passes its noise up to 0.38 MHz at
20 mV and 0.94 to 1.14 MHz at 200 mV. A 100 MHz carrier gives the same
figures within 1 %.

3.5 Behavioural model
---------------------

A Python model (dorms/model.py) describes the detector by its equations: the
transconductor's delivered current against Ib and its roll-off with
frequency, its compression and the offset left by the servo, the SQIN node's
charge against the stacked-pair squarer law of the EKV model with the
replica's gate shift (which gives the moderate-inversion gain, the low-level
correction, the 4 Ib clipping and the node's lag at high frequency), the 8:1
ratios of the array, the pedestal subtraction, the floor current, the output
mirror and load, the averaging time constant of the ISA node against Ib and
the output filter. The model bench of the sign-off fits these parameters at
each corner to block simulations (the squarer's DC law, the front end's AC
and DC transfer, the array and output stage in DC and with small steps) and
runs the transistors on the conformance staircase and at 100 mV peak and
100 MHz. The table below compares the two as conformance error in % of
reading at 10 MHz, normalised at 100 mV, in the sign-off run named at the end
of section 7.

.. list-table::
   :header-rows: 1

   * - Level
     - tt model
     - tt transistors
     - slow model
     - slow transistors
     - fast model
     - fast transistors
   * - 20 mV
     - -0.10
     - -1.31
     - -2.26
     - -3.57
     - 0.30
     - -0.94
   * - 40 mV
     - 0.29
     - -0.41
     - -0.99
     - -1.67
     - 0.88
     - 0.09
   * - 70 mV
     - 0.21
     - -0.04
     - -0.28
     - -0.50
     - 0.47
     - 0.20
   * - 140 mV
     - -0.28
     - -0.13
     - 0.11
     - 0.25
     - -0.54
     - -0.37
   * - 200 mV
     - -0.76
     - -0.53
     - 0.00
     - 0.17
     - -1.35
     - -1.04

At 200 mV the model agrees within 0.23 % (tt), 0.18 % (slow) and 0.31 %
(fast) of reading, against the limit of 1.5 %, and at 20 mV within 1.21, 1.31
and 1.24 %. At 100 MHz and 100 mV peak the model reads -2.6 % (tt), -1.1 %
(slow) and -4.2 % (fast) against its 10 MHz reading, where the transistors
read -5.7, -3.6 and -8.1 %, so the model is 2.6 to 3.9 points optimistic
there. At 20 mV and 100 MHz it reads -23 % (tt, ``make records``), against
about -42 % on the transistors (hf bench, settled).

3.6 Crest factor
----------------

The squarer clips beyond 4 Ib, so a signal with a crest factor of up to 4
reads its true RMS once the loop has settled on it. The loop's own averaging
time sets how fast the envelope must move for that. The table below gives the
error of gated carriers against a steady sine of the same RMS (70.7 mV rms),
from the model at tt (``make records``), for a 10 MHz carrier. A gated sine
of duty D has a crest factor of sqrt(2/D).

.. list-table::
   :header-rows: 1

   * - Crest factor
     - Envelope 0.1 MHz
     - Envelope 0.5 to 0.6 MHz
     - Envelope 1.0 to 1.25 MHz
     - Fastest envelope
   * - 1.5
     - -3.0 %
     - -0.7 %
     - -0.3 %
     -
   * - 2
     - -25 %
     - -13 %
     - -6.6 %
     - -0.4 % at 5 MHz
   * - 3
     - -47 %
     - -27 %
     - -14.1 %
     -
   * - 4
     - -58 %
     - -31 %
     - -16.6 %
     -

With a 100 MHz carrier the envelope can move faster, and the model (which
at 100 MHz reads 2.6 to 3.9 points above the transistors, section 3.5) gives:
crest factor 3 reads -6.9 % at 1.9 MHz, -1.6 % at 5.6 MHz and -1.1 % at
11 MHz, and crest factor 4 reads -20 % at 1 MHz and -9.3 % at 2.1 MHz. The specification's stretch row, 5 % at crest factor 3,
is judged on a 10 MHz sine in bursts of two cycles in nine (envelope
1.11 MHz), which reads 14.0 to 14.5 % low at tt, slow and fast (model bench)
and does not meet it. The slow and fast corners give the same sweep within
about 1 point.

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

The sequence is counted in rising TCLK edges from TEST_EN rising. The third
edge selects the first level and starts CHOP, and each level lasts 136
cycles. The comparator delivers its decision one cycle after the edge that
clocks it, and CMP passes through a two-flop synchroniser, so the counted
decisions are taken 126 to 133 cycles after SEL changes. The test current
therefore settles for 126 cycles before the first counted decision, which is
12.6 us at a 10 MHz TCLK. A level's pass bit is set on the edge that ends it,
and DONE rises with PASS[2] on the 411th edge, about 41 us after TEST_EN rises
at 10 MHz. SEL and TEN then return to zero, so the test current is off, and
PASS and DONE hold until TEST_EN falls. TEST_EN low clears the sequencer and
its outputs at once, with no clock edge needed. Because TEST_EN is
asynchronous, an edge that follows its rise by less than the setup time of the
synchroniser's flop may not count, which delays the whole sequence by one
cycle.

The sequencer is closed at a 50 ns TCLK period by the kit's stock OpenROAD
flow, with a 5% derate and 0.2 ns of setup uncertainty. One flow run gave a
worst slack of 0.306 ns at the slow Liberty corner (1.08 V, 125 C) and
0.100 ns at the fast corner (1.32 V, -40 C), so TCLK can run at up to 20 MHz.
At 20 MHz the settling before the counted decisions is 6.3 us and the whole
sequence about 20.5 us. The whole-macro test-mode bench runs the sequence at
20 MHz at every corner.

The timing of the test-mode pins is given below. Cycles are TCLK periods. The
output delay is the bound that the flow's constraints set at 20 MHz, met at
both Liberty corners into 50 fF.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - TCLK frequency
     -
     - 10
     - 20
     - MHz
   * - TEST_EN rising to the first level selected (test current on)
     - 3
     - 3
     - 4
     - rising TCLK edges
   * - SEL change to the counted decisions of a level
     - 126
     -
     - 133
     - cycles
   * - length of each level
     - 136
     - 136
     - 136
     - cycles
   * - TEST_EN rising to PASS[0], PASS[1] and PASS[2] set
     -
     - 139, 275, 411
     -
     - rising TCLK edges
   * - TEST_EN rising to DONE high
     - 411
     - 411
     - 412
     - rising TCLK edges
   * - TCLK rising to PASS and DONE valid
     -
     -
     - 40
     - ns

5. Typical curves
=================

The conformance error against input level at 10 MHz is shown below for ten
mismatch seeds at each corner, normalised at 100 mV, and the error at 100 MHz
for the nominal run of each corner against the same 10 MHz reading. Both come
from the extracted core in the sign-off run named at the end of section 7
(``make plots`` made the figures from its run folder).

.. image:: figures/conformance.png

.. image:: figures/conformance_100mhz.png

The model's records (``make records`` and ``make record_plots``, parameters
of the same sign-off run) follow: the conformance map against level at 10,
20, 50 and 100 MHz for each corner, the frequency response of the reading
relative to 10 MHz, the AM response at 100 mV peak, and the crest-factor sweep
at tt. At 100 MHz the model reads a few points above the transistors (section
3.5), so the extracted-core curves above are the ones to use there.

.. image:: figures/record_conformance.png

.. image:: figures/record_frequency.png

.. image:: figures/record_am.png

.. image:: figures/record_crest_factor.png

The output noise density at VOUT, estimated from .noise (``make noise`` with
NOISE_CORNERS set to tt, slow and fast, extracted core, nominal), is shown
below at zero input and at 20, 100 and 200 mV peak with a 10 MHz carrier. The
peak near 10 MHz is the low-frequency noise at SQIN folded by the carrier.

.. image:: figures/noise.png

The layout of the drawn core is shown in section 1.

6. Application notes
====================

6.1 AGC loop
------------

In an AGC loop the detector sits behind a variable-gain amplifier, and an
integrator drives the amplifier's gain control with VOUT - Vset. The model
(``make records``, parameters of the sign-off run named at the end of section
7) closes such a loop at 10 MHz with an amplifier of 30 dB - 50 dB/V times
its control voltage and an integrator time constant tau_i of 3 us. The table
below gives the loop at tt.

.. list-table::
   :header-rows: 1

   * - Setpoint
     - Crossover
     - Phase margin
     - Highest crossover at 45 degrees
     - 6 dB step up, to 0.1 dB
     - 6 dB step down, to 0.1 dB
   * - 20 mV peak
     - 31 kHz
     - 83 degrees
     - 223 kHz
     - 17.7 us
     - 21.5 us
   * - 50 mV peak
     - 76 kHz
     - 78 degrees
     - 294 kHz
     - 6.5 us
     - 8.2 us
   * - 100 mV peak
     - 149 kHz
     - 71 degrees
     - 345 kHz
     - 2.7 us
     - 3.8 us
   * - 200 mV peak
     - 288 kHz
     - 58 degrees
     - 395 kHz
     - 1.7 us (0.26 dB overshoot)
     - 1.5 us

The detector's averaging time and output filter set the loop's limit. A
crossover of about a fifth of the detector's AM -3 dB frequency (section 3.3)
keeps 70 degrees of margin, and no loop crosses over above about 350 kHz at
100 mV with 45 degrees. VOUT is linear in the input amplitude while the
amplifier is linear in dB, so the loop gain is proportional to the setpoint,
whereas the detector's AM corner rises only from 372 to 905 kHz between 20 and
200 mV. The integrator must therefore be chosen for the highest setpoint in
use, and the loop is slower in proportion below it. A downward step settles
more slowly than an upward one, because its error starts at half the setpoint
instead of the whole of it. The slow and fast corners give crossovers within
5 % of these.

6.2 Test mode on a tester
-------------------------

The tester supplies ITEST (25 uA) and ITH through its own current sources,
drives TCLK at up to 20 MHz and raises TEST_EN, then reads PASS[2:0] once DONE
is high (section 4). ITH at 0.85 of ITEST checks a lower limit, and a second
run at 1.15 an upper limit. The untrimmed trip error of up to 9.5 % (section
3.1) lies inside these windows. The decisions of each level start 126 TCLK
cycles after its level is selected, 12.6 us at 10 MHz and 6.3 us at 20 MHz,
and the whole-macro test-mode bench runs the sequence at 20 MHz at every
corner with no wrong pass bit.

7. Limitations
==============

The following are known and open in this revision.

- 20 and 40 mV do not hold their conformance limits at 100 MHz, and at the
  fast corner neither do 100 and 200 mV. The squarer's input pole falls with
  Ib, and the squarer's own capacitance, with its n-well, dominates SQIN
  (about 400 fF at 14 uA). Section 3.1 gives the 100 MHz figures of the
  sign-off run and section 3.2 the highest frequency at which each level
  holds its limit.
- The main and replica squarers do not exchange roles. Squarer devices of
  the same W/L at a shorter channel cut SQIN's capacitance enough for 20 mV
  at 100 MHz (30u/0.5u read -4.8 % at fast), but their pedestal mismatch
  then loses the ten-seed rows at 10 MHz, so the macro keeps 60u/1u
  devices. Two halves that exchange the main and replica roles would average
  that mismatch out. They were built and run in schematic, exchanging at
  10.8 to 13.9 MHz over the corners from an oscillator of their own in the
  VDDA domain with a toggle stage for 50 % duty. That frequency lies above
  8 MHz: by the design review's estimate the exchange ripple at 200 mV of a
  seed with 2 % mismatch is 2.9 % p-p at 7 MHz and 5.4 % at 5 MHz, on top of
  0.6 % of signal ripple, against a 4 % limit.
  The exchanged core read -1.6 % at 20 mV and 10 MHz with 1.05 % ripple at
  tt, but moved 10.7 fC at each exchange against about 3 fC wanted, and its
  simulation took about nine times the static core's CPU time, more than the
  sign-off run can give it. The design notes (sections 1.29, 1.30 and 1.35)
  and the records of attempts 4 to 6 on the 100 MHz rows give the runs.
- The n-well capacitance of the squarer's M1 devices is carried by an
  estimate beside the top level (29 fF on SQIN and on SQR), because neither
  the PSP model nor the kit's extraction carries it.
- At zero input the reading with mismatch spreads beyond the zero-input row,
  which is judged without mismatch: ten seeds read 0.12 to 1.09 mV at tt,
  0.10 to 1.02 mV at slow and 0.14 to 6.18 mV at fast, where one seed
  settles above 5 mV (``signoff sim signoff/dorms.toml zero_input --samples
  10`` on the extracted core at each corner).
- The transconductor's Gm reads 1.154 mS at ff, 3.3 V, -40 C with bcs
  passives, above its 1.1 mS window (corner crossings, nominal).
- The 8:1 ratio of the averaging array misses its block budget with ten
  seeds. It is a gain error, which the conformance rows normalise out and the
  trip row holds within its limit.
- The second range with a switched averaging capacitor is not built, so a
  signal whose envelope moves below about 1 MHz reads the mean of its local
  RMS (section 3.3), and crest factor 3 on a 10 MHz carrier reads 14 % low with
  a 1.1 MHz envelope, against the 5 % stretch row (section 3.6).
- The behavioural model agrees with the transistors within 0.4 % at 200 mV
  and 10 MHz, but reads 2.6 to 3.9 points high at 100 mV and 100 MHz and
  about 19 points high at 20 mV and 100 MHz at tt (section 3.5).
- The output noise is an estimate from .noise at a held operating point, not
  a simulation of the large-signal, clocked circuit.

The figures of sections 3.1, 3.5 and 5 come from ``signoff run
signoff/dorms.toml`` as ``.ci/run`` ran it on a clean clone of commit
2cdf847, and the model records of sections 3.3, 3.6 and 6.1 from ``make
records`` on the parameters of that run. Sections 3.2 and 3.4 name their own
runs.
