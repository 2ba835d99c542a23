wake-up from power-down, against a twin that never powers down
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=200f ft3=0 ft2=0 ft1=0 ft0=0 qt2=1 qt1=0 qt0=0
.include benches/sensor.spice

* WAKING CIRCUIT
* PD is high through the operating point, so the transient starts from the parked state. It falls
* in a low half of the carrier, so the first clock edge after wake-up is a whole one.
.param fall=9.5u
XTALC VDD 0 CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ 0 0 0 0 0 0 COMP CLK PD talc
VPD PD 0 pwl(0 {vdd} {fall} {vdd} {fall + 10n} 0)

* PLAIN READ-OUT TWINS
* Both stay in read-out and give the plain output at +200 fF and the full scale, at the same carrier
* phase as the waking circuit. Each has its own sensor, reference and loads.
XPLUS VDD 0 CARPLUS CARBPLUS SNSPPLUS SNSNPLUS IREFPLUS FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ OUTPPLUS OUTNPLUS 0 0 0 0 0 0 COMPPLUS CLKPLUS 0 talc
RCARPLUS CARS CARPLUS 1k
RCARBPLUS CARBS CARBPLUS 1k
CSPPLUS CARPLUS SNSPPLUS {2p + dcap}
CSNPLUS CARPLUS SNSNPLUS {2p - dcap}
CPPPLUS SNSPPLUS 0 5p
CPNPLUS SNSNPLUS 0 5p
CLPPLUS OUTPPLUS 0 2p
CLNPLUS OUTNPLUS 0 2p
IREFPLUS REFS IREFPLUS 1u

XMINUS VDD 0 CARMINUS CARBMINUS SNSPMINUS SNSNMINUS IREFMINUS FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ OUTPMINUS OUTNMINUS 0 0 0 0 0 0 COMPMINUS CLKMINUS 0 talc
RCARMINUS CARS CARMINUS 1k
RCARBMINUS CARBS CARBMINUS 1k
CSPMINUS CARMINUS SNSPMINUS {2p - dcap}
CSNMINUS CARMINUS SNSNMINUS {2p + dcap}
CPPMINUS SNSPMINUS 0 5p
CPNMINUS SNSNMINUS 0 5p
CLPMINUS OUTPMINUS 0 2p
CLNMINUS OUTNMINUS 0 2p
IREFMINUS REFS IREFMINUS 1u

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VCAR CARS 0 dc 0 ac 1 pulse(0 1.8 0 20n 20n 980n 2u)
VCARB CARBS 0 dc 1.8 ac 1 180 pulse(1.8 0 0 20n 20n 980n 2u)

.control
save pd vdd outp outn outpplus outnplus outpminus outnminus xtalc.vcn xtalc.vbn xtalc.vbq xplus.aoutp xplus.aoutn
+ xtalc.xcore.o1p xtalc.xcore.o1n xtalc.aoutp xtalc.aoutn

* TRIM CODE
* Away from its best code the read-out follows every small shift of f0 while the feedback gates
* settle, so the code is the one of largest response at the carrier, found on the plus twin.
op
let supply = v(vdd)
set supply = $&supply
set code = 0
set largest = 0
set best = 0
repeat 16
  let level3 = floor($code / 8) * $supply
  let level2 = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  let level0 = ($code - 2 * floor($code / 2)) * $supply
  alter @VF3[dc] = $&level3
  alter @VF2[dc] = $&level2
  alter @VF1[dc] = $&level1
  alter @VF0[dc] = $&level0
  ac lin 1 500k 500k
  let response = mag(v(xplus.aoutp) - v(xplus.aoutn))
  if response > $largest
    set largest = $&response
    set best = $code
  end
  let next = $code + 1
  set code = $&next
end
let level3 = floor($best / 8) * $supply
let level2 = (floor($best / 4) - 2 * floor($best / 8)) * $supply
let level1 = (floor($best / 2) - 2 * floor($best / 4)) * $supply
let level0 = ($best - 2 * floor($best / 2)) * $supply
alter @VF3[dc] = $&level3
alter @VF2[dc] = $&level2
alter @VF1[dc] = $&level1
alter @VF0[dc] = $&level0
echo "wake_code = $best"

