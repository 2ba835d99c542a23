Model
=====

The model in ``talc/model.py`` predicts the centre frequency, loaded Q and gain of the chain, its
demodulated transfer, its resolution against bandwidth and the baseline part of its offset. It takes
its parameters from block runs at the corner and never from the transistors' answer. The bench
``model`` (``talc/agreement.py``) makes the block runs, evaluates the model and simulates the whole
circuit's gain at the best code in the same run, and prints ``gain_error_db``, which the row
``model_gain`` holds to ±1 dB at every corner.

Equations
---------

Each stage is the half circuit of Fig. 4 of the Rm-C reference ("New CMOS 2V low-power IF fully
differential Rm-C bandpass amplifier for RF wireless receivers", section 2). Cd joins the stage's
input to its gate, Cg the gate to ground, gf and Cf the output back to the gate. The inverter drives
the output with gm, gd is the output's own conductance, gn the cross-coupled pair's negative
conductance and Co the output's capacitance to ground. Nodal analysis gives eqn. 3,

    H(s) = s Cd D / (A s² + B s + C),   D = s Cf − (gm − gf)

    A = (Cd + Cg)(Cf + Co) + Cf Co
    B = gm Cf + (gd − gn)(Cd + Cg + Cf) + gf (Cd + Cg + Co)
    C = (gm + gd − gn) gf

with f0 = √(C/A)/2π and Q = √(AC)/B (eqns. 12 and 13). We checked eqn. 5 by solving the two node
equations again: B keeps Cd, which eqn. 14 as printed leaves out, so the stability bound is

    gn < gd + min(gm, (gm Cf + gf (Cd + Cg + Co)) / (Cd + Cg + Cf)).

At low frequency the stage is s Cd times its transresistance (1 − gm/gf)/(gm + gd − gn). Eqn. 1 as
printed puts gm (gd − gn) under the line, which the node equations do not give.

The input admittance of a stage is s Cd (1 − vg/vin). Stage 2 is loaded by the demodulator's input
admittance and stage 1 by stage 2's input admittance, each taken at 500 kHz as a conductance added
to gd and a capacitance added to Co. The sense node is driven by s ΔC times the carrier and loaded
by its own admittance (the 1 MΩ bias, the sensor's rest value, the baseline MIM, the parasitic and
the wiring) and by stage 1's input. Each sensor also moves its own node's capacitance, so the two
sides see C ± ΔC. The demodulated output is 2/π times the in-phase part of the first harmonic at
the demodulator's switches.

Between codes the model moves Cd, Cg and Co of both stages by a fixed step per FTRIM code, which
is what binary-weighted arrays give.

Parameters
----------

The core in every run is the extracted layout, which is flat and whose devices are renumbered, so
the stages cannot be cut apart and no device can be probed by name. The parameters therefore come
from AC measurements at the flat core's named nets, not from the stage schematics.

- **Port runs.** The whole circuit sits at its operating point at the transistors' best code. Each
  of five ports (the sense nodes, stage 1's gates and outputs, stage 2's gates and the stage-2
  outputs) hangs from a 0 V source through 1 F, which is open at DC and a short at 500 kHz. One
  port at a time is driven differentially while the others are held, and every source's current is
  written, which gives the 5 × 5 admittance matrix Y of the half circuit at 500 kHz.
- **Reading the matrix.** For each stage, gf + sCf is −Y[gate, output], gm is
  Y[output, gate] − Y[gate, output], sCd is −Y[gate, input], Cg is the gate row's sum and
  gd − gn with Co is the output column's sum. Everything that the stage's internal nodes do at 500
  kHz (the bootstrap dividers, the cross-coupled gate dividers, the trim switches) is folded into
  these values.
- **gd and gn.** A second run holds the cross-coupled gates through 1 F as well. The output column
  then gives gd alone, and gn is the difference.
- **Q code and trim.** The same matrix at QTRIM 7 gives stage 1's values for the highest Q code,
  and the matrices at FTRIM 0 and 15 give the trim step of each node.
- **Demodulator.** talc_demod runs alone (it stays a schematic) with its clock held high, as in
  every AC run. Its input admittance is taken off stage 2's output column and given back as the
  load, and the share of its input that reaches the switches scales the demodulated output.
- **Noise.** ``.noise`` on the whole circuit gives the differential noise at each stage's output at
  500 kHz, and at the demodulator's output near 1 kHz with its switches held. Each of the
  demodulator's sources is then taken where the switches put it, as in the tune bench: those
  behind the switches at 1 kHz, those ahead of them at the carrier's odd harmonics with the square
  wave's weights. The model refers them to the sense nodes through its own gain. The
  demodulator's share is an estimate, because ngspice has no periodic noise analysis.
- **Offset.** The model's offset is the two baseline MIMs' mismatch, from the kit's MIM matching
  coefficient (``sw_mm_cmim``), through the model's slope.

Each run writes its table to ``model.json`` in its run folder. ``make records`` collects them for
the five corners and for tt at −40 to 105 °C into ``runs/model_parameters.json``.

Agreement
---------

From ``make records`` on 2026-12-23, with the same block runs that CI makes:

======= ============ ================ ============ ================= ==========
Corner  Best code,   f0 (kHz),        Q,           Gain (dB),        Difference
        model /      model /          model /      model /           (dB)
        transistors  transistors      transistors  transistors
======= ============ ================ ============ ================= ==========
tt      7 / 7        501.8 / 501.7    3.26 / 3.24  22.76 / 22.66     +0.11
ss_cold 5 / 5        496.8 / 496.8    3.41 / 3.39  22.79 / 22.69     +0.10
ss_hot  3 / 3        498.1 / 498.0    3.25 / 3.22  20.96 / 20.85     +0.11
ff_cold 13 / 13      498.0 / 497.9    3.38 / 3.35  24.84 / 24.72     +0.12
ff_hot  9 / 9        495.5 / 495.4    3.10 / 3.07  21.81 / 21.68     +0.13
======= ============ ================ ============ ================= ==========

The model also finds the transistors' best code at every temperature from −40 to 105 °C at tt
(``runs/trim_temperature.txt``), and gives Q 4.09 at QTRIM 7 and tt against the transistors' 4.01.

What the lumped stage leaves out
--------------------------------

A first hand check in the plan used the named capacitors of each stage and landed stage 2's gain
2.6 dB high. The port runs show where. In the model bench's run at tt (``make records``, 2026-12-23,
extracted core) at code 7, stage 2's Co is 2.90 pF without the
demodulator, against 0.43 pF of named MIMs (the output MIM and its trim). The bootstrap dividers of
the four feedback segments add 1.28 pF (each CX in series with its CY), the cross-coupled gate
divider 0.14 pF, and the extracted wiring and the wire load 0.22 pF. We did not split the remaining
0.85 pF between the devices on the output (the feedback segments, the inverters, the Q source and
the cross-coupled pair). With the named 0.43 pF in place of the port value the model's gain at tt
rises by 1.85 dB and stage 2's Q from 0.98 to 0.54. Stage 1 differs less: its Cf is 116 fF against
a 9 fF MIM, the rest being the inverters' overlap and the layout's coupling.

