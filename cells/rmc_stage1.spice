.subckt rmc_stage1 VDD VSS SNSP SNSN CARB VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ QTRIM2 QTRIM1 QTRIM0 PARKB PARK O1P O1N

* SENSE NODES
XCBP SNSP CARB sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62        ; 2 pF, equal to the sensor's rest value
XCBN SNSN CARB sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XRBP SNSP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1076        ; 1 Mohm, corner well below 500 kHz with 9 pF
XRBN SNSN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1076

* INPUT CAPACITOR CD
XCDP G1P SNSP sky130_fd_pr__cap_mim_m3_1 w=43.25 l=43.25           ; 3.77 pF, 3.97 pF with the plate fringe that extraction adds
XCDN G1N SNSN sky130_fd_pr__cap_mim_m3_1 w=43.25 l=43.25
XTDP SNSP G1P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_series cu=0.3685 wsw=0.42
XTDN SNSN G1N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_series cu=0.3685 wsw=0.42

* GATE NODE
* The drawn MIMs of the gate and output nodes sit under their targets by what the drawn core adds
* to VSS (0.64 pF on the gate, 0.37 pF on the output), so the codes and ratios hold after extraction.
* Cd/(Cd + Cg) near 0.28 trades the pair's noise against its swing, about 30 mV at full scale
XCGP G1P VSS sky130_fd_pr__cap_mim_m3_1 w=68.48 l=68.48            ; 9.42 pF at code 0
XCGN G1N VSS sky130_fd_pr__cap_mim_m3_1 w=68.48 l=68.48
XTGP G1P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.9819 wsw=0.92
XTGN G1N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.9819 wsw=0.92
XCFP G1P O1P sky130_fd_pr__cap_mim_m3_1 w=2 l=2                   ; smallest MIM, 9 fF; the inverters' contacts and the straps add 36 fF
XCFN G1N O1N sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* FEEDBACK RESISTOR
* 200 kohm per side as two bootstrapped segments, each seeing half the swing
XFAP G1P F1P O1P VCN VSS XCM VDD PARKB rmc_fbseg cx=0.72 cy=1.53 w=3
XFBP F1P O1P O1P VCN VSS XCM VDD PARKB rmc_fbseg cx=2.19 cy=0.0675 w=3
XFPP G1P VCP O1P VDD sky130_fd_pr__pfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84   ; weak enough to stay under target at ff_hot
XFAN G1N F1N O1N VCN VSS XCM VDD PARKB rmc_fbseg cx=0.72 cy=1.53 w=3
XFBN F1N O1N O1N VCN VSS XCM VDD PARKB rmc_fbseg cx=2.19 cy=0.0675 w=3
XFPN G1N VCP O1N VDD sky130_fd_pr__pfet_01v8 w=0.63 l=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* INVERTERS
* wide pfet keeps |VGS| low for headroom at ss_cold; lvt nfet for the same reason
XMPP O1P G1P VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMNP O1P G1P T1 VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMPN O1N G1N VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMNN O1N G1N T1 VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=2 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8
XMT T1 TG VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=2 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.28   ; 30 bias units, 30 uA
XRTP VBN TG VSS sky130_fd_pr__res_high_po w=0.35 l=1076 ; 1 Mohm a side, the tail's DC from VBN; corner near 50 kHz with the gate
XRTN VBN TG VSS sky130_fd_pr__res_high_po w=0.35 l=1076
XKTP TG PARK VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; park switch, one a side; holds the tail's gate on VBN while the outputs settle
XKTN TG PARK VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTP O1P TG sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 ; 0.5 pF, output common mode into the tail's gate
XCTN O1N TG sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* Q CURRENT SOURCES
XMQP O1P VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; half the Q diode's width, 0.59 uA at tt
XMQN O1N VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CROSS-COUPLED PAIR
* gates driven through a 0.12 divider (0.10 with the pair's own gate capacitance), so their swing
* stays near 20 mV at full scale
XCAP O1N XGP sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCBQP XGP VDD sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
XCAN O1P XGN sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XCBQN XGN VDD sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
* The gates take their DC from the outputs' common-mode tap. Taken from the opposite output, the
* bias resistor passes signal beside XCAP and XCAN and leads the gate drive by 30 deg, which detunes with level.
XRMP O1P XCM VSS sky130_fd_pr__res_high_po w=0.35 l=5384                 ; 5 Mohm, 0.2 uS on each output
XRMN O1N XCM VSS sky130_fd_pr__res_high_po w=0.35 l=5384
XRXP XCM XGP VSS sky130_fd_pr__res_high_po w=0.35 l=4306                  ; 4 Mohm, its noise reaches the pair
XRXN XCM XGN VSS sky130_fd_pr__res_high_po w=0.35 l=4306
* PARK joins both outputs, the tap and the cross-coupled gates while the chain wakes, so the tap and the
* isolated p-well on it settle with the outputs instead of through 2.5 Mohm.
XKMP O1P PARK XCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; lvt, conducts at 0.55 V at ss_cold; off, its gate sits below both ends
XKMN O1N PARK XCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKXP XCM PARK XGP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKXN XCM PARK XGN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* QTRIM segments, weights 1 2 4 of a 16.5 um unit, wide enough to give back the Q that the drawn
* core's coupling from output to gate takes
* A segment is switched at its gate, pulled to VDD when off, so no switch sits in the signal current.
* The pass switches are wide because their channel noise reaches the pair through its gm.
XX0P O1P QG0P VDD VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
XE0P XGP QTRIM0 QG0P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0P QG0P QTRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XX1P O1P QG1P VDD VDD sky130_fd_pr__pfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XE1P XGP QTRIM1 QG1P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1P QG1P QTRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XX2P O1P QG2P VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=2 ad=9.57 as=19.14 pd=66.58 ps=133.16
XE2P XGP QTRIM2 QG2P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2P QG2P QTRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XX0N O1N QG0N VDD VDD sky130_fd_pr__pfet_01v8 w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
XE0N XGN QTRIM0 QG0N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0N QG0N QTRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XX1N O1N QG1N VDD VDD sky130_fd_pr__pfet_01v8 w=33 l=0.5 ad=9.57 as=9.57 pd=66.58 ps=66.58
XE1N XGN QTRIM1 QG1N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1N QG1N QTRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XX2N O1N QG2N VDD VDD sky130_fd_pr__pfet_01v8 w=66 l=0.5 nf=2 ad=9.57 as=19.14 pd=66.58 ps=133.16
XE2N XGN QTRIM2 QG2N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2N QG2N QTRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT NODE
XCOP O1P VSS sky130_fd_pr__cap_mim_m3_1 w=41.76 l=41.76             ; 3.49 pF at code 0, stage 2's input and the tail taps add the rest
XCON O1N VSS sky130_fd_pr__cap_mim_m3_1 w=41.76 l=41.76
XTOP O1P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.3931 wsw=0.42
XTON O1N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.3931 wsw=0.42
.ends rmc_stage1
