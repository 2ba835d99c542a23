.subckt talc_cal VDD VSS CAR CK SNSP SNSN OUTP OUTN VBQ TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK

* CLOCK BUFFER
* A minimum-length pfet of 0.84 um or wider leaks about 75 nA at ff_hot, ten times the 0.42 um one, so every
* pfet left off across the supply in power-down is 0.25 long or more, and widened where it must stay fast.
XCKN ckbar CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the load on CK small
XCKP ckbar CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the load on CK small
XCLKN CLK ckbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives a few fF of logic
XCLKP CLK ckbar VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 0.25 long, leaks little at 105 C; the drive of 0.84/0.15, balances the edges

* CONTROL INVERTERS
XFASTN fastbar FAST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XFASTP fastbar FAST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XSIDEN sidebar SIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XSIDEP sidebar SIDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static load
XSAMPLEN samplebar SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its delay opens the hold switch before the park switch closes
XSAMPLEP samplebar SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, its delay opens the hold switch before the park switch closes
XSTROBEN strobebar STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the latch's tail and resets
XSTROBEP strobebar STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; twice the nfet, balances the edges

* TEST DRIVERS
* CAR sits next to VSS in each NAND stack, so with TEST low its edges move no charge from VDD.
* CAR may stand 0.18 V above VDD, which only turns its PMOS harder off.
XNANDPC drivebarp CAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on CAR
XNANDPT drivebarp TESTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static in read-out
XNANDNT drivebarp TESTP stackp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, off in read-out
XNANDNC stackp CAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on CAR
XDRIVEPN drivep drivebarp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, edges of a few ns on 0.1 pF
XDRIVEPP drivep drivebarp VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 0.25 long, leaks little at 105 C; the drive of 0.84/0.15, balances the edges
XNANDNPC drivebarn CAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the P side
XNANDNPT drivebarn TESTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the P side
XNANDNNT drivebarn TESTN stackn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the P side
XNANDNNC stackn CAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the P side
XDRIVENN driven drivebarn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as the P side
XDRIVENP driven drivebarn VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; as the P side

* TEST CAPACITORS
* Top plates sit on the sense nodes, so the bottom plate's parasitic hangs on the driver.
XTESTP SNSP drivep sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF
XTESTN SNSN driven sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, keeps the sense nodes equal

* SECOND POLE
* The switches sit on the output side, so in read-out OUTP and OUTN see only their junctions.
XPOLEPN OUTP FAST polep VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, far below R2
XPOLEPP OUTP fastbar polep VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, helps at the top of the swing
XPOLENN OUTN FAST polen VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, far below R2
XPOLENP OUTN fastbar polen VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, helps at the top of the swing
XR2P polep tp VSS sky130_fd_pr__res_high_po w=0.35 l=4500 ; 4.5 MOhm
XR2N polen tn VSS sky130_fd_pr__res_high_po w=0.35 l=4500 ; 4.5 MOhm
XC2P tp VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, poles of 4.5 and 1.5 us with the filter
XC2N tn VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 ; 0.5 pF, poles of 4.5 and 1.5 us with the filter

* READ DIRECTION
* SIDE low: ta from tp and tb from tn. SIDE high crosses them.
XMUXPAN tp sidebar ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXPAP tp SIDE ta VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXNAN tn SIDE ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXNAP tn sidebar ta VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXNBN tn sidebar tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXNBP tn SIDE tb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXPBN tp SIDE tb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only
XMUXPBP tp sidebar tb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives gates only

* HOLD BASE FOLLOWER
* The hold capacitor's bottom plate is driven from tb through a PMOS follower, so the charge that the OTA
* moves onto the hold capacitor while sampling does not kick tb, which would settle only with R2 and C2.
* The follower's shift is the same in sampling and in comparison, so it cancels.
XBASESWITCH basesupply fastbar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide, small drop on the source
XBASESOURCE base VBQ basesupply VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half a unit, 0.5 uA
XBASE VSS tb base base sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; own well on its source, no body effect; about 70 kOhm out

* HOLD CAPACITOR
XHOLD hold base sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 ; 4 pF, sets the droop from the hold switch's junction at 105 C

