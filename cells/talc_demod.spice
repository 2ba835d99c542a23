.subckt talc_demod VDD VSS CAR FAST INP INN OUTP OUTN CK PD

* CLOCK INVERTERS
* The first inverter may see CAR 0.18 V above a 1.62 V VDD, which only turns its PMOS harder off.
* It is a NAND with the complement of PD, which stops CK low in power-down. The logic on CLK then keeps
* its state. CAR sits next to VSS in the stack, so its edges move no charge from VDD while stopped.
XINVBN clockstack CAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits crowbar on the 20 ns carrier edge
XSTOPN CKB pdbar clockstack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, leaks little at 105 C; wide, adds a fifth to the long nfet's resistance
XINVBP CKB CAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, limits crowbar on the 20 ns carrier edge
XSTOPP CKB pdbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
XINVN CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives eight small gates
XINVP CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives eight small gates

* REBIAS REFERENCE
* PD opens the divider at its top, so REBIAS, the coupled nodes and the outputs rest at VSS.
XREBIASSWITCH dividertop PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, since a minimum length leaks 70 nA at ff_hot; about 12 kOhm beside 2.8 MOhm
XRTOP dividertop REBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=2800 ; 0.5 uA divider current
XRBOTTOM REBIAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800 ; 0.4 V at 1.8 V
XCREBIAS REBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, quiets the divider

* INPUT COUPLING
* Bottom plates face the coupled nodes so that their parasitic divides the signal instead of loading the 100 kOhm source.
XCCOUPLEP INP COUPLEDP sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF, about 25x the coupled node's own capacitance
XCCOUPLEN INN COUPLEDN sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF, about 25x the coupled node's own capacitance
XRBIASP COUPLEDP REBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=4000 ; 4 MOhm, balances input conductance against poly capacitance
XRBIASN COUPLEDN REBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=4000 ; 4 MOhm, balances input conductance against poly capacitance

* CHOPPING SWITCHES
* CK high passes each input straight through, CK low crosses them.
XSWPPN COUPLEDP CK FILTERP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on-resistance far below the filter resistor
XSWPPP COUPLEDP CKB FILTERP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little conduction at 0.4 V
XSWNNN COUPLEDN CK FILTERN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on-resistance far below the filter resistor
XSWNNP COUPLEDN CKB FILTERN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little conduction at 0.4 V
XSWPNN COUPLEDP CKB FILTERN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on-resistance far below the filter resistor
XSWPNP COUPLEDP CK FILTERN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little conduction at 0.4 V
XSWNPN COUPLEDN CKB FILTERP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, on-resistance far below the filter resistor
XSWNPP COUPLEDN CK FILTERP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little conduction at 0.4 V

* OUTPUT LOW-PASS
XRFILTERP FILTERP OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=1500 ; 1.5 MOhm, lighter input load than 1 MOhm
XRFILTERN FILTERN OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=1500 ; 1.5 MOhm, lighter input load than 1 MOhm
XCFILTERP OUTP FOOTP sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7 pF, tau about 13 us with the 2 pF load
XCFILTERN OUTN FOOTN sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7 pF, tau about 13 us with the 2 pF load

* FAST FILTER
* FAST opens the 7 pF bottom plates, leaving tau near 3 us for the calibration's steps. The switches sit
* on the bottom plates, at VSS in read-out, so they carry no signal and see full gate drive.
XFASTN FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XFASTP FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XFOOTP FOOTP FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kOhm, 14 ns against 7 pF
XFOOTN FOOTN FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 2 kOhm, 14 ns against 7 pF

* POWER-DOWN COMPLEMENT
XPOWERDOWNN pdbar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
XPOWERDOWNP pdbar PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C

* WIRE LOADS
CWCKB CKB VSS 5f
CWREBIAS REBIAS VSS 5f
CWCOUPLEDP COUPLEDP VSS 5f
CWCOUPLEDN COUPLEDN VSS 5f
CWFILTERP FILTERP VSS 5f
CWFILTERN FILTERN VSS 5f
CWFOOTP FOOTP VSS 5f
CWFOOTN FOOTN VSS 5f
CWFASTB FASTB VSS 5f
CWCLOCKSTACK clockstack VSS 5f
CWDIVIDERTOP dividertop VSS 5f
CWPDBAR pdbar VSS 5f

.ends talc_demod
