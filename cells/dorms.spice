* ==========================================================================
* dorms.spice  DORMS analog top level
* ==========================================================================
.subckt dorms VDDA VDDD VSS INP INN IBIAS VOUT ITEST ITH TCLK
+ SEL0 SEL1 SEL2 CHOP TEN CMP

* signal path
XGM    INP INN SQIN IBIAS VDDA VSS                     dorms_gm
XSERVO SQIN SQR MID IBIAS VDDA VSS                     dorms_servo
XSQ    SQIN ISA V1 MID REP SQR IBIAS VDDA VSS          dorms_sq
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
