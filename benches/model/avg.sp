DORMS model bench: averaging array, floor and output stage
* ==========================================================================
* avg.sp  feedback ratios, floor current and time constants
* ==========================================================================

* supplies and bias
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 100meg
XNB1  IBIAS IBIAS 0     0     sg13_hv_nmos w=5u l=2u
XNB2  IBIAS IBIAS 0     0     sg13_hv_nmos w=5u l=2u

* squarer side, main output 2 Ib plus the diode's share, replica 2 Ib
* With rep = 0 the replica is idle, so S16 takes nothing and the diode
* carries the whole input. The diode's share steps up by 2% at 1 us for the
* time constants.
.param ib=70u rep=1 step=0
IISA  VDDA  NISA  dc {2*ib*rep+ib/8} pulse({2*ib*rep+ib/8} {2*ib*rep+ib/8*(1+step)} 1u 2n 2n 1 2)
RISA  VDDA  NISA  1g
VPI   NISA  ISA   0
IREP  VDDA  REP   {2*ib*rep}
RREP  VDDA  REP   1g

* floor and kick into ISA, probed
VPF   ISF   ISA   0
XFL   ISF   IBIAS VDDA  0     dorms_floor

* bias pair M4 over M6, as in dorms_sq, probed
VPB   V1    V1L   0
XLM6  MID   MID   VDDA VDDA sg13_hv_pmos w=60u l=1u ng=6
XLM4  V1L   V1L   MID  MID  sg13_hv_pmos w=60u l=1u ng=6

* output stage with the macro's load, probed
VPO   IBO   IBOL  0
XOUT  IBOL  VOUT  VTAP VREP VREPTAP VDDA 0 dorms_out
RREPL VREP  0     1g
RL    VOUT  0     10meg
CL    VOUT  0     2p

XDUT  ISA   REP   V1    IBO   0     dorms_avg

.control
* DC at each Ib with the replica idle, then working
foreach ib 3.5e-6 7e-6 14e-6 28e-6 56e-6 100e-6 141e-6 200e-6
  alterparam ib = $ib
  alterparam rep = 0
  reset
  op
  echo "idle_$ib = $&i(vpi) $&i(vpf) $&i(vpb) $&i(vpo) $&v(vout) $&v(isa)"
  alterparam rep = 1
  reset
  op
  echo "dc_$ib = $&i(vpi) $&i(vpf) $&i(vpb) $&i(vpo) $&v(vout) $&v(isa)"
end

* 2% steps of the diode's share for the time constants
alterparam rep = 1
alterparam step = 0.02
foreach ib 7e-6 14e-6 28e-6 70e-6 141e-6
  alterparam ib = $ib
  reset
  tran 2n 6u 0 2n
  wrdata avg_step_$ib i(vpo) v(vout)
end
.endc
.end
