servo loop gain of talc_bias, loaded by the whole circuit
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=0 ft3=0 ft2=1 ft1=1 ft0=1 qt2=1 qt1=0 qt0=0
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VCAR CARS 0 0
VCARB CARBS 0 1.8

* LOOP PROBE
* The loop closes inside the block, so no series probe fits. A test current goes into VCN, and the
* loop gain follows from Blackman's formula T = Zopen/Zclosed - 1. Zopen is taken with both amplifier
* inputs (nets sense and reference) shorted to ground for AC, which leaves the DC point untouched.
* Both must be shorted because the replica current also moves the reference through net foot.
IPROBE 0 XTALC.VCN dc 0 ac 1
CBREAKPLUS XTALC.XBIAS.SENSE 0 1e-21
CBREAKMINUS XTALC.XBIAS.REFERENCE 0 1e-21

.control
save xtalc.xbias.mirror xtalc.vcn xtalc.xbias.sense xtalc.xbias.reference xtalc.xbias.foot vdd

* OPERATING POINT
op
let threshold = @m.xtalc.xbias.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
let vcn = v(xtalc.vcn)
let overdrive = vcn - v(xtalc.xbias.foot) - threshold
let headroom_mv = (v(vdd) - vcn) * 1e3
let replica_drop = v(xtalc.xbias.sense) - v(xtalc.xbias.foot)
let reference_drop = v(xtalc.xbias.reference) - v(xtalc.xbias.foot)
let replica_error = (replica_drop / reference_drop - 1) * 100
echo "vcn_v = $&vcn"
echo "vcn_headroom_mv = $&headroom_mv"
echo "overdrive_v = $&overdrive"
echo "replica_error_pct = $&replica_error"
let mirror_v = v(xtalc.xbias.mirror)
echo "mirror_v = $&mirror_v"

* LOOP GAIN
ac dec 40 10 1g
let zclosed = v(xtalc.vcn)
alter cbreakplus = 1
alter cbreakminus = 1
ac dec 40 10 1g
let zopen = v(xtalc.vcn)
let loop = zopen / ac1.zclosed - 1
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0
meas ac unity_deg find loop_deg when loop_db=0
meas ac dc_gain_db find loop_db at=10
let margin = 180 + unity_deg
let unity_khz = unity_hz / 1e3
echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_khz = $&unity_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
