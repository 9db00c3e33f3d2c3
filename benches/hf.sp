* DORMS added error at 100 MHz, conformance and acquisition at 100 MHz
* ==========================================================================
* hf.sp  100 MHz staircase from zero input against 10 MHz
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* The 10 MHz reference holds 100 mV. At 100 MHz the input is zero until
* 0.5 us and then climbs through 20, 40, 100 and 200 mV, because the loop
* settles much faster after a rise than after a fall. Each level is read
* over the last microsecond of its hold, as in dorms/figures.py, and the
* 20 mV step from zero input is also the 100 MHz acquisition.
*
* Holds, from runs at fast, the slowest corner to settle. 20 mV leaves the
* floor near 7 us, overshoots by about 7 % near 10 us and sags back with a
* time constant near 0.7 us, so its hold runs to 15.5 us (a schematic run
* of the squarer with its well estimate still fell by 0.30 %/us at 14 us).
* Each later rise overshoots and sags back as the servo follows the level,
* and the sag falls under 0.1 %/us about 4 us after the step to 40 mV, 3 us
* after 100 mV and 2 us after 200 mV.
*
* Step check at tt, 100 mV at 100 MHz: against 0.125 ns steps the reading
* is 0.15% low with 0.25 ns steps and 0.97% low with 0.5 ns steps. Steps of
* 0.125 ns would more than double the run time, so 0.25 ns is kept.
.param freq=10meg
.param level0=0.1 level1=0.1 level2=0.1 level3=0.1 level4=0.1 level5=0.1
.param t0=0 t1=0.5u t2=15.5u t3=19.5u t4=22.5u t5=22.5u
.include benches/common/staircase.inc
.include benches/common/detector.inc

* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C.
.options klu

.control
set num_threads=1
save v(vout)
tran 2n 5u 0 2n
wrdata hf_10meg.txt v(vout)
destroy all

alterparam freq = 100meg
alterparam level0 = 0
alterparam level1 = 0.02
alterparam level2 = 0.04
alterparam level3 = 0.1
alterparam level4 = 0.2
alterparam level5 = 0.2
reset
tran 0.25n 24.5u 0 0.25n
wrdata hf_100meg.txt v(vout)
.endc
.end
