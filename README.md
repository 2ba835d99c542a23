# TALC

TALC is a microwatt front end for differential capacitive sensors on SKY130. It drives the sensor's common electrode with a 500 kHz carrier, amplifies the charge imbalance of the two sense nodes in two inverter-based Rm-C bandpass stages, and rectifies the result in a synchronous demodulator into a DC voltage proportional to the capacitance change ΔC. It runs from 1.62 to 1.98 V over −40 to 105 °C.

```
 CAR ──┬──────────── sensor common electrode (2 pF ± ΔC per side, 5 pF parasitic)
       │   SNSP/SNSN ──┬── 2 pF MIM baseline ── CARB
       │               │
       │   ┌───────────▼──────────── talc_core ─────────────┐
       │   │ Rm-C stage 1 (QTRIM, FTRIM) ── Rm-C stage 2    │ AOUTP/N
       │   └──────────────▲─────────────────────────────────┘────► talc_demod ──► OUTP/OUTN
       │                  │ VCN VCP VBN VBQ                             ▲
       │             talc_bias ◄── IREF (1 µA)                          │
       └────────────────────────────────────────────────────────────────┘
```

## Design

Each Rm-C stage is a fully differential CMOS inverter (pfet_01v8 over nfet_01v8_lvt, both in weak inversion) starved by one NMOS tail, with a triode NMOS from output to gate as its feedback resistor. The input reaches the gate through Cd. A gate-side MIM holds the differential gate swing of stage 1 near 25 mV at full scale. A cross-coupled PMOS pair, driven through a 0.13 capacitive divider, cancels most of the output conductance and sets the Q. The 4-bit FTRIM switches binary MIM segments on Cd, the gate node and the output node of both stages together, so the centre frequency goes as 1/C and the best-code gain does not follow the MIM and poly spread.

The tuning bias servoes a replica of the feedback NMOS against a 300 kΩ res_high_po with a five-transistor OTA, which sets VCN. The servo leaves the feedback devices only about 0.1 V of overdrive, so each feedback resistor is split into series segments (two in stage 1, four in stage 2). Each segment's gate hangs from VCN through 4 MΩ and follows the output through a MIM divider, set so that the gate tracks the channel's mid-point and the body effect. The read-out is then linear to about 1.5 % of full scale, where a plain VCN gate gave 5 %. The demodulator AC-couples the stage-2 outputs to a 0.4 V re-bias and chops them with four transmission gates into two RC low-passes.

| Block | File | Ports |
|---|---|---|
| talc_core | `cells/talc_core.spice` (with `rmc_stage1`, `rmc_stage2`, `rmc_ftrim`, `rmc_feedback`) | VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3..0 QTRIM2..0 AOUTP AOUTN |
| talc_bias | `cells/talc_bias.spice` | VDD VSS IREF VCN VCP VBN VBQ |
| talc_demod | `cells/talc_demod.spice` | VDD VSS CAR INP INN OUTP OUTN |
| talc (top) | `cells/talc.spice` | VDD VSS CAR CARB SNSP SNSN IREF FTRIM3..0 QTRIM2..0 OUTP OUTN |

## Results

All figures are from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout), from one run of `signoff run signoff/talc.toml` on 2026-12-23. CI prints every row with its worst corner on every landing.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Span, +200 fF less −200 fF (mV) | 623 | 616 | 516 | 656 | 548 | ≥ 200 |
| Linearity (% FS) | 1.24 | 0.98 | 1.50 | 1.61 | 1.54 | ≤ 2 |
| Gain, sense nodes to stage 2 (dB) | 23.8 | 23.5 | 22.3 | 24.5 | 22.5 | ≥ 20 |
| Best FTRIM code | 7 | 5 | 1 | 15 | 8 | |
| Centre frequency error, best code (%) | 0.29 | −0.64 | 2.37 | 0.65 | 1.14 | ±4 |
| Loaded Q, QTRIM 4 | 3.40 | 3.36 | 3.16 | 3.51 | 3.12 | 2.5 to 6 |
| Ring-down ratio, QTRIM 7 | 0.000 | 0.000 | 0.000 | 0.003 | 0.002 | ≤ 0.5 |
| Noise at the sense nodes (nV/√Hz) | 58.3 | | 71.7 | | | ≤ 60, unmet at ss_hot |
| Supply power (µW) | 71.6 | | | | | ≤ 90 |
| Servo phase margin (°) | 76.3 | 57.5 | 88.8 | 66.7 | 108.3 | ≥ 45 |
| Start-up settling (µs) | 80.1 | 100.3 | 98.5 | 66.2 | 96.4 | ≤ 200 |

The stretch rows ran at tt with 20 fixed-seed mismatch samples: the offset is 1.18 mV (3σ, limit 5 mV) and the CMRR is 35.2 dB at its worst sample (limit 35 dB). The noise figure is from `.noise` on the whole circuit with the carrier held, because ngspice has no periodic noise analysis. The model row is not built yet. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

A planted fault, the two capacitors of every feedback segment's gate divider exchanged (`tests/faults/swapped_bootstrap.patch`), must make the linearity row fail, and the sign-off run checks that it does.

`make crossings` runs the shortest bench of each block (tune, servo, demod) at ss −40 °C, ss −40 °C with low passives, ff 105 °C with high passives and ff 105 °C at 1.62 V, and records the result in `runs/crossings.txt`. Every row holds there except noise, which reads 70.8 and 74.7 nV/√Hz at the two hot ff crossings. The specification states noise at tt and ss_hot only, so the target reports the miss and we keep it in view.

The trim range is fully used: ss_hot lands on code 1 and ff_cold on code 15, and the passive crossings on codes 15 and 0, so no spare code is left at either end.

## Use

```
make readout     # the transfer curve at tt, as a table
make check       # the unit tests, then signoff run on each configuration in signoff/
```

Both targets first install the Python packages in `requirements.txt`. `make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff`, which judges every row of `signoff/talc.toml` at all five corners. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the subcircuits |
| `benches/` | plain ngspice decks and the shared fixture with the sensor model |
| `talc/` | measurement code, the command benches `tune` and `readout`, and the post scripts of the `ring` and `startup` benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and of the netlists, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures |
