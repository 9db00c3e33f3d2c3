# DORMS

DORMS is a true RMS-to-DC detector hard macro on IHP SG13G2 for the AGC loop
and transmit-level monitor of a wideband radio transceiver. It reads 20 to
200 mV peak of IF at 10 to 100 MHz and gives about 1 V at full scale
(7.07 V per V rms). The RMS value is computed implicitly. A degenerated
transconductor turns the input into a bipolar current, a stacked-gate PMOS
squarer gives Iin²/8Ib above a pedestal of 2·Ib that a zero-input replica
removes, and an NMOS averaging mirror with a MIM capacitor feeds Ib back to
the squarer at 8:1. Ib therefore equals the input RMS current, with no
rectifier and no square-root circuit. A PMOS mirror copies Ib into an rppd
load built from rppd units of the degeneration unit's resistance.

A clocked test mode serves production testers. A tester current is chopped
into a square wave at the squarer input, and a StrongARM comparator compares a
one-third tap of the output load with the same tap of a replica load carrying
the tester's threshold current. A SystemVerilog sequencer steps 25, 50 and
100 uA and latches a pass bit for each level.

## Block diagram

```
          +---------+ SQIN  +----------------+  ISA   +---------------------+  IBO   +------------+
 INP/INN->| gm      |------>| sq main M1..M3 |------->| avg 7x7 unit array  |------->| out        |--> VOUT
 IBIAS -->| Rdeg,Cz |   ^   | bias pair M6/M4|<--V1---| 1 diode + Cav (ISA) |        | Rload, tap |--> VTAP
          +---------+   |   | replica M1r..  |--REP-->| 16 D16, 16 S16      |        | Rrep,  tap |--> VREPTAP
                        |   +----------------+  MID   | 8 IB8b, 8 IB8a      |        +------------+
          +---------+   |          |                  +---------------------+              ^
          | servo   |<--+----------+ (SQIN, MID)               ^ floor, kick               | ITH x1/2/4
          +---------+---> correction into SQIN      +-----------+                          |
 ITEST, ITH ------------> tsrc: level mirrors, chopper into SQIN, threshold into Rrep -------+
                              ^ SEL, CHOP, TEN (3.3 V)
                         +-----------+         +-----------+        +-----------+
                         | ls x5     |<--------| seq (SV)  |<-------| cmp       |<-- VTAP, VREPTAP
                         +-----------+  1.2 V  +-----------+  CMP   +-----------+
                                  TCLK, TEST_EN --> seq --> PASS[2:0], DONE
```

The analog top level `dorms` (cells/dorms.spice) holds every block but the
sequencer, whose RTL (rtl/dorms_seq.sv) runs beside it in ngspice through
d_cosim in the whole-macro test-mode bench.

## Results

The squarer (dorms_sq), the averaging array (dorms_avg) and the output mirror
with its loads (dorms_out) are drawn by the scripts in `layout/`, and each
passes drc, lvs and pex in its own configuration. `signoff/dorms.toml`
simulates these three from their extracted layouts and every other block from
its schematic with estimated wire loads, which the table below calls the
extracted core.

