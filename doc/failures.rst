Design failures
===============

Each entry is a failure met while building the circuit, its layout or its model, with its cause and
what we did.
Runs are at tt on the schematic unless a corner is named.

Stage 1 far below its centre frequency and gain
-----------------------------------------------

The first stage 1 used nfet_01v8_lvt at l = 0.5 and two feedback units in parallel. The chain
peaked at 400 kHz at FTRIM 7 with 13 dB of gain and a loaded Q of 2.6. The inverter NMOS had a
gds of 4 µS, as large as gf, so the output conductance took most of the damping. We lengthened
the NMOS (first to 1 um, later 2 um), used a single feedback unit and scaled the capacitors to
bring FTRIM 7 back near 500 kHz.

Gain at ff_hot below 20 dB
--------------------------

The first five-corner run gave 16.9 dB at ff_hot and 20.7 dB at tt. The spread (4.7 dB) was
inside the plan's 6 dB, so the chain was only centred too low. Raising stage 2's Cd and making
its feedback device twice as long moved the chain to 24.5 dB at tt and 21.4 dB at ff_hot.
The larger stage-2 swing made linearity worse (see attempt 3 below).

Linearity: four attempts
------------------------

The five-point read-out compressed at ±200 fF at every corner until the fourth attempt.

Attempt 1, feedback gate at VCN. With the plain triode NMOS the read-out was 5.0 % FS at tt and
3.7 to 6.5 % over the corners. The output common mode rose 46 mV from 50 to 200 fF. The servo
leaves the feedback device only 0.11 V of overdrive, and a triode device with its gate fixed
passes a mean current of beta·v²/2 for an output swing v. The gate node's only DC path is that
device, so the stage shifts its common mode by about v²/(2·Vov) until the mean current is zero,
which lowers gf and the centre frequency at full scale. Two side trials did not help: four
devices in series with their gates at VCN compressed more, and a 6 um long device raised VCN by
only 85 mV.

Attempt 2, one bootstrapped gate. The NMOS gate hung from VCN through 4 MΩ and rode at half the
output swing through two 0.5 pF MIMs. The common-mode shift fell to 9 mV. We also took the
cross-coupled gates' DC from a common-mode tap: their bias resistor had gone to the opposite
output, where it passed signal beside the 0.2 pF divider capacitor and led the gate drive by
about 30 deg. The QTRIM segments were moved from drain switches to gate switches so that no
switch carries signal current. Result: 3.3 % at tt, 3.25 to 4.55 % over the corners.

Attempt 3, gain re-centred (see above): 5.0 % at tt, 4.5 to 5.9 % over the corners.

Attempt 4, segmented feedback. Replacing the triode devices by linear resistors of the same value
made the read-out linear to 0.5 %, so the feedback resistor was the cause and not the pairs. At
0.1 V of overdrive the device sits in moderate inversion, where even a gate that follows the
channel's mid-point leaves a conductance that grows with the drain-source swing (by a few percent
at 150 mV), and the body effect still moves the threshold with the mid-point. Each feedback
resistor is now two (stage 1) or four (stage 2) series segments, each with its own gate divider
from the output, set to 1.29 times the segment's mid-point share of the swing to follow the body
effect too. The 1.5 pF dividers keep the device's own gate capacitance below 5 % of them. The
read-out is 0.70 % at tt and 0.99 to 1.10 % over the corners at this step, and 0.71 to 1.33 %
after the noise steps below.

Servo lost at the hot corners
-----------------------------

For attempt 4 we first made the bias unit twice as long (w=0.5, l=6) to raise the overdrive.
At ss_hot and ff_hot VCN then ran into the OTA's top, the phase-margin measure found no
unity-gain crossing, and the centre frequency at ss_hot fell 5 % below the trim range. A unit of
w=0.75 still left only 1.5 to 5.7 dB of loop gain there. The unit went back to the first
conductance (w=1, l=6).

Noise above 60 nV/√Hz
---------------------

