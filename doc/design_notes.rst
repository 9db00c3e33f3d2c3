====================
DORMS design notes
====================

1. Failures met while building
==============================

Each note below gives a failure seen in simulation, its cause and the fix now
in the circuit. Figures are from ngspice runs of the schematic at the corner
named.

1.1 Law error at 20 and 40 mV
-----------------------------

The first loop, with the replica equal to the main squarer, read +7.6 % at
20 mV and +4.1 % at 40 mV against 100 mV at tt (+6.9 % and +3.8 % at slow,
+8.1 % and +4.4 % at fast). At 14 uA the squarer runs in moderate inversion,
where its gain rises toward that of a translinear pair. The replica's gates
now sit 3.4 mV below V1 (1.25 uA through 2.7 kohm). Its extra pedestal grows as
Vov falls, which brought the core's law error within ±1.6 % from 20 to 200 mV
at all three corners.

1.2 Gain lost to the low-level correction
-----------------------------------------

The correction lowers the reading at every level, by about 4 % at 100 uA. The
untrimmed trip at tt came out at +5.8 %. The output mirror's copy is now 4 %
wider than its diode, which moved the tt trip to +2.1 %.

1.3 Comparator kickback on the taps
-----------------------------------

The first trip bisection at tt found +12.9 %. The StrongARM's kickback pulled
the two taps apart by up to 20 mV at the decision instant, because the taps
have unequal source impedance (VOUT is held by Cout, VREP is not). Equal 2 pF
cap_cmim filters on both taps cut the kick to about 3 mV and the tt trip to
+5.8 % before the gain trim of 1.2.

1.4 Test-mode start from a chopped operating point
--------------------------------------------------

With the test current present at the operating point, CHOP is static there
and the servo integrates the full -100 uA. The reading then needed more than
8 us to recover. Starting the tester currents 20 ns into the run fixed that,
but left the test mirrors without current at the operating point, which then
failed to converge on one slow seed of ten. The testbench now applies the
tester currents from the start with TEN low, so they flow into the dump, and
raises TEN at 20 ns. The servo starts at its null and the reading settles
within 1.5 us.

1.5 Transconductor
------------------

- Gm came out 16 % low (0.84 mS) with Rdeg of two units, from body effect in
  the degenerated pair (gmb/gm about 0.19). Rdeg is now 1.5 units.
- The side-B copy drained at the NMOS diode (0.93 V) and the NMOS copy at
  SQIN (2.3 V), which left -1.3 uA of systematic offset. Two drain-level
  cascodes brought it to 0.02 to 0.08 uA.
- The first cascode bias left the lower NMOS mirror at the edge of triode, and
  after a fix the NMOS cascode lost saturation at fast with 200 mV. Both bias
  devices were resized.

1.6 Offset servo
----------------

- The servo's input device put 0.43 pF on SQIN, more than the squarer itself.
  A 520 kohm rppd sense resistor now keeps it off SQIN above 1 MHz, at a cost
  of about 7 degrees of phase margin.
- The correction stopped at +15 uA because the fixed sink was 15 uA. The sink
  is now 20 uA, for about ±21 uA.

1.7 Test source and comparator
------------------------------

- Two stacked NMOS diodes held the PMOS dump near 2.46 V at slow and pushed
  the PMOS cascode into triode. Each switch back to SQIN overshot for 100 ns
  and the level error reached 3.1 %. A single NMOS diode fixed it (0.14 %).
- The threshold path's mismatch reached 1.63 %. Larger units (NMOS 12u/12u,
  PMOS 60u/3u) brought the 10-seed maximum to 1.03 %.
- Comparator decisions alternated from cycle to cycle because a NOR SR latch
  loaded the StrongARM outputs according to its last state. Inverters now
  drive a NAND SR latch.

1.8 Acquisition at low level
----------------------------

Started from zero input, the loop leaves its floor (Ib near 50 nA) by
regeneration, since the rectified squarer current grows with Ib. At 20 mV and
10 MHz this took up to 8 us at fast with mismatch, and at 20 mV and 100 MHz
more than 6 us at slow, because SQIN's capacitance then takes most of the
signal current. The first conformance run read -97 % at 20 mV on two fast
seeds for that reason. The conformance and hf benches now start each level
from 100 mV and step to it at 1 us, so they judge the law and not the
acquisition. The acquisition time itself is open (see the pending list).
(Superseded for the hf bench, which now climbs from zero input, note 1.31.)

1.9 Operating point at slow with mismatch
-----------------------------------------

Two of ten slow seeds failed to find an operating point (gmin and source
stepping failed, then the transient fallback), and one trip run stopped on a
step too small in the servo's sense resistor. A 1 Tohm shunt on every node
fixed the conformance seeds but not two trip seeds. A 10 Gohm shunt, set in
the sign-off configuration, made all four slow seeds tried converge in both
benches.

