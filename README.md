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

Each Rm-C stage is a fully differential CMOS inverter (pfet_01v8 over nfet_01v8_lvt, both in weak inversion) starved by one NMOS tail, with a triode NMOS from output to gate as its feedback resistor. The input reaches the gate through Cd. A gate-side MIM holds the differential gate swing near 25 mV at full scale. A cross-coupled PMOS pair, driven through a 0.13 capacitive divider, cancels most of the output conductance and sets the Q. The 4-bit FTRIM switches binary MIM segments on Cd, the gate node and the output node of both stages together, so the centre frequency goes as 1/C and the best-code gain does not follow the MIM and poly spread.

The tuning bias servoes a replica of the feedback NMOS against a 300 kΩ res_high_po with a five-transistor OTA, which sets VCN. We bootstrap the gate of each core feedback device to half of its output swing, because with its gate at VCN the device rectifies the swing into a common-mode shift that detunes the stage at full scale. The demodulator AC-couples the stage-2 outputs to a 0.4 V re-bias and chops them with four transmission gates into two RC low-passes.

| Block | File | Ports |
|---|---|---|
| talc_core | `cells/talc_core.spice` (with `rmc_stage1`, `rmc_stage2`, `rmc_ftrim`) | VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3..0 QTRIM2..0 AOUTP AOUTN |
| talc_bias | `cells/talc_bias.spice` | VDD VSS IREF VCN VCP VBN VBQ |
| talc_demod | `cells/talc_demod.spice` | VDD VSS CAR INP INN OUTP OUTN |
| talc (top) | `cells/talc.spice` | VDD VSS CAR CARB SNSP SNSN IREF FTRIM3..0 QTRIM2..0 OUTP OUTN |

## Results

All figures are from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout), from one run of `signoff run signoff/talc.toml` on 2026-12-23. CI prints the same table on every landing.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Span, +200 fF less −200 fF (mV) | 606 | 709 | 610 | 505 | 414 | ≥ 200 |
| Linearity (% FS) | 5.0 | 4.5 | 5.5 | 5.9 | 4.8 | ≤ 2, unmet |
| Gain, sense nodes to stage 2 (dB) | 24.5 | 25.2 | 24.3 | 24.6 | 21.4 | ≥ 20 |
| Centre frequency error, best code (%) | 0.62 | 0.26 | −0.18 | 2.37 | 1.60 | ±4 |
| Loaded Q, QTRIM 4 | 3.16 | 3.24 | 3.09 | 3.23 | 2.89 | 2.5 to 6 |
| Ring-down ratio, QTRIM 7 | 0.000 | 0.000 | 0.000 | 0.016 | 0.032 | ≤ 0.5 |
| Noise at the sense nodes (nV/√Hz) | 72.0 | | 90.8 | | | ≤ 60, unmet |
| Supply power (µW) | 49.5 | | | | | ≤ 90 |
| Servo phase margin (°) | 78.4 | 63.5 | 97.6 | 69.0 | 96.1 | ≥ 45 |
| Start-up settling (µs) | 25.8 | 42.3 | 31.1 | 26.4 | 47.2 | ≤ 200 |

The stretch rows ran at tt with 20 fixed-seed mismatch samples: the offset is 2.3 mV (3σ, limit 5 mV) and the CMRR is 21.8 dB at its worst sample (limit 35 dB). The model row is not built yet. Every unmet row and every part not built yet is listed with its reason in `signoff/pending`.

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
| `talc/` | measurement code and the two command benches, `tune` and `readout` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and of the netlists, with their inputs in `tests/cases/` |
| `doc/` | the design review table and the design failures |
