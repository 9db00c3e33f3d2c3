dorms_out mirror ratio and load against replica load
* ==========================================================================
* out_ratio.sp  output mirror ratio and Rload to Rrep ratio
* ==========================================================================

* supply
VDDA  vdda 0 {vdd}

* IB8a stand-in from the tester side, Ib = 70 uA (100 mV peak)
.param ib=70u iout=0 irep=0
IIBO  nibo 0 {ib}
RIBO  ibo  nibo 1k

* macro load on VOUT, comparator inputs on the taps
RL    vout 0 10meg
CL    vout 0 2p
CTP   vtap 0 5f
CRP   vreptap 0 5f

* test currents into the loads, each through 1 kohm
IOUT  vdda nout {iout}
ROUT  nout vout 1k
IREP  vdda nrep {irep}
RREP  nrep vrep 1k

XDUT  ibo vout vtap vrep vreptap vdda 0 dorms_out

.control
* copy of Ib into Rload in parallel with the macro load
op
set v_copy = "$&v(vout)"

* Rload and Rrep from 50 uA each, mirror off
alterparam ib = 0
alterparam iout = 50u
alterparam irep = 50u
reset
op
let r_out = v(vout)/50u
let r_load = 1/(1/r_out - 1/10meg)
let r_rep = v(vrep)/50u
* nominal copy ratio, XP2 over XP1 in the cell
let copy = 114.8/112
let mirror = 100*($v_copy/r_out/(copy*70u) - 1)
let load = 100*(r_load/r_rep - 1)
let tap = v(vtap)/v(vout)
echo "vout_v = $v_copy"
echo "rload_ohm = $&r_load"
echo "tap_ratio = $&tap"
echo "mirror_error_pct = $&mirror"
echo "rload_rrep_error_pct = $&load"
.endc
.end
