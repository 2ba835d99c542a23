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

Each Rm-C stage is a fully differential CMOS inverter (pfet_01v8 over nfet_01v8_lvt, both in weak inversion) starved by one NMOS tail, with a triode NMOS from output to gate as its feedback resistor. The input reaches the gate through Cd. A gate-side MIM sets the differential gate swing of stage 1 near 30 mV at full scale, a compromise between the pair's noise and its linearity. A cross-coupled PMOS pair, driven through a 0.13 capacitive divider, cancels most of the output conductance and sets the Q. The 4-bit FTRIM switches binary MIM segments on Cd, the gate node and the output node of both stages together, so the centre frequency goes as 1/C and the best-code gain does not follow the MIM and poly spread.

The tuning bias servoes a replica of the feedback NMOS against a 300 kΩ res_high_po with a five-transistor OTA, which sets VCN. The servo leaves the feedback devices only about 0.1 V of overdrive, so each feedback resistor is split into series segments (two in stage 1, four in stage 2). Each segment's gate hangs from VCN through 4 MΩ and follows the output through a MIM divider, set so that the gate tracks the channel's mid-point and the body effect. The read-out is then linear to about 1.3 % of full scale, where a plain VCN gate gave 5 %. The demodulator AC-couples the stage-2 outputs to a 0.4 V re-bias and chops them with four transmission gates into two RC low-passes.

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
| Span, +200 fF less −200 fF (mV) | 545 | 525 | 467 | 613 | 481 | ≥ 200 |
| Linearity (% FS) | 0.88 | 1.01 | 0.75 | 0.71 | 1.33 | ≤ 2 |
| Gain, sense nodes to stage 2 (dB) | 23.4 | 23.1 | 22.4 | 24.1 | 22.2 | ≥ 20 |
| Best FTRIM code | 6 | 4 | 1 | 14 | 7 | |
| Centre frequency error, best code (%) | −0.03 | −0.35 | −1.92 | −0.73 | 0.77 | ±4 |
| Loaded Q, QTRIM 4 | 3.32 | 3.26 | 3.12 | 3.45 | 3.02 | 2.5 to 6 |
| Ring-down ratio, QTRIM 7 | 0.000 | 0.000 | 0.000 | 0.002 | 0.006 | ≤ 0.5 |
| Noise at the sense nodes (nV/√Hz) | 45.9 | | 57.7 | | | ≤ 60 |
| Supply power (µW) | 71.6 | | | | | ≤ 90 |
| Servo phase margin (°) | 76.3 | 57.5 | 88.8 | 66.7 | 108.3 | ≥ 45 |
| Start-up settling (µs) | 83.6 | 100.5 | 99.1 | 69.1 | 96.3 | ≤ 200 |

The stretch rows ran at tt with 20 fixed-seed mismatch samples: the offset is 0.90 mV (3σ, limit 5 mV), and the CMRR is 34.9 dB at its worst sample (limit 35 dB), so that stretch row is just missed. The noise figure is from `.noise` on the whole circuit with the carrier held, because ngspice has no periodic noise analysis. The model row is not built yet. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

A planted fault, the two capacitors of every feedback segment's gate divider exchanged (`tests/faults/swapped_bootstrap.patch`), must make the linearity row fail, and the sign-off run checks that it does.

`make crossings` runs the shortest bench of each block (tune, servo, demod) at ss −40 °C, ss −40 °C with low passives, ff 105 °C with high passives and ff 105 °C at 1.62 V, and records the result in `runs/crossings.txt` (schematic, from the run of 2026-12-23). Every row holds there. The lowest figures are 20.7 dB of gain (ss −40 °C, low passives), a Q of 2.65 and −2.6 % of centre-frequency error (ff 105 °C, high passives), and 59.2 nV/√Hz of noise (ff 105 °C at 1.62 V).

The trim range is nearly used up: ss_hot lands on code 1 and ff_cold on code 14, and the passive crossings on codes 14 and 0, so the crossing with high passives has no spare code.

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