The first circuit gave 72 nV/√Hz at tt and 93 at ss_hot. A per-device breakdown from ngspice's
noise summary showed the stage-1 pair at about half of the noise power, the feedback segments and
stage 2 at about a sixth each, and at ss_hot 8 % from the minimum-size QTRIM pass switches,
whose channel noise drives the cross-coupled gates. We scaled both stages by 1.5 in current,
conductance and capacitance (49.5 to 71.6 µW) and widened the pass switches. Noise was then
58.3 nV/√Hz at tt and 71.7 at ss_hot. A stage-1 NMOS of 1 um instead of 2 um
gave only 1 nV/√Hz and cost Q, so we kept 2 um. Widths of 90 um and 360 um instead of 180 um
moved the ss_hot figure by −0.5 and +4.6 nV/√Hz.

A second step raised the stage-1 gain (three 100 kΩ segments, a larger Cd/(Cd + Cg)), cut the Q
current sources to a third and doubled the cross-coupled gates' bias resistors. Noise fell to
50.6 nV/√Hz at tt and 63.2 at ss_hot, but linearity rose to 1.4 to 3.9 % and ff_cold ran off the
top of the trim, so we reverted it. The larger stage-1 swing pushed stage 2's pair and the
cross-coupled gates further into compression.

The step that met the row left the feedback resistor alone and raised stage 1's Cd share from
0.2 to 0.27, which lowers the pair's and the feedback's input-referred noise and, through the
higher stage-1 gain, stage 2's. Stage 2's Cd was cut by the same ratio, so the chain gain and the
output swing stayed. The cross-coupled divider went from 0.13 to 0.107 with segments 22 % wider,
so gn stayed while the gate swing fell, the Q current sources went from 1.5 to 0.5 µA and the
gates' bias resistors from 2 to 4 MΩ. Noise is 45.9 nV/√Hz at tt and 57.7 at ss_hot. On the
first run ff_cold ran 6.2 % off the top of the trim and its off-tune read-out reached 2.04 %;
scaling every trimmed capacitor by 1.12 moved ss_hot to code 1 and ff_cold to code 14, and the
read-out is 0.71 to 1.33 % over the corners.

Servo replica and core feedback devices disagreed
-------------------------------------------------

With the first unit (w=0.5, l=3) the core's feedback device settled at 342 kΩ at tt while the
replica read 300 kΩ across its 61 mV drop, although their mid-points differed by only 6 mV. We
did not find the cause. With the present unit (w=1, l=6) the two stage-1 segments settle at
204 kΩ against the 200 kΩ that their 1.5 bias units should give, so the gap is gone at tt. FTRIM
would absorb such an error in any case.

Margin round
============

The entries below were met while buying margin for the drawn core. Runs are ``signoff sim`` of
one bench at the corners named, on the schematic.

Q code dead above code 4 at ff_hot
----------------------------------

At ff_hot the loaded Q at the best code was 3.02 at QTRIM 4 and 2.94 at QTRIM 7. Each QTRIM
pull-up (pfet, l = 0.15, gate at VDD when the segment is on) leaked about 2.4 nA into the 4 MΩ
gate bias and lifted the cross-coupled gate 64 mV above the output, so the pair carried less
current at code 7 than at code 4. The pull-ups are now l = 0.5, and ``q_code_ratio`` (Q at
QTRIM 7 over Q at QTRIM 4) is 1.20 at ff_hot and 1.23 to 1.28 elsewhere.

VCN against the servo amplifier's top at the hot corners
--------------------------------------------------------

Measured on the whole circuit, VCN sat 85 mV under VDD at ff_hot and 101 mV under it at ss_hot,
the amplifier's output pfet left saturation, the loop gain fell to 7.8 and 16.6 dB, and the
replica drop ended 5.6 % above the reference drop at ff_hot. The feedback NMOS had its body at
VSS and its channel at the output common mode (0.9 to 1.26 V), which cost about 0.17 V of
threshold at tt. Each stage's feedback devices, and the servo's replica, now sit in an isolated
p-well tied to the common mode, which lowered VCN by 0.10 (ss_cold) to 0.20 V (ff_hot).