The model still leaves out:

- The frequency dependence of each value. The feedback segments are distributed RC lines with
  bootstrapped gates, and every internal node is folded in at 500 kHz, which holds near the peak.
- Couplings between ports that are not neighbours, up to 13 fF (``left_out_ff``).
- The real part of the Cd branch (the series trim switches) and the phase of gm.
- Common mode. The model is the differential half circuit. The baseline MIMs extract above the
  sensor's 2 pF rest value, so the sense nodes carry a common-mode carrier about 1.5 times the
  100 fF signal in the tune bench, and the extracted core's two sides differ by up to 15 % in their
  couplings. Part of that common mode reaches the transistors' differential output, and it is most
  of the +0.1 dB. In a hand AC run of the tune bench's circuit at tt on the extracted core
  (2026-12-23), the transistors' gain at 500 kHz is 22.73 dB with 100 fF and 23.69 dB with 1 fF,
  while the same run's port matrix solved alone gives 22.84 dB.
- Large-signal behaviour. The model's transfer is straight within 0.005 % FS, where the
  transistors' read-out gives 0.3 to 1.55 % FS. The model takes each stage's feedback conductance
  at the operating point, as the AC sweep does. At full carrier the stage-1 feedback NMOS conduct a
  few percent more on a side that swings far, and the transistors' read-out transient then leads
  the AC sweep by 4.2° at tt and 5.8° at ss_cold at the stage-2 output (``readout.phase_gap_deg``,
  CI at bc18837, extracted core; ``doc/failures.rst``). The model follows the sweep, not the transient.
- The carrier's harmonics, in the demodulated output and in the noise folded to baseband.
- Offset from device mismatch and from the demodulator's switches. The model gives 1.48 mV (3σ) at
  tt (``make records``, 2026-12-23) from the baseline MIMs alone, against 3.15 mV from the transistors' 20 samples.
