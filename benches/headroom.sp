* DORMS squarer headroom at 200 mV peak
* ==========================================================================
* headroom.sp  M1 and array saturation margins
* ==========================================================================

.include cells/dorms.spice

* supplies and bias
VDDA  VDDA  0 {vdd}
VDDD  VDDD  0 {vddd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

.param amp=0.2 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc
.include benches/common/detector.inc

* threshold probes
* M1 sits in a well tied to its source, so its margin VSD - Vov is
* V1 - ISA + |Vth| at every instant, and the array's V1 - (ISA - Vth). The
* probes give Vth at the corner, biased near the devices' own points. The
* replica's gate sits up to 2 mV below V1, taken off its margin.
VPG   PG    0     {vdd - 1.2}
VPD   PD    0     {vdd - 2.2}
XPRP  PD    PG    VDDA  VDDA  sg13_hv_pmos w=60u l=1u ng=6
VNG   NG    0     0.9
VND   ND    0     0.6
XPRN  ND    NG    0     0     sg13_hv_nmos w=10u l=4u

.options klu

.control
set num_threads=1
save v(vout) v(xdut.v1) v(xdut.isa) v(xdut.rep)
op
let vth_p = abs(@n.xprp.nsg13_hv_pmos[vth])
let vth_n = @n.xprn.nsg13_hv_nmos[vth]
set vthp = "$&vth_p"
set vthn = "$&vth_n"
tran 2n 6u 0 2n

* margins over the last microsecond, the worst instant
let m1_main = v(xdut.v1) - v(xdut.isa) + $vthp
let m1_rep  = v(xdut.v1) - v(xdut.rep) + $vthp - 2m
let array   = v(xdut.v1) - v(xdut.isa) + $vthn
meas tran m1_main_min min m1_main from=5u to=6u
meas tran m1_rep_min  min m1_rep  from=5u to=6u
meas tran array_min   min array   from=5u to=6u
meas tran vout_first  avg v(vout) from=5u to=5.5u
meas tran vout_second avg v(vout) from=5.5u to=6u
let m1_margin_mv = 1e3 * min(m1_main_min, m1_rep_min)
let array_margin_mv = 1e3 * array_min
let headroom_mv = min(m1_margin_mv, array_margin_mv)
let drift_pct_us = abs(200 * (vout_second - vout_first) / (vout_second + vout_first) / 0.5)
let vth_p_mv = 1e3 * $vthp
let vth_n_mv = 1e3 * $vthn
echo "vth_p_mv = $&vth_p_mv"
echo "vth_n_mv = $&vth_n_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "array_margin_mv = $&array_margin_mv"
echo "headroom_mv = $&headroom_mv"
echo "drift_pct_us = $&drift_pct_us"
.endc
.end