Re-centring the amplifier after that showed its systematic offset. VCN sits about 0.7 V above
the mirror node, and with w = 4 / l = 4 loads and the old 30 % skew the replica error ran from
-6.3 % (ff_hot) to +1.1 %. Long loads with no skew gave +8.7 to +10 %, a skew of 25 % on
w = 4 / l = 8 loads gives -1.2 to +0.9 %. Loads of w = 8 / l = 8 with inputs of w = 32 / l = 8
dropped the phase margin at ss_cold to 40° (mirror and input poles near the 230 kHz crossover),
so the inputs stayed at l = 4 (w = 24) and the loads small.

Servo at ff 105 °C and 1.62 V
-----------------------------

The single-stage servo amplifier left the replica 3.3 % off the reference at ff, 105 °C and 1.62 V,
with res and cap low, against −1.2 to +0.9 % at the five corners. The output load's 25 % skew was
not the main offset. The plus input had 0.1 to 0.3 V across it and the minus input 0.9 to 1.0 V, and
these l = 4 lvt devices change their current by about 0.15 per volt of drain voltage. Without the
skew the error was +7 to +15 % at every corner. The skew cancelled it with an offset that follows
temperature, which the drain-voltage offset does not, so it held only over a band. At that crossing
the plus input had 91 mV and the output load 151 mV across them, both left saturation, and the loop
gain was 15.9 dB.

