DORMS squarer bench: pedestal error, DC law and SQIN node
* ==========================================================================
* sq.sp  squarer pedestal, law and input node
* ==========================================================================

* supplies and bias
VDDA  VDDA  0 {vdd}
IBREF VDDA  IBIAS 10u
RBREF VDDA  IBIAS 1g
XNIB1 IBIAS IBIAS 0 0 sg13_hv_nmos w=5u l=2u
XNIB2 IBIAS IBIAS 0 0 sg13_hv_nmos w=5u l=2u

* bias pair sink, 8:1 from a diode like the array
.param ib=70u iin=0
IREF VDDA NREF {ib/8}
RREF VDDA NREF 1g
XNREF NREF NREF 0 0 sg13_hv_nmos w=10u l=4u
XNB8  V1   NREF 0 0 sg13_hv_nmos w=10u l=4u m=8

* input current, 1 Gohm source
IIN  0 SQIN dc {iin} ac 1
RIN  SQIN 0 1g

* M1 n-well estimates of the top level
CWSQ SQIN 0 29f
CWSR SQR  0 29f

* outputs into array-like diodes, probed
VPA  ISA  ISAD 0
VPR  REP  REPD 0
XNA  ISAD ISAD 0 0 sg13_hv_nmos w=10u l=4u m=17
XNR  REPD REPD 0 0 sg13_hv_nmos w=10u l=4u m=16

XDUT SQIN ISA V1 MID REP SQR IBIAS VDDA 0 dorms_sq

.control
set num_threads=1
* replica excess over the main pedestal at zero input, positive by design
set lowest = 100
set highest = -100
foreach ib 10n 100n 1u 10u 70u 150u
  alterparam ib = $ib
  alterparam iin = 0
  reset
  op
  let eps = 100*(i(vpr)/i(vpa) - 1)
  echo "eps_$ib = $&eps"
  if eps < $lowest
    set lowest = "$&eps"
  end
  if eps > $highest
    set highest = "$&eps"
  end
end
echo "replica_excess_min_pct = $lowest"
echo "replica_excess_max_pct = $highest"

* DC law at |Iin| = Ib, against Iin^2/8Ib
foreach ib 14u 28u 70u 141u
  alterparam ib = $ib
  alterparam iin = $ib
  reset
  op
  let ipos = i(vpa) - i(vpr)
  set ipos = "$&ipos"
  alterparam iin = -$ib
  reset
  op
  let ineg = i(vpa) - i(vpr)
  let ideal = $ib/8
  let law = 100*(($ipos + ineg)/2/ideal - 1)
  echo "law_error_$ib = $&law"
end

* SQIN capacitance at Ib = 14 uA, from its admittance at 100 MHz
alterparam ib = 14u
alterparam iin = 0
reset
ac lin 1 100meg 100meg
let cin = imag(1/v(sqin)) / (2*pi*100e6)
let input_cap_14ua_ff = cin * 1e15
echo "input_cap_14ua_ff = $&input_cap_14ua_ff"

* SQIN pole at Ib = 70 uA
alterparam ib = 70u
alterparam iin = 0
reset
ac dec 40 1meg 10g
let zmag = abs(v(sqin))
let zlow = zmag[0]
meas ac pole_hz when zmag = 'zlow/sqrt(2)' fall=1
let pole_mhz = pole_hz/1e6
echo "sqin_pole_mhz = $&pole_mhz"
.endc
.end
