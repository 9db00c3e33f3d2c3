===================
DORMS design review
===================

1. Scope
========

The plan of the detector was checked by hand calculation before circuit
design. Concrete cases were worked through it at the worst corner (headroom,
range, loop stability and start-up with real loads, the sequencer's
sequences, the CPU time of the longest run), and its budgets were recomputed
against the DORMS specification, Binding rows. Every figure in this document
is a hand estimate, not a simulation result.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix taken into the plan or the reason for none, and the bench, row or run
that covers it. R1 to R13 come from the first check of the plan and S1 to S4
from a second reading of the revised plan. A fix marked open is not yet in
the circuit.

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. Square law at low level
     - Every corner without mismatch, 20 and 40 mV peak at 10 MHz. Headroom
       at the slow corner caps the overdrive near 0.55 V at 141 uA, so at
       14 uA the squarer runs at an inversion coefficient of 3 to 10. It then
       reads +8 to +11 % at 20 mV and +4 to +6 % at 40 mV, against budget
       lines of 1.5 % and 1.0 %.
     - serious
     - The budget follows the inversion level and the overdrive is set at the
       slow-corner headroom limit. dorms_sq carries a low-level correction
       (extra replica strength that grows as Veff falls), and the model
       carries the moderate-inversion law.
     - conformance (conformance_40_200, conformance_20) at every corner. sq
       bench (DC law at each corner). model bench prints its agreement at
       20 mV outside the gating row.
   * - R2. Matching against speed in the squarer
     - Conformance and trip with ten seeds, or added_error_100mhz if the
       devices are sized the other way. A 600 MHz pole at SQIN at 70 uA allows
       about 38 um² per device, which leaves σε ≥ 0.35 % and a change with
       level of 5.5 to 6.8 % at 20 mV. Devices of about 144 um² put the pole
       near 160 MHz, a 15 % loss at 100 MHz.
     - serious
     - M1 to M3 sized for matching, with the pole cancelled by a zero from a
       capacitor across Rdeg tuned at the slow corner, and ε ≤ 0.35 % at 2σ
       in the budget. This fix is replaced by S3.
     - conformance rows and trip (trip_100ua) with ten seeds. hf
       (added_error_100mhz) at the slow corner.
   * - R3. Pedestal drain-voltage error
     - Trip at the fast corner without mismatch reads about +16 % for an
       Early voltage near 80 V. Conformance at 20 mV is off by +5 to +13 %,
       and the zero-input state has no equilibrium once 16ε ≥ 1. M3 drains at
       ISA while M2 is a diode, and the bias-pair sink drains at V1 while the
       16-unit sink drains at ISA, 1 to 2.5 V apart. Pedestal errors reach
       the reading multiplied by 8.
     - serious
     - The 2·Ib subtraction comes from a replica squarer at zero input with
       the same devices and drain voltages, through a 16-unit diode at the
       current density of the averaging diode. M3 gets a cascode matched to
       M1 so that its drain tracks SQIN. S16 drains at ISA like the averaging
       diode. The IB8a and IB8b outputs carry no cascode in the first cut
       (S4), so their drain-voltage error is a gain error and not a pedestal
       error.
     - trip_100ua at the fast corner. zero_input. sq bench printing the
       replica's pedestal against the main one at zero input for Ib from
       10 nA to 150 uA (row replica_not_weaker).
   * - R4. Transconductor offset
     - Conformance at 20 mV with seeds, and the zero-input reading. Mirror
       matching at the needed speed leaves at least 6.3 uA at 2σ, and unequal
       drain voltages of the output copies add 5 to 12 uA. The detector reads
       √(Irms² + Ios²), which is +9 % at 20 mV for 6.3 uA and 7.07 mV per uA
       at zero input.
     - serious
     - Cascoded output copies in dorms_gm, and an offset servo (dorms_servo)
       that integrates V(SQIN) − V(MID) with a pole at or below 100 kHz.
     - conformance rows with seeds. zero_input. servo (servo_stability). gm
       bench.
   * - R5. Slow start-up and a blind start-up row
     - Every corner at zero input, VOUT read 50 us after the supply ramp. A
       floor of 2.5 to 31 nA charges 20 pF to the diode's gate voltage in 0.2
       to 5 ms, and a reading on that tail falls inside the planned window
       whether or not the floor branch works.
     - serious
     - A self-disabling power-on kick in dorms_floor. The planned row is
       replaced by startup (power-up with 100 mV peak applied) and zero_input
       (VOUT 2 ms after power-up).
     - startup. zero_input. The planted fault floor_open leaves the floor
       branch open and must fail zero_input.
   * - R6. Level-shifter contention
     - ss at -40 C with VDDA at 3.6 V and VDDD at 1.08 V, in test mode. The
       pull-down has slow-corner drive while the cross-coupled PMOS pull-up is
       1.3 to 1.6 times stronger, so a shifter sized for the slow corner may
       not flip and SEL, CHOP or TEN can stay stuck.
     - serious
     - This crossing is run once outside CI for dorms_ls and whole_test, and
       is kept as a row if it fails. The ls bench has been run there and the
       shifter switches. whole_test has not been run there yet.
     - ls bench at the crossing. whole_test at the crossing (open).
   * - R7. CI time of the trip ramp
     - Ten seeds at three corners of a 45 to 70 us trip ramp take 200 to 300
       CPU minutes, with about 100 more for the other benches, against 240
       CPU minutes (30 minutes on 8 cores).
     - serious
     - The trip bench finds the trip by a bisection of settled comparator
       decisions inside one transient, applying each new test current at a
       stop. whole_test co-simulates the sequencer RTL and checks both
       threshold fractions in one sequence.
     - The measured time of one seed of each long bench and of the whole CI
       run, recorded in the README.
   * - R8. Tie in the majority vote
     - A majority of eight has no result for a 4 to 4 split, which the
       alternating chop halves can cause near the threshold.
     - minor
     - A pass bit needs at least five high decisions out of eight.
     - logic_bench, with 4 to 4 and 5 to 3 splits at each level (failures 0
       in the CI run of commit 02a7df0). The planted fault seq_pass_four
       (a pass bit from four decisions) is caught by it.
   * - R9. Output copy drain voltage
     - The drain of the output copy moves with VOUT, and the IB8a drain sits
       near VDDA − VSG.
     - minor
     - The output copy is cascoded. IB8a is not yet (S4 applies to the
       array as a whole in the first cut).
     - conformance (gain_untrimmed). trip_100ua.
   * - R10. Offset line of the budget
     - A 3 uA offset gives 2.1 % at 20 mV, not the 1.5 % budgeted.
     - minor
     - The budget is redone with the servo residual.
     - conformance_20.
   * - R11. Array gate capacitance
     - The gate capacitance of the array, about 2.3 times Cav, lengthens the
       loop time constant.
     - minor
     - C(ISA) is counted as Cav plus the array. Cav may shrink.
     - settling. loop_step (loop_stability).
   * - R12. Zero-input floor with mismatch
     - At zero input the squarer is in weak inversion, where mismatch alone
       can give 16ε ≥ 1 for seeds beyond about 1.3σ. Such a part settles at a
       floor of a few uA, with VOUT up to about 18 mV.
     - minor
     - None, because no static sizing removes it. The zero-input reading of a
       ten-seed run is reported in the datasheet, and dynamic matching (S3) is
       the remedy if it is needed.
     - zero_input without mismatch. The ten-seed zero-input reading in the
       datasheet (DORMS true RMS-to-DC detector, section 7), from
       ``signoff sim signoff/dorms.toml zero_input --samples 10`` at tt, slow
       and fast on the extracted core: 0.12 to 1.09 mV (tt), 0.10 to
       1.02 mV (slow) and 0.14 to 6.18 mV (fast), where seed 7 settles above
       the 5 mV of the row, which is judged without mismatch.
   * - R13. Model row blind to the square law
     - model_agreement at 200 mV would pass a model that lacks the
       moderate-inversion law.
     - minor
     - The model carries that law, and the model bench also prints its
       agreement at 20 mV, outside the locked row.
     - model (model_agreement, crest_factor_3) and its 20 mV figure. In the
       CI run of commit 02a7df0 the model agrees within 0.14 to 0.37 % at
       200 mV and 1.0 to 1.7 % at 20 mV.
   * - S1. Conformance at 100 MHz away from 100 mV
     - The squarer input pole moves as the square root of Ib, so a fixed zero
       cannot correct every level. No row looks at conformance at 100 MHz for
       20, 40 and 200 mV.
     - serious
     - Open. The hf bench prints conformance at 100 MHz for 20, 40 and
       200 mV, judged by two project rows. The schematic at slow reads
       -30 % at 20 mV and -13 % at 40 mV, which confirms the case.
     - hf, extra figures at 20, 40 and 200 mV (project row).
   * - S2. Signed trip figure
     - trip_100ua has only a maximum while its figure is signed. A part that
       reads 30 % high trips at about 23 % below the threshold (ITEST near
       19.2 uA against 25 uA) and passes.
     - serious
     - The trip bench reports the absolute value of (ITEST − ITH)/ITH
       through ``trip_error_pct`` and ``worst_trip_abs`` in
       ``dorms.measure``, with the signed value beside it.
     - trip (trip_100ua). ``tests/test_measure.py`` and
       ``tests/test_figures.py`` with an early and a late trip.
   * - S3. Squarer sized for matching is too slow
     - With M1 to M3 sized for matching, the gate and well capacitance of the
       three devices at SQIN keeps the input pole below the planned value, so
       the zero of R2 cannot recover added_error_100mhz.
     - serious
     - The squarer devices are sized for bandwidth, and their mismatch is to
       be removed by dynamic matching of the main and replica squarers. The
       dynamic matching is open.
     - hf (added_error_100mhz) at the slow corner. conformance rows and
       trip_100ua with ten seeds.
   * - S4. No headroom for the IB8b cascode
     - At 3.0 V the bias-pair node V1 lies below the voltage of the array
       diode plus the saturation voltage of a cascode, so a cascode on the
       bias-pair output IB8b cannot work.
     - serious
     - IB8b uses units of L = 4 um without a cascode, with drains below ISA.
       Their ratio error is a gain error of the loop.
     - conformance rows and trip_100ua at the slow corner. ``make
       crossings`` (ff at 3.0 V).

