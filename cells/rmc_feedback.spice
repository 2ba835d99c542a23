* BOOTSTRAPPED TRIODE SEGMENT
* One series segment of a feedback resistor, from A (gate side) to B. Its gate hangs from VCN
* through 4 Mohm and follows the stage output O through CX:CY. Set cx/(cx + cy) to 1.29 times
* the segment's mid-point share of the output swing, so the gate tracks the channel and the body
* effect together. With the gate fixed at VCN the segment rectifies the swing into a common-mode
* shift and its conductance grows with level.
* BODY is an isolated p-well (deep n-well) on the stage's common-mode tap. With the body at VSS
* the threshold carried about 0.17 V of body effect at the output common mode, and VCN ran into
* the servo amplifier's top at the hot corners.
* PARKB low, in power-down and for about 25 us after it, ties G to VCN, so the output's step at
* wake-up reaches no gate.
.subckt rmc_fbseg A B O VCN VSS BODY VDD PARKB cx=0.5 cy=0.5 w=2
XM A G B BODY sky130_fd_pr__nfet_01v8_lvt w={w} l=12 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}   ; w=1 is one bias unit, 300 kohm; l=12 doubles the overdrive
XCX O G sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cx)} l={sqrt(500*cx)}
XCY G VSS sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cy)} l={sqrt(500*cy)}
XR VCN G VSS sky130_fd_pr__res_high_po w=0.35 l=4300                            ; 4 Mohm, 2 deg at 500 kHz
XP G PARKB VCN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; park switch; smallest that draws clean, 1 fF on G against CY, off with its gate 0.1 V or more above both ends
.ends rmc_fbseg