The table gives the replica error in percent (runs of the servo bench on the drawn core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - tt
     - −0.47
     - 0.42
     - 0.37
     - 0.12
   * - ss_cold
     - 0.58
     - 1.74
     - 0.34
     - 0.13
   * - ss_hot
     - 0.68
     - −0.08
     - 1.21
     - 0.12
   * - ff_cold
     - 0.85
     - 1.85
     - 0.40
     - 0.14
   * - ff_hot
     - −1.22
     - −1.23
     - 0.96
     - 0.13
   * - ss −40 °C, res and cap low
     - 1.26
     - 2.82
     - 0.47
     - 0.18
   * - ff 105 °C, res and cap high
     - −1.72
     - −1.63
     - 0.77
     - 0.09
   * - ff 105 °C, 1.62 V
     - 3.27
     - 0.23
     - 5.77
     - 0.16

Attempt 1, one stage with weak-inversion loads (w = 16, l = 4, the output load 12.5 % wider). The
lower load VSG lifted the mirror node and left 0.24 V across the plus input at the crossing, which
then met, but the cold corners came out high and the hot ones low, because the skew still follows
temperature. Not adopted.

Attempt 2, two stages with equal w = 4, l = 8 loads, a pfet common-source output and a Miller
capacitor with a zero resistor. With those loads both input drains sat only 62 and 90 mV above the
tail, the first stage's gain was about 6, and the w = 8 output pfet was in triode with 156 mV across
it. Not adopted.

Attempt 3, adopted: attempt 2's two stages with attempt 1's weak-inversion loads and no skew. Both
inputs and both loads see equal voltages, so VCN's level reaches the inputs only through the first
stage's gain. The drive pfet (w = 32, l = 4) has 145 mV across it at the crossing with 71 mV of
saturation voltage, and the loop gain there is 61.3 dB. A 4 pF Miller capacitor in series with
200 kΩ gives 71.6 to 77.0° of phase margin. The 4 pF on VCN stays, so VCN's impedance at the carrier
is as before. With the reference cut to 225 kΩ, so that VCN sits 75 mV under VDD, the error is still
+0.34 % with 36 dB of loop gain.

Replica off the core's common mode
----------------------------------

Lengthening the replica's current sources (w = 6 / l = 8 instead of w = 3 / l = 4) lowered
their current from 0.2 to 0.137 µA. The replica's mid-point then sat 34 mV under the core's
output common mode, and at 0.08 V of overdrive the core's feedback conductance came out 29 %
under the replica's. The centre frequency at ss_hot fell to -8.9 % at code 0 and the read-out
to 2.2 to 4.0 % FS. We restored 0.19 µA with w = 9 / l = 8 sources and doubled the overdrive by
making every feedback unit twice as long (l = 12), which the p-well's headroom allowed. The core
segments now settle within 0.2 % of the replica's conductance at tt, the read-out is 0.54 to
0.90 % FS, and the f0 spread of ten mismatch samples at a fixed code fell from 4.4 to 2.6 % at
tt and from 3.4 to 2.0 % at ss_hot.

CMRR at ss_cold: three attempts, not adopted
--------------------------------------------

The stage-1 tail sits at 64 mV at ss_cold and is in triode (gds 73 µS against 4.7 µS at tt),
which leaves the common-mode degeneration near 10. Twenty samples give 31.8 dB at their worst
there, against the stretch limit of 35 dB. The tail needs about 60 mV more, and only the two
input devices' gate-source voltages can give it.

Attempt 1, both input devices twice as wide (pfet 360/0.5, lvt nfet 360/2). The tail rose to
104 mV and the worst sample at ss_cold to 35.9 dB, but the added gate and overlap capacitance
lowered the loaded Q to 2.31 (ss_hot) to 2.56 (tt), ``q_code_ratio`` to 1.10 and the noise at
ss_hot to 63.7 nV/√Hz.

Attempt 2, one device at a time. Each gives about 20 mV of tail headroom (82 and 85 mV), and
either alone costs about 0.5 of Q at ss_hot.

Attempt 3, both devices doubled and the QTRIM segments 1.35 times wider to win the Q back. Q
rose only to 2.43 (ss_hot) to 2.78 (ff_cold) and the noise at ss_hot stayed at 62.8 nV/√Hz.

The stretch row stays unmet at ss_cold. The demodulated offset at ss_cold follows from the same
cause: at the slow corners the baseline MIM is 11.5 % larger than the sensor's rest value, and
the carrier's common-mode residue reaches the output through the mismatch.

Common-mode feedback into the stage-1 tail, adopted
---------------------------------------------------

The CMRR stretch row's worst sample moved across its limit when the draw moved (38.0 to 34.3 dB at
tt), and at ss_cold it is missed in every draw. At ss_cold stage 1 raises the sense nodes' common
mode by 2.3 at the carrier, because its tail has only 64 mV and is in triode, and every later
mismatch turns that common mode into signal. It also widens the phase gap between AC and the
transient (see below).

Attempt, adopted. Stage 1's tail no longer takes its gate from VBN directly. Its gate hangs from
VBN through 1 MΩ on each side and from each output through a 0.5 pF MIM, so a common-mode rise at
the outputs raises the tail current, which pulls the outputs back down. The signal's halves cancel
at the tail's gate, which is a virtual ground for them, so each output sees the tap as 0.5 pF to
ground, and the output MIM is 0.5 pF smaller to keep the centre frequency. On the schematic at tt
and ss_hot the tune bench's f0, Q, gain and noise move by under 0.05 %, 0.1 %, 0.01 dB and
0.1 nV/√Hz. Twenty samples of the CMRR bench at ss_cold on the schematic went from 32.4 to 39.4 dB
at their worst. On the drawn core (first cut, 807 × 778 µm instead of 726 × 778 µm), at ss_cold, linearity
went from 1.48 to 0.98 % FS, the span from 449 to 427 mV and the read-out 150 µs after PD falls
from −0.33 to −0.47 % FS; at ss_hot the gain fell from 20.6 to 20.5 dB.

