# TALC

TALC is a microwatt front end for differential capacitive sensors on SKY130. It drives the sensor's common electrode with a 500 kHz carrier, amplifies the charge imbalance of the two sense nodes in two inverter-based Rm-C bandpass stages, and rectifies the result in a synchronous demodulator into a DC voltage proportional to the capacitance change ΔC. It runs from 1.62 to 1.98 V over −40 to 105 °C.

```
 CAR ──┬──────────── sensor common electrode (2 pF ± ΔC per side, 5 pF parasitic)
       │   SNSP/SNSN ──┬── 2 pF MIM baseline ── CARB
       │               ├── 100 fF test MIMs ── talc_cal test drivers (TESTP, TESTN)
       │   ┌───────────▼──────────── talc_core ─────────────┐
       │   │ Rm-C stage 1 (QTRIM, FTRIM) ── Rm-C stage 2    │ AOUTP/N
       │   └──────────────▲─────────────────────▲───────────┘────► talc_demod ──► OUTP/OUTN
       │                  │ VCN VCP VBN VBQ     │ FTRIM3..0              ▲   │ CK      │
       │             talc_bias ◄── IREF (1 µA)  │                        │   ▼         ▼
       └────────────────────────────────────────│────────────────────────┘  talc_cal: clock buffer, second pole,
                                                │                           hold MIM, OTA and latch
                                                │                            │ CLK, COMP    ▲ TESTP TESTN SIDE
                                                │                            ▼              │ FAST SAMPLE STROBE
 RSTN, CALEN, FTRIM3..0 (user) ─────────► talc_calctl (RTL): code = CALEN ? found : FTRIM ──┘ ──► CALDONE
 PD ──► talc_bias (strap broken, VBN to VSS, VBQ and VCN to VDD), talc_demod (divider open, clock stopped)
```

## Design

