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
load built from the same unit resistor as the degeneration.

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

The table below is copied from `spec/table.md` of `signoff run signoff/dorms.toml` as `.ci/run` ran it on a clean clone of commit 0a8e045. Every figure comes from the schematic, with the kit's junction areas and estimated wire loads; no block is drawn yet, so none comes from an extracted layout. Rows with ten seeds hold at every seed. Rows that are not met or not built stand in `signoff/pending`, which CI prints.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| conformance error at 10 MHz, 40 to 200 mV peak, after gain normalisation at 100 mV peak, extracted core | at most 5 | 3.7773 | % of reading | fast sample 3 | met on the schematic |
| conformance error at 10 MHz, 20 mV peak, after gain normalisation at 100 mV peak, extracted core | at most 10 | 7.7712 | % of reading | fast sample 3 | met on the schematic |
| added error at 100 MHz relative to 10 MHz, 100 mV peak, extracted core | at most 5 | 1.6503 | % | slow | met on the schematic |
| output ripple at 10 MHz, 200 mV peak | at most 4 | 1.1514 | % p-p of DC output | slow | met on the schematic |
| settling from zero input to 100 mV peak at 10 MHz, into a 5% band | at most 10 | 0.7882 | us | fast | met on the schematic |
| untrimmed test-mode trip current at the 100 uA level, against the threshold current | at most 15 | 11.625 | % of threshold | slow sample 5 | met on the schematic |
| total supply current, VDDA at 3.3 V plus VDDD, 200 mV peak at 10 MHz | at most 4.5 | 3.1491 | mA | tt | met on the schematic |
| model against transistors, conformance error at 10 MHz and 200 mV peak, same corner | at most 1.5 |  | % of reading |  | not measured |
| model error at crest factor 3 | at most 5 |  | % |  | not measured (stretch) |
| untrimmed conversion gain at 100 mV peak, 10 MHz, against 7.07 V per V rms | at most 12 | 6.1292 | % of nominal | slow | met on the schematic (stretch) |
| whole macro in normal mode: reading of a 10 MHz trapezoid against a 100 mV peak sine, scaled by their RMS | at most 3 | 1.2128 | % | tt | met on the schematic |
| whole macro in test mode with the sequencer: wrong pass bits at threshold fractions 0.8 and 1.25 | at most 0 | 0 | bits | tt | met on the schematic |
| RMS loop response to a 100 to 140 mV peak input step at 10 MHz | at most 10 | 0.87132 | % | slow | met on the schematic |
| phase margin of the offset servo loop around SQIN, at 100 mV peak | at least 45 | 82.376 | degrees | slow | met on the schematic |
| power-up with 100 mV peak at 10 MHz applied: time from VDDA reaching 90% to VOUT inside a 5% band | at most 10 | 6.4785 | us | fast | met on the schematic |
| VOUT with zero input, 2 ms after a 10 us VDDA ramp: the loop is alive and has not run away | at least 0.1, at most 5 | 0.19547 | mV | slow | met on the schematic |
| self-checking sequencer testbench around the detector model | at most 0 |  |  |  | not measured |
| Icarus reset test, outputs with an unknown value | at most 0 |  |  |  | not measured |
| stock OpenROAD flow, routing and DRC violations | at most 0 |  |  |  | not measured |
| worst setup or hold slack at the slow Liberty corner, 5% derate | at least 0 |  | ns |  | not measured |
| worst setup or hold slack at the fast Liberty corner, 5% derate | at least 0 |  | ns |  | not measured |
| replica pedestal over the main one at zero input, Ib from 10 nA to 150 uA; never negative, so the zero-input state keeps its equilibrium | at least 0 | 0.58393 | % | fast | met on the schematic |
| conformance error at 100 MHz, 40 to 200 mV peak, normalised at 100 mV peak and 10 MHz | at most 5 | 32.174 | % of reading | fast | missed on the schematic |
| conformance error at 100 MHz, 20 mV peak, normalised at 100 mV peak and 10 MHz | at most 10 | 81.84 | % of reading | fast | missed on the schematic |
| transconductor Gm into the squarer at 1.5 V common mode | at least 0.9, at most 1.1 | 1.0687 | mS | fast | met on the schematic |
| transconductor systematic output offset, servo absent | at least -0.5, at most 0.5 | 0.078012 | uA | slow | met on the schematic |
| test level error, worst of 25, 50 and 100 uA | at most 1 | 0.87802 | % | tt, 3sigma of 10 samples | met on the schematic |
| current into SQIN with TEN low | at most 10 | 0.24219 | nA | fast | met on the schematic |
| level shifter delay into 50 fF | at most 5 | 2.3612 | ns | slow | met on the schematic |
| level shifter output edge into 50 fF | at most 2 | 0.69995 | ns | fast | met on the schematic |
| comparator resolves ±1 mV at 0.08, 0.24 and 0.5 V common mode | at least 1 | 1 |  | tt | met on the schematic |
| comparator input offset at 0.24 V with unequal tap impedances, three sigma of ten seeds | at most 3.5 | 1.9908 | mV | tt, 3sigma of 10 samples | met on the schematic |

The CI run above took 2489 s of wall time on 8 cores, of which 2470 s were the spec check. Its longest single run was whole_test at one corner, 950 s; one seed of the trip bench took up to 165 s and one seed of the conformance bench up to 261 s, all measured while the runs shared the 8 cores.

## Set-up and use

A fresh machine of the project's kind needs two commands, each of which
installs what it uses:

| Command | What it does |
|---|---|
| `make typical` | the main job: draws the core, then runs the whole macro at the typical corner on the extracted core, reading a 10 MHz sine and a trapezoid (bench whole_rms) |
| `make test` | the measurement tests (pytest) |

`bash .ci/run` runs the tests, draws the core (`make layout`) and then runs
`signoff run` on every configuration in `signoff/`, and prints the pending
list. `make signoff` runs the layout and the sign-off alone. Three studies
stay outside CI: `make crossings` runs the block benches at the six corner
crossings into build/crossings/table.txt, `make plots` redraws the datasheet
figures from the last sign-off run, and `make layout` alone writes the GDS
into build/layout/ and a picture of each drawn block into doc/figures/.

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