The figures below come from the whole `.ci/run` on a clean clone of commit
2cdf847. Its whole-macro sign-off ended SIGNOFF OPEN, with every failure
standing in `signoff/pending`. The worst figure is over tt, slow and fast,
with ten mismatch seeds a corner where the row asks for them. The datasheet
(DORMS true RMS-to-DC detector, section 3.1) gives every row.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| conformance from 40 to 200 mV at 10 MHz, ten seeds | at most 5 % | 4.19 % | slow, seed 8 | extracted core |
| conformance at 20 mV at 10 MHz, ten seeds | at most 10 % | 7.99 % | slow, seed 8 | extracted core |
| added error at 100 MHz, 100 mV | at most 5 % | 3.59 % (slow), 5.68 % (tt, missed), 8.06 % (fast, missed) | | extracted core |
| conformance at 100 MHz, 40 to 200 mV | at most 5 % | 15.8 to 23.1 % (missed) | slow to fast | extracted core |
| conformance at 100 MHz, 20 mV | at most 10 % | 37.3 to 51.4 % (missed) | slow to fast | extracted core |
| trip at 100 uA, ten seeds | at most 15 % | 12.5 % | slow, seed 8 | extracted core |
| ripple at 200 mV, without seeds / ten seeds | at most 4 % | 0.63 / 0.73 % | fast / fast, seed 8 | extracted core |
| settling from zero to 100 mV | at most 10 us | 0.67 us | slow | extracted core |
| settling after a 100 to 140 mV step, within 0.5 % | at most 5 us | 0.70 us | slow | extracted core |
| acquisition of 20 mV from zero input, 10 / 100 MHz | at most 10 us | 3.20 / 10.16 us (100 MHz missed) | fast | extracted core |
| supply current at 3.3 V, 200 mV | at most 4.5 mA | 2.58 mA | tt | extracted core |
| start-up with 100 mV applied | at most 10 us | 3.24 us | slow | extracted core |
| zero-input VOUT | 0.1 to 5 mV | 0.23 to 1.16 mV | slow to fast | extracted core |
| floor current at zero input | 6.25 to 31 nA | 12.6 to 13.6 nA | slow to fast | schematic |
| headroom of M1 and the array at 3.0 V, -40 C, 200 mV | at least 0 mV | 394 mV | slow | extracted core |
| waveform error, trapezoid against sine | at most 3 % | 0.095 % | tt | extracted core |
| wrong pass bits in test mode with the sequencer | 0 | 0 | every corner | extracted core |
| servo phase margin at zero input (Middlebrook) | at least 45 degrees | 49.2 degrees | slow | schematic servo, extracted squarer |
| servo phase margin at 20 mV, 100 mV, 200 mV | at least 45 degrees | 71.9 degrees | fast, 20 mV | schematic servo, extracted squarer |
| overshoot of the servo's 0.2 mV step at zero input | at most 23 % | 14.2 % | slow | schematic servo, extracted squarer |
| Gm of the transconductor | 0.9 to 1.1 mS | 0.983 to 1.054 mS | slow to fast | schematic |
| drift of a reading window at 10 MHz | at most 0.2 %/us | 0.093 %/us | fast, seed 7 | extracted core |
| drift of a reading window at 100 MHz | at most 0.2 %/us | 0.130 %/us | fast | extracted core |
| model against transistors, conformance at 10 MHz and 200 mV | at most 1.5 % | 0.31 % | fast | model |
| model at crest factor 3 (stretch), 10 MHz bursts of two cycles | at most 5 % | 14.46 % (missed) | fast | model |
| sequencer testbench failures, reset test unknown outputs | 0 | 0 and 0 | | RTL |
| sequencer flow: route and kit DRC violations, worst slack slow / fast at 20 MHz | 0, at least 0 ns | 0, 0.306 / 0.100 ns | | routed layout |

The 100 MHz readings of the hf bench, which climbs from zero input through
20, 40, 100 and 200 mV and holds each level until it has settled, are given
per level and corner below (error against the 10 MHz reading at 100 mV, same
run).

| Level at 100 MHz | tt | slow | fast |
|---|---|---|---|
| 20 mV (limit 10 %) | -42.5 % | -37.3 % | -51.4 % |
| 40 mV (limit 5 %) | -18.8 % | -15.8 % | -23.1 % |
| 100 mV (limit 5 %) | -5.7 % | -3.6 % | -8.1 % |
| 200 mV (limit 5 %) | -3.6 % | -1.2 % | -6.4 % |

Seed 8 at slow is the worst seed for conformance and trip in this run. In
the previous revision's run the worst was seed 4 at slow, with 2.73 and
5.46 % and a trip of 9.5 %. The squarer cell now holds eight end dummies more,
and which draws each seed gives each device was not traced.

The drawn blocks' own configurations, each simulating its block alone from
its extracted layout, gave the figures below in the same run.

| Block | Row | Limit | Measured | Status |
|---|---|---|---|---|
| dorms_sq | replica pedestal over the main one at zero input | at least 0 % | 0.72 % (fast) | SIGNOFF PASS |
| dorms_avg | sigma of the IB8a and IB8b 8:1 ratio errors, ten seeds | at most 0.1 % | 1.00 and 1.06 % (tt) | missed, pending |
| dorms_avg | IB8a and IB8b 8:1 ratio errors without mismatch | -2 to 2 % | 1.59 and 1.84 % (fast) | met |
| dorms_out | sigma of the mirror ratio error, ten seeds | at most 0.25 % | 0.168 % (tt) | SIGNOFF PASS |
| dorms_out | sigma of the Rload to Rrep ratio error, ten seeds | at most 0.15 % | 0.102 % (tt) | SIGNOFF PASS |
| dorms_out | mirror and load ratio errors without mismatch | ±0.5 and ±0.3 % | -0.017 and 0.0002 % | SIGNOFF PASS |

The main and replica squarers do not exchange roles. Squarer devices of the
same W/L at a shorter channel would hold 20 and 40 mV at 100 MHz, but their
pedestal mismatch loses the ten-seed rows at 10 MHz, and an exchange of the
two squarers' roles at 10.8 to 13.9 MHz, above the 8 MHz that the ripple
with mismatch needs, was built and run in schematic but needs about nine
times the static core's simulation time, beyond the 30-minute CI. The
datasheet (section 7) and the design notes (sections 1.29, 1.30 and 1.35)
give the runs, and `signoff/pending` holds the exchange, its oscillator, its
fold bench and its planted fault as not built.

