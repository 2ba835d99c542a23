.subckt rmc_stage2 VDD VSS O1P O1N VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0 PARKB PARK O2P O2N

* INPUT CAPACITOR CD
XCDP G2P O1P sky130_fd_pr__cap_mim_m3_1 w=20.81 l=20.81             ; 0.88 pF, 0.92 pF with the plate fringe
XCDN G2N O1N sky130_fd_pr__cap_mim_m3_1 w=20.81 l=20.81
XTDP O1P G2P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_series cu=0.08526 wsw=0.42
XTDN O1N G2N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_series cu=0.08526 wsw=0.42

* GATE NODE
* The gate and output MIMs are drawn under their targets by what the drawn core adds to VSS.
* Cd/(Cd + Cg) of 0.078 keeps the pair's input-referred noise low. The 0.4 pF Cf damps the stage
* in return, so its gain, its gate swing and its phase at the carrier stay near those of a 0.05 share.
XCGP G2P VSS sky130_fd_pr__cap_mim_m3_1 w=70.88 l=70.88            ; 10.1 pF at code 0, 10.8 pF with the layout
XCGN G2N VSS sky130_fd_pr__cap_mim_m3_1 w=70.88 l=70.88
XTGP G2P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=1.049 wsw=1.0
XTGN G2N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=1.049 wsw=1.0
XCFP G2P O2P sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5               ; 0.37 pF, 0.40 pF with the straps' coupling
XCFN G2N O2N sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5

* FEEDBACK RESISTOR
* 400 kohm per side as four bootstrapped segments, for the larger output swing
XFAP G2P F1P O2P VCN VSS XCM VDD PARKB rmc_fbseg cx=0.36 cy=1.89 w=3
XFBP F1P F2P O2P VCN VSS XCM VDD PARKB rmc_fbseg cx=1.08 cy=1.17 w=3
XFCP F2P F3P O2P VCN VSS XCM VDD PARKB rmc_fbseg cx=1.83 cy=0.427 w=3
XFDP F3P O2P O2P VCN VSS XCM VDD PARKB rmc_fbseg cx=2.19 cy=0.0675 w=3
XFPP G2P VCP O2P VDD sky130_fd_pr__pfet_01v8 w=0.63 l=16 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XFAN G2N F1N O2N VCN VSS XCM VDD PARKB rmc_fbseg cx=0.36 cy=1.89 w=3
XFBN F1N F2N O2N VCN VSS XCM VDD PARKB rmc_fbseg cx=1.08 cy=1.17 w=3
XFCN F2N F3N O2N VCN VSS XCM VDD PARKB rmc_fbseg cx=1.83 cy=0.427 w=3
XFDN F3N O2N O2N VCN VSS XCM VDD PARKB rmc_fbseg cx=2.19 cy=0.0675 w=3
XFPN G2N VCP O2N VDD sky130_fd_pr__pfet_01v8 w=0.63 l=16 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* INVERTERS
* a quarter of stage 1 at the same current density, so both stages share one common mode
XMPP O2P G2P VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMNP O2P G2P T2 VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=2 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMPN O2N G2N VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMNN O2N G2N T2 VSS sky130_fd_pr__nfet_01v8_lvt w=45 l=2 nf=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
XMT T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=75 l=2 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74   ; 7.5 bias units, 7.5 uA

* Q CURRENT SOURCES
XMQP O2P VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58   ; 0.75 of the Q diode's width, 0.79 uA at tt
XMQN O2N VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* CROSS-COUPLED PAIR
* fixed and small, through a 0.15 divider, biased from the common-mode tap as in stage 1
XCAP O2N XGP sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCBQP XGP VDD sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XCAN O2P XGN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCBQN XGN VDD sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XRMP O2P XCM VSS sky130_fd_pr__res_high_po w=0.35 l=5384
XRMN O2N XCM VSS sky130_fd_pr__res_high_po w=0.35 l=5384
XRXP XCM XGP VSS sky130_fd_pr__res_high_po w=0.35 l=2153
XRXN XCM XGN VSS sky130_fd_pr__res_high_po w=0.35 l=2153
* PARK joins both outputs, the tap and the cross-coupled gates while the chain wakes, so the tap and the
* isolated p-well on it settle with the outputs instead of through 2.5 Mohm.
XKMP O2P PARK XCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; lvt, conducts at 0.55 V at ss_cold; off, its gate sits below both ends
XKMN O2N PARK XCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKXP XCM PARK XGP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKXN XCM PARK XGN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XXP O2P XGP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XXN O2N XGN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT NODE
XCOP O2P VSS sky130_fd_pr__cap_mim_m3_1 w=11.32 l=11.32             ; 0.26 pF at code 0
XCON O2N VSS sky130_fd_pr__cap_mim_m3_1 w=11.32 l=11.32
XTOP O2P VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.02531 wsw=0.42
XTON O2N VSS FTRIM3 FTRIM2 FTRIM1 FTRIM0 rmc_ftrim_shunt cu=0.02531 wsw=0.42
.ends rmc_stage2
