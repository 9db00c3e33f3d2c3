DORMS noise at the squarer input with Ib held
* ==========================================================================
* sqin.sp  noise at SQIN from the transconductor, servo and squarer
* ==========================================================================

* supplies and bias
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* IF source at zero amplitude, 50 ohm a leg
.param amp=0 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc

* signal path up to the squarer
XGM   INP   INN   SQIN  IBIAS VDDA  0     dorms_gm
XSV   SQIN  SQR   SQIN  MID   IBIAS VDDA  0     dorms_servo
XSQ   SQIN  ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq

* noise input, a current into SQIN as the transconductor gives
INZ   0     SQIN  dc 0  ac 1

* Ib sunk at V1 by 8 array units from a unit diode at Ib/8
* CV1 holds V1 still. A move of V1 shifts SQIN by half as much but changes
* both squarer currents alike, so it carries no input current, and .noise at
* SQIN would count it as input noise.
IDIO  VDDA  NDIO  dc 1u
RDIO  VDDA  NDIO  1g
XDIO  NDIO  NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB1   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB2   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB3   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB4   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB5   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB6   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB7   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
XB8   V1    NDIO  0 0 sg13_hv_nmos w=10u l=4u
CV1   V1    0     1u

* ISA and REP into array units near the diode's density
XA1   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA2   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA3   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA4   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA5   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA6   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA7   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA8   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA9   ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA10  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA11  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA12  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA13  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA14  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA15  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA16  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XA17  ISA   ISA   0 0 sg13_hv_nmos w=10u l=4u
XR1   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR2   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR3   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR4   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR5   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR6   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR7   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR8   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR9   REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR10  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR11  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR12  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR13  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR14  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR15  REP   REP   0 0 sg13_hv_nmos w=10u l=4u
XR16  REP   REP   0 0 sg13_hv_nmos w=10u l=4u

* default solver, KLU breaks .noise
.options sparse

.control
set num_threads=1

* Ib = Gm Vpeak/sqrt(2) with Gm = 1 mS
foreach level 20 100 200
  let ib = $level*1e-6/sqrt(2)
  let idio = ib/8
  alter IDIO dc = $&idio
  op
  let sqin_v = v(sqin)
  echo "sqin_v_$level = $&sqin_v"

  noise v(sqin) INZ dec 10 1k 1g
  setplot previous
  wrdata sqin_{$level}.txt onoise_spectrum inoise_spectrum

  * contributions in a narrow band at each carrier
  noise v(sqin) INZ lin 5 9.9meg 10.1meg 1
  print all > sqin_totals_{$level}_10.txt
  noise v(sqin) INZ lin 5 99meg 101meg 1
  print all > sqin_totals_{$level}_100.txt
  destroy all
end
.endc
.end