The first cut had 4 MΩ on each side and no switch. With the two-stage servo beside it, CI on a clean
clone then failed at ss_cold: the read-out 150 µs after PD falls was −1.20 % FS, stage 1's output
common mode took 82 µs to settle, and the output at CALDONE was 1.21 % FS off its value 100 µs later
(0.91 % at ss_hot, 0.43 % at tt). The tap turns the tail's gate into a slow node inside a loop, so a
common-mode step settles with the 2 MΩ and the gate's 6 pF stretched by the loop gain. The tail's
gate now hangs from VBN through 1 MΩ on each side, and a park switch on each side ties it to VBN
while PARK is high. At ss_cold the read-out 150 µs after PD falls is then −0.29 % FS and stage 1's
common mode settles in 38 µs.

Noise at ss_hot
---------------

Stage 2's devices gave about 28 % of the output noise power, because its Cd share was only
0.05. Raising the share to 0.075 with Cf kept at 20 fF gave 50.3 nV/√Hz, but the stage-2 gate
swing rose 1.5 times and ss_hot fell to code 0. Rebuilding stage 2 as a capacitive-feedback
amplifier (no Cg, Cd near Cf) gave 48.0 nV/√Hz with good tune figures, but the read-out reached
3.39 % FS: stage 1's phase leads by about 7° more at full scale than at half scale, and the old
stage 2's lag of about 30° at the carrier had turned that lead into a gain that cancels stage 1's
compression. The adopted point keeps the topology, raises the Cd share to 0.075 and damps the
stage with a 0.4 pF Cf, which matches the old phase at the peak (-30.6° against -30.5°). Noise
at ss_hot is 53.0 nV/√Hz.

Gain and Q lost on the drawn core
---------------------------------

The first drawn core, extracted and put back into the whole circuit, gave 19.96 dB of gain and a
loaded Q of 2.74 at tt (23.14 dB and 3.16 on the schematic), and 18.15 dB at ss_hot, where the
best code fell from 3 to 1. To find the cause we ran the core bench on copies of the extracted
netlist with groups of its capacitors removed (tt):

- with no extracted capacitance at all the core gave 22.83 dB and a Q of 3.12, so the drawn
  devices themselves cost little;
- the coupling from each stage's output to its own gate (53 fF on stage 1, against 25 fF of
  drawn Cf and about 75 fF of overlap, and 38 to 57 fF on stage 2's 0.4 pF) cost 0.95 dB;
- the fringe between each MIM's plates cost 1.36 dB. It is not the same share of every MIM
  (4.5 % of a single unit, up to 9.5 % of a trim array), so it moves the stages' capacitor
  ratios as well as their centre frequency.

Attempt 1, layout only. The channels and trunks were ordered so that each stage's gates and
outputs lie apart with VSS and VDD between them, and the inverters' drain tracks were moved
away from their gate tracks. Stage 1's output-to-gate coupling fell from 53 to 36 fF and the
gain at tt rose to 20.68 dB. Most of what remains is between the gate poly and the drain
contacts of the input devices (24 fF in the stage-1 inverter alone).

Attempt 2, the schematic re-centred on the extraction. The gate, output and Cd MIMs are drawn
under their targets by the capacitance that the drawn core adds on those nodes, so the best codes
and the capacitor ratios return to the schematic's. Stage 1's Cf became the smallest MIM and
stage 2's was reduced by its 32 fF of coupling. A stronger cross-coupled divider (0.14 in stage 1)
brought the Q back, with 21.06 dB at ss_hot, but the stage-1 cross gates then swung 59.4 mV at
ss_cold against the project row's 50 mV, and linearity reached 1.35 % FS.

Attempt 3, adopted. The divider went back to 0.12 and the QTRIM segments are 1.5 times wider,
so the Q comes from the pair's width and not from its gate swing. On the extracted core the gain
is 20.85 dB at ss_hot, the cross gates swing at most 38 mV and linearity is 1.55 % FS at ss_cold
(limit 2 %), above the plan's 1 % budget.

Model Q at the highest Q code
-----------------------------

The first model scaled stage 1's gn with the QTRIM code, from the port values at code 4, and gave
a loaded Q of 5.41 at code 7 and tt against the transistors' 4.01. The tail fixes each side's
current, so wider cross-coupled segments take it from the inverter's PMOS: the port runs show gn
rising by 1.34 times from code 4 to code 7, not by 1.75, and gm and gf falling by 5 and 7 %. The
model now takes stage 1's values at code 7 from a port run of their own and gives 4.09.


