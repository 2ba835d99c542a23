start-up from a supply ramp, against the operating point the other benches start from
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=0 ft3=0 ft2=1 ft1=1 ft0=1 qt2=1 qt1=0 qt0=0
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
* The DC values give the operating point; the ramps start from zero under uic.
.param ramp=10u
VDD VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VREF REFS 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IREF REFS IREF dc 1u pwl(0 0 {ramp} 1u)

* IDLE CARRIER
VCAR CARS 0 0
VCARB CARBS 0 1.8

.control
save vdd xtalc.vcn xtalc.vbn xtalc.vbq xtalc.xcore.o1p xtalc.xcore.o1n xtalc.aoutp xtalc.aoutn
+ xtalc.xbias.sense xtalc.xbias.reference xtalc.xbias.foot

* OPERATING POINT
* the point every other bench starts from, with the supplies at their end values
op
echo "OP vcn $&v(xtalc.vcn)"
echo "OP vbn $&v(xtalc.vbn)"
echo "OP vbq $&v(xtalc.vbq)"
let cm1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let cm2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2
echo "OP cm1 $&cm1"
echo "OP cm2 $&cm2"

* RAMP
tran 50n 300u 0 0.2u uic
set wr_singlescale
let vcn = v(xtalc.vcn)
let vbn = v(xtalc.vbn)
let vbq = v(xtalc.vbq)
let cm1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let cm2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2
wrdata startup.txt vcn vbn vbq cm1 cm2

* FINAL DROPS OF THE SERVO
let last = length(vcn) - 1
let ref_drop_mv = (v(xtalc.xbias.reference)[last] - v(xtalc.xbias.foot)[last]) * 1e3
let replica_drop_mv = (v(xtalc.xbias.sense)[last] - v(xtalc.xbias.foot)[last]) * 1e3
echo "ref_drop_mv = $&ref_drop_mv"
echo "replica_drop_mv = $&replica_drop_mv"
.endc
.end
