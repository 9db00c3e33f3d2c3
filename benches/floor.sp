DORMS floor current into the averaging array after power-up
* ==========================================================================
* floor.sp  floor current and kick into the averaging array
* ==========================================================================

* supplies and bias ramp together over 10 us
VDDA  vdda  0     pwl(0 0 10u {vdd})
IREF  vdda  ibias pwl(0 0 10u 10u)
RREF  vdda  ibias 1g

* bias diodes as in dorms_gm
XMB1  ibias ibias 0    0    sg13_hv_nmos w=5u   l=2u
XMB2  ibias ibias 0    0    sg13_hv_nmos w=5u   l=2u

* floor into the array through a probe
XFLOOR isaf ibias vdda 0    dorms_floor
VISA  isaf  isa   0

* output mirror diode and its cascode, as in dorms_out
XLP1  g1    g1    vdda vdda sg13_hv_pmos w=112u l=2.8u ng=8
XLP1C ibo   ibo   g1   g1   sg13_hv_pmos w=112u l=2.8u ng=8

* bias pair M4 over M6, as in dorms_sq
XLM6  mid   mid   vdda vdda sg13_hv_pmos w=60u  l=1u ng=6
XLM4  v1    v1    mid  mid  sg13_hv_pmos w=60u  l=1u ng=6

XAVG  isa   rep   v1   ibo  0 dorms_avg

.control
save i(visa) v(isa) @n.xfloor.xp5.nsg13_hv_pmos[ids]
tran 100n 1m 0 1u uic

* kick, the switch's own current
* The device probe holds because dorms_floor has no layout and is always
* simulated from its schematic.
let kick = @n.xfloor.xp5.nsg13_hv_pmos[ids]
meas tran kick_off when kick=10n fall=last

* floor over the last 200 us, with the kick off and ISA settled
meas tran floor_mean  avg  i(visa) from=0.8m to=1m
meas tran floor_first find i(visa) at=0.8m
meas tran floor_last  find i(visa) at=1m
meas tran leak_mean   avg  kick    from=0.8m to=1m
meas tran isa_last    find v(isa)  at=1m

let floor_na     = floor_mean*1e9
let kick_leak_na = leak_mean*1e9
let kick_off_us  = kick_off*1e6
let drift_pct_us = 100*abs(floor_last - floor_first)/floor_mean/200
echo "floor_na = $&floor_na"
echo "kick_leak_na = $&kick_leak_na"
echo "kick_off_us = $&kick_off_us"
echo "drift_pct_us = $&drift_pct_us"
echo "isa_v = $&isa_last"
.endc
.end
