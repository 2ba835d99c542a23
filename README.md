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

Each Rm-C stage is a fully differential CMOS inverter starved by one NMOS tail, with a triode NMOS from output to gate as its feedback resistor. The inverter's nfet_01v8_lvt runs in weak inversion (gm/Id 24 at tt) and its pfet_01v8 in moderate inversion (gm/Id 17). The input reaches the gate through Cd. A gate-side MIM sets the differential gate swing of stage 1 near 30 mV at full scale, a compromise between the pair's noise and its linearity. A cross-coupled PMOS pair, driven through a 0.107 capacitive divider (0.096 with the pair's own gate capacitance), cancels most of the output conductance and sets the Q. The 4-bit FTRIM switches binary MIM segments on Cd, the gate node and the output node of both stages together, so the centre frequency goes as 1/C and the best-code gain does not follow the MIM and poly spread. Stage 2 has a Cd share of 0.075 and a 0.4 pF Cf, which keep its gain, its gate swing and its lag at the carrier (about 30° at ss_hot) near those of a 0.05 share. The read-out's linearity depends on that lag, because it turns stage 1's small phase lead at full scale into a gain that cancels stage 1's compression.

The tuning bias servoes a replica of the feedback NMOS against a 300 kΩ res_high_po with a five-transistor OTA, which sets VCN. Each feedback resistor is split into series segments (two in stage 1, four in stage 2), with about 0.15 V of overdrive at tt and 0.10 V at ss_cold. Each segment's gate hangs from VCN through 4 MΩ and follows the output through a MIM divider, set so that the gate tracks the channel's mid-point and the body effect. The feedback devices and the replica sit in isolated p-wells (deep n-well) tied to the common mode, so their threshold carries no body effect at DC and VCN keeps at least 150 mV of headroom at the hot corners. The replica drop then matches the reference drop within −1.2 to +0.9 % over the corners. The demodulator AC-couples the stage-2 outputs to a 0.4 V re-bias and chops them with four transmission gates into two RC low-passes.

| Block | File | Ports |
|---|---|---|
| talc_core | `cells/talc_core.spice` (with `rmc_stage1`, `rmc_stage2`, `rmc_ftrim`, `rmc_feedback`) | VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3..0 QTRIM2..0 AOUTP AOUTN |
| talc_bias | `cells/talc_bias.spice` | VDD VSS IREF VCN VCP VBN VBQ |
| talc_demod | `cells/talc_demod.spice` | VDD VSS CAR INP INN OUTP OUTN |
| talc (top) | `cells/talc.spice` | VDD VSS CAR CARB SNSP SNSN IREF FTRIM3..0 QTRIM2..0 OUTP OUTN |

| Pin | Use |
|---|---|
| FTRIM3..0 | centre-frequency trim, binary, 1 = VDD; a higher code lowers f0, by at most 6.9 % a step |
| QTRIM2..0 | Q code, binary, 100 nominal; each step up lowers f0 by about 1 to 1.5 %, so FTRIM must be searched again after QTRIM changes |

## Results

All figures are from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout), from one run of `signoff run signoff/talc.toml` on 2026-12-23. CI prints every row with its worst corner on every landing.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Span, +200 fF less −200 fF (mV) | 508 | 510 | 421 | 645 | 504 | ≥ 200 |
| Linearity (% FS) | 0.56 | 0.90 | 0.77 | 0.89 | 0.54 | ≤ 2 |
| Gain, sense nodes to stage 2 (dB) | 23.1 | 22.8 | 21.2 | 24.9 | 22.0 | ≥ 20 |
| Best FTRIM code | 8 | 5 | 3 | 14 | 9 | |
| Centre frequency error, best code (%) | −1.93 | 0.44 | −0.46 | −0.43 | 1.32 | ±4 |
| Loaded Q, QTRIM 4 | 3.16 | 3.18 | 3.04 | 3.30 | 3.03 | 2.5 to 6 |
| Loaded Q, QTRIM 7 | 3.89 | 4.06 | 3.83 | 4.06 | 3.63 | ≥ 1.15 × QTRIM 4 (project) |
| Ring-down ratio, QTRIM 7 | 0.001 | 0.000 | 0.000 | 0.009 | 0.000 | ≤ 0.5 |
| Noise at the sense nodes (nV/√Hz) | 44.1 | | 53.0 | | | ≤ 60 |
| Supply power with the reference current (µW) | 73.4 | | | | | ≤ 90 |
| Servo phase margin (°) | 132 | 110 | 128 | 136 | 112 | ≥ 45 |
| Servo replica error (%) | −0.47 | 0.58 | 0.69 | 0.85 | −1.20 | ±2 (project) |
| Start-up settling (µs) | 99.9 | 96.5 | 136.7 | 75.6 | 132.1 | ≤ 200 |

The power figure counts the 1.8 µW of the supply that feeds IREF, and 71.6 µW from VDD. The noise figure is from `.noise` on the whole circuit with the carrier held, because ngspice has no periodic noise analysis.

Ten fixed-seed mismatch samples of the tune bench keep the centre frequency within −2.8 to +2.2 % at tt and ss_hot (project row `f0_mismatch`), on codes 6 to 8 and 2 to 3. The stretch rows ran at tt with 20 samples: the offset is 0.99 mV (3σ, limit 5 mV) and the CMRR 35.8 dB at its worst sample (limit 35 dB), so both are met there. At ss_cold, outside CI, they are missed: 5.07 mV and 31.8 dB (`runs/mismatch.txt`). The stage-1 tail has only 64 mV there, and three attempts to give it more cost too much Q and noise (`doc/failures.rst`). The model row is not built yet. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

A planted fault, the two capacitors of every feedback segment's gate divider exchanged (`tests/faults/swapped_bootstrap.patch`), must make the linearity row fail, and the sign-off run checks that it does (1.3 to 10 % FS).

`make crossings` runs the shortest bench of each block (tune, servo, demod) at ss −40 °C, ss −40 °C with low passives, ff 105 °C with high passives and ff 105 °C at 1.62 V, and records the result in `runs/crossings.txt` (schematic, from the run of 2026-12-23). Every locked row holds there. The lowest figures are 21.5 dB of gain (ss −40 °C with low passives, and ff 105 °C at 1.62 V), a Q of 2.99 and −2.8 % of centre-frequency error (ff 105 °C with high passives), and 55.2 nV/√Hz of noise (ff 105 °C at 1.62 V). The project row on the servo's replica error is missed at ff 105 °C and 1.62 V (+3.3 %), where VCN has only 151 mV of headroom, and stands in `signoff/pending`.

The trim spans 1.96 to 1.98 times in frequency with steps of 6.6 to 6.9 %. The five corners sit between codes 2.9 (ss_hot) and 13.9 (ff_cold) before rounding, which leaves about 2.9 codes, or 20 %, for the layout's capacitance to lower every centre frequency.

## Use

```
make readout     # the transfer curve at tt, as a table
make check       # the unit tests, then signoff run on each configuration in signoff/
```

Both targets first install the Python packages in `requirements.txt` into a virtual environment under `build/`, from which every Python step runs, the command benches included. `make mismatch` records the mismatch runs beyond CI's in `runs/mismatch.txt`. `make sim BENCH=tune CORNER=ss_cold` runs one bench at one corner.

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` and the sign-off tool `signoff`, which judges every row of `signoff/talc.toml` at all five corners. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the subcircuits |
| `benches/` | plain ngspice decks and the shared fixture with the sensor model |
| `talc/` | measurement code, the command benches `tune`, `readout`, `offset` and `cmrr`, and the post scripts of the `ring` and `startup` benches |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and of the netlists, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures |
