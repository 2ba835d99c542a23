* SHUNT ARRAY
* node to VSS; cu is the weight-1 MIM in pF, wsw the weight-1 switch width in um
.subckt rmc_ftrim_shunt NODE VSS B3 B2 B1 B0 cu=1 wsw=1
* weight 1
XC0 NODE X0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cu)} l={sqrt(500*cu)}
XS0 X0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
* weight 2
XC1 NODE X1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1000*cu)} l={sqrt(1000*cu)}
XS1 X1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w={2*wsw} l=0.15 ad={0.58*wsw} as={0.58*wsw} pd={4*wsw+0.58} ps={4*wsw+0.58}
* weight 4
XC2 NODE X2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2000*cu)} l={sqrt(2000*cu)}
XS2 X2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w={4*wsw} l=0.15 ad={1.16*wsw} as={1.16*wsw} pd={8*wsw+0.58} ps={8*wsw+0.58}
* weight 8
XC3 NODE X3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4000*cu)} l={sqrt(4000*cu)}
XS3 X3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w={8*wsw} l=0.15 ad={2.32*wsw} as={2.32*wsw} pd={16*wsw+0.58} ps={16*wsw+0.58}
.ends rmc_ftrim_shunt

* SERIES ARRAY
* beside Cd: the switch sits on the A side and the MIM on the B side, so an open segment leaves
* only its switch junction on B; A must sit low enough for the lvt switch to turn on
.subckt rmc_ftrim_series A B VSS B3 B2 B1 B0 cu=1 wsw=1
* weight 1
XS0 A B0 X0 VSS sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
XC0 B X0 sky130_fd_pr__cap_mim_m3_1 w={sqrt(500*cu)} l={sqrt(500*cu)}
* weight 2
XS1 A B1 X1 VSS sky130_fd_pr__nfet_01v8_lvt w={2*wsw} l=0.15 ad={0.58*wsw} as={0.58*wsw} pd={4*wsw+0.58} ps={4*wsw+0.58}
XC1 B X1 sky130_fd_pr__cap_mim_m3_1 w={sqrt(1000*cu)} l={sqrt(1000*cu)}
* weight 4
XS2 A B2 X2 VSS sky130_fd_pr__nfet_01v8_lvt w={4*wsw} l=0.15 ad={1.16*wsw} as={1.16*wsw} pd={8*wsw+0.58} ps={8*wsw+0.58}
XC2 B X2 sky130_fd_pr__cap_mim_m3_1 w={sqrt(2000*cu)} l={sqrt(2000*cu)}
* weight 8
XS3 A B3 X3 VSS sky130_fd_pr__nfet_01v8_lvt w={8*wsw} l=0.15 ad={2.32*wsw} as={2.32*wsw} pd={16*wsw+0.58} ps={16*wsw+0.58}
XC3 B X3 sky130_fd_pr__cap_mim_m3_1 w={sqrt(4000*cu)} l={sqrt(4000*cu)}
.ends rmc_ftrim_series
