talc_demod rectified output, supply current and input admittance

.include cells/talc_demod.spice

.param vcm=0.9

* SUPPLIES
V0 VDD0 0 {vdd}
V100 VDD100 0 {vdd}
V200 VDD200 0 {vdd}
VFAST VDDFAST 0 {vdd}

* CARRIER
VCAR CARRIER 0 pulse(0 1.8 0 20n 20n 980n 2u)
RCAR0 CARRIER CAR0 1k
RCAR100 CARRIER CAR100 1k
RCAR200 CARRIER CAR200 1k
RCARFAST CARRIER CARFAST 1k

* INPUTS
* The sine is delayed by half an edge so that its peak sits at the middle of the carrier's high half.
VINP0 SOURCEP0 0 {vcm}
VINN0 SOURCEN0 0 {vcm}
VINP100 SOURCEP100 0 sin({vcm} 0.1 500k 10n)
VINN100 SOURCEN100 0 sin({vcm} -0.1 500k 10n)
VINP200 SOURCEP200 0 dc {vcm} ac 1 sin({vcm} 0.2 500k 10n)
VINN200 SOURCEN200 0 sin({vcm} -0.2 500k 10n)
VINPFAST SOURCEPFAST 0 sin({vcm} 0.2 500k 10n)
VINNFAST SOURCENFAST 0 sin({vcm} -0.2 500k 10n)
RINP0 SOURCEP0 INP0 100k
RINN0 SOURCEN0 INN0 100k
RINP100 SOURCEP100 INP100 100k
RINN100 SOURCEN100 INN100 100k
RINP200 SOURCEP200 INP200 100k
RINN200 SOURCEN200 INN200 100k
RINPFAST SOURCEPFAST INPFAST 100k
RINNFAST SOURCENFAST INNFAST 100k

* DEMODULATORS AND LOADS
Xdemod0 VDD0 0 CAR0 0 INP0 INN0 OUTP0 OUTN0 CK0 0 talc_demod
Xdemod100 VDD100 0 CAR100 0 INP100 INN100 OUTP100 OUTN100 CK100 0 talc_demod
Xdemod200 VDD200 0 CAR200 0 INP200 INN200 OUTP200 OUTN200 CK200 0 talc_demod
XdemodFAST VDDFAST 0 CARFAST VDDFAST INPFAST INNFAST OUTPFAST OUTNFAST CKFAST 0 talc_demod
CLP0 OUTP0 0 2p
CLN0 OUTN0 0 2p
CLP100 OUTP100 0 2p
CLN100 OUTN100 0 2p
CLP200 OUTP200 0 2p
CLN200 OUTN200 0 2p
CLPFAST OUTPFAST 0 2p
CLNFAST OUTNFAST 0 2p

.control
save OUTP0 OUTN0 OUTP100 OUTN100 OUTP200 OUTN200 OUTPFAST OUTNFAST v200#branch SOURCEP200 INP200

* RECTIFIED OUTPUT
tran 5n 160u 0 10n
let diff0 = v(OUTP0) - v(OUTN0)
let diff100 = v(OUTP100) - v(OUTN100)
let diff200 = v(OUTP200) - v(OUTN200)
meas tran avg0 avg diff0 from=140u to=160u
meas tran avg100 avg diff100 from=140u to=160u
meas tran avg200 avg diff200 from=140u to=160u
meas tran supply200 avg v200#branch from=140u to=160u
let out0_mv = avg0 * 1e3
let out100_mv = avg100 * 1e3
let out200_mv = avg200 * 1e3
let gain_ratio = avg200 / (2 / pi * 0.4)
let idd_ua = -supply200 * 1e6
echo "out0_mv = $&out0_mv"
echo "out100_mv = $&out100_mv"
echo "out200_mv = $&out200_mv"
echo "gain_ratio = $&gain_ratio"
echo "idd_ua = $&idd_ua"

* FAST FILTER
* The calibration's filter, with the 7 pF MIMs open: its output against the read-out's, and the
* ripple that the calibration's second pole must remove.
let difffast = v(OUTPFAST) - v(OUTNFAST)
meas tran avgfast avg difffast from=140u to=160u
meas tran topfast max difffast from=140u to=160u
meas tran bottomfast min difffast from=140u to=160u
meas tran reach when difffast=0.63*avgfast rise=1
let fast_ratio = avgfast / avg200
let fast_ripple_pct = 100 * (topfast - bottomfast) / 2 / avgfast
let fast_rise_us = reach * 1e6
echo "fast_ratio = $&fast_ratio"
echo "fast_ripple_pct = $&fast_ripple_pct"
echo "fast_rise_us = $&fast_rise_us"

* INPUT ADMITTANCE
* The carrier sits at 0 V in the AC operating point, so the switches stay in the crossed state here.
ac lin 1 500k 500k
let admittance = (v(SOURCEP200) - v(INP200)) / (100k * v(INP200))
let gin_us = real(admittance) * 1e6
let cin_ff = imag(admittance) / (2 * pi * 500k) * 1e15
echo "gin_us = $&gin_us"
echo "cin_ff = $&cin_ff"
.endc

.end
