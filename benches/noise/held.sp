DORMS output noise with Ib held at a reading
* ==========================================================================
* held.sp  loop core and output stage with Ib held, noise at VOUT
* ==========================================================================

* supplies and bias
VDDA  VDDA  0     {vdd}
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 1g

* IF source at zero amplitude, 50 ohm a leg
.param amp=0 freq=10meg tstart=0 step=0 tstep=0
.include benches/common/sine.inc

* analog core without the test source and comparator
XGM   INP   INN   SQIN  IBIAS VDDA  0     dorms_gm
XSV   SQIN  SQR   SQIN  MID   IBIAS VDDA  0     dorms_servo
XSQ   SQIN  ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq
XAVG  ISA   REP   V1    IBA   0     dorms_avg
XFL   ISA   IBIAS VDDA  0     dorms_floor
VPIB  IBA   IBO   0
XOUT  IBO   VOUT  VTAP  VREP  VREPTAP VDDA 0   dorms_out

* reading held at Ib
* Near equilibrium the squared signal acts on ISA as a fixed 2 Ib/8 less one
* diode current, so IHOLD and XSTAND stand in for it and the loop keeps its
* gain of 4 and its time constant C(ISA)/2gm. XSTAND's own noise is not the
* squarer's and is taken out of the figures.
IHOLD VDDA  ISA   dc 17u ac 1
XSTAND ISA  ISA   0 0 sg13_hv_nmos w=10u l=4u

* loads
RL    VOUT  0     10meg
CL    VOUT  0     2p

* default solver, KLU breaks .noise
.options sparse

.control
set num_threads=1

* one reading at each level, Ib = Gm Vpeak/sqrt(2) with Gm = 1 mS
foreach level 20 100 200
  let target = $level*1e-6/sqrt(2)
  let ihold_a = target/4

  * trim IHOLD until the output mirror carries Ib
  foreach pass 1 2 3 4 5
    alter IHOLD dc = $&ihold_a
    op
    let ihold_a = ihold_a*target/(-i(vpib))
  end
  alter IHOLD dc = $&ihold_a
  op
  let ib_ua = -i(vpib)*1e6
  let vout_mv = v(vout)*1e3
  let ihold_ua = ihold_a*1e6
  echo "ib_ua_$level = $&ib_ua"
  echo "vout_mv_$level = $&vout_mv"
  echo "ihold_ua_$level = $&ihold_ua"

  noise v(vout) IHOLD dec 10 1k 100meg 1
  print all > held_totals_{$level}.txt
  setplot previous
  wrdata held_{$level}.txt onoise_spectrum inoise_spectrum onoise_n.xstand.nsg13_hv_nmos
  destroy all
end
.endc
.end