Each Rm-C stage is a fully differential CMOS inverter starved by one NMOS tail, with a triode NMOS from output to gate as its feedback resistor. The inverter's nfet_01v8_lvt runs in weak inversion (gm/Id 24 at tt) and its pfet_01v8 in moderate inversion (gm/Id 17). The input reaches the gate through Cd. A gate-side MIM sets the differential gate swing of stage 1 near 30 mV at full scale, a compromise between the pair's noise and its linearity. A cross-coupled PMOS pair, driven through a 0.12 capacitive divider (0.10 with the pair's own gate capacitance), cancels most of the output conductance and sets the Q. Stage 1's tail takes its gate from VBN through 1 MΩ on each side and from each output through a 0.5 pF MIM. A common-mode swing at the outputs then moves the tail current against itself, while the signal's halves cancel at the tail's gate. Without it, stage 1 raises the sense nodes' common mode at the slow corners, where its tail has only 64 mV. The 4-bit FTRIM switches binary MIM segments on Cd, the gate node and the output node of both stages together, so the centre frequency goes as 1/C and the best-code gain does not follow the MIM and poly spread. Stage 2 has a Cd share of 0.075 and a 0.4 pF Cf, which keep its gain, its gate swing and its lag at the carrier (about 30° at ss_hot) near those of a 0.05 share. The read-out's linearity depends on that lag, because it turns stage 1's small phase lead at full scale into a gain that cancels stage 1's compression.

The tuning bias servoes a replica of the feedback NMOS against a 300 kΩ res_high_po with a two-stage amplifier, which sets VCN. Its input stage has equal loads in weak inversion, so both inputs see the same drain voltage, and a pfet common-source stage with a Miller capacitor drives VCN. At ff 105 °C and 1.62 V, where VCN sits 151 mV under VDD, the loop keeps 61 dB of gain. Each feedback resistor is split into series segments (two in stage 1, four in stage 2), with about 0.15 V of overdrive at tt and 0.10 V at ss_cold. Each segment's gate hangs from VCN through 4 MΩ and follows the output through a MIM divider, set so that the gate tracks the channel's mid-point and the body effect. The feedback devices and the replica sit in isolated p-wells (deep n-well) tied to the common mode, so their threshold carries no body effect at DC and VCN keeps at least 150 mV of headroom at the hot corners. The replica drop then matches the reference drop within 0.1 to 0.2 % over the corners and the crossings of `make crossings`. The demodulator AC-couples the stage-2 outputs to a 0.4 V re-bias and chops them with four transmission gates into two RC low-passes.

### Self-calibration

In calibration mode TALC finds its own FTRIM code. A 100 fF MIM hangs on each sense node, its bottom plate at VSS in read-out, so both nodes carry the same capacitance. The logic scans the 16 codes with the SNSP MIM driven in phase with the carrier, then again with the SNSN MIM driven, and keeps the code and side of the largest demodulated output, read in the test's own direction (OUTP − OUTN in the SNSP pass, OUTN − OUTP in the SNSN pass). The sensor's own ΔC adds to the test on one side, so that pass wins, and a code whose output lags the carrier by more than 90° is never taken for a large one. The search maximises the read-out's own figure, the output in phase with the carrier, so a code is never judged by its centre frequency alone.

A found code holds only near the temperature and supply at which it was found: at tt the best-f0 code moves from 9 at −40 °C to 5 at 105 °C, and code 7, found at 27 °C, reads a span of 281 mV at 105 °C against 424 mV at the code found there; a code four steps off can read with the wrong sign (code 7 at ss_hot, −49 mV; `runs/calibration.txt`, extracted core). The system must therefore start a calibration again, with a new rise of CALEN, after the temperature or the supply has moved.

During the scan FAST opens the demodulator's 7 pF MIMs (τ of 3.4 µs at tt instead of 13.5 µs) and connects a second pole of 4.5 MΩ and 0.5 pF on each output ahead of the comparator, which takes the carrier's 1 MHz ripple from 3.3 % of the output to below 0.2 %. The comparison is made with an OTA (PMOS pair, 1 µA from VBQ) and a StrongARM latch:

- While SAMPLE is high the OTA is a unity-gain follower onto a 4 pF hold MIM, so the hold takes the reading plus the OTA's offset. The MIM's bottom plate follows the reading's reference side through a PMOS follower, so sampling does not kick the second pole.
- At STROBE the OTA amplifies the new reading less the held one by about 190, so its offset cancels, and the latch compares its output with the hold node, which divides the latch's own offset by the same gain.
- A set-reset latch holds COMP between strobes. In read-out the OTA and the follower are switched off and the latch is reset, and the block draws 0.026 µW at tt (0.55 µW at ff_hot, all leakage).

The logic, `rtl/talc_calctl.sv`, has 26 flip-flops and runs on CLK, a buffered copy of the demodulator's clock. After RSTN rises with CALEN high, or whenever CALEN rises, it waits 100 carrier periods for the bias, settles each code for 12 periods (24 on the first code of each pass), strobes the latch for one period, and samples for 4 periods when the reading is larger or on the first step. It then loads the found code, returns every line to read-out, waits 40 periods for the read-out filter, and raises CALDONE, at most 708 periods (1.42 ms) after RSTN rises. With CALEN low the user's FTRIM pins pass straight through, and the logic waits at the start of its sequence.

CLK stops low in power-down, so PD sets a flag in the logic without it and drops every control line and CALDONE at once. On the first clock edge after wake-up a scan under way starts again from its 100-period wait, while a finished calibration keeps its code and raises CALDONE again 100 periods later, when the chain has woken.

| Block | File | Ports |
|---|---|---|
| talc_core | `cells/talc_core.spice` (with `rmc_stage1`, `rmc_stage2`, `rmc_ftrim`, `rmc_feedback`) | VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3..0 QTRIM2..0 AOUTP AOUTN |
| talc_bias | `cells/talc_bias.spice` | VDD VSS IREF VCN VCP VBN VBQ PD |
| talc_demod | `cells/talc_demod.spice` | VDD VSS CAR FAST INP INN OUTP OUTN CK PD |
| talc_cal | `cells/talc_cal.spice` | VDD VSS CAR CK SNSP SNSN OUTP OUTN VBQ TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK |
| talc (analog top) | `cells/talc.spice` | VDD VSS CAR CARB SNSP SNSN IREF FTRIM3..0 QTRIM2..0 OUTP OUTN TESTP TESTN SIDE FAST SAMPLE STROBE COMP CLK PD |
| talc_calctl (logic) | `rtl/talc_calctl.sv` | clk rstn calen comp ftrim[3:0] code[3:0] testp testn side fast sample strobe caldone |
| talc_top (the IP) | `cells/talc_top.spice` | VDD VSS CAR CARB SNSP SNSN IREF FTRIM3..0 QTRIM2..0 OUTP OUTN RSTN CALEN CALDONE PD |

| talc_top pin | Use |
|---|---|
| FTRIM3..0 | centre-frequency trim, binary, 1 = VDD, used while CALEN is low; a higher code lowers f0, by at most 6.9 % a step |
| QTRIM2..0 | Q code, binary, 100 nominal; each step up lowers f0 by about 1 to 1.5 %, so FTRIM must be found again after QTRIM changes |
| RSTN | logic reset, active low; a calibration starts when it rises with CALEN high |
| CALEN | 1: the core runs on the calibration's code, and a calibration starts whenever CALEN rises; 0: the core runs on FTRIM3..0 at once, and a scan under way is abandoned; calibrate again after the temperature or the supply has moved |
| CALDONE | high only while the code of a finished scan is on the core and the read-out has settled at it |
| PD | power-down, active high, at any time; a scan under way starts again after wake-up, and a found code is kept, with CALDONE low from PD rising until 100 periods after PD falls |

| talc control line | Read-out level | Use in calibration |
|---|---|---|
| TESTP, TESTN | VSS | drive the SNSP or SNSN test MIM with the carrier |
| SIDE | VSS | 1 compares OUTN − OUTP, for the SNSN pass |
| FAST | VSS | demodulator's fast filter, second pole and comparator on |
| SAMPLE | VSS | the hold takes the present reading |
| STROBE | VSS | the latch decides; COMP holds its answer until the next strobe |

The read-out benches instantiate `talc` with these lines and PD at VSS, since no logic acts during a read-out. The calibration bench instantiates `talc_top`, whose logic runs in Icarus inside the ngspice transient through `d_cosim` (`benches/talc_calctl.spice`).

### Power-down

PD high breaks the strap from the reference diode to VBN and pulls VBN to VSS, so both stage tails, the Q sink and the servo turn off while the diode keeps sinking IREF. VBQ and VCN are parked at VDD, which turns off the Q sources and the calibration block's comparator and follower. The demodulator's re-bias divider is opened at its top, and its clock input becomes a NAND with the complement of PD, so CK and the logic's CLK stop and the logic keeps its code. The stage gates and outputs rest 0.3 to 0.6 V below VDD, where each inverter's PMOS, diode-connected through the feedback, carries only the tail's leakage.

The core's slow nodes are held while the chain wakes. The bias makes PARK (and its complement PARKB), which is high in power-down and for about 25 µs after PD falls, from a 4 MΩ and 6 pF delay that draws no current in either state. While PARK is high, a PMOS switch ties each feedback segment's gate to VCN, so the outputs' step at wake-up reaches no gate, and NMOS switches join each stage's outputs, its common-mode tap (which also biases the feedback devices' p-well) and its cross-coupled gates, which would otherwise settle through 2.5 to 4 MΩ. A third pair of switches holds stage 1's tail gate on VBN. IREF keeps flowing from its own supply and is reported apart.

## Results

All figures are from the extracted core: talc_core as drawn by `layout/talc_core.tcl`, extracted by Magic with capacitance only and put back into the whole circuit, beside the schematics of talc_bias, talc_demod and talc_cal (junction areas and estimated wire loads). They come from the CI run (`.ci/run`) on a clean clone of commit bc18837 on 2026-12-24, which has stage 1's tail taps and the two-stage servo. CI prints every row with its worst corner on every landing.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Span, +200 fF less −200 fF (mV) | 456 | 432 | 361 | 564 | 429 | ≥ 200 |
| Linearity (% FS) | 0.83 | 1.00 | 0.71 | 1.00 | 0.12 | ≤ 2 |
| Gain, sense nodes to stage 2 (dB) | 22.4 | 22.4 | 20.5 | 24.3 | 21.5 | ≥ 20 |
| Best FTRIM code | 7 | 5 | 3 | 13 | 9 | |
| Centre frequency error, best code (%) | −0.42 | −0.97 | −0.68 | −0.55 | −2.06 | ±4 |
| Loaded Q, QTRIM 4 | 3.15 | 3.29 | 3.13 | 3.25 | 3.00 | 2.5 to 6 |
| Loaded Q, QTRIM 7 | 3.84 | 4.23 | 3.98 | 3.87 | 3.50 | ≥ 1.15 × QTRIM 4 (project) |
| Ring-down ratio, QTRIM 7 | 0.001 | 0.000 | 0.000 | 0.009 | 0.003 | ≤ 0.5 |
| Noise at the sense nodes (nV/√Hz) | 43.2 |  | 54.2 |  |  | ≤ 60 |
| Supply power with the reference current (µW) | 74.4 |  |  |  |  | ≤ 90 |
| Servo phase margin (°) | 74 | 72 | 76 | 72 | 75 | ≥ 45 |
| Servo replica error (%) | 0.12 | 0.13 | 0.12 | 0.14 | 0.13 | ±2 (project) |
| Start-up settling (µs) | 41.1 | 75.1 | 50.7 | 31.3 | 28.9 | ≤ 200 |
| Stage-1 cross-coupled gate swing at +200 fF (mV) | 30.8 | 34.4 | 33.6 | 28.1 | 27.7 | ≤ 50 (project) |
| Calibrated FTRIM code and side, ΔC = −200 fF | 7, SNSN | 5, SNSN | 3, SNSN | 13, SNSN | 8, SNSN | |
| Calibrated code's output over the best nearby code's, read-out transient | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | ≥ 0.95 (project) |
| Calibrated code's sensitivity over the best code's, AC sweep | 0.961 | 0.916 | 0.928 | 0.972 | 1.000 | ≥ 0.95 (project, pending) |
| Calibration time, RSTN to CALDONE (µs) | 1272 | 1264 | 1248 | 1264 | 1256 | ≤ 2000 (project) |
| Output at CALDONE less 100 µs later (% FS) | 0.17 | 0.34 | 0.42 | 0.02 | 0.06 | ±1 (project) |
| Calibration block's read-out power (µW) | 0.026 | 0.020 | 0.021 | 0.036 | 0.075 | ≤ 1 (project) |
| Demodulator noise over the amplifier's, each source where the switches put it | 0.58 |  | 0.68 |  |  | ≤ 1 (project) |
| VDD current in power-down, carrier running (nA) | 0.39 | 0.24 | 3.8 | 0.34 | 21.3 | ≤ 100 at tt (project) |
| Wake-up, PD falling to bias and common mode within 10 mV (µs) | 31.8 | 44.8 | 37.7 | 27.4 | 31.1 | ≤ 200 (project) |
| Read-out 150 µs after PD falls, against a plain read-out (% FS) | −0.06 | −0.29 | −0.12 | −0.03 | −0.05 | ±1 (project) |
| Chain phase at the carrier, read-out transient less AC, +100 fF (°) | 4.2 | 5.8 | 5.2 | 3.9 | 4.0 | |

The power figure counts the 1.8 µW of the supply that feeds IREF, and 72.6 µW from VDD. The noise figure is from `.noise` on the whole circuit with the carrier held, because ngspice has no periodic noise analysis. Every figure is taken with IREF at exactly 1 µA from an ideal source. The gain falls with a lower reference current, and the gain row has 0.5 dB of margin at ss_hot (20.5 dB), so the reference must be accurate; no run sweeps IREF.

`make calibration` records the calibration at −200, −100, 0 and +200 fF at the five corners and at −200 fF at tt from −40 to 105 °C (`runs/calibration.txt`, 2026-12-24, made at commit 34b1227, before the power-down switches and the core's park switches were added; the park switches lower the span at tt from 479 to 461 mV in CI). The same file holds one later run at tt on the circuit with the park switches, with PD pulsed 600 µs into the scan: the calibration starts again after wake-up, keeps code 7 on the SNSN pass, and raises CALDONE 1272 µs after PD falls. Every calibration picks the SNSN pass at −200 and −100 fF and the SNSP pass at 0 and +200 fF, and the same code at each step. Over temperature at tt it keeps codes 8, 8, 6 and 5 at −40, −15, 75 and 105 °C, where a part left at code 7 reads spans of 482, 499, 392 and 281 mV against 546, 521, 441 and 424 mV at the calibrated code. At ss_hot code 7 reads −49 mV, with the wrong sign. At the five corners the calibration keeps the tune bench's best-f0 code, and at −40 °C code 8, one below it, with 546 against 543 mV of span. A read-out transient at the codes around the calibrated one (`cal_readout_ratio`) confirms that this code gives the largest output, although the AC sweep's in-phase estimate ranks the code below it higher at ss_cold and ss_hot. In CI at ff_hot the calibration keeps code 8, one above the tune bench's best-f0 code 9, and both analyses agree that code 8 gives the larger output there. The two analyses disagree in phase at the demodulator because the stage-1 feedback NMOS, at 0.10 V of overdrive at ss_cold, pass a current that grows faster than their drain-source voltage, so their conductance at the carrier rises with the output's swing, which the sweep linearises away. The transient is taken as the reference (`doc/failures.rst`), and the read-out bench records both phases at every corner. The calibrate bench takes 14 to 16 minutes of CPU at each corner, most of it in the 1.5 ms co-simulated transient.

The first drawn core lost 3.2 dB of gain and 0.4 of Q at tt against the schematic, through the coupling from each stage's output to its gate and the fringe between the MIM plates (`doc/failures.rst`). The schematic is therefore re-centred on the extraction: the gate, output and Cd MIMs are drawn under their targets by what the layout adds on those nodes, the two Cf are reduced by their coupling, and the QTRIM segments are 1.5 times wider. Linearity is the row that paid for it, with 1.55 % FS at ss_cold against the plan's 1 % budget.

Ten fixed-seed mismatch samples of the tune bench keep the centre frequency within −2.3 to +2.1 % at tt and −2.4 to +3.0 % at ss_hot (project row `f0_mismatch`, `runs/mismatch.txt`). The stretch rows are judged in CI's draw of 20 samples at tt and recorded by `make mismatch` in that draw at ss_cold and in a second, independent draw at tt and ss_cold (`runs/mismatch.txt`, 2026-12-24, extracted core, the circuit of this release). Stage 1's tail taps were added for them: at ss_cold the worst CMRR of 20 samples went from 32.4 to 35.7 dB in CI's draw, and the offset's 3σ from 7.5 to 6.0 mV.

| Stretch row | CI's draw, tt | CI's draw, ss_cold | Second draw, tt | Second draw, ss_cold | Limit |
|---|---|---|---|---|---|
| Offset, 3σ of 20 samples (mV) | 2.21 | 6.04 | 2.22 | 4.58 | ≤ 5 |
| CMRR, worst of 20 samples (dB) | 40.5 | 35.7 | 43.6 | 41.9 | ≥ 35 |

The tt column of CI's draw is from CI at bc18837. The ss_cold column and the second draw were recorded with the first cut of the tail taps (4 MΩ a side, no park switch on the tail's gate), whose common-mode loop gain at the carrier is about 10 % higher. The offset at ss_cold follows from the carrier's common-mode residue: at the slow corners the baseline MIM is 11.5 % larger than the sensor's rest value. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

### Model

A Python model of the chain (`talc/model.py`) carries the Rm-C reference's biquad for each stage, loaded by the next block's input admittance, with the sense node as its source. Its parameters come from port runs at the extracted core's named nets in the `model` bench at each corner, which also simulates the transistors' gain in the same run (`doc/model.rst`). The row `model_gain` holds the model's gain at its own f0 within 1 dB of the transistors': it read +0.10 to +0.13 dB over the five corners (`make records`, 2026-12-24, before stage 1's tail taps), and −0.22 to −0.30 dB in CI at bc18837, with the same best code at every corner and f0 within 0.1 kHz. The model carries the records that are too long for CI (`make records`): the transfer curve, the best code and the drift of f0 and gain over temperature, and resolution against the demodulator's bandwidth, all in `runs/`. The datasheet, [`doc/datasheet.md`](doc/datasheet.md), is generated from the model, the records and the sign-off run's figures, and marks each figure's source.

## Layout

![The drawn core](doc/talc_core.png)

The core is drawn by one Magic script, `layout/talc_core.tcl`, which `make layout` runs in batch mode to write `build/layout/talc_core.gds`. Every device comes from the kit's generators and every size from the netlists in `cells/`, so a changed schematic redraws the core. Each repeated piece is one procedure, drawn once in a cell of its own: a MIM as an array of equal units of at most 30 µm, a trim row of four weights with their switches, a resistor snake, the feedback devices in their deep n-well, the inverters over their tail, and a QTRIM segment. The pieces sit in eight rows, the P side left of the centre line and the N side mirrored to the right. Every pin rises on metal 3 to its net's metal-2 track above its row, and nets that leave a row run on metal-3 trunks at the core's sides. Tracks and trunks keep each stage's gates and outputs apart, with VSS and VDD between them.

| Item | Figure |
|---|---|
| Size | 766 × 778 µm (0.60 mm²) |
| DRC | clean, in the kit's KLayout deck and in Magic's rules |
| LVS | matched |
| Core gain on its own configuration (`signoff/core.toml`), tt, ss_hot, ff_cold | 22.7, 20.8, 24.7 dB |

The core is more than twice the plan's 0.25 mm² budget. Each row is as tall as its tallest piece, which is a 100 µm resistor snake in four of the eight rows, and each trim is one row of its four weights. The PNG is drawn from the GDS by `layout/plot.py` (`make plot`) and shows the MIMs, the poly resistors, diffusion and the metals.

Extraction adds this capacitance on the stages' main nodes (P side; the N side is within 15 %):

| Node | Total (fF) | To VSS (fF) | To its own stage's output (fF) |
|---|---|---|---|
| Stage-1 gate | 1920 | 644 | 36 |
| Stage-1 output | 1097 | 367 | |
| Stage-2 gate | 1654 | 729 | 32 |
| Stage-2 output (AOUTP) | 698 | 204 | |

The totals include the fringe between each MIM's plates, about 4.5 % of a single unit and up to 9.5 % of a trim array.

Four planted faults are checked by every sign-off run. The two capacitors of every feedback segment's gate divider exchanged (`tests/faults/swapped_bootstrap.patch`) must make the linearity row fail; the core is redrawn from the patched netlists first. The straps of FTRIM3 and FTRIM2 crossed on the stage-2 gate trim in the layout script (`tests/faults/crossed_trim_bits.patch`) must make LVS fail in `signoff/core.toml`. The bias's reference diode drawn two tail units wide (`tests/faults/wide_reference_diode.patch`) halves every bias current and must make the gain row fail; it moves the model's figures with it, and in a model run under this fault (2026-12-23) the gain fell to 11.1 to 13.9 dB, stage 1's gm from 529 to 278 µS at tt, and the model still followed the transistors within 0.07 dB. The logic's SIDE line tied low (`tests/faults/side_read_snsp.patch`), so that the SNSN pass is read in the SNSP pass's direction, must make the `calctl` testbench report failures; it keeps a code of negative in-phase sensitivity at −200 and −100 fF at every corner.

`make crossings` runs the shortest bench of each block (tune, servo, demod) at ss −40 °C, ss −40 °C with low passives, ff 105 °C with high passives and ff 105 °C at 1.62 V, and records the result in `runs/crossings.txt` (extracted core, 2026-12-24, this release). Every row holds there. The lowest figures are 20.3 dB of gain, a Q of 2.91 and 54.0 nV/√Hz of noise (all at ff 105 °C and 1.62 V), and −2.4 % of centre-frequency error (ff 105 °C with high passives). Ten mismatch samples at each crossing stay within −3.2 to +3.2 %; at ff 105 °C with high passives they land on codes 1 and 2, the lowest of the trim. The servo's replica error is 0.09 to 0.18 % at the crossings, and VCN keeps 145 mV of headroom and 61 dB of loop gain at ff 105 °C and 1.62 V. The Q code's ratio is 1.150 at ss −40 °C with low passives, exactly at its project limit, down from 1.169 before the park switches and the stage-1 tail taps.

On the schematic the trim spans 1.96 to 1.98 times in frequency with steps of 6.6 to 6.9 %. On the extracted core the five corners land on codes 3 (ss_hot) to 13 (ff_cold), because the drawn MIMs of the gate and output nodes leave room for the capacitance that the layout adds. The span was not measured again on the extracted core.

### Calibration logic

The logic is synthesised, placed and routed by the stock OpenROAD flow (`flow/run.sh`, platform sky130hd), which `make flow` runs into `build/flow` and the `flow` bench runs on every sign-off. The clock is constrained at 100 ns, twenty times the carrier's rate, with a 5 % derate, and each corner's slack is taken with only that corner's Liberty loaded. The figures below come from `signoff sim signoff/talc.toml flow` on 2026-12-24.

| Item | Figure |
|---|---|
| Cells, routed (with taps, buffers and the hold buffer, without fill) | 271, 1818 µm² |
| Die | 64.4 × 64.4 µm |
| DRC violations, unrouted nets | 0, 0 |
| Setup and hold slack, slow Liberty (ss 100 °C 1.60 V) | 27.6 and 0.68 ns |
| Setup and hold slack, fast Liberty (ff −40 °C 1.95 V) | 29.0 and 0.19 ns |

![The routed calibration logic](doc/talc_calctl.png)

## Use

```
make readout     # the transfer curve at tt, as a table
make check       # the unit tests, then signoff run on each configuration in signoff/
```

Both targets first draw the core (`make layout`) and install the Python packages in `requirements.txt` into a virtual environment under `build/`, from which every Python step runs, the command benches included. `make mismatch` records the mismatch runs beyond CI's in `runs/mismatch.txt`, `make records` the model's records, and `make datasheet` writes `doc/datasheet.md` and its plots from the last `make signoff` and `make records`. `make calibration` records the calibration at four sensor steps over the corners and at −200 fF over temperature in `runs/calibration.txt`, and `make flow` runs the logic's flow and redraws its picture. `make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner.

The project needs ngspice (with its `d_cosim` code model and Icarus library), Icarus Verilog 13, Yosys and OpenROAD with the stock flow at `$FLOW_HOME`, Magic, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff`, which judges every row of `signoff/talc.toml` at all five corners and the drawn core's DRC, LVS and extraction in `signoff/core.toml`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `make plot` also needs KLayout's Python module in `$PYTHON_EXE`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the subcircuits |
| `benches/` | plain ngspice decks, the shared fixture with the sensor model, the logic's co-simulation wrapper, and its SystemVerilog testbenches with the model's tables |
| `talc/` | measurement code, the model, the command benches `tune`, `readout`, `offset`, `cmrr`, `core`, `model` (`agreement.py`), `calibrate`, `calctl` and `reset` (`logic.py`), and `flow`, the post scripts of the `ring` and `startup` benches, and the generators of the records, the logic's tables (`caltables.py`) and the datasheet |
| `layout/` | the Magic script that draws the core, and the plot of its GDS |
| `signoff/` | the configurations of the whole circuit and of the drawn core, the locked limits and the pending list |
| `rtl/` | the calibration logic |
| `flow/` | the stock OpenROAD flow's settings and constraints for the logic, its timing script and the plot of its GDS |
| `tests/` | unit tests of the measurement code and of the netlists, with their inputs in `tests/cases/`, and the planted faults |
| `doc/` | the generated datasheet with its plots, the model's notes, the design review table, the design failures and the plots of the drawn core and the routed logic |
| `runs/` | records of runs too long for CI, with the configurations that made them |
