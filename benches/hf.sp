* DORMS added error at 100 MHz and conformance at 100 MHz
* ==========================================================================
* hf.sp  100 MHz reading against 10 MHz
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* The 10 MHz reference holds 100 mV. At 100 MHz the staircase runs from a
* settled 100 mV down to 40 and 20 mV and then up to 200 mV, so no reading
* is taken while the loop leaves its floor. Each level is read over the last
* microsecond of its hold, as in dorms/figures.py.
*
* Step check at tt, 100 mV at 100 MHz: against 0.125 ns steps the reading
* is 0.15% low with 0.25 ns steps and 0.97% low with 0.5 ns steps. Steps of
* 0.125 ns would more than double the run time, so 0.25 ns is kept.
.param freq=10meg
.param level0=0.1 level1=0.1 level2=0.1 level3=0.1 level4=0.1 level5=0.1
.param t0=0 t1=5u t2=9u t3=14u t4=17u t5=17u
.include benches/common/staircase.inc
.include benches/common/detector.inc

* KLU solves this deck in about three quarters of the time of the default
* solver. It is chosen only in the long benches, because it stopped on
* "timestep too small" in zero_input at ss, 3.6 V and -40 C.
.options klu

.control
save v(vout)
tran 2n 5u 0 2n
wrdata hf_10meg.txt v(vout)
destroy all

alterparam freq = 100meg
alterparam level1 = 0.04
alterparam level2 = 0.02
alterparam level3 = 0.2
alterparam level4 = 0.2
alterparam level5 = 0.2
reset
tran 0.25n 17u 0 0.25n
wrdata hf_100meg.txt v(vout)
.endc
.end
