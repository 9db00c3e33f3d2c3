dorms_avg feedback ratio of IB8a and IB8b against the averaging diode
* ==========================================================================
* avg_ratio.sp  8:1 feedback ratios of the averaging array
* ==========================================================================

* supply
VDDA  vdda 0 {vdd}

* diode current from the tester side, Ib/8 for Ib = 70 uA (100 mV peak)
.param ib=70u
IISA  vdda nisa {ib/8}
RISA  nisa isa 1k

* replica input idle, so S16 takes nothing from ISA
RREP  rep  0 1meg

* output mirror diode and its cascode, as in dorms_out
VPO   ibo  ibol 0
XLP1  g1   g1   vdda vdda sg13_hv_pmos w=112u l=2.8u ng=8
XLP1C ibol ibol g1   g1   sg13_hv_pmos w=112u l=2.8u ng=8

* bias pair M4 over M6, as in dorms_sq
VPB   v1   v1l  0
XLM6  mid  mid  vdda vdda sg13_hv_pmos w=60u l=1u ng=6
XLM4  v1l  v1l  mid  mid  sg13_hv_pmos w=60u l=1u ng=6

XDUT  isa rep v1 ibo 0 dorms_avg

.control
foreach ib 14u 70u 141u
  alterparam ib = $ib
  reset
  op
  let diode = $ib/8
  let err_a = 100*(-i(vpo)/(8*diode) - 1)
  let err_b = 100*(-i(vpb)/(8*diode) - 1)
  echo "ib8a_$ib = $&err_a"
  echo "ib8b_$ib = $&err_b"
  echo "isa_v_$ib = $&v(isa)"
  echo "ibo_v_$ib = $&v(ibo)"
  echo "v1_v_$ib = $&v(v1)"
end

* row figures at Ib = 70 uA
alterparam ib = 70u
reset
op
let diode = 70u/8
let err_a = 100*(-i(vpo)/(8*diode) - 1)
let err_b = 100*(-i(vpb)/(8*diode) - 1)
echo "ib8a_error_pct = $&err_a"
echo "ib8b_error_pct = $&err_b"
.endc
.end