1.10 Miller capacitance of M3
-----------------------------

M3's drain cascode held D3 at V1 plus the cascode's VSG at I2, so D3 swung
against SQIN by about the same amount and doubled M3's gate-drain capacitance
on SQIN. M3 and M3r now drain straight into ISA and REP. Both nodes sit at the
array diode's voltage, so M3's Early error is the same in the main squarer and
the replica and cancels in the pedestal. What remains of it is a gain error of
the squared term. The SQIN pole at 70 uA (sq bench, tt) rose from 374 to
458 MHz, and conformance at tt did not move by more than 0.8 %.

1.11 Servo reference and the tail after a level step
----------------------------------------------------

The servo nulled V(SQIN) - V(MID). M4 in the bias pair is a diode, while M1
drains at ISA, so at zero input SQIN does not sit at MID. The difference grows
with the inversion level and with drain-induced barrier lowering, and the
servo answered it with a DC current into SQIN that read as signal. With
squarer devices of 0.5 um length the fast corner read +10 to +13 % at 20 mV
and +7 % at 40 mV, and +1.1 % and +0.6 % with the servo removed (scratch
three-level testbench, schematic, no mismatch). The servo now compares SQIN
with SQR, the replica's input node, which has the same drain voltages. The
low-level correction was split into two equal halves (on the replica's M1r
gate and on its M2r and M3r gates) so that it no longer shifts SQR. The same
testbench then read -2.6 to +1.0 % at 20 mV and -1.1 to +1.0 % at 40 mV over
the three corners.

1.12 Conformance at 100 MHz, three attempts
-------------------------------------------

The project rows conformance_100mhz_40_200 (5 %) and conformance_100mhz_20
(10 %) are still missed. The attempts are listed below. Every figure is from
the hf bench, normalised at 100 mV and 10 MHz, on the schematic unless said.

1. M3's cascode removed, squarer devices kept at 40u/1u. At fast the loop
   collapsed toward its floor at 20 mV (-89 %) and read -46 % at 40 mV and
   -10 % at 100 mV. The input pole falls with Ib, so a lower reading lowers
   the pole further, and below about 20 mV at 100 MHz the loop has a second
   equilibrium near its floor.
2. Squarer devices of 80u/0.5u (the same 40 um²), with the correction
   retuned. At fast this read -8.4 % at 20 mV and -5.0 % at 40 mV, but most of
   that was a servo error that also lifted the 10 MHz reading at 20 mV by
   +13 to +17 % (note 1.11). With the servo fixed the same devices read
   -26 % and -7.5 %. Ten fast seeds of the 10 MHz conformance then spread
   the untrimmed gain with a sigma of 13 % and read up to 24 % at 20 mV,
   because the short devices have a much larger pedestal mismatch. The
   devices went back to 40u/1u.
3. The transconductor's output devices, the servo and the test source cut to
   about 40, 10 and 10 fF on SQIN, Cz cut to 2 x 38 fF, 40u/1u squarer
   devices, extracted core. The best figures are 8.4 % (slow), 10.1 % (tt)
   and 12.7 % (fast) at 40 mV, and 21.7 %, 24.6 % and 30.0 % at 20 mV.

With these devices the squarer's own capacitance is about 275 fF, and its
input conductance at 14 uA is 0.36 to 0.44 mS, so 20 mV cannot reach 100 MHz
without a smaller squarer. Exchanging the roles of the main and replica
squarers, so that their mismatch is averaged in Cav, is the next step. It
would make devices of about 10 um² usable.

Each attempt also has a record of its own (Conformance at 100 MHz, attempt 1,
2 and 3), typed from this section because the run folders were not kept, and
the two rows name the three records as out of reach. A first try named the
attempts in words, and the sign-off could not run the rows' check, because it
reads a record file for each attempt.

1.13 Pedestal mismatch at the fast corner
-----------------------------------------

With the servo referenced to SQR and 40u/1u squarer devices, ten fast seeds
of the conformance bench read up to 5.28 % from 40 to 200 mV and 9.31 % at
20 mV (seed 3, extracted core), against 5 % and 10 %. The error followed the
untrimmed gain of each seed, which is the mark of a pedestal mismatch whose
effect grows with gm/Id at low level. The squarer devices are now 60u/1u
(60 um²), and the same ten seeds read at most 1.95 % and 1.77 % (scratch
copy of the project, extracted core). This costs SQIN about 135 fF more,
which lowers the 100 MHz readings further.

1.14 Drift of the first conformance reading
-------------------------------------------

