supply power while reading out, with the supply of the reference current
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=100f ft3=1 ft2=0 ft1=0 ft0=0 qt2=1 qt1=0 qt0=0
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VCAR CARS 0 pulse(0 1.8 0 20n 20n 980n 2u)
VCARB CARBS 0 pulse(1.8 0 0 20n 20n 980n 2u)

.control
save i(vdd) i(vref) vdd
tran 20n 50u 0 20n
let core = -i(vdd) * v(vdd)
let reference = -i(vref) * v(vdd)
meas tran core_power avg core from=30u to=50u
meas tran reference_power avg reference from=30u to=50u
let vdd_uw = core_power * 1e6
let iref_uw = reference_power * 1e6
let power = vdd_uw + iref_uw
echo "vdd_uw = $&vdd_uw"
echo "iref_uw = $&iref_uw"
echo "power_uw = $&power"
.endc
.end
