.subckt talc_top VDD VSS CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ OUTP OUTN RSTN CALEN CALDONE PD
XTALC VDD VSS CAR CARB SNSP SNSN IREF CODE3 CODE2 CODE1 CODE0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK PD talc
XLOGIC VDD VSS CLK RSTN CALEN PD COMP FTRIM3 FTRIM2 FTRIM1 FTRIM0 CODE3 CODE2 CODE1 CODE0
+ TESTP TESTN SIDE FAST SAMPLE STROBE CALDONE talc_calctl

* WIRE LOADS
CWCODE3 CODE3 VSS 20f
CWCODE2 CODE2 VSS 20f
CWCODE1 CODE1 VSS 20f
CWCODE0 CODE0 VSS 20f
CWTESTP TESTP VSS 20f
CWTESTN TESTN VSS 20f
CWSIDE SIDE VSS 20f
CWSAMPLE SAMPLE VSS 20f
CWSTROBE STROBE VSS 20f
CWCOMP COMP VSS 20f
CWCLK CLK VSS 20f
.ends talc_top
