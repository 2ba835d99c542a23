start-up from a supply ramp, against the operating point the other benches start from
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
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
let op_vcn = v(xtalc.vcn)
let op_vbn = v(xtalc.vbn)
let op_vbq = v(xtalc.vbq)
let op_cm1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let op_cm2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2

* RAMP
tran 50n 300u 0 0.2u uic
let cm1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let cm2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2
let last = length(cm1) - 1
let dev_vcn = abs(v(xtalc.vcn) - v(xtalc.vcn)[last])
let dev_vbn = abs(v(xtalc.vbn) - v(xtalc.vbn)[last])
let dev_vbq = abs(v(xtalc.vbq) - v(xtalc.vbq)[last])
let dev_cm1 = abs(cm1 - cm1[last])
let dev_cm2 = abs(cm2 - cm2[last])
* element-wise largest deviation
let dev = (dev_vcn + dev_vbn + abs(dev_vcn - dev_vbn)) / 2
let dev = (dev + dev_vbq + abs(dev - dev_vbq)) / 2
let dev = (dev + dev_cm1 + abs(dev - dev_cm1)) / 2
let dev = (dev + dev_cm2 + abs(dev - dev_cm2)) / 2
meas tran settled when dev=0.01 cross=last
let settle_us = (settled - 10u) * 1e6
if settle_us < 0
  let settle_us = 0
end
echo "settle_us = $&settle_us"

* FINAL STATE AGAINST THE OPERATING POINT
let error_vcn = abs(v(xtalc.vcn)[last] - op1.op_vcn)
let error_vbn = abs(v(xtalc.vbn)[last] - op1.op_vbn)
let error_vbq = abs(v(xtalc.vbq)[last] - op1.op_vbq)
let error_cm1 = abs(cm1[last] - op1.op_cm1)
let error_cm2 = abs(cm2[last] - op1.op_cm2)
let error = (error_vcn + error_vbn + abs(error_vcn - error_vbn)) / 2
let error = (error + error_vbq + abs(error - error_vbq)) / 2
let error = (error + error_cm1 + abs(error - error_cm1)) / 2
let error = (error + error_cm2 + abs(error - error_cm2)) / 2
let bias_error_mv = error * 1e3
let ref_drop_mv = (v(xtalc.xbias.reference)[last] - v(xtalc.xbias.foot)[last]) * 1e3
let replica_drop_mv = (v(xtalc.xbias.sense)[last] - v(xtalc.xbias.foot)[last]) * 1e3
echo "bias_error_mv = $&bias_error_mv"
echo "ref_drop_mv = $&ref_drop_mv"
echo "replica_drop_mv = $&replica_drop_mv"
.endc
.end
