* Set dcap and the trim bits ft3..ft0 and qt2..qt0 (1 = VDD) by .param, and drive VDD, IREF
* (from a supply of its own at REFS), CARS and CARBS.

* CARRIER SOURCE RESISTANCE
* silent in .noise, because only the IP's noise is specified
RCAR CARS CAR 1k noisy=0
RCARB CARBS CARB 1k noisy=0

* SENSOR
CSP CAR SNSP {2p + dcap}
CSN CAR SNSN {2p - dcap}
CPP SNSP 0 5p
CPN SNSN 0 5p

* TRIM PINS
VF3 FTRIM3 0 {ft3 * vdd}
VF2 FTRIM2 0 {ft2 * vdd}
VF1 FTRIM1 0 {ft1 * vdd}
VF0 FTRIM0 0 {ft0 * vdd}
VQ2 QTRIM2 0 {qt2 * vdd}
VQ1 QTRIM1 0 {qt1 * vdd}
VQ0 QTRIM0 0 {qt0 * vdd}

* LOADS
CLP OUTP 0 2p
CLN OUTN 0 2p