3. Review of the first cut
==========================

The first cut was measured with benches of the schematic beside the landed
cells, and the revised plan was then read again. F1 to F7 come from those
measurements and V1 to V5 from the reading of the revised plan. The table
gives each finding in the same form as section 2.

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1. SQIN capacitance
     - Conformance at 100 MHz away from 100 mV. SQIN carried 0.52 to
       0.58 pF, so the input pole at 14 uA lay at 80 to 105 MHz. After a
       10 MHz pre-settle 20 mV read -35 % (slow) and -58 % (fast), and
       100 mV read -6.3 % at tt and -10.5 % at fast against 10 MHz.
     - serious
     - M3's cascode is removed, so its Miller capacitance leaves SQIN. The transconductor's output devices, the servo and the test source were cut to about 40, 10 and 10 fF on SQIN, and the drawn SQIN wiring is 46 fF. With the 60u/1u squarer that the 10 MHz rows need, 100 mV at 100 MHz reads within 5 % at tt and slow and 7.0 % at fast on the extracted core. 20 and 40 mV at 100 MHz still miss (see the design notes), and their rows stay pending.
     - conformance_100mhz_40_200 and conformance_100mhz_20 at every corner.
       added_error_100mhz (slow) and added_error_100mhz_tt_fast.
   * - F2. Servo tail after a level step
     - An input step at tt or slow. The reading overshot by 1.3 to 2.3 % and
       sagged back over about 10 us while the servo's control voltage moved
       by 0.2 V, because the mean SQIN voltage depends on the level in
       moderate inversion.
     - serious
     - Fixed at the cause. The servo compared SQIN with MID, which does not sit at the zero-input level of SQIN because M1 drains at ISA and M4 is a diode. It now compares SQIN with SQR, the replica's input node, through matched resistor chains on both inputs, and its tail is biased from a copy of Ib.
     - loop_step, time to settle within 0.5 % (project row, 5 us).
   * - F3. Unsettled readings
     - conformance, hf and ripple read VOUT from 4 us of a 7 us run. The
       reading was 0.6 to 1 % high and still moving (-0.45 %/us on the hf
       reference).
     - serious
     - Every bench that reads VOUT pre-settles the loop and prints the drift
       across its window.
     - Drift rows of each reading bench, 0.2 %/us or less.
   * - F4. Acquisition read as law error
     - 20 and 40 mV at 100 MHz from zero input at fast. The loop had not
       left its floor in the first microsecond, so the hf bench read
       acquisition and not the law.
     - serious
     - The hf bench reads only after the loop has left its floor. The
       acquisition from zero input has its own bench.
     - acquisition rows, 20 mV at 10 and 100 MHz inside 5 % within 10 us.
   * - F5. Gm at cold with bcs passives
     - ff at -40 C and 3.6 V with bcs passives read 1.166 mS, and ss at
       -40 C and 3.0 V with bcs passives 1.134 mS, against 0.9 to 1.1 mS.
       The untrimmed gain stayed within 6.2 % there.
     - minor
     - Open. ``make crossings`` on the current cells reads 1.154 mS at ff, 3.3 V, -40 C with bcs passives and holds the window at the other five crossings. The rppd sheet spread alone fills the window.
     - ``make crossings`` (gm bench).
   * - F6. Averaging time
     - A signal whose envelope moves at 0.2 to 1.4 MHz reads as the mean of
       its local RMS, because the loop averages over about 0.3 us.
     - minor
     - None in this range, which serves a fast AGC loop. The second range
       with a switched averaging capacitor is the remedy. The datasheet
       states the averaging time.
     - Datasheet, section on the averaging time.
   * - F7. CI time
     - The CI run took 2489 s on 8 cores against 1800 s, and 3661 s once the core was extracted.
     - serious
     - See V5.
     - The measured wall time of the CI run, recorded in the README.
   * - V1. No room for wiring on SQIN
     - 40 mV at 100 MHz at fast. A 200 fF budget with 110 fF of squarer,
       60 fF of transconductor, 15 fF of servo and 7 fF of test source
       leaves 8 fF for wire, while the schematic still carries 60 fF of
       wire estimates.
     - serious
     - The budget allows 50 fF of drawn wiring. 40 mV as well as 20 mV needs
       more than a cut of capacitance.
     - conformance_100mhz_40_200 on the extracted core.
   * - V2. Small squarer devices and mismatch
     - Ten seeds at 20 mV and on the trip row. Devices of 10 um² in place of
       40 um² double σVt at the same gm/Id, so the 20 mV budget grows from
       9.3 % to about 13.8 % and the trip budget from 9.4 % to about 13.4 %.
     - serious
     - M1, M3, M1r and M3r keep about 40 um² unless the main and replica
       squarers exchange roles and ten seeds prove it. Capacitance elsewhere
       is removed first.
     - conformance_20 and trip_100ua with ten seeds.
   * - V3. Servo margin at low level
     - The servo's loop gain scales as 1/g(SQIN), which is 2.55 times lower
       at 20 mV than at 100 mV. A crossover raised to 90 kHz at 100 mV moves
       to about 230 kHz at 20 mV (about 44°) and past both poles at zero
       input.
     - serious
     - The servo's tail is a copy of Ib taken from MID. At zero input a transit zero of the 80 um long input pair sat on the crossover at slow, so the pair is now 16u/40u. The 58.5 degrees once given at zero input came from a voltage injection at a port that is both the servo's sense input and its output, and is superseded (G2). Measured by Middlebrook's method in the CI run of commit 2cdf847 (servo bench, schematic servo with the extracted squarer), the margin at zero input is 64.0 degrees at tt, 49.2 at slow and 108.4 at fast, and 71.9 to 75.7 degrees at 20 mV, 70 uA and 200 mV at every corner.
     - servo, phase margin at zero input, 20 mV, 70 uA and 200 mV.
   * - V4. Cz in rows normalised at 10 MHz
     - 200 mV at 100 MHz at fast. A Cz tuned at slow adds a 5.4-point spread
       between corners to every level of the 100 MHz rows.
     - minor
     - Cz is cut to two halves of 38 fF, which move the 100 MHz gain at the fast corner by about 0.4 points. With the 60u/1u squarer the added error at 100 MHz and 100 mV is 2.9 % (slow), 4.8 % (tt) and 7.0 % (fast) on the extracted core, and the fast corner stays open.
     - added_error_100mhz and added_error_100mhz_tt_fast.
   * - V5. CI time of the ten-seed rows
     - Ten-seed conformance (30 runs of 261 s) and trip (30 runs of 165 s)
       alone used up to 12,800 of the 14,400 CPU seconds that 30 minutes on
       8 cores allow, before the extracted core and pre-settling.
     - serious
     - Conformance runs as one rising staircase with 2 ns steps, trip uses five settled points with the bench clock stopped between them, whole_test runs TCLK at 20 MHz at reltol 1e-3, the five longest benches solve with KLU, the drawn blocks' configurations run beside the macro's, and each bench's CPU time is noted beside it in the sign-off configuration.
     - The CPU budget of each bench and the measured CI wall time, in the
       README.

