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

The squarer (dorms_sq), the averaging array (dorms_avg) and the output mirror with its loads (dorms_out) are drawn by the scripts in `layout/` and pass drc and lvs in their own configurations. `signoff/dorms.toml` simulates them from their extracted layouts, and every other block from its schematic with estimated wire loads.

The figures below were measured with `signoff sim` while the design was closed, one bench at a time, on the extracted core unless said. They are not the output of a whole sign-off run. Where a figure was taken with the 40u/1u squarer devices that preceded the 60u/1u devices of this revision, the table says so.

| Row | Limit | Measured | Where |
|---|---|---|---|
| conformance from 40 to 200 mV at 10 MHz, ten seeds | at most 5 % | 1.95 % | fast, 60u/1u devices (40u/1u gave 5.28 %) |
| conformance at 20 mV at 10 MHz, ten seeds | at most 10 % | 1.77 % | fast, 60u/1u devices (40u/1u gave 9.31 %) |
| conformance without mismatch, 20 / 40 to 200 mV | | 1.1 / 0.6 %, 3.4 / 1.6 %, 0.7 / 1.2 % | tt, slow, fast, 60u/1u devices |
| added error at 100 MHz, 100 mV | at most 5 % | 1.5 %, 3.1 %, 4.9 % | slow, tt, fast, 40u/1u devices |
| conformance at 100 MHz, 40 mV / 20 mV | 5 % / 10 % | 12.7 % / 30.0 % | fast, 40u/1u devices (missed, pending) |
| trip at 100 uA, ten seeds | at most 15 % | 9.5 % | slow, 40u/1u devices |
| ripple at 200 mV | at most 4 % | 0.83 % | fast, 40u/1u devices |
| settling from zero to 100 mV | at most 10 us | 1.60 us | fast, 40u/1u devices |
| settling after a 100 to 140 mV step, within 0.5 % | at most 5 us | 0.58 us | fast, 40u/1u devices |
| servo phase margin at 20 mV, 70 uA, 200 mV | at least 45 degrees | 72.8 degrees or more | every corner, schematic |
| servo phase margin at zero input | at least 45 degrees | 10.6 degrees | slow (missed, pending) |

The whole of `.ci/run` was started on a clean clone of the commit that first held this design, and it was still running after 42 minutes on 8 cores, against the 30-minute target, with hf, acquisition and whole_test at tt and fast not yet finished. Its final wall time is therefore not recorded here. From that run, with the 60u/1u squarer: conformance with ten seeds at every corner reads at most 2.42 % from 40 to 200 mV and 4.89 % at 20 mV (slow sample 4), trip at most 8.5 % (30 runs), ripple at most 1.01 %, settling at most 1.38 us, the 0.5 % step settling at most 0.69 us, supply current 2.58 mA at tt, start-up at most 6.84 us (slow), and zero-input VOUT 0.41 to 1.02 mV. Each bench's CPU time at tt is noted beside it in `signoff/dorms.toml`. Rows that are not met or not built stand in `signoff/pending`, which CI prints.

## Set-up and use

A fresh machine of the project's kind needs two commands, each of which
installs what it uses:

| Command | What it does |
|---|---|
| `make typical` | the main job: draws the core, then runs the whole macro at the typical corner on the extracted core, reading a 10 MHz sine and a trapezoid (bench whole_rms) |
| `make test` | the measurement tests (pytest) |

`bash .ci/run` runs the tests, draws the core (`make layout`) and then runs
`signoff run` on every configuration in `signoff/`, and prints the pending
list. `make signoff` runs the layout and the sign-off alone. Four studies
stay outside CI: `make crossings` runs the block benches at the six corner
crossings into build/crossings/table.txt, `make bandwidth` reads the 100 MHz
level staircase at 10 to 100 MHz at tt, slow and fast into
build/bandwidth/table.txt, `make plots` redraws the datasheet figures from the
last sign-off run, and `make layout` alone writes the GDS into build/layout/
and a picture of each drawn block into doc/figures/.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's PSP and r3_cmc models |
| Icarus Verilog | the sequencer image that d_cosim loads |
| Python 3 with numpy and pytest | figures from the benches' waveforms, and their tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_hv and sg13_lv MOS, rppd, cap_cmim, and the SG13_dev PCells |
| KLayout 0.30 with its Python module | the layout scripts of the drawn core and their pictures |
| matplotlib | `make plots` only, installed by that target |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level |
| `layout/` | KLayout scripts that place the kit's PCells for dorms_sq, dorms_avg and dorms_out |
| `rtl/` | the sequencer and the rule that builds its d_cosim image |
| `benches/` | ngspice testbenches, and the fixtures they include |
| `dorms/` | measurement code that turns waveforms into figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, and the planted faults |
| `doc/` | design review table and design notes |