The conformance staircase first started at 100 mV from the zero-input
operating point and stepped down. With 60u/1u squarer devices the first
reading still fell by 0.15 to 0.22 %/us at fast after 5 us, on four of ten
seeds, and the falls to 40 and 20 mV needed 3.2 and 5.2 us to come within
0.2 % (fast, nominal). The loop settles much faster after a rise, because the
squarer's output then exceeds the diode current by a wide margin. The
staircase now climbs from 20 mV to 200 mV, with an 8 us hold for 20 mV, which
starts from the floor, and 2 to 3 us for the others. At fast and at slow
(nominal, extracted core) every window then drifts by 0.085 %/us or less,
the readings moved by at most 0.33 % against the falling staircase, and the
run takes 19.5 us instead of 28 us.

1.15 Trip bisection read a settled low output as a failed measure
------------------------------------------------------------------

The trip bench presets each comparator mean to -1 so that a failed measure
is caught. A low comparator output averages a few nV below zero, and the test
for a failed measure took any negative value, so nine of ten slow seeds
reported no trip. The test now looks for the preset alone.

1.16 CI time
------------

(Superseded by its own last paragraph and by the wall time in the README.)
The whole CI run on a clean clone took 3661 s on 8 cores, against 1800 s.
Single runs at the fast corner on the extracted core, with five others
sharing the machine, took 940 s for whole_test, 480 s for hf, 360 s for
acquisition, 144 s for a conformance seed and 111 s for a trip seed. The
comparator decisions and chop edges set the step in the test-mode benches,
so a maximum step of 2 or 5 ns in place of 1 ns did not shorten whole_test,
and 5 ns shortened trip by about 15 %, with the same trip on two tt seeds.
The rising conformance staircase (note 1.14) cuts each of its 33 runs by
about 30 %. ngspice had been solving with its default sparse solver. KLU
ran the same trip seed in 94 s instead of 128 s, with 13,112 time points
against 13,097 and the same comparator means to five digits. KLU stopped on
"timestep too small" in zero_input at the ss, 3.6 V, -40 C crossing, where
the default solver runs through, so only the five longest benches (whole_test,
hf, acquisition, conformance and trip) select it in their decks. The
sign-off run starts the runs in the order of the rows, so whole_test, the
longest, started 13 minutes into a 36-minute run. Its figures are pass bits
with thresholds 20 % or more from the reading, and with reltol 1e-3 it ran
in about half the time with the same bits at every corner, so its deck sets
that tolerance. The trip bisection keeps 1e-4. Its ten slow seeds at 1e-3 gave
the same trip on every seed in about 55 % of the run time, so that is the
next saving if CI time runs short. The three drawn blocks' configurations now
run beside the whole macro's. The whole CI run on a clean clone then took 1639 s,
with the whole macro's sign-off ending SIGNOFF OPEN.


1.17 Ratio of the averaging array
---------------------------------

The dorms_avg rows ib8a_ratio and ib8b_ratio hold the sigma of each 8:1 ratio
to 0.1 %, the block budget of 0.2 % at 2 sigma. Ten seeds of the drawn array
read 1.00 and 1.06 % at tt (avg_ratio bench, extracted). The ratio rests on
the single diode unit, 10u/4u, whose threshold sigma is 7 mV·um over the root
of 40 um², about 1.1 mV. At 8.75 uA a unit (Ib = 70 uA) runs near
gm/Id = 10 /V, so the diode alone gives about 1.1 % of current. Meeting 0.1 %
at the same overdrive needs about 110 times the unit area, some 0.2 mm² for
the 49 units, and the overdrive cannot grow much, because V1 must stay above
the array's drain voltage plus a cascode's saturation voltage at 3.0 V and
-40 C. The ratio error is a gain error of the loop, half its size in the
reading. The conformance rows normalise it out, and the trip row holds it
within its limit (at most 8.5 % of 15 over ten seeds at every corner). The
two rows therefore stay open. Only this one sizing was drawn.

1.18 Servo margin at zero input
-------------------------------