* OTA
XOTASWITCH otasupply fastbar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wide, small drop on the source
XOTATAIL otatail VBQ otasupply VDD sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit, 1 uA, settles a 0.2 V sample within 8 us
XINPLUS mirror ta otatail otatail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; near weak inversion, well on the tail for headroom
XINMINUS amp hold otatail otatail sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; near weak inversion, well on the tail for headroom
XMIRROR mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, for gain
XMIRROROUT amp mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, for gain

* SAMPLING SWITCH
* Between samples the middle node is parked on ta and the hold switch's gate sits 0.4 V below both of its
* ends, so its channel leaks far less than its drain junction. That junction is the only one on hold.
XSAMPLEOUT middle SAMPLE amp VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lvt, conducts with ta at 0.7 V and 1.62 V
XSAMPLEHOLD hold SAMPLE middle VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, injects about 0.1 mV on 4 pF
XPARK middle samplebar ta VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the sampling pair

* LATCH
* PMOS inputs for the 0.4 V levels. Every node is reset to VSS while STROBE is low, and the tail is off.
XLATCHTAIL latchtail strobebar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 0.25 long, leaks little at 105 C; the current of 1/0.15, fast decision
XLATCHINH sideh hold latchtail VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; small, little kickback; its offset is divided by the OTA gain
XLATCHINA sidea amp latchtail VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; small, little kickback; its offset is divided by the OTA gain
XLATCHPH latchh latcha sideh VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; minimum length, fast regeneration
XLATCHPA latcha latchh sidea VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 ; minimum length, fast regeneration
XLATCHNH latchh latcha VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast regeneration
XLATCHNA latcha latchh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast regeneration
XRESETSH sideh strobebar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum reset
XRESETSA sidea strobebar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum reset
XRESETLH latchh strobebar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum reset
XRESETLA latcha strobebar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum reset

* RESULT LATCH
* latchh rises when amp is above hold, which sets the result. Both stay low in reset, so the result holds.
XRESULTP1 resultstack latcha VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XRESULTP2 result resultbar resultstack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
XRESULTN1 result latcha VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XRESULTN2 result resultbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XRESULTBARP1 resultbarstack latchh VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XRESULTBARP2 resultbar result resultbarstack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C
XRESULTBARN1 resultbar latchh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XRESULTBARN2 resultbar result VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
XCOMPN COMP resultbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives a few fF of logic
XCOMPP COMP resultbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaks little at 105 C; COMP is taken about 1 us after the strobe

* WIRE LOADS
CWCKBAR ckbar VSS 5f
CWFASTBAR fastbar VSS 5f
CWSIDEBAR sidebar VSS 5f
CWSAMPLEBAR samplebar VSS 5f
CWSTROBEBAR strobebar VSS 5f
CWDRIVEBARP drivebarp VSS 5f
CWDRIVEBARN drivebarn VSS 5f
CWSTACKP stackp VSS 5f
CWSTACKN stackn VSS 5f
CWDRIVEP drivep VSS 5f
CWDRIVEN driven VSS 5f
CWPOLEP polep VSS 5f
CWPOLEN polen VSS 5f
CWTP tp VSS 5f
CWTN tn VSS 5f
CWTA ta VSS 5f
CWTB tb VSS 5f
CWBASESUPPLY basesupply VSS 5f
CWBASE base VSS 5f
CWHOLD hold VSS 5f
CWOTASUPPLY otasupply VSS 5f
CWOTATAIL otatail VSS 5f
CWMIRROR mirror VSS 5f
CWAMP amp VSS 5f
CWMIDDLE middle VSS 5f
CWLATCHTAIL latchtail VSS 5f
CWSIDEH sideh VSS 5f
CWSIDEA sidea VSS 5f
CWLATCHH latchh VSS 5f
CWLATCHA latcha VSS 5f
CWRESULTSTACK resultstack VSS 5f
CWRESULTBARSTACK resultbarstack VSS 5f
CWRESULT result VSS 5f
CWRESULTBAR resultbar VSS 5f

.ends talc_cal
