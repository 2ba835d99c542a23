talc_cal test drive, read-out power, comparison and droop

.include cells/talc_cal.spice

.param cm=0.4 held=0.1 step=1.5m lower=0.09 higher=0.11 ripple=33m

* SUPPLIES
VIDLE VDDIDLE 0 {vdd}
VTEST VDDTEST 0 {vdd}
VCAL VDDCAL 0 {vdd}
VCOMPARE VDDCOMPARE 0 {vdd}
VDROOP VDDDROOP 0 {vdd}
VBIAS VDDBIAS 0 {vdd}

* Q SOURCE BIAS
XQDIODE VBQ VBQ VDDBIAS VDDBIAS sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
IQ VBQ 0 1u

* CARRIER AND CLOCK
VCAR CARRIER 0 pulse(0 1.8 0 20n 20n 980n 2u)
VCK CK 0 pulse(0 {vdd} 9n 2n 2n 998n 2u)
RCARIDLE CARRIER CARIDLE 1k
RCARTEST CARRIER CARTEST 1k
RCARCAL CARRIER CARCAL 1k
RCARCOMPARE CARRIER CARCOMPARE 1k
RCARDROOP CARRIER CARDROOP 1k

* CONTROL LINES
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}
VSAMPLE SAMPLE 0 pwl(0 0 40u 0 40.001u {vdd} 48u {vdd} 48.001u 0
+ 190u 0 190.001u {vdd} 198u {vdd} 198.001u 0)
VSTROBE STROBE 0 pwl(0 0 74u 0 74.001u {vdd} 76u {vdd} 76.001u 0
+ 100u 0 100.001u {vdd} 102u {vdd} 102.001u 0
+ 126u 0 126.001u {vdd} 128u {vdd} 128.001u 0
+ 152u 0 152.001u {vdd} 154u {vdd} 154.001u 0
+ 224u 0 224.001u {vdd} 226u {vdd} 226.001u 0
+ 250u 0 250.001u {vdd} 252u {vdd} 252.001u 0
+ 276u 0 276.001u {vdd} 278u {vdd} 278.001u 0
+ 302u 0 302.001u {vdd} 304u {vdd} 304.001u 0)
VSIDE SIDE 0 pwl(0 0 154u 0 154.001u {vdd})
VSAMPLEDROOP SAMPLEDROOP 0 pwl(0 0 20u 0 20.001u {vdd} 28u {vdd} 28.001u 0)

* DEMODULATOR OUTPUTS
* Each step of the reading stands for a new code, the neighbours 10 % apart. The sine is the carrier's ripple ahead of the
* demodulator's filter resistor, two thirds of each side's mean at the held reading.
VREST REST 0 {cm}
VLEVELP LEVELP 0 pwl(0 {cm+held/2} 50u {cm+held/2} 50.001u {cm+lower/2}
+ 76u {cm+lower/2} 76.001u {cm+held/2+step/2} 102u {cm+held/2+step/2} 102.001u {cm+higher/2}
+ 128u {cm+higher/2} 128.001u {cm+held/2-step/2} 154u {cm+held/2-step/2} 154.001u {cm-held/2}
+ 200u {cm-held/2} 200.001u {cm-lower/2} 226u {cm-lower/2} 226.001u {cm-held/2-step/2}
+ 252u {cm-held/2-step/2} 252.001u {cm-higher/2} 278u {cm-higher/2} 278.001u {cm-held/2+step/2})
VLEVELN LEVELN 0 pwl(0 {cm-held/2} 50u {cm-held/2} 50.001u {cm-lower/2}
+ 76u {cm-lower/2} 76.001u {cm-held/2-step/2} 102u {cm-held/2-step/2} 102.001u {cm-higher/2}
+ 128u {cm-higher/2} 128.001u {cm-held/2+step/2} 154u {cm-held/2+step/2} 154.001u {cm+held/2}
+ 200u {cm+held/2} 200.001u {cm+lower/2} 226u {cm+lower/2} 226.001u {cm+held/2+step/2}
+ 252u {cm+held/2+step/2} 252.001u {cm+higher/2} 278u {cm+higher/2} 278.001u {cm+held/2-step/2})
VRIPPLEP SOURCEP LEVELP sin(0 {ripple} 1meg 0 0 90)
VRIPPLEN SOURCEN LEVELN sin(0 {-ripple} 1meg 0 0 90)
VDROOPP DROOPP 0 pwl(0 {cm+held/2} 30u {cm+held/2} 30.001u {cm+lower/2})
VDROOPN DROOPN 0 pwl(0 {cm-held/2} 30u {cm-held/2} 30.001u {cm-lower/2})

