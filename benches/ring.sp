ring-down after five carrier periods at the highest Q code
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc_cal.spice
.include cells/talc.spice
.param dcap=200f ft3=0 ft2=0 ft1=0 ft0=0 qt2=1 qt1=1 qt0=1
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u

* CARRIER, FIVE PERIODS THEN HELD
VCAR CARS 0 pwl(0 0 0.02u 1.8 1u 1.8 1.02u 0 2u 0 2.02u 1.8 3u 1.8 3.02u 0 4u 0 4.02u 1.8 5u 1.8
+ 5.02u 0 6u 0 6.02u 1.8 7u 1.8 7.02u 0 8u 0 8.02u 1.8 9u 1.8 9.02u 0)
VCARB CARBS 0 pwl(0 1.8 0.02u 0 1u 0 1.02u 1.8 2u 1.8 2.02u 0 3u 0 3.02u 1.8 4u 1.8 4.02u 0 5u 0
+ 5.02u 1.8 6u 1.8 6.02u 0 7u 0 7.02u 1.8 8u 1.8 8.02u 0 9u 0 9.02u 1.8)

.control
save xtalc.aoutp xtalc.aoutn vdd
set wr_singlescale

* FTRIM 0
tran 20n 90u 0 20n
let ring = v(xtalc.aoutp) - v(xtalc.aoutn)
wrdata ring_code0.txt ring
let supply = v(vdd)[length(v(vdd)) - 1]

* FTRIM 15
alter @VF3[dc] = $&supply
alter @VF2[dc] = $&supply
alter @VF1[dc] = $&supply
alter @VF0[dc] = $&supply
tran 20n 90u 0 20n
let ring = v(xtalc.aoutp) - v(xtalc.aoutn)
wrdata ring_code15.txt ring
.endc
.end