Calibration logic clocked twice a period
----------------------------------------

The first co-simulation of the calibration ran its scan in half the expected time. The bridge
into the logic had two thresholds (30 and 70 % of VDD), and between them it passes an unknown
level. Icarus takes 0 to X and X to 1 as two rising edges, so each carrier period clocked the
logic twice. The bridge now has one threshold at VDD/2, and the calibration bench reports the
scan's time (``cal_time_us``), which would show the error again.

Second pole slower than planned
-------------------------------

The ripple filter of the calibration path was first 750 kΩ into 4 pF behind the demodulator's
1.5 MΩ and 2 pF. The demodulator's resistor must also charge the 4 pF, so the pair made one slow
pole near 11 µs, not two of 3 µs, and in the block bench the comparator judged a reading 1.5 mV
above the held one against the residue of the previous code and got it wrong. The second pole is
now 4.5 MΩ into 0.5 pF, which gives poles of 4.5 and 1.5 µs at tt with the filter.

Sampling kicked the reference side
----------------------------------

With the hold MIM's bottom plate on the reference side of the second pole, the charge that the
OTA moves onto the hold while sampling flowed into that pole's capacitor and settled only through
its resistor, so the held value was short by a part of the step between codes. The bottom plate now
follows the reference side through a PMOS source follower with its well on its source. Its shift
is the same in sampling and in comparison, so it cancels.

Calibrated code judged by a small-signal sweep
----------------------------------------------

The first run of the calibrate bench at the four outer corners kept the best-f0 code at each
(5, 3, 13 and 9), and ``cal_gain_ratio`` read 0.935 at ss_cold and 0.944 at ss_hot, below its
0.95, because the AC sweep ranks the code one below as more sensitive (7 % more at ss_cold). A
read-out transient at ss_cold with +100 fF on the sensor, each code forced on the pins, gives the
opposite: 121 mV at code 4 and 129 mV at code 5, the calibrated one. At code 5 the transient's
stage-2 output lags the sense nodes by 52° with a gain of 16.1 (15.4 with the demodulator's clock
stopped), against 59° and 13.6 in AC. The difference is the same at 10 fF and 100 fF, and the
average operating point of the transient is within 1 mV of the AC one, so it is neither the
signal's size nor a shifted bias. What the sweep leaves out is the carrier's common mode on the
sense nodes, 55 mV peak to peak at ss_cold, which swings the stage-1 tail by 17 mV peak to peak;
that it accounts for the whole difference is likely but was not isolated. The calibration compares
real outputs and keeps the larger, so it is right where the sweep is wrong.
The bench now also reads the transient output at the codes around the sweep's peak
(``cal_readout_ratio``); ``cal_gain_ratio`` keeps the sweep's figure and stands in
``signoff/pending`` where it misses.

Read-out late after wake-up at ss_cold
--------------------------------------

The first cut of power-down parks VCN, VBQ and the demodulator at VDD or VSS and stops the clock,
but has no switches in the drawn core, whose stage gates and outputs rest where the inverter PMOS
carries only the tail's leakage. At ss_cold the feedback segments' gates then start 0.3 to 0.45 V
from their operating point and settle through their 4 MΩ dividers with about 25 µs, and the
read-out 150 µs after PD falls is 1.04 % FS short of a twin that never powers down (−3.0 % at
130 µs, −0.22 % at 180 µs). A run with the demodulator kept powered gave the same outputs, so the
demodulator's parking is not the cause. The row ``wake_readout`` stands in ``signoff/pending``;
park switches on the segment gates come with the core's next drawing.

Park switches on the feedback gates alone
-----------------------------------------

