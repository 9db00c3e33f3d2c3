dorms_gm bench: transconductor into the dorms_sq squarer
* ==========================================================================
* gm.sp  transconductor gain, offset, supply, 100 MHz and headroom
* ==========================================================================

.param vcm = 1.5

* supplies and reference
VDDA  VDDA  0     {vdd}
VGMS  VDDA  VDDG  0
IREF  VDDA  IBIAS 10u
RREF  VDDA  IBIAS 100meg

* IF drive through 50 ohm in each leg
VIP   SP    0     dc {vcm} sin({vcm} 0 10meg)
VIN   SN    0     dc {vcm} sin({vcm} 0 10meg 0 0 180)
RSP   SP    INP   50
RSN   SN    INN   50

* device under test, output current sensed into the squarer
XGM   INP   INN   GMO   IBIAS VDDG  0     dorms_gm
VSQ   GMO   SQIN  0
XSQ   SQIN  ISA   V1    MID   REP   SQR   IBIAS VDDA  0     dorms_sq

* squarer bias, Ib = 70 uA sunk at V1 (14 units)
XMIB  V1    IBIAS 0     0     sg13_hv_nmos w=70u l=2u ng=14

* ISA and REP held at the averaging diode voltage, 16 units each
XDA1  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA2  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA3  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA4  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA5  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA6  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA7  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA8  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA9  ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA10 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA11 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA12 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA13 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA14 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA15 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDA16 ISA ISA 0 0 sg13_hv_nmos w=10u l=2u
XDR1  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR2  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR3  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR4  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR5  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR6  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR7  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR8  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR9  REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR10 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR11 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR12 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR13 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR14 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR15 REP REP 0 0 sg13_hv_nmos w=10u l=2u
XDR16 REP REP 0 0 sg13_hv_nmos w=10u l=2u

.control
set num_threads=1

* operating point and offset
op
let offset_ua = i(VSQ)*1e6
let sqin_v = v(SQIN)
let sqin_below_vdda_v = v(VDDA)-v(SQIN)
print offset_ua sqin_v sqin_below_vdda_v

* transconductance from a +-10 mV differential step, three common modes
foreach cm 1.35 1.5 1.65
  alter VIP dc = $cm + 0.005
  alter VIN dc = $cm - 0.005
  op
  let ip = i(VSQ)
  set ipval = $&ip
  alter VIP dc = $cm - 0.005
  alter VIN dc = $cm + 0.005
  op
  let gmv = ($ipval - i(VSQ))/0.02*1e3
  set gm_$cm = $&gmv
  alter VIP dc = $cm
  alter VIN dc = $cm
  op
  let osv = i(VSQ)*1e6
  set os_$cm = $&osv
end
alter VIP dc = 1.5
alter VIN dc = 1.5
echo "gm_ms = $gm_1.5"
echo "gm_cm_low_ms = $gm_1.35"
echo "gm_cm_high_ms = $gm_1.65"
echo "offset_cm_low_ua = $os_1.35"
echo "offset_cm_high_ua = $os_1.65"