4. Review of the drawn core and of its revision
===============================================

The drawn core was measured with benches beside the landed cells, and the
revision that would exchange the roles of the squarer halves was then read
again. G1 to G9 come from those measurements and W1 to W5 from the reading
of the revision. Their figures are runs, not hand estimates. The exchange
of roles was built and run in schematic but is not in the macro, because its
simulation does not fit the sign-off run (DORMS design notes, section 1.30).
W1, W3 and W5 therefore guard a circuit that is not built, and stay open
with it under the pending item dynamic_matching. W4 guards the second range,
which is not built either (pending item second_range).

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1. Floor barely sets the zero-input state
     - The floor branch open: VOUT at zero input still read 0.21 mV (tt) and
       1.05 mV (fast) against 0.1 to 5 mV, and 0.094 mV at slow, so the
       planted fault was caught at one corner by 6 uV. The floor current read
       1.6, 11.8 and 45.9 nA at slow, tt and fast.
     - serious
     - The floor divides the 5u/2u bias unit by counts of equal units, so it
       reads 13.0, 12.6 and 13.6 nA at tt, slow and fast (floor bench,
       schematic), a zero-input Ib near 0.10 uA at every corner. The model
       bench's avg deck now has the macro's IBIAS diodes.
     - floor_current (6.25 to 31 nA), floor_kick_leak and floor_drift at
       every corner. The planted fault floor_open fails floor_current.
   * - G2. Servo margin at zero input not a loop-gain figure
     - Zero input at fast and slow. The injection in series with a port that
       is both sense input and output measured T(1 + r) + r.
     - serious
     - The servo has an output port of its own, and the bench combines a
       voltage and a current injection there (Middlebrook), with a 0.2 mV
       step at zero input as a cross-check. At tt and slow the step's
       overshoot agrees with the margin within 3 to 5 degrees. At fast the
       loop gain at zero input is only 4.4 dB, because the OTA's output
       device is out of saturation there: the servo barely corrects at zero
       input, and zero_input holds without it.
     - servo_stability at zero input, 20 mV, 70 uA and 200 mV.
       servo_step_margin (overshoot of the step, 23 % or less).
   * - G3. n-well of M1 loads SQIN unseen
     - Every 100 MHz row. The PSP model has no well and the kit's Magic
       rules leave the well capacitance open.
     - serious
     - An estimate of 29 fF on SQIN and on SQR beside the top-level cell,
       from the drawn wells (144.7 um², 73.7 um of perimeter a node) at
       their 2.2 V reverse bias. The extraction stays open as a tool row.
     - sq bench, input_cap_14ua_ff (399 fF at tt, schematic). The 100 MHz
       rows. Pending item nwell_extraction.
   * - G4. M1 and M1R not common-centroid
     - A gradient across dorms_sq, which the ten seeds do not model.
     - serious
     - dorms_sq is redrawn common-centroid, the M1 and M1R wells split in
       halves about the bias pair with end dummies (XDUM1 to XDUM8 in the
       schematic). No bench applies a gradient, so the gain from the
       centroid is not measured.
     - dorms_sq drc, lvs and pex in the sign-off run. Layout figure in the
       datasheet.
   * - G5. hf staircase read on the way down
     - 20 mV at 100 MHz, fast: the window still drifted by 0.5 to 2.4 %/us.
     - serious
     - The staircase starts at zero input and climbs through 20, 40, 100 and
       200 mV, with the 20 mV hold to 15.5 us. Its 20 mV step is also the
       100 MHz acquisition.
     - hf_drift and acquisition_100mhz.
   * - G6. Headroom at 3.0 V, -40 C and 200 mV never judged
     - Slow corner at 200 mV peak, Ib near 141 uA.
     - minor
     - The headroom bench prints M1's source-drain voltage against its
       overdrive and the array drains against V1, with Vth from probe
       devices: 509 and 427 mV at slow (schematic).
     - headroom (at least 0 mV) and headroom_drift at every corner.
   * - G7. Drawn blocks' rows at tt only
     - Every row of dorms_avg and dorms_out ran with ten samples, that is at
       tt only, with typical passives.
     - minor
     - Rows without mismatch at tt, slow and fast beside the ten-seed rows:
       ib8a_ratio_nominal and ib8b_ratio_nominal (2 % or less), and
       mirror_ratio_nominal and load_ratio_nominal. The squarer's row
       replica_not_weaker runs at every corner.
     - dorms_avg, dorms_out and dorms_sq sign-off runs.
   * - G8. logic_route counts only the router's markers
     - Fillers placed after detailed routing, with no kit DRC on the final
       GDS.
     - minor
     - The flow runs the kit's KLayout DRC on the final GDS, adds its
       markers to the route violations and prints them on their own.
     - logic_route, and drc_violations printed by logic_flow.
   * - G9. 100 MHz rows out of reach on other devices
     - The three attempt records used 40u/1u or 80u/0.5u squarers.
     - serious
     - W/L 60 was tried at 0.5 um (30u/0.5u) and 0.67 um (40u/0.67u), and the
       exchange of roles at 0.45 um. Both static sizes met 20 mV at 100 MHz
       only at the cost of the ten-seed rows at 10 MHz, and the exchange did
       not fit the sign-off's CPU time, so the squarer stays at 60u/1u.
     - Records Conformance at 100 MHz, attempts 4, 5 and 6. Rows
       conformance_100mhz_40_200 and conformance_100mhz_20, pending.
   * - W1. Exchange stopped in normal operation
     - TEST_EN low with an exchange clock from the sequencer.
     - serious
     - In the schematic built, the clock came from dorms_osc in the VDDA
       domain with a toggle stage, running in both modes. Not in the macro.
     - Open with dynamic_matching. The oscillator's frequency was printed at
       three corners and six crossings in that schematic (10.8 to
       13.9 MHz).
   * - W2. Series switch at the transconductor output
     - 20 mV at 100 MHz, fast, with 100 to 180 fF more on the input path.
     - serious
     - The macro has no switch on the signal path. The exchange built in
       schematic steered the gates of per-half copies in the transconductor
       and had no series switch either.
     - The 100 MHz rows at every corner. sq bench, input_cap_14ua_ff.
   * - W3. Exchange ripple at 200 mV
     - 200 mV at 10 MHz, fast, with a seed of 2 %, at fx below about 7 MHz.
     - serious
     - The ripple row now also runs with the ten seeds at every corner. The
       static core has no exchange ripple; the exchange built in schematic
       ran at 10.8 to 13.9 MHz.
     - ripple_seeds (4 % p-p, ten seeds, tt, slow and fast).
   * - W4. Cav2 held through a resistor to REP
     - The second range's holding current entering REP.
     - serious
     - The second range is not built.
     - Open with second_range.
   * - W5. Transfer charge folds with the input
     - fin an even multiple of fx, 20 mV.
     - serious
     - The exchange built in schematic moved 10.7 fC a half at each edge,
       against about 3 fC wanted. Not in the macro, so there is no fold.
     - Open with dynamic_matching, pending items fold and exchange_fault.