* READ-OUT
XIDLE VDDIDLE 0 CARIDLE CK SNSPIDLE SNSNIDLE OUTPIDLE OUTNIDLE VBQ LOW LOW LOW LOW LOW LOW COMPIDLE CLKIDLE talc_cal
RFILTERPIDLE REST OUTPIDLE 1.5meg
RFILTERNIDLE REST OUTNIDLE 1.5meg

* TEST DRIVE ON SNSP
XTEST VDDTEST 0 CARTEST CK SNSPTEST SNSNTEST OUTPTEST OUTNTEST VBQ HIGH LOW LOW LOW LOW LOW COMPTEST CLKTEST talc_cal
RFILTERPTEST REST OUTPTEST 1.5meg
RFILTERNTEST REST OUTNTEST 1.5meg

* CALIBRATION PATH ON
XCAL VDDCAL 0 CARCAL CK SNSPCAL SNSNCAL OUTPCAL OUTNCAL VBQ LOW LOW LOW HIGH LOW LOW COMPCAL CLKCAL talc_cal
RFILTERPCAL REST OUTPCAL 1.5meg
RFILTERNCAL REST OUTNCAL 1.5meg

* COMPARISON
XCOMPARE VDDCOMPARE 0 CARCOMPARE CK SNSPCOMPARE SNSNCOMPARE OUTPCOMPARE OUTNCOMPARE VBQ LOW LOW SIDE HIGH
+ SAMPLE STROBE COMPCOMPARE CLKCOMPARE talc_cal
RFILTERPCOMPARE SOURCEP OUTPCOMPARE 1.5meg
RFILTERNCOMPARE SOURCEN OUTNCOMPARE 1.5meg

* DROOP
XDROOP VDDDROOP 0 CARDROOP CK SNSPDROOP SNSNDROOP OUTPDROOP OUTNDROOP VBQ LOW LOW LOW HIGH
+ SAMPLEDROOP LOW COMPDROOP CLKDROOP talc_cal
RFILTERPDROOP DROOPP OUTPDROOP 1.5meg
RFILTERNDROOP DROOPN OUTNDROOP 1.5meg

* LOADS
CFILTERPIDLE OUTPIDLE 0 2p
CFILTERNIDLE OUTNIDLE 0 2p
CFILTERPTEST OUTPTEST 0 2p
CFILTERNTEST OUTNTEST 0 2p
CFILTERPCAL OUTPCAL 0 2p
CFILTERNCAL OUTNCAL 0 2p
CFILTERPCOMPARE OUTPCOMPARE 0 2p
CFILTERNCOMPARE OUTNCOMPARE 0 2p
CFILTERPDROOP OUTPDROOP 0 2p
CFILTERNDROOP OUTNDROOP 0 2p
CSENSEPIDLE SNSPIDLE 0 9p
CSENSENIDLE SNSNIDLE 0 9p
CSENSEPTEST SNSPTEST 0 9p
CSENSENTEST SNSNTEST 0 9p
CSENSEPCAL SNSPCAL 0 9p
CSENSENCAL SNSNCAL 0 9p
CSENSEPCOMPARE SNSPCOMPARE 0 9p
CSENSENCOMPARE SNSNCOMPARE 0 9p
CSENSEPDROOP SNSPDROOP 0 9p
CSENSENDROOP SNSNDROOP 0 9p
RSENSEPIDLE SNSPIDLE 0 1meg
RSENSENIDLE SNSNIDLE 0 1meg
RSENSEPTEST SNSPTEST 0 1meg
RSENSENTEST SNSNTEST 0 1meg
RSENSEPCAL SNSPCAL 0 1meg
RSENSENCAL SNSNCAL 0 1meg
RSENSEPCOMPARE SNSPCOMPARE 0 1meg
RSENSENCOMPARE SNSNCOMPARE 0 1meg
RSENSEPDROOP SNSPDROOP 0 1meg
RSENSENDROOP SNSNDROOP 0 1meg
CLOADIDLE CLKIDLE 0 5f
CLOADTEST CLKTEST 0 5f
CLOADCAL CLKCAL 0 5f
CLOADCOMPARE CLKCOMPARE 0 5f
CLOADDROOP CLKDROOP 0 5f

.control
save VIDLE#branch VCAL#branch HIGH LEVELP LEVELN SNSPTEST SNSNTEST COMPCOMPARE
+ xcompare.hold xcompare.base xcompare.amp xdroop.hold xdroop.base

