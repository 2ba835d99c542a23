.subckt talc VDD VSS CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ OUTP OUTN TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK PD
XBIAS VDD VSS IREF VCN VCP VBN VBQ PD PARKB PARK talc_bias
XCORE VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ PARKB PARK AOUTP AOUTN talc_core
XDEMOD VDD VSS CAR FAST AOUTP AOUTN OUTP OUTN CK PD talc_demod
XCAL VDD VSS CAR CK SNSP SNSN OUTP OUTN VBQ TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK talc_cal

* WIRE LOADS
CWVCN VCN VSS 20f
CWVCP VCP VSS 20f
CWVBN VBN VSS 20f
CWVBQ VBQ VSS 20f
CWAOUTP AOUTP VSS 20f
CWAOUTN AOUTN VSS 20f
CWCAR CAR VSS 20f
CWCARB CARB VSS 20f
CWSNSP SNSP VSS 20f
CWSNSN SNSN VSS 20f
CWIREF IREF VSS 20f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWCK CK VSS 20f
CWFAST FAST VSS 20f
CWPD PD VSS 20f
CWPARKB PARKB VSS 20f
CWPARK PARK VSS 20f
.ends talc
