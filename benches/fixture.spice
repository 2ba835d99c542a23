.include sensor.spice

* CALIBRATION LINES
* No logic acts during a read-out, so TESTP, TESTN, SIDE, FAST, SAMPLE and STROBE sit at their
* read-out level (VSS) and COMP and CLK are left open. PD sits at its read-out level (VSS) too.
XTALC VDD 0 CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ 0 0 0 0 0 0 COMP CLK 0 talc
