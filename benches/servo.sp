servo loop gain of talc_bias
.include cells/talc_bias.spice

* SUPPLIES AND REFERENCE
Vdd VDD 0 {vdd}
Vrefsupply REFSUPPLY 0 {vdd}
Iref REFSUPPLY IREF 1u
Vloadsupply LOADSUPPLY 0 {vdd}
Vcommon COMMON 0 {0.5*vdd}

Xbias VDD 0 IREF VCN VCP VBN VBQ talc_bias

* CORE LOADS
Xfeedback COMMON VCN COMMON 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6
Xtails LOADSUPPLY VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
Xqsources 0 VBQ LOADSUPPLY LOADSUPPLY sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30

* LOOP PROBE
* The loop closes inside the block, so no series probe fits. A test current goes into VCN, and the
* loop gain follows from Blackman's formula T = Zopen/Zclosed - 1. Zopen is taken with both amplifier
* inputs (nets sense and reference) shorted to ground for AC, which leaves the DC point untouched.
* Both must be shorted because the replica current also moves the reference through net foot.
Iprobe 0 VCN dc 0 ac 1
Cbreakplus xbias.sense 0 1e-21
Cbreakminus xbias.reference 0 1e-21

.control
save v(vcn) v(xbias.foot)
op
let threshold = @m.xbias.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
let overdrive = v(vcn) - v(xbias.foot) - threshold
echo "vcn_v = $&v(vcn)"
echo "overdrive_v = $&overdrive"

ac dec 40 10 1g
let zclosed = v(vcn)
alter cbreakplus = 1
alter cbreakminus = 1
ac dec 40 10 1g
let zopen = v(vcn)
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