The first park switches tied each feedback segment's gate to VCN while PD was high and for a delay
after it falls, so that the outputs' step at wake-up would reach no gate. We tried them on copies of
the extracted core's netlist at ss_cold, where the read-out 150 µs after PD falls was −1.04 % FS.
With a release about 25 µs after PD falls it read −0.86 % FS, and with one about 50 µs after it
−1.20 %. The held gates put about 27 pF on VCN, which the servo's 0.45 µA tail slews over some
30 µs, so a longer hold only moves the late settling onto VCN.

A waveform of the read-out at ss_cold showed what is slow. The chain's output at the carrier
reaches 80 % of its final amplitude only 90 µs after PD falls, and its phase moves by 110° on the
way. Three groups of nodes settle with time constants near 20 µs:

- the segment gates, through their 4 MΩ, and VCN with them, because their charge flows into VCN
  faster than the servo can sink it (VCN is 17 mV high 50 µs after PD falls);
- each stage's common-mode tap, which biases the feedback devices' isolated p-well, through the
  2.5 MΩ of its two 5 MΩ taps;
- the cross-coupled gates, through 4 MΩ from that tap (37 mV high 50 µs after PD falls).

Holding the demodulator's coupled nodes at its re-bias level during the same window did not help
(−1.05 % FS), so the demodulator's own settling is not the cause.

Joined common-mode nodes and a servo boost
------------------------------------------

The adopted switches also join each stage's outputs, its common-mode tap and its cross-coupled
gates while PARK is high. On copies of the extracted netlist at ss_cold this gave −0.17 % FS, and
−0.008 % FS with eight more tail units in the servo amplifier during the hold, which slews VCN with
the held gates' 27 pF in about 4 µs. On the drawn core at the hot corners the boost failed. At ss_hot
the amplifier's mirror cannot carry a ninefold tail with 1.62 V across it, its input device falls
into triode, and the servo drives VCN to 0.54 V against 1.46 V. The read-out 150 µs after PD falls
was −43 % FS at ss_hot and −2.7 % at ff_hot. The boost was removed.

Without the boost the joined switches read −0.20, −0.33, −0.02, −0.08 and −0.07 % FS at tt,
ss_cold, ss_hot, ff_cold and ff_hot 150 µs after PD falls, on the drawn core with the switches
(``signoff sim signoff/talc.toml wake``, 2026-12-24), and the bias and common mode settle within
10 mV in 51 to 62 µs. The switches and their wiring cost about 0.3 dB of gain at every corner
(20.6 dB at ss_hot against 20.9) and 0.05 of loaded Q.

Chain phase in AC and in a transient
------------------------------------

The calibration's record showed the AC sweep lagging a read-out transient by 8 to 12° at the
demodulator at the slow corners. We split it on copies of the extracted netlist at ss_cold, code 5,
+100 fF, with the stage-2 output taken against the sense nodes at the carrier, differentially, over
the 100 periods that end at 300 µs. One hypothesis was tested per run.

.. list-table::
   :header-rows: 1

   * - Run
     - Phase (°)
     - Gain
   * - AC, carrier held high
     - −59.8
     - 12.9
   * - transient, square carrier
     - −52.5
     - 14.4
   * - transient, demodulator's clock held high
     - −51.6
     - 13.8
   * - transient, 0.9 V sine carrier
     - −54.9
     - 14.3
   * - transient, 20 mV sine carrier
     - −60.8
     - 13.3
   * - transient, sensor rest value 2.4 pF (sense-node common mode 0.07 instead of 32 mV)
     - −55.5
     - 13.7
   * - transient, 10 fF, sensor rest value 2 pF
     - −52.5
     - 15.1
   * - transient, 10 fF, sensor rest value 2.4 pF
     - −60.4
     - 14.1

The 20 mV sine agrees with AC within 1°, so the sweep and the transient's numerics are sound, and
the difference comes with the carrier's size. The square wave's harmonics add 2.4° and the
demodulator's switching under 1°. The difference needs a large swing at the stage-1 output, either
its common mode (73 mV at the carrier at ss_cold, since stage 1 raises the sense nodes' 32 mV by
2.3) or its differential signal, and it does not grow when both are present. With both small, the
transient gives the sweep's answer within 0.4°.