The servo bench read 29.5 degrees of phase margin at zero input at slow, with
a crossover of 88 kHz. The tail then carries about 15 nA, so each 8u/80u
input device runs at about 7 nA in weak inversion. There the channel's
transit time grows as L², and the channel charge puts a right-half-plane zero
into the pair's transconductance, at about 110 kHz with L = 80 um. With the
mirror pole it took about 55 degrees at the crossover, and a 5 nA step into
SQIN overshot by 51 % after first moving the wrong way (scratch probe deck at
slow). Shortening the PMOS mirror to 8u/4u had left the margin at 29.9
degrees. The pair is now 16u/40u, the same 640 um², so its offset is
unchanged, and the zero lies near 340 kHz. The servo bench now reads at least
58.5 degrees at zero input and 72.6 degrees at 20 mV, 70 uA and 200 mV at
every corner, with a smaller residual and a wider range. (Superseded: the
zero-input figure came from a voltage injection at a port that is both the
servo's sense input and its output, and note 1.33 gives the loop gain by
Middlebrook's method.) The shorter pair has
a lower gate-source voltage, which raises the floor of VC. At fast with zero
input, where SQIN sits 0.37 V below VDDA and XMO is in triode, the servo
leaves 184 nA into the squarer instead of 125 nA. VOUT at zero input then
reads 1.26 mV at fast (zero_input bench), inside its 0.1 to 5 mV row.

1.19 Corner crossings
---------------------

``make crossings`` ran the short benches and the conformance staircase once,
without mismatch, at the six crossings of the plan, on the cells of the
commit that shortened the servo's input pair (extracted core, 867 s). The
table below gives the figures that come nearest their rows. (Superseded by
note 1.36, a rerun on the present cells.)

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_cold_contention
     - ff_wcs_passives
     - ss_bcs_passives
   * - Gm (0.9 to 1.1 mS)
     - 0.905
     - 1.052
     - 1.154
     - 0.985
     - 0.966
     - 1.078
   * - conformance at 20 mV (%)
     - 0.96
     - 0.73
     - 2.41
     - 3.67
     - 2.09
     - 0.37
   * - conformance from 40 to 200 mV (%)
     - 0.69
     - 1.14
     - 1.05
     - 1.76
     - 0.84
     - 0.96
   * - worst conformance drift (%/us)
     - 0.229
     - 0.018
     - 0.008
     - 0.059
     - 0.085
     - 0.010
   * - servo margin at zero input (degrees)
     - 120.6
     - 131.1
     - 56.8
     - 57.4
     - 99.0
     - 85.7
   * - VOUT at zero input (mV)
     - 1.15
     - 2.59
     - 0.39
     - 0.36
     - 0.64
     - 0.59
   * - squarer input pole at 70 uA (MHz)
     - 377
     - 379
     - 489
     - 487
     - 429
     - 421

Every row holds at every crossing except the transconductor's Gm at ff_cold
(ff, 3.3 V, -40 C, bcs passives), which reads 1.154 mS against 1.1. The
rppd sheet spread alone (234 to 286 ohm/sq between the passive corners)
fills the window, so the case stays open as a row of the project's own. At
ss_hot the 100 mV step of the rising staircase still drifts by 0.229 %/us,
above the 0.2 %/us that the conformance_drift row allows at the sign-off
corners. At ss_cold_contention the zero_input run stopped on "timestep too
small" with KLU, and the value above comes from the default solver, which the
zero_input bench uses. The r3_cmc vmax warnings name the rppd body terminal
(V(i2,c), on XRD1 to XRD6 of the transconductor and on the extracted output
loads). In the run logs of conformance at fast and of a trip seed at slow
every such warning comes before the first transient solution, while the
operating point is searched. In the gm bench they appear on XRD3 within its
DC sweeps, which were not traced further. The kit's rppd model sets no vmax
of its own, so the limit in the warnings is the r3_cmc default.

1.20 Output mirror and load matching
------------------------------------

The dorms_out rows read 0.267 % (mirror ratio) and 0.159 % (load ratio) over
their ten seeds, against 0.25 and 0.15. Four hundred seeds of the same bench
(scratch runs) gave 0.271 % and 0.211 %, so the ten seeds are a sample and the
load row had been near its limit by chance. The mirror is now 112u/2.8u with a
114.8u/2.8u copy (the same W/L of 40 and the same 1.025 ratio, with fingers on
the 5 nm grid), and the load units are 3.2u x 9.43u. The ten seeds read
0.168 % and 0.102 %, and 400 seeds about 0.21 % and 0.12 %. A first try at
102.4u/2.56u with 2.5u x 7.31u units read 0.174 % for the load over 100 seeds.
The unit resistance moved by +0.09 %, and the load units no longer have the
degeneration's shape, 2u x 5.8u. Over the three passive corners from -40 to
85 C the new unit stays within -0.23 to +0.34 % of the old one, a gain shift
that the conformance rows normalise out. Drawing the larger devices needed
the layout script to place its gate tracks and well rows from the finger
height, since fixed tracks had shorted IBO to VDDA, and to refuse sizes off
the grid.

1.21 Acquisition figures lost with one half
-------------------------------------------

The acquisition post step raised an error when 20 mV at 100 MHz had not
entered its band by the end of the record, so the 10 MHz time was never
printed and its row could not be judged. The post step now prints every
figure it can, and leaves out only the time of a half that was not acquired,
whose row then fails as not measured.


1.22 Model fitted to block runs
-------------------------------

The model (dorms/model.py) takes its parameters at each corner from three
block decks that the model bench runs through the sign-off's header and
netlists: the squarer's DC law on a grid of Ib from 3.5 to 200 uA, the front
end (transconductor, servo and squarer) in AC with its DC transfer, and the
averaging array with the floor and the output stage in DC and with 2 % steps.
The squarer is the stacked pair of the EKV law, u(I1) + u(I2) = 2 u(Ib), with
a specific current fitted at each Ib, so the moderate-inversion gain, the
replica's gate shift and the 4 Ib clipping come out of one equation. The same
bench runs the conformance staircase and 100 mV at 100 MHz on the transistors.
In the clean-clone CI run of commit 572f715 the model and the transistors
agree at 10 MHz and 200 mV within 0.24 % (tt), 0.15 % (slow) and 0.38 %
(fast) of reading, and at 20 mV within 1.27, 1.15 and 1.91 %.

The first fit agreed at 200 mV within only 0.51 to 0.79 % and read 20 mV
1.4 to 1.8 % low. It took the squarer's pedestal over twice the bench's Ib as
a gain of the squarer, 1.087 at 3.5 uA falling to 1.005 at 200 uA, although
it was the ratio of the bench's own 8:1 sink drifting with level, so the
signal gain was scaled the wrong way. The squarer tables are now keyed by the
Ib that the squarer carried, half its pedestal. The array ratios had been
taken from the small-signal change of IB8a against the diode's input, which
the S16 drains at ISA share, and read 7.5 to 8.0. They are now the
large-signal ratios with the replica idle, 8.29 at 3.5 uA falling to 8.00 at
200 uA (tt).

At 100 MHz this first model read 100 mV 5.4 to 7.3 % high against its 10 MHz
reading, while the transistors read 2.8 to 7.0 % low. It scaled the current
by V(SQIN) from the small-signal AC run, which peaks by 4 to 7 % near 100 MHz
at 28 to 141 uA. A source of M1 that looks inductive through the bias node V1
would explain the peaking, but that was not checked. Section 1.27 gives the
fix.

Two traps were met on the way. A second transconductor that shared the IBIAS
pin with the first took half of its reference, so its short-circuit Gm read
0.887 mS instead of 1.02 mS; it now has its own 10 uA reference. In the
decks' control loops, a file named sq_law_$ib.txt is read by ngspice as the
variable ib.txt, so the files carry no extension, and a vector made before a
reset is gone afterwards, so a value kept across two operating points is held
in a string variable.

1.23 Sequencer testbench
------------------------

The self-checking testbench found no fault in the sequencer. Because of the
comparator's one-cycle latency and the two-flop synchroniser of CMP, the
eight counted decisions are those made 126 to 133 TCLK cycles after SEL
changes, 12.6 us at a 10 MHz clock. With TEST_EN low from power-up and no
clock edge the outputs are unknown in simulation, while in silicon the
asynchronous reset holds them at zero. The reset test therefore runs the
clock. Icarus rejects task ports that are unpacked arrays and variable
indices into packed two-dimensional arrays, so the testbenches use flat
vectors.

1.24 Stock flow of the sequencer
--------------------------------

The flow closed at 20 MHz on its first configuration, with 92 cells of which
24 are flip-flops, no routing or antenna violation, and worst slacks of
0.306 ns (hold, slow) and 0.100 ns (hold, fast), the latter equal to the hold
margin that the flow repairs to. With an empty HOME the flow's KLayout step
created its settings folder at the file-system root, so the script points
HOME and XDG_RUNTIME_DIR into its work folder. It also empties its own work
folder first, because the flow reuses results it finds there.

Fillers are placed after detailed routing, so the router's markers cannot
cover them. The script therefore runs the kit's KLayout decks on the final
GDS, the main deck with all its tables and the maximal deck with the
recommended rules, both flat on one thread, and adds their markers to the
route violations. The 862 rules found no violation, at about 20 CPU s. The
density and antenna decks are not run, because the block is no finished tile
and OpenROAD's own antenna check already counts into the route violations.

1.25 Output noise estimate
--------------------------

The noise record is an estimate from .noise, because ngspice has no periodic
noise analysis. The rppd units were checked first: one load unit reads within
0.03 % of 4kTR at every corner. At a reading the estimate has three parts:
the noise current at SQIN folded about the carrier into Ib, the baseband
noise of the loop core (pedestal path, averaging array), and the output
stage, each taken at the zero-signal operating point with Ib held by a bench
sink. The loop core, mainly the S16 and D16 units, the squarer's pedestal
devices and the correction resistors, turned out to be the largest part, so a
bench with a DC current into ISA in place of the squared signal measures it.
Three traps were met: .noise reports "too many iterations without
convergence" when its input source has no AC value; the device total that the
summary prints for an rppd resistor can exceed the circuit total, so the
contributions are summed from their generators; and in a control loop a file
name must carry a variable as {$level}.

1.26 Step of the model's loop
-----------------------------

The model's envelope transient first took one step a carrier cycle, relaxing
the diode current towards the cycle's inflow as if the inflow were fixed,
although it falls as the diode current rises. Against a fine integration of
the same equations (tt) that made the 63 % time of a small step 15 % short at
20 mV and 34 % short at 200 mV at 10 MHz, and moved burst readings by up to
13 points. Two one-step corrections, one with the inflow's slope and one
relaxing the square of the diode current, were right on small steps but about
18 points off on crest-factor bursts, where clipping beyond 4 Ib and the large
swings break both assumptions. Each cycle is now split into steps of at most
12.5 ns, which keeps the 63 % time within 5 % and burst readings within
1 point of the fine integration. The crest-factor 3 figure of the model bench
moved from 13.9 to about 14.1 % at tt.

1.27 SQIN node in the model
---------------------------

The model now carries the SQIN node: C n Ut dx/dt = i - Is (F(v + x) -
F(v - x)), with the squarer's output Is (F(v + x) + F(v - x)) averaged over a
carrier cycle once the node has settled, and the current delivered to SQIN
taken from the short-circuit Gm's roll-off rather than from V(SQIN). C n Ut
comes from the node's pole at the lowest Ib of the front-end run, 3.8 uA,
where it lies at 54 to 72 MHz. Refitted to the block runs of the CI run of
commit 572f715, the model reads 100 mV at 100 MHz 1.0 to 4.0 % below its
10 MHz reading, against 2.8 to 7.0 % on the transistors, and its agreement
at 200 mV and 10 MHz is 0.14 to 0.37 %. The CI run of commit 02a7df0 gave
the same figures.

Backward Euler solved the node first, and its own damping took 1 % of the
amplitude at 10 MHz with an 80 MHz pole, and added 1.7 points (100 mV) to
4.6 points (20 mV) to the 100 MHz loss at tt. The trapezoidal rule reads a small-signal pole within 1 %.
The node was expected to lag more at large signal, as one squarer device
turns off. In strong inversion the pair's conductance sum stays constant,
and in moderate inversion it grows with the swing, so the lag at 50 MHz with
an 80 MHz pole falls slightly from 0.2 Ib to 5 Ib. The 20 mV reading at
100 MHz stays about 15 points above the transistors, whose own reading was
still falling at the end of its hold (hf_drift).

1.28 Floor current
------------------

The floor read 1.6 nA at slow, 11.8 nA at tt and 45.9 nA at fast in the
model bench, and with the floor open the zero-input row still passed at tt
and fast. Two causes were found. The floor's 1/100 and 1/32 ratios used
devices of other lengths than the 5u/2u bias unit, so they followed the
corner. The model bench's avg deck also fed IBIAS from 10 uA through
100 Mohm with no bias diode on it, so IBIAS sat near 1 kV and the floor
figures of that deck were not the macro's. The floor now divides the bias
unit by counts of equal units (NMOS 5u/2u, PMOS 2u/2u), through a string of
ten, a diode of four and a diode of twelve. The floor bench reads 13.0 nA
at tt, 12.6 nA at slow and 13.6 nA at fast (schematic), so the zero-input
Ib is about 0.10 uA at every corner. With the floor's output left open the
bench reads 1.3 to 1.8 nA, and the floor fault now aims at the floor_current
row. The model bench's avg deck has the macro's two IBIAS diodes. The kick
is off 15 to 20 us after power-up at zero input and leaves at most 0.013 nA
on ISA.

1.29 Squarer at a shorter channel, ten seeds
--------------------------------------------

The squarer and bias-pair devices were taken to 30u/0.5u (W/L 60, a quarter
of the gate area), with the low-level correction retuned. With 3 um
resistors in place of 5 um the nominal law error at 10 MHz came to +0.5 %
(tt), -1.2 % (slow) and +0.4 % (fast) at 20 mV, and within 0.7 % at 40 mV
(conformance bench, schematic). Ten fast seeds then read up to 13.6 % at
20 mV and 7.1 % from 40 to 200 mV, with a gain sigma of 11 %, and six of
the ten drifted by more than 0.2 %/us at 40 mV, up to 0.73 %/us. The error
follows each seed's pedestal mismatch, which at low level depends on the
gate area alone, because gm/Id saturates in moderate inversion. Static
sizing therefore cannot give both the 100 MHz rows and the ten-seed rows,
and the squarer stays at 60u/1u. The record Conformance at 100 MHz,
attempt 4, gives the runs.

1.30 Exchange of the squarer halves
-----------------------------------

Two identical halves that exchange the main and replica roles at about
12 MHz were built in schematic: per-half PMOS and NMOS copies in the
transconductor whose gates switch between the load diodes and zero-signal
references, drain switches to ISA and REP, the correction and the servo's
sense steered to the replica half, and a current-starved ring at twice fx
with a toggle stage (dorms_osc, 10.8 to 13.9 MHz over the corners and six
crossings, duty error under 0.16 %). At tt the nominal conformance read
-1.6 % at 20 mV with 1.05 % p-p ripple at 200 mV, and the exchange moved
10.7 fC into a half at each edge against about 3 fC wanted.

The exchange was not taken into the macro, because its simulation does not
fit the sign-off. One 19.5 us conformance run took 13.2 CPU minutes at tt,
about nine times the static core's. The oscillator alone needs about 3800
time points a microsecond, and each exchange edge about 40 more in the
core, against about 600 a microsecond for the whole static macro. The 33
conformance runs alone would take some 26,000 CPU seconds, beyond the
14,400 of a 30-minute CI run on 8 cores, before the trip seeds, the 100 MHz
runs and the zero-input run, whose 2 ms would hold about 48,000 exchange
edges. Looser tolerances stopped on "timestep too small" at IBIAS. The
first reference of the transconductor also put 7 uA into both input nodes,
because its one-finger copies of 4 um stood for 10 um fingers; references
drawn with the fingers of the devices they stand for left 0.3 uA. The
record Conformance at 100 MHz, attempt 5, gives the runs.

1.31 Settled readings at 100 MHz
--------------------------------

The hf staircase read 20 and 40 mV on the way down from 100 mV, where the
loop settles slowly, and the windows still drifted by 0.5 to 2.4 %/us. It
now starts from zero input at 0.5 us and climbs through 20, 40, 100 and
200 mV, and its 20 mV step is also the 100 MHz acquisition, which the
acquisition bench no longer runs. 20 mV at fast overshoots near 10 us and
sags back with a time constant near 0.7 us, and a hold to 14 us still read
0.30 %/us (schematic, 60u/1u squarer with the n-well estimate). The 20 mV
hold therefore runs to 15.5 us and the staircase to 24.5 us. The readings
take a one-period moving average weighted by a Blackman taper across the
window, which keeps at most 0.1 % of a ripple unrelated to the carrier and
reads a level or a straight ramp as its plain mean.

1.32 Headroom at 200 mV
-----------------------

M1 sits in a well tied to its source, so its VSD - Vov is V1 - ISA + |Vth|
at every instant, and the array's drain margin is V1 - ISA + Vth. The
headroom bench takes Vth from probe devices at the corner and reads both
over the last microsecond at 200 mV peak. At slow (3.0 V, -40 C) M1 keeps
509 mV and the array 427 mV (schematic). The replica's gate sits up to
2 mV below V1, which is taken off its margin.

1.33 Servo loop gain by Middlebrook's method
--------------------------------------------

The servo's output now has a port of its own (OUT), wired to SQIN at the top
level. The servo bench cuts the loop there, at a cascoded current output,
and combines a voltage injection in series with the port and a current
injection into SQIN (Middlebrook), so the node's and the port's impedances
drop out. The phase margin at zero input is 65.7 degrees at tt (crossover
45.6 kHz) and 49.7 degrees at slow (88.0 kHz), and a 0.2 mV input step
overshoots by 2.1 and 13.3 %, which a two-pole loop gives at 68.8 and
55.0 degrees. At fast the loop gain at zero input is only 4.4 dB at 10 Hz,
because the OTA's output device XMB is 94 mV out of saturation there, so
the servo barely corrects at zero input (margin 120 degrees, no overshoot).
The zero_input row holds all the same. The margins at 20 mV, 70 uA and
200 mV are 71.9 to 75.7 degrees at every corner. The voltage injection alone
had given 58.5 degrees at zero input (note 1.18), which was T(1 + r) + r
and not a loop gain.

1.34 Input node capacitance
---------------------------

The common-centroid squarer splits the wells of M1 and M1R in two parts
each, 144.7 um² and 73.7 um of perimeter a node, about 47 fF at 0 V. The
PSP model has no well, and the kit's Magic rules leave the well
capacitance open, so the extracted dorms_sq carries none. The top level
adds 29 fF on SQIN and on SQR as an estimate at their 2.2 V reverse bias,
and the sq bench prints SQIN's capacitance at 14 uA: 399 fF with the
estimate (tt, schematic). The split costs about 12 fF a node at 0 V
against one well. The estimate raised the added error at 100 MHz and
100 mV to 3.4 % at slow (schematic), within the 5 % of its row.


1.35 Squarer at 40u/0.67u
-------------------------

Between the 30u/0.5u of note 1.29 and the present 60u/1u, the squarer and
bias-pair devices were run at 40u/0.67u ng=4 with 4 um correction
resistors (schematic, n-well estimate on SQIN). The nominal 20 mV law error
at 10 MHz came to -0.3 % (tt), -2.3 % (slow) and -0.1 % (fast). At 100 MHz
and fast, 40 to 200 mV held at 4.7 % but 20 mV read -15.0 %, so the
input-node capacitance this size saves is too little for the 20 mV row.
With the ten seeds the conformance rows held (20 mV up to 8.3 % at slow),
but two fast seeds drifted by up to 0.38 %/us at 40 mV, and one slow seed
did not trip inside the trip bench's search range, so the locked rows
conformance_drift and trip_100ua were lost. The squarer stays at 60u/1u.
The record Conformance at 100 MHz, attempt 6, gives the runs and names the
sizing not tried.

1.36 Corner crossings on the present cells
------------------------------------------

``make crossings`` ran again on the present cells (the same-unit floor, the
servo with its own output port, the n-well estimate on SQIN and SQR, and
the common-centroid squarer), once without mismatch at each of the six
crossings, on the extracted core, in about 1320 s of wall time with other
runs sharing the machine. The table gives the figures that come nearest
their rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_cold_contention
     - ff_wcs_passives
     - ss_bcs_passives
   * - Gm (0.9 to 1.1 mS)
     - 0.905
     - 1.052
     - 1.154
     - 0.985
     - 0.966
     - 1.078
   * - conformance at 20 mV (%)
     - 1.12
     - 0.86
     - 2.55
     - 3.80
     - 2.24
     - 0.48
   * - conformance from 40 to 200 mV (%)
     - 0.70
     - 1.14
     - 1.10
     - 1.82
     - 0.91
     - 0.96
   * - worst conformance drift (%/us)
     - 0.158
     - 0.009
     - 0.010
     - 0.032
     - 0.050
     - 0.011
   * - servo margin at zero input (degrees)
     - 85.9
     - 142.1
     - 45.1
     - 48.8
     - 70.3
     - 58.9
   * - overshoot of the servo's 0.2 mV step (%)
     - 0.00
     - 0.23
     - 17.1
     - 14.8
     - 0.61
     - 5.15
   * - servo loop gain at 10 Hz, zero input (dB)
     - 16.8
     - 1.4
     - 73.4
     - 73.7
     - 64.6
     - 69.3
   * - VOUT at zero input (mV)
     - 1.06
     - 2.50
     - 0.26
     - 0.24
     - 0.51
     - 0.50
   * - SQIN capacitance at 14 uA (fF)
     - 400
     - 412
     - 402
     - 390
     - 406
     - 396
   * - test source level error (%)
     - 1.38
     - 1.06
     - 0.42
     - 0.44
     - 0.82
     - 0.46

Every row holds at every crossing except the transconductor's Gm at ff_cold,
as in note 1.19. The ss_hot drift of note 1.19 is now 0.158 %/us, inside
its 0.2. The servo's margin at zero input now comes from Middlebrook's
injection (note 1.33), and its least value, 45.1 degrees at ff_cold, holds
the 45-degree row with a 17 % step overshoot. At ff_low_hot (3.0 V, 85 C)
the servo has almost no loop gain at zero input, because its OTA's output
device is out of saturation (ota_headroom_zero_mv -117.5), as at the fast
corner (note 1.33), and VOUT at zero input still reads 2.50 mV, inside its
0.1 to 5 mV.

1.37 Zero input with mismatch, and the 100 MHz acquisition at fast
-------------------------------------------------------------------

``signoff sim signoff/dorms.toml zero_input --samples 10`` on the extracted
core read VOUT at zero input from 0.12 to 1.09 mV at tt and 0.10 to 1.02 mV
at slow, but 0.14 to 6.18 mV at fast, where seed 7 settles above the 5 mV
of the zero_input row (judged without mismatch). The design review, entry
R12, gives the expected cause: in weak inversion at zero input the
squarer's mismatch alone can hold the loop at a floor of a few uA. That
seed's operating point was not traced. No static sizing removes it; the
exchange of the squarer halves would, and it is not in the macro (note
1.30). The seed is reported in the datasheet.

In the CI run of commit 2cdf847 the hf bench acquired 20 mV at 100 MHz
from zero input in 9.0 us (tt), 7.0 us (slow) and 10.16 us (fast), so the
project row acquisition_100mhz misses by 0.16 us at fast. The n-well
estimate on SQIN lowers the input pole, so at 20 mV and 100 MHz most of the
signal current charges SQIN and the loop leaves its floor slowly. The cure
is the same as for the 100 MHz conformance rows, a smaller squarer, which
attempts 4 and 6 showed the ten-seed rows cannot afford; the row stays
pending.