* 200 mV peak at 10 MHz: supply current and saturation margins
alter @VIP[sin] = [ 1.5 0.1 10e6 0 0 0 ]
alter @VIN[sin] = [ 1.5 0.1 10e6 0 0 180 ]
save i(VGMS) i(VSQ) v(SQIN)
+ @n.xgm.xmca.nsg13_hv_pmos[vds]  @n.xgm.xmca.nsg13_hv_pmos[vdss]
+ @n.xgm.xmcca.nsg13_hv_pmos[vds] @n.xgm.xmcca.nsg13_hv_pmos[vdss]
+ @n.xgm.xmcb.nsg13_hv_pmos[vds]  @n.xgm.xmcb.nsg13_hv_pmos[vdss]
+ @n.xgm.xmccb.nsg13_hv_pmos[vds] @n.xgm.xmccb.nsg13_hv_pmos[vdss]
+ @n.xgm.xmcxb.nsg13_hv_pmos[vds] @n.xgm.xmcxb.nsg13_hv_pmos[vdss]
+ @n.xgm.xmnc.nsg13_hv_nmos[vds]  @n.xgm.xmnc.nsg13_hv_nmos[vdss]
+ @n.xgm.xmncc.nsg13_hv_nmos[vds] @n.xgm.xmncc.nsg13_hv_nmos[vdss]
+ @n.xgm.xmncx.nsg13_hv_nmos[vds] @n.xgm.xmncx.nsg13_hv_nmos[vdss]
+ @n.xgm.xmta.nsg13_hv_nmos[vds]  @n.xgm.xmta.nsg13_hv_nmos[vdss]
+ @n.xgm.xmtb.nsg13_hv_nmos[vds]  @n.xgm.xmtb.nsg13_hv_nmos[vdss]
tran 0.1n 300n 0 0.1n
let win = time ge 100n
let idd_ma = mean(i(VGMS)*win)/mean(win)*1e3
let sqin_max_v = vecmax(v(SQIN))
let sqin_min_v = vecmin(v(SQIN))
print idd_ma sqin_max_v sqin_min_v
let margin = 10
let m_xmca = vecmin(abs(@n.xgm.xmca.nsg13_hv_pmos[vds]) - abs(@n.xgm.xmca.nsg13_hv_pmos[vdss]))
let margin = min(margin, m_xmca)
let m_xmcca = vecmin(abs(@n.xgm.xmcca.nsg13_hv_pmos[vds]) - abs(@n.xgm.xmcca.nsg13_hv_pmos[vdss]))
let margin = min(margin, m_xmcca)
let m_xmcb = vecmin(abs(@n.xgm.xmcb.nsg13_hv_pmos[vds]) - abs(@n.xgm.xmcb.nsg13_hv_pmos[vdss]))
let margin = min(margin, m_xmcb)
let m_xmccb = vecmin(abs(@n.xgm.xmccb.nsg13_hv_pmos[vds]) - abs(@n.xgm.xmccb.nsg13_hv_pmos[vdss]))
let margin = min(margin, m_xmccb)
let m_xmcxb = vecmin(abs(@n.xgm.xmcxb.nsg13_hv_pmos[vds]) - abs(@n.xgm.xmcxb.nsg13_hv_pmos[vdss]))
let margin = min(margin, m_xmcxb)
let m_xmnc = vecmin(abs(@n.xgm.xmnc.nsg13_hv_nmos[vds]) - abs(@n.xgm.xmnc.nsg13_hv_nmos[vdss]))
let margin = min(margin, m_xmnc)
let m_xmncc = vecmin(abs(@n.xgm.xmncc.nsg13_hv_nmos[vds]) - abs(@n.xgm.xmncc.nsg13_hv_nmos[vdss]))
let margin = min(margin, m_xmncc)
let m_xmncx = vecmin(abs(@n.xgm.xmncx.nsg13_hv_nmos[vds]) - abs(@n.xgm.xmncx.nsg13_hv_nmos[vdss]))
let margin = min(margin, m_xmncx)
let m_xmta = vecmin(abs(@n.xgm.xmta.nsg13_hv_nmos[vds]) - abs(@n.xgm.xmta.nsg13_hv_nmos[vdss]))
let margin = min(margin, m_xmta)
let m_xmtb = vecmin(abs(@n.xgm.xmtb.nsg13_hv_nmos[vds]) - abs(@n.xgm.xmtb.nsg13_hv_nmos[vdss]))
let margin = min(margin, m_xmtb)
print m_xmca m_xmcca m_xmcb m_xmccb m_xmcxb m_xmnc m_xmncc m_xmncx m_xmta m_xmtb
let headroom_mv = margin*1e3
let headroom_ok = margin gt 0
print headroom_mv headroom_ok

* 100 mV peak at 10 and 100 MHz: amplitude of the fundamental into SQIN
alter @VIP[sin] = [ 1.5 0.05 10e6 0 0 0 ]
alter @VIN[sin] = [ 1.5 0.05 10e6 0 0 180 ]
save i(VSQ)
tran 0.05n 300n 0 0.05n
linearize i(VSQ)
let win = time ge 100n
let sc = mean(i(VSQ)*sin(2*pi*10e6*time)*win)/mean(win)
let cc = mean(i(VSQ)*cos(2*pi*10e6*time)*win)/mean(win)
let amp10_ua = 2*sqrt(sc^2 + cc^2)*1e6
set amp10 = $&amp10_ua
alter @VIP[sin] = [ 1.5 0.05 100e6 0 0 0 ]
alter @VIN[sin] = [ 1.5 0.05 100e6 0 0 180 ]
tran 5p 60n 0 5p
linearize i(VSQ)
let win = time ge 20n
let sc = mean(i(VSQ)*sin(2*pi*100e6*time)*win)/mean(win)
let cc = mean(i(VSQ)*cos(2*pi*100e6*time)*win)/mean(win)
let amp100_ua = 2*sqrt(sc^2 + cc^2)*1e6
let hf_ratio_pct = (amp100_ua/$amp10 - 1)*100
echo "amp10_ua = $amp10"
print amp100_ua hf_ratio_pct
.endc
.end