The loop averages with a time constant of about 0.37 us at Ib = 70 uA
(100 mV peak) and longer at low level (model bench of the same run,
tau_isa_70u_us 0.364 to 0.369 us at tt, slow and fast), so a signal whose
envelope moves at 0.2 to 1.4 MHz reads as the mean of its local RMS. The
datasheet gives for each level the highest frequency at which it holds its
limit (`make bandwidth` on the circuit of commit 2cdf847, extracted core,
nominal): 20 mV holds to 30 MHz, 40 mV to 50 MHz, 100 mV to 70 MHz at tt and
fast and 100 MHz at slow, and 200 mV to 100 MHz at tt and slow and 70 MHz at
fast.

The model bench also prints its agreement at 20 mV and at 100 MHz. The
model agrees within 0.18 to 0.31 % at 200 mV and 1.2 to 1.3 % at 20 mV, and
at 100 mV and 100 MHz it reads 2.6 to 3.9 points above the transistors. The
three planted faults of signoff/dorms.toml (floor current open, caught by the
floor current row; one degeneration string open; a pass bit from four
decisions of eight) and the layout fault of signoff/dorms_avg.toml were each
caught.

The whole `.ci/run` on a clean clone of commit 2cdf847 took 1633 s on 8
cores, within the 30-minute target.
Rows not met and parts not built stand in `signoff/pending`, which CI
prints. Each bench's CPU time is noted beside it in `signoff/dorms.toml`.

## Set-up and use

A fresh machine of the project's kind needs two commands, each of which
installs what it uses:

| Command | What it does |
|---|---|
| `make typical` | the main job: draws the core, then runs the whole macro at the typical corner on the extracted core, reading a 10 MHz sine and a trapezoid (bench whole_rms) |
| `make test` | the measurement tests (pytest) |

`bash .ci/run` runs the tests, draws the core (`make layout`) and then runs
`signoff run` on every configuration in `signoff/`, and prints the pending
list. The other targets below serve the design work and the datasheet, and
stay outside CI unless the table says otherwise.

| Target | What it does |
|---|---|
| `make signoff` | the layout and the sign-off of every configuration, as CI runs them |
| `make layout` | the GDS of the drawn blocks into build/layout/, and a picture of each into doc/figures/ |
| `make model` | the model bench at one corner (CORNER=tt by default) into build/model/, with the fitted parameters in parameters.json |
| `make logic` | the sequencer's self-checking testbench and its reset test in Icarus, the runs of the rows logic_bench and logic_reset |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow/, as the bench logic_flow does, and the kit's DRC on its GDS, in about 90 s |
| `make crossings` | the block benches at the six corner crossings into build/crossings/table.txt |
| `make bandwidth` | the 100 MHz level staircase at 10 to 100 MHz at tt, slow and fast into build/bandwidth/table.txt |
| `make noise` | the output noise, estimated from .noise, at zero input and at 20, 100 and 200 mV peak into build/noise/table.txt (tt, or NOISE_CORNERS="tt slow fast"), in about a minute a corner |
| `make records` | the model's records at tt, slow and fast from the model parameters of the last sign-off run into build/records/: crest-factor sweep, conformance map, frequency response, settling and AM response, and an AGC loop around the detector, in about 6 minutes on two cores |
| `make plots` | the datasheet's conformance figures from the last sign-off run |
| `make record_plots` | the figures of the model records and of the noise estimate |
| `make datasheet` | the datasheet's electrical characteristics (doc/characteristics.rst) from the last sign-off run |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's PSP and r3_cmc models |
| Icarus Verilog | the sequencer image that d_cosim loads, and the sequencer's testbench and reset test |
| Python 3.11 or later with numpy and pytest | figures from the benches' waveforms, the datasheet's characteristics table (tomllib), and their tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_hv and sg13_lv MOS, rppd, cap_cmim, and the SG13_dev PCells |
| KLayout 0.30 with its Python module | the layout scripts of the drawn core and their pictures |
| matplotlib | `make plots` only, installed by that target |
| OpenROAD flow under `$FLOW_HOME` | the sequencer from RTL to a routed layout on sg13g2_stdcell (Yosys with read_slang, OpenROAD, KLayout) |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `layout/` | KLayout scripts that place the kit's PCells for dorms_sq, dorms_avg and dorms_out |
| `rtl/` | the sequencer, the rule that builds its d_cosim image, and its testbench and reset test in `rtl/tb/` |
| `flow/` | the sequencer's OpenROAD flow settings, constraints and measurement scripts |
| `benches/` | ngspice testbenches, and the fixtures they include |
| `dorms/` | measurement code that turns waveforms into figures, and the datasheet's characteristics table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their own inputs in `tests/cases/`, and the planted faults |
| `doc/` | design review table and design notes |
