.subckt talc_bias VDD VSS IREF VCN VCP VBN VBQ PD PARKB PARK

* REFERENCE DIODE
Xdiode IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one core tail unit, so VBN gives 1 uA a unit
* The strap keeps the diode on its own pin. VBN carries only gate current, so it sits at the IREF level.
Xstrap IREF strap VSS sky130_fd_pr__res_high_po w=0.35 l=10 ; short strap, the VBN line stays well damped
Xbreak strap pdbar VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt and wide, conducts early in a supply ramp; far below the strap's 9 kOhm

* Q SOURCE BIAS
Xqsink VBQ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit copy, 1 uA
Xqdiode VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one Q source unit

* COMMON-MODE COPY
Xcommon common common VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; stage-1 pfet current density at 0.63 uA
* The shift resistor drops half the replica drop, so the replica straddles the copied level.
Xshift common foot VSS sky130_fd_pr__res_high_po w=0.35 l=48 ; 0.63 uA times 48 k equals 0.2 uA times 150 k
Xsink foot VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; unit copy, 1 uA for the copy and both branches

* REPLICA AND REFERENCE
* The replica's body is its own isolated p-well on the copied common mode, as in the core.
Xsource sense VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=8 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; about 0.19 uA, 57 mV across 300 k; long for matching
Xrep sense VCN foot common sky130_fd_pr__nfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; core feedback unit
Xrepp sense VCP foot VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; core feedback unit
Xrefsource reference VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=8 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; matches the replica source
Xref reference foot VSS sky130_fd_pr__res_high_po w=0.35 l=300.5 ; 300 k at tt with the head

* SERVO AMPLIFIER
* The drive pfet runs near the loads' current density, which holds the stage node within about 10 mV of the
* mirror node at every corner. Both inputs and both loads then see equal voltages, and VCN's level reaches
* the inputs only through the first stage's gain.
Xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half a unit, about 0.45 uA
Xinplus stage sense tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; lvt for tail headroom at ss_cold, large for offset
Xinminus mirror reference tail VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches the plus input
Xload mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; weak inversion, keeps the inputs' drains 0.2 V over the tail at ff_hot_lowv
Xloadstage stage mirror VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches the diode

* OUTPUT STAGE
Xdrive VCN stage VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; two load units for the sink's current; weak inversion, saturated with 150 mV across
Xdrivesink VCN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tail copy, about 0.5 uA at VCN
Xzero stage split VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 k, above 1/gm of the drive, so the Miller zero sits in the left half-plane
Xmiller split VCN sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; about 4 pF, dominant pole
Xcomp VCN VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; about 4 pF, keeps VCN's impedance at the carrier

* VCP TIE
* A netlist cannot join two ports, so VCP is held at VSS by a short poly strap. It carries no DC current.
Xtie VCP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2 ; short strap

* POWER-DOWN
* PD breaks the strap and pulls VBN to VSS, which turns off both tails, the Q sink and the servo, while the
* diode keeps sinking IREF. VBQ is parked at VDD, which turns off the Q sources. VCN is parked at VDD too
* rather than left to leakage. With the stage outputs parked high, VDD gives the feedback gates the
* smallest step at wake-up at tt and at the hot corners.
Xpowerdownn pdbar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
Xpowerdownp pdbar PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum length, so the strap switch turns on early in a supply ramp
Xparkvbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little of the diode's 1 uA at 105 C
Xparkvbq VBQ pdbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little into VBQ at 105 C
Xparkvcn VCN pdbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little into VCN at 105 C

* PARK RELEASE
* PARK holds the core's slow nodes (feedback gates, common-mode taps, cross-coupled gates) at their
* drivers in power-down and for about 25 us after PD falls, while the outputs find their operating point.
* parkhold is charged at once when PD rises and discharges into the PD pin after it falls, so no
* current flows in either state.
Xparkcharge parkhold pdbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
Xparkdelay parkhold PD VSS sky130_fd_pr__res_high_po w=0.35 l=4300 ; 4 MOhm
Xparkcap parkhold VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; 6 pF, 24 us with the resistor
XparkbP PARKB parkhold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the slow edge
XparkbN PARKB parkhold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the slow edge
XparkP PARK PARKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
XparkN PARK PARKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C

* WIRE LOADS
CWCOMMON common VSS 5f
CWFOOT foot VSS 5f
CWSENSE sense VSS 5f
CWREFERENCE reference VSS 5f
CWTAIL tail VSS 5f
CWMIRROR mirror VSS 5f
CWSTAGE stage VSS 5f
CWSPLIT split VSS 5f
CWSTRAP strap VSS 5f
CWPDBAR pdbar VSS 5f
CWPARKHOLD parkhold VSS 5f

.ends talc_bias