* RESUME
tran 20n 320u 0 20n
let pdlevel = v(pd)
let vcn = v(xtalc.vcn)
let vbn = v(xtalc.vbn)
let vbq = v(xtalc.vbq)
let cm1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let cm2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2
let out_waking = v(outp) - v(outn)
let out_plain = v(outpplus) - v(outnplus)
let out_negative = v(outpminus) - v(outnminus)

* PERIOD MEANS
* Stage 1's common mode carries about 40 mV of carrier ripple at +200 fF, so every node is judged
* by its mean over the carrier period that ends at each sample of a uniform 20 ns grid.
linearize pdlevel vcn vbn vbq cm1 cm2 out_waking out_plain out_negative
meas tran falling when pdlevel=0.9 fall=1
let samples = length(time)
let period = 100
let last = samples - 1
let ends = time[period,last]
let sums = avg(vcn) * (vector(samples) + 1)
let vcn_mean = (sums[period,last] - sums[0,last-period]) / period
let sums = avg(vbn) * (vector(samples) + 1)
let vbn_mean = (sums[period,last] - sums[0,last-period]) / period
let sums = avg(vbq) * (vector(samples) + 1)
let vbq_mean = (sums[period,last] - sums[0,last-period]) / period
let sums = avg(cm1) * (vector(samples) + 1)
let cm1_mean = (sums[period,last] - sums[0,last-period]) / period
let sums = avg(cm2) * (vector(samples) + 1)
let cm2_mean = (sums[period,last] - sums[0,last-period]) / period

* SETTLING
* Each node's final value is its mean over the last ten periods. It has settled after the last
* period mean outside 10 mV of that value.
meas tran vcn_final avg vcn from=300u to=320u
meas tran vbn_final avg vbn from=300u to=320u
meas tran vbq_final avg vbq from=300u to=320u
meas tran cm1_final avg cm1 from=300u to=320u
meas tran cm2_final avg cm2 from=300u to=320u
let vcn_wake_us = (vecmax((abs(vcn_mean - vcn_final) gt 0.01) * ends) - falling) * 1e6
let vbn_wake_us = (vecmax((abs(vbn_mean - vbn_final) gt 0.01) * ends) - falling) * 1e6
let vbq_wake_us = (vecmax((abs(vbq_mean - vbq_final) gt 0.01) * ends) - falling) * 1e6
let cm1_wake_us = (vecmax((abs(cm1_mean - cm1_final) gt 0.01) * ends) - falling) * 1e6
let cm2_wake_us = (vecmax((abs(cm2_mean - cm2_final) gt 0.01) * ends) - falling) * 1e6
echo "vcn_wake_us = $&vcn_wake_us"
echo "vbn_wake_us = $&vbn_wake_us"
echo "vbq_wake_us = $&vbq_wake_us"
echo "cm1_wake_us = $&cm1_wake_us"
echo "cm2_wake_us = $&cm2_wake_us"
let bias_us = (vcn_wake_us + vbn_wake_us + abs(vcn_wake_us - vbn_wake_us)) / 2
let bias_us = (bias_us + vbq_wake_us + abs(bias_us - vbq_wake_us)) / 2
let stages_us = (cm1_wake_us + cm2_wake_us + abs(cm1_wake_us - cm2_wake_us)) / 2
let wake_us = (bias_us + stages_us + abs(bias_us - stages_us)) / 2
echo "wake_us = $&wake_us"

* READ-OUT 150 US AFTER PD FALLS
* The period that ends 150 us after PD falls, on the waking circuit and on both twins.
let read_end = falling + 150u
let read_start = read_end - 2u
meas tran waking avg out_waking from=$&read_start to=$&read_end
meas tran plain avg out_plain from=$&read_start to=$&read_end
meas tran negative avg out_negative from=$&read_start to=$&read_end
let full_scale_mv = (plain - negative) * 1e3
let wake_readout_error_pct = (waking - plain) / (plain - negative) * 100
echo "full_scale_mv = $&full_scale_mv"
echo "wake_readout_error_pct = $&wake_readout_error_pct"
.endc
.end
