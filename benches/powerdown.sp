supply current in power-down, carrier running, with the parked levels of the core
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=200f ft3=0 ft2=1 ft1=1 ft0=1 qt2=1 qt1=0 qt0=0
.include benches/sensor.spice

* POWERED-DOWN CIRCUIT
XTALC VDD 0 CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ 0 0 0 0 0 0 COMP CLK PD talc

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VPD PD 0 {vdd}
VCAR CARS 0 pulse(0 1.8 0 20n 20n 980n 2u)
VCARB CARBS 0 pulse(1.8 0 0 20n 20n 980n 2u)

* RESULT LATCH
* talc_cal's result latch has no reset, and the operating point can find it balanced, where it draws
* tens of microamperes. The initial condition holds one side low through the operating point only.
* A nodeset is not enough, because gmin stepping drops it.
.ic v(xtalc.xcal.result)=0

.control
save i(vdd) i(vref) vdd xtalc.vcn xtalc.vbn xtalc.vbq xtalc.ck clk iref
+ xtalc.xcore.xs1_g1p xtalc.xcore.xs1_g1n xtalc.xcore.o1p xtalc.xcore.o1n
+ xtalc.xcore.xs2_g2p xtalc.xcore.xs2_g2n xtalc.aoutp xtalc.aoutn

* CURRENT WITH THE CARRIER
* PD is high through the operating point, so the transient starts in the parked state. The current
* is averaged over whole periods, in which the charge that the carrier couples into VDD cancels. The
* parked gates drift by about 2 mV over the first 50 us as the carrier pumps them, and that charging
* current is as large as the leakage at the cold corners, so the average starts at 100 us.
tran 20n 200u 0 20n
meas tran supply avg i(vdd) from=100u to=200u
meas tran reference avg i(vref) from=100u to=200u
let pd_current_na = -supply * 1e9
let iref_ua = -reference * 1e6
echo "pd_current_na = $&pd_current_na"
echo "iref_ua = $&iref_ua"

* PARKED LEVELS
let gate1 = (v(xtalc.xcore.xs1_g1p) + v(xtalc.xcore.xs1_g1n)) / 2
let output1 = (v(xtalc.xcore.o1p) + v(xtalc.xcore.o1n)) / 2
let gate2 = (v(xtalc.xcore.xs2_g2p) + v(xtalc.xcore.xs2_g2n)) / 2
let output2 = (v(xtalc.aoutp) + v(xtalc.aoutn)) / 2
meas tran gate1_level avg gate1 from=100u to=200u
meas tran output1_level avg output1 from=100u to=200u
meas tran gate2_level avg gate2 from=100u to=200u
meas tran output2_level avg output2 from=100u to=200u
meas tran gate1_start avg gate1 from=100u to=102u
meas tran gate1_end avg gate1 from=198u to=200u
meas tran vcn_level avg v(xtalc.vcn) from=100u to=200u
meas tran vbn_level avg v(xtalc.vbn) from=100u to=200u
meas tran vbq_level avg v(xtalc.vbq) from=100u to=200u
meas tran iref_level avg v(iref) from=100u to=200u
meas tran ck_swing pp v(xtalc.ck) from=100u to=200u
meas tran supply_level avg v(vdd) from=100u to=200u
let park_gate1_v = gate1_level
let park_output1_v = output1_level
let park_gate2_v = gate2_level
let park_output2_v = output2_level
let lower1 = (gate1_level + output1_level - abs(gate1_level - output1_level)) / 2
let lower2 = (gate2_level + output2_level - abs(gate2_level - output2_level)) / 2
let lowest = (lower1 + lower2 - abs(lower1 - lower2)) / 2
let park_drop_mv = (supply_level - lowest) * 1e3
let gate1_drift_uv = (gate1_end - gate1_start) * 1e6
let park_vcn_v = vcn_level
let park_vbn_mv = vbn_level * 1e3
let park_vbq_v = vbq_level
let iref_pin_v = iref_level
let ck_swing_mv = ck_swing * 1e3
echo "park_gate1_v = $&park_gate1_v"
echo "park_output1_v = $&park_output1_v"
echo "park_gate2_v = $&park_gate2_v"
echo "park_output2_v = $&park_output2_v"
echo "park_drop_mv = $&park_drop_mv"
echo "gate1_drift_uv = $&gate1_drift_uv"
echo "park_vcn_v = $&park_vcn_v"
echo "park_vbn_mv = $&park_vbn_mv"
echo "park_vbq_v = $&park_vbq_v"
echo "iref_pin_v = $&iref_pin_v"
echo "ck_swing_mv = $&ck_swing_mv"
.endc
.end
