demodulated offset at zero capacitance change
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc.spice
.param dcap=0 ft3=0 ft2=1 ft1=1 ft0=1 qt2=1 qt1=0 qt0=0
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VCAR CARS 0 pulse(0 1.8 0 20n 20n 980n 2u)
VCARB CARBS 0 pulse(1.8 0 0 20n 20n 980n 2u)

.control
save outp outn
tran 20n 150u 0 20n
let out = v(outp) - v(outn)
meas tran offset avg out from=130u to=150u
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
