common-mode rejection at 500 kHz, sense nodes to stage-2 output
.include cells/talc_core.spice
.include cells/talc_bias.spice
.include cells/talc_demod.spice
.include cells/talc.spice
.param dcap=100f ft3=0 ft2=1 ft1=1 ft0=1 qt2=1 qt1=0 qt0=0
.include benches/fixture.spice

* SUPPLIES AND REFERENCE
VDD VDD 0 {vdd}
VREF REFS 0 {vdd}
IREF REFS IREF 1u
VCAR CARS 0 dc 1.8 ac 1
VCARB CARBS 0 dc 0 ac 1 180

.control
* DIFFERENTIAL
ac lin 1 500k 500k
let differential = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / (v(snsp) - v(snsn)))

* COMMON MODE
* equal sensor halves and both plates driven in phase move only the sense nodes' common mode
alter CSP = 2p
alter CSN = 2p
alter @VCARB[acphase] = 0
ac lin 1 500k 500k
let common = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / ((v(snsp) + v(snsn)) / 2))
let cmrr = 20 * log10(ac1.differential / common)
let differential_db = 20 * log10(ac1.differential)
echo "differential_db = $&differential_db"
echo "cmrr_db = $&cmrr"
.endc
.end
