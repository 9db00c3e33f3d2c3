* ==========================================================================
* dorms.spice  DORMS analog top level
* ==========================================================================
.subckt dorms VDDA VDDD VSS INP INN IBIAS VOUT ITEST ITH TCLK
+ SEL0 SEL1 SEL2 CHOP TEN CMP

* signal path
XGM    INP INN SQIN IBIAS VDDA VSS                     dorms_gm
XSERVO SQIN SQR SQIN MID IBIAS VDDA VSS                dorms_servo
XSQ    SQIN ISA V1 MID REP SQR IBIAS VDDA VSS          dorms_sq

* M1 n-wells on SQIN and SQR
* Neither the transistor model nor the extraction carries the n-well of M1
* and M1R, each tied to its input node. Each drawn well has two parts, in
* all 144.7 um2 and 73.7 um of perimeter, about 47 fF at 0 V (0.07 fF/um2
* and 0.5 fF/um). At the 2.2 V reverse bias of the input nodes that falls
* to about 29 fF, added here as estimates.
CWSQ   SQIN VSS 29f
CWSR   SQR  VSS 29f

XAVG   ISA REP V1 IBO VSS                              dorms_avg
XFLOOR ISA IBIAS VDDA VSS                              dorms_floor
XOUT   IBO VOUT VTAP VREP VREPTAP VDDA VSS             dorms_out

* test mode
XLS0   SEL0 SEL0H SEL0HB VDDD VDDA VSS                 dorms_ls
XLS1   SEL1 SEL1H SEL1HB VDDD VDDA VSS                 dorms_ls
XLS2   SEL2 SEL2H SEL2HB VDDD VDDA VSS                 dorms_ls
XLS3   CHOP CHOPH CHOPHB VDDD VDDA VSS                 dorms_ls
XLS4   TEN  TENH  TENHB  VDDD VDDA VSS                 dorms_ls
XTSRC  ITEST ITH SEL0H SEL0HB SEL1H SEL1HB SEL2H SEL2HB
+      CHOPH CHOPHB TENH TENHB SQIN MID VREP VDDA VSS  dorms_tsrc
XCMP   VTAP VREPTAP TCLK CMP VDDD VSS                  dorms_cmp
.ends dorms