* POWER AND TEST DRIVE
tran 10n 306u 0 20n
meas tran supply find v(HIGH) at=1u
meas tran idle avg VIDLE#branch from=20u to=40u
meas tran cal avg VCAL#branch from=20u to=40u
meas tran testp pp v(SNSPTEST) from=36u to=40u
meas tran testn pp v(SNSNTEST) from=36u to=40u
let idle_uw = -idle * supply * 1e6
let cal_ua = -cal * 1e6
let test_mv = testp * 1e3
let quiet_mv = testn * 1e3
echo "idle_uw = $&idle_uw"
echo "cal_ua = $&cal_ua"
echo "test_mv = $&test_mv"
echo "quiet_mv = $&quiet_mv"

* SAMPLING
* The held value is hold less base. Its change across the opening of the switch is the charge injection.
let stored = v(xcompare.hold) - v(xcompare.base)
meas tran storedbefore avg stored from=46.95u to=47.95u
meas tran storedafter avg stored from=49u to=50u
let inject_mv = (storedafter - storedbefore) * 1e3
echo "inject_mv = $&inject_mv"

* DECISIONS
* Each strobe follows a different reading: lower, held plus a step, higher, held less a step.
let margin = v(xcompare.amp) - v(xcompare.hold)
meas tran lower0 find v(COMPCOMPARE) at=75.9u
meas tran up0 find v(COMPCOMPARE) at=101.9u
meas tran higher0 find v(COMPCOMPARE) at=127.9u
meas tran down0 find v(COMPCOMPARE) at=153.9u
meas tran lower1 find v(COMPCOMPARE) at=225.9u
meas tran up1 find v(COMPCOMPARE) at=251.9u
meas tran higher1 find v(COMPCOMPARE) at=277.9u
meas tran down1 find v(COMPCOMPARE) at=303.9u
meas tran marginup0 find margin at=99.9u
meas tran margindown0 find margin at=151.9u
meas tran marginup1 find margin at=249.9u
meas tran margindown1 find margin at=301.9u
let comp_lower_side0 = lower0 gt supply / 2
let comp_up_side0 = up0 gt supply / 2
let comp_higher_side0 = higher0 gt supply / 2
let comp_down_side0 = down0 gt supply / 2
let comp_lower_side1 = lower1 gt supply / 2
let comp_up_side1 = up1 gt supply / 2
let comp_higher_side1 = higher1 gt supply / 2
let comp_down_side1 = down1 gt supply / 2
let decisions = comp_up_side0 + comp_higher_side0 + comp_up_side1 + comp_higher_side1 + 4 - comp_lower_side0 - comp_down_side0 - comp_lower_side1 - comp_down_side1
let reading = v(LEVELP) - v(LEVELN)
meas tran readingheld find reading at=45u
meas tran readingup find reading at=101u
let resolve_mv = (readingup - readingheld) * 1e3
let margin_up_side0_mv = marginup0 * 1e3
let margin_down_side0_mv = margindown0 * 1e3
let margin_up_side1_mv = marginup1 * 1e3
let margin_down_side1_mv = margindown1 * 1e3
echo "resolve_mv = $&resolve_mv"
echo "comp_lower_side0 = $&comp_lower_side0"
echo "comp_up_side0 = $&comp_up_side0"
echo "comp_higher_side0 = $&comp_higher_side0"
echo "comp_down_side0 = $&comp_down_side0"
echo "comp_lower_side1 = $&comp_lower_side1"
echo "comp_up_side1 = $&comp_up_side1"
echo "comp_higher_side1 = $&comp_higher_side1"
echo "comp_down_side1 = $&comp_down_side1"
echo "decisions_right = $&decisions"
echo "margin_up_side0_mv = $&margin_up_side0_mv"
echo "margin_down_side0_mv = $&margin_down_side0_mv"
echo "margin_up_side1_mv = $&margin_up_side1_mv"
echo "margin_down_side1_mv = $&margin_down_side1_mv"

* DROOP
* The carrier is stopped for the long run, since leakage does not depend on it.
alter @VCAR[pulse] [ 0 0 0 20n 20n 980n 2u ]
alter @VCK[pulse] [ 0 0 9n 2n 2n 998n 2u ]
tran 1u 1.34m 0 10u
let held = v(xdroop.hold) - v(xdroop.base)
meas tran heldstart avg held from=35u to=36u
meas tran heldend avg held from=1334u to=1335u
let droop_mv = (heldend - heldstart) * 1e3
echo "droop_mv = $&droop_mv"
.endc

.end