Every node was then compared between the two analyses. The transient's mean operating point is
within 2.5 mV of the AC one everywhere, including the open FTRIM segments' plates. The whole
difference appears between the sense nodes and the stage-1 gates (66° in AC, 73° in the transient),
while the stage-1 gain from gate to output and stage 2 agree within 0.3°. The gate's load is mostly
the feedback resistor, multiplied by the stage's gain, so we replaced the four stage-1 feedback NMOS
by linear resistors of their operating-point conductance (106 kΩ). AC and the square-carrier
transient then agree within 0.9° (−57.7 and −58.5°), and within 1.3° with all twelve segments
replaced.

The cause is the segments' conductance at the carrier. Measured through each segment, it is within
0.5 % of the AC value on the P side, whose output swings 84 mV at the carrier, and 4.7 and 7.9 %
above it on the N side, where the common mode and the signal add to 167 mV. A lone segment at the
ss_cold operating point, its gate held at the channel's mid-point, shows why: its chord conductance
rises by 2.3, 4.2, 6.1 and 8.4 % at 40, 80, 120 and 160 mV across it. At 0.10 V of overdrive the
device is near weak inversion, where a channel with its gate on the mid-point passes a current that
grows as sinh(VDS/2UT), and the bootstrap cancels only the even-order part. The AC sweep sees the
conductance at zero swing.

Hypotheses that did not explain it:

- The model's 40/60 charge partition. With the lvt NMOS models set to 50/50 the gap stays at 7.6°.
- Removing the feedback's PMOS halves, which carry under 0.1 nA at the carrier in either analysis,
  changes the AC answer by 2.2° and 6 % of gain and the transient by under 0.1°. With them removed
  the P-side stage-1 segments settle at −2 pV instead of +0.1 µV of drain-source voltage, and the
  model then evaluates them with source and drain exchanged. The sweep's answer therefore carries
  about 2° that depends only on the sign of a negligible voltage, but this is not the large-signal
  difference.
- The AC sweep holds the carrier high, so the demodulator's switches sit in one state. At tt that
  accounts for about half of the 4.2° found there, at ss_cold under 1°.

Attempt 1, four feedback segments in stage 1 (w = 4, l = 8, the stage-2 gate dividers), each with
half the drain-source swing. On the schematic at ss_cold and code 8 the gap fell only from 5.0 to
4.3° (AC −82.6 and −88.7°). A passive divider cannot drive the outermost segment's gate beyond the
output, which a fourth segment would need (1.13 times the output swing), so that segment's gate
lags its channel and adds a swing-dependent term of its own. Not adopted.

Attempt 2, each segment's p-well on its gate-side terminal instead of the common-mode tap, with the
gate dividers at the plain mid-point shares (0.25 and 0.75), so that no body effect needs tracking.
On the schematic at ss_cold and code 8 the gap grew from 5.0 to 5.8°. Not adopted.

What would remove the cause is more overdrive on the feedback devices or less swing across each of
them. The overdrive is set by the servo, and VCN already runs within 151 mV of VDD at ff 105 °C and
1.62 V, so a longer unit does not fit. A smaller common mode at the stage-1 output removes part of
it at the slow corners (about 3° with the sense nodes' common mode nulled, the 2.4 pF run above).

Attempt 3, the common-mode feedback into the stage-1 tail (see above), adopted for the CMRR. In the
read-out bench on the drawn core the gap went from 7.3 to 6.1° at ss_cold and from 4.2 to 4.1° at tt.
The rest comes with the signal's own swing, which is the read-out's full scale.

The sweep's figures at the slow corners, ``cal_gain_ratio`` among them, therefore rest on a
linearisation that the stage-1 feedback devices do not follow at full carrier. The read-out bench
now records both phases at +100 fF at every corner (``readout.phase_transient_deg``,
``readout.phase_ac_deg`` and their difference ``readout.phase_gap_deg``).
