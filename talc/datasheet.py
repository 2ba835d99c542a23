import csv
import json
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from talc import agreement, measure, model, records  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = {"talc": ("signoff/talc.limits.toml", "signoff/talc.toml"), "core": ("signoff/core.toml",)}
PARAMETERS = "runs/model_parameters.json"
CALIBRATION = "runs/calibration.txt"
STEPS = {"cal_m200": -200, "cal_m100": -100, "cal_0": 0, "cal_p200": 200}
CALIBRATION_FIGURES = ("cal_code", "cal_side", "best_code", "cal_readout_ratio", "cal_gain_ratio", "cal_f0_error_pct",
                       "cal_time_us", "cal_done_error_pct", "span_cal_mv", "span_code7_mv", "span_best_mv")
PLOT_SIZE = (5.2, 3.2)

PORTS = [
    ("VDD", "supply", "1.62 to 1.98 V"),
    ("VSS", "ground", ""),
    ("CAR", "input", "carrier, 500 kHz square wave from 0 to 1.8 V, also the demodulator's clock"),
    ("CARB", "input", "carrier complement, drives the baseline MIMs' bottom plates"),
    ("SNSP, SNSN", "analog", "sense nodes, one sensor electrode each"),
    ("IREF", "input", "1 uA reference current into the bias"),
    ("FTRIM3 to FTRIM0", "input", "centre-frequency trim, static, high adds capacitance, used while CALEN is low"),
    ("QTRIM2 to QTRIM0", "input", "Q code, static, 4 nominal and 7 highest"),
    ("OUTP, OUTN", "output", "demodulated output, differential, DC proportional to the capacitance step"),
    ("RSTN", "input", "logic reset, active low; a calibration starts when it rises with CALEN high"),
    ("CALEN", "input", "high runs the core on the calibration's code and starts a calibration on every rise, low runs it on FTRIM3 to FTRIM0 at once; calibrate again after the temperature or the supply has moved"),
    ("CALDONE", "output", "high only while a finished calibration's code is on the core and the read-out has settled at it"),
    ("PD", "input", "power-down, active high, at any time; a calibration under way starts again after wake-up, a found code is kept"),
]

CONDITIONS = [
    ("Supply", "1.62 to 1.98 V"),
    ("Temperature", "-40 to 105 C"),
    ("Carrier", "1.8 V square wave, 500 kHz, 1 kOhm source, 20 ns edges"),
    ("Sensor", "2 pF per side, moving by up to +-200 fF in antiphase, with 5 pF parasitic per side"),
    ("Reference current", None),
    ("Load", "2 pF on each output"),
    ("Corners", "tt 1.8 V 27 C; ss 1.62 V -40 and 105 C with high R and C; ff 1.98 V -40 and 105 C with low R and C"),
]

SOURCES = {
    "model_gain": "model against the extracted core",
    "demod_gain": "schematic (demodulator alone)",
    "core_gain": "extracted core, schematic bias and demodulator (core.toml)",
    "cal_idle_power": "schematic (calibration block alone)",
    "cal_decisions": "schematic (calibration block alone)",
    "cal_droop": "schematic (calibration block alone)",
    "calctl_failures": "RTL in Icarus, model's tables",
    "reset_unknown": "RTL in Icarus",
    "calctl_drc": "routed logic (OpenROAD, sky130hd)",
    "calctl_setup_slow": "routed logic (OpenROAD, sky130hd)",
    "calctl_hold_slow": "routed logic (OpenROAD, sky130hd)",
    "calctl_setup_fast": "routed logic (OpenROAD, sky130hd)",
    "calctl_hold_fast": "routed logic (OpenROAD, sky130hd)",
    "calctl_unrouted": "routed logic (OpenROAD, sky130hd)",
}
WHOLE = "extracted core, schematic bias, demodulator and calibration block"


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


def need(path):
    path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


# INPUTS

def rows():
    """Every specification row with its limits, from the locked and the project's configurations."""
    found = []
    for name, paths in CONFIGURATIONS.items():
        for path in paths:
            for row in tomllib.loads(need(path).read_text()).get("spec", []):
                found.append(dict(row, configuration=name))
    return found


def values(configuration):
    """Row -> corner -> list of (figure, where), from a sign-off run's values.csv."""
    path = need(f"build/signoff/{configuration}/spec/values.csv")
    table = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                number = float(line["value"])
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{path}: unreadable line {line}") from None
            corner = line["where"].replace(",", " ").split()[0]
            table.setdefault(line["row"], {}).setdefault(corner, []).append((number, line["where"]))
    return table, datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()


def parameters():
    text = json.loads(need(PARAMETERS).read_text())
    if "corners" not in text or "generated" not in text:
        raise DatasheetError(f"{PARAMETERS} lacks its corners or its generator line")
    return text["corners"], text["generated"]


def calibration_record(text):
    """(sensor step in fF, corner) -> figures, from the bench lines of make calibration's record. A bench
    that failed at a corner is kept with its message."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(cal_\w+) (\w+): (.*)$", line)
        if not match or match.group(1) not in STEPS:
            continue
        key = (STEPS[match.group(1)], match.group(2))
        figures = {}
        for pair in match.group(3).split(", "):
            name, _, value = pair.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{CALIBRATION}: unreadable figure '{pair}'") from None
        missing = [name for name in CALIBRATION_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"{CALIBRATION}: {match.group(1)} {match.group(2)} lacks {', '.join(missing)}")
        found[key] = figures
    if not found:
        raise DatasheetError(f"{CALIBRATION} holds no calibration")
    return found


# TABLES

def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f">= {row['min']}{unit}"
    else:
        text = f"<= {row['max']}{unit}"
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text


def cell(entries):
    """One corner's figures: a single value, or the range of its mismatch samples."""
    if not entries:
        return ""
    figures = [figure for figure, _ in entries]
    if len(figures) == 1:
        return f"{figures[0]:.4g}"
    statistic = re.search(r"(\w+) of (\d+) samples", entries[0][1])
    count = statistic.group(2) if statistic else len(figures)
    what = f"mean ± {statistic.group(1)}, " if statistic else ""
    return f"{min(figures):.4g} to {max(figures):.4g} ({what}{count} samples)"


def row_table(found):
    lines = ["| Row | Limit | " + " | ".join(records.CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(records.CORNERS) + "---|"]
    for row in rows():
        table = found[row["configuration"]]
        if row["name"] not in table:
            raise DatasheetError(f"row {row['name']} has no figure in the {row['configuration']} run")
        figures = table[row["name"]]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        source = SOURCES.get(row["name"], WHOLE)
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cell(figures.get(c, [])) for c in records.CORNERS)
                     + f" | {source} |")
    return "\n".join(lines)


def calibration_table(record):
    lines = ["| ΔC (fF) | Corner | Code, side | Best-f0 code | Output ratio, transient | Sensitivity ratio, AC "
             "| f0 error (%) | Time (µs) | At CALDONE (% FS) | Span at calibrated code, code 7, best-f0 code (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    order = list(records.CORNERS) + ["tt_m40", "tt_m15", "tt_75", "tt_105"]
    rank = {corner: index for index, corner in enumerate(order)}
    for (step, corner), found in sorted(record.items(), key=lambda item: (item[0][0], rank.get(item[0][1], len(order)),
                                                                           item[0][1])):
        side = "SNSN" if found["cal_side"] else "SNSP"
        lines.append(f"| {step:+d} | {corner} | {found['cal_code']:.0f}, {side} | {found['best_code']:.0f} "
                     f"| {found['cal_readout_ratio']:.3f} | {found['cal_gain_ratio']:.3f} "
                     f"| {found['cal_f0_error_pct']:.2f} | {found['cal_time_us']:.0f} "
                     f"| {found['cal_done_error_pct']:.2f} | {found['span_cal_mv']:.0f}, "
                     f"{found['span_code7_mv']:.0f}, {found['span_best_mv']:.0f} |")
    return "\n".join(lines)


def recalibration_text(record):
    """When a found code must be found again, with its figures from make calibration's record at -200 fF
    at tt (-40, 27 and 105 C) and at ss_hot."""
    corners = ("tt_m40", "tt", "tt_105", "ss_hot")
    missing = [corner for corner in corners if (-200, corner) not in record]
    if missing:
        raise DatasheetError(f"{CALIBRATION} has no cal_m200 line at {', '.join(missing)}")
    cold, room, hot, slow = (record[(-200, corner)] for corner in corners)
    found_at_room = ", found at 27 C," if round(room["cal_code"]) == 7 else ""
    text = (f"A found code holds only near the temperature and supply at which it was found: in the record below, at tt the best-f0 "
            f"code moves from {cold['best_code']:.0f} at -40 C to {hot['best_code']:.0f} at 105 C, and code "
            f"7{found_at_room} reads a span of {hot['span_code7_mv']:.0f} mV at 105 C against "
            f"{hot['span_cal_mv']:.0f} mV at the code found there")
    if slow["span_code7_mv"] < 0:
        text += (f"; a code {abs(7 - round(slow['cal_code']))} steps off can read with the wrong sign (code 7 at "
                 f"ss_hot, {slow['span_code7_mv']:.0f} mV)")
    return text + (". The system must therefore start a calibration again, with a new rise of CALEN, after the "
                   "temperature or the supply has moved.")


def reference_condition(gain, minimum):
    """The reference current's operating condition, with the gain row's worst corner (corner -> list of
    (figure, where)) and its margin over the row's minimum."""
    figures = [(value, corner) for corner, entries in gain.items() for value, _ in entries]
    if not figures:
        raise DatasheetError("the gain row has no figure")
    worst, corner = min(figures)
    return (f"1 uA, exactly, in every figure below; the gain falls with a lower current, and the gain row has "
            f"{worst - minimum:.1f} dB of margin at {corner} ({worst:.1f} dB), so the reference must be "
            "accurate; no run sweeps IREF")


def conditions(found):
    """The operating conditions, with the reference current's row from the talc run's gain row."""
    limits = [row["min"] for row in rows() if row["name"] == "gain" and "min" in row]
    if len(limits) != 1 or "gain" not in found:
        raise DatasheetError("the gain row or its minimum is missing")
    reference = reference_condition(found["gain"], limits[0])
    return [(name, reference if text is None else text) for name, text in CONDITIONS]


def agreement_table(tables):
    lines = ["| Corner | Best code, model / transistors | f0 (kHz), model / transistors | Q, model / transistors "
             "| Gain (dB), model / transistors | Difference (dB) |",
             "|---|---|---|---|---|---|"]
    for corner in records.CORNERS:
        found = agreement.figures(tables[corner])
        gain = found["model_gain_db"]
        transistors = tables[corner]["transistors"]
        measured = 20 * math.log10(transistors["gain"])
        lines.append(f"| {corner} | {found['model_best_code']} / {transistors['best_code']} "
                     f"| {found['model_f0_khz']:.1f} / {transistors['f0'] / 1e3:.1f} "
                     f"| {found['model_q']:.2f} / {transistors['q']:.2f} | {gain:.2f} / {measured:.2f} "
                     f"| {gain - measured:+.2f} |")
    return "\n".join(lines)


def stage_table(tables):
    names = [("gm", "uS", 1e6), ("gd", "uS", 1e6), ("gn", "uS", 1e6), ("gf", "uS", 1e6),
             ("cd", "pF", 1e12), ("cg", "pF", 1e12), ("co", "pF", 1e12), ("cf", "pF", 1e12)]
    table = tables["tt"]
    lines = ["| Stage | " + " | ".join(f"{name} ({unit})" for name, unit, _ in names) + " |",
             "|---|" + "---|" * len(names)]
    for label, key in (("1", "first"), ("2", "second")):
        lines.append(f"| {label} | " + " | ".join(f"{table[key][name] * scale:.4g}" for name, _, scale in names) + " |")
    return "\n".join(lines)


def transfer_table(outputs, found):
    points = records.TRANSFER_FF * 1e-15
    lines = ["| Corner | Span (mV), model / transistors | Linearity (% FS), model / transistors |", "|---|---|---|"]
    excess = []
    for corner in records.CORNERS:
        span = (outputs[corner][-1] - outputs[corner][0]) * 1e3
        excess.append(100 * (found["function"][corner][0][0] / span - 1))
        linearity = measure.linearity(points, outputs[corner])
        lines.append(f"| {corner} | {span:.0f} / {cell(found['function'][corner])} "
                     f"| {linearity:.3f} / {cell(found['linearity'][corner])} |")
    lines += ["", "The model is small-signal, so its only bow comes from each sensor moving its own sense node. The "
              "transistors' read-out also carries the stages' large-signal behaviour and the carrier's harmonics, "
              f"which the model leaves out, and its span lies {min(excess):+.0f} to {max(excess):+.0f} % from the "
              "model's."]
    return "\n".join(lines)


def resolution_text(tables, found):
    floors = {corner: records.noise_floor(tables[corner]) for corner in records.NOISE_CORNERS}
    lines = [f"The amplifier's noise, referred to the sense nodes by the model's gain, is "
             + " and ".join(f"{floors[c][1] * 1e9:.1f} nV/rtHz at {c}" for c in records.NOISE_CORNERS)
             + ". Noise near the carrier lands at baseband, so the smallest step goes with the root of the "
               "bandwidth after the demodulator. The demodulator's own noise is an estimate from .noise "
               "with its switches held, each source taken where the switches put it, because ngspice has no "
               "periodic noise analysis.",
             "",
             "| Bandwidth (Hz) | " + " | ".join(f"{c}, amplifier (aF rms) | {c}, total (aF rms)"
                                             for c in records.NOISE_CORNERS) + " |",
             "|---|" + "---|---|" * len(records.NOISE_CORNERS)]
    for row in found:
        lines.append(f"| {row[0]:g} | " + " | ".join(f"{value * 1e18:.1f}" for value in row[1:]) + " |")
    return "\n".join(lines)


def drift_text(tables, rows_found, codes):
    code = int(tables["tt"]["transistors"]["best_code"])
    lines = [f"Typical process at 1.8 V, FTRIM held at {code} and QTRIM at 4, from the model. The best code "
             "is the model's search by its trim law beside the transistors' tune search of the same runs.",
             "",
             "| Temperature (C) | f0 (kHz) | Q | Gain (dB) | Best code, model / transistors |",
             "|---|---|---|---|---|"]
    for (temp, f0, q, gain), (_, model_code, transistor_code) in zip(rows_found, codes):
        lines.append(f"| {temp} | {f0 / 1e3:.1f} | {q:.2f} | {gain:.2f} | {model_code} / {transistor_code} |")
    return "\n".join(lines)


# PLOTS

def finish(figure, axes, labels, title, name):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, name)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)


def plot_response(tables):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    frequency = np.geomspace(200e3, 1.25e6, 400)
    for corner in records.CORNERS:
        chain = model.chain_at(tables[corner])
        axes.semilogx(frequency / 1e3, 20 * np.log10(chain.response(frequency)), label=corner)
    finish(figure, axes, ("frequency (kHz)", "carrier to output (dB re 1 V/V)"),
           "Model, best trim code, dC = 100 fF", "response.png")


def plot_transfer(outputs):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in records.CORNERS:
        axes.plot(records.TRANSFER_FF, outputs[corner] * 1e3, label=corner)
    finish(figure, axes, ("capacitance step (fF)", "demodulated output (mV)"), "Model, best trim code",
           "transfer.png")


def plot_resolution(found):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    bandwidth = [row[0] for row in found]
    for index, corner in enumerate(records.NOISE_CORNERS):
        axes.loglog(bandwidth, [row[2 + 2 * index] * 1e18 for row in found], marker="o", label=f"{corner}, total")
        axes.loglog(bandwidth, [row[1 + 2 * index] * 1e18 for row in found], linestyle="--", label=f"{corner}, amplifier")
    finish(figure, axes, ("noise bandwidth after the demodulator (Hz)", "resolution (aF rms)"),
           "Model with .noise densities", "resolution.png")


def plot_temperature(rows_found, codes):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(PLOT_SIZE[0], PLOT_SIZE[1] * 1.4), sharex=True)
    upper.plot([row[0] for row in rows_found], [row[1] / 1e3 for row in rows_found], marker="o")
    upper.set_ylabel("f0 at fixed code (kHz)")
    upper.grid(True, alpha=0.3)
    lower.plot([row[0] for row in codes], [row[1] for row in codes], marker="o", label="model")
    lower.plot([row[0] for row in codes], [row[2] for row in codes], marker="x", linestyle="none", label="transistors")
    lower.set_ylabel("best FTRIM code")
    lower.set_xlabel("temperature (C)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    save(figure, "temperature.png")


# DOCUMENT

def document():
    tables, generated = parameters()
    found = {}
    dates = {}
    for configuration in CONFIGURATIONS:
        found[configuration], dates[configuration] = values(configuration)
    _, outputs = records.transfer(tables)
    _, resolutions = records.resolution(tables)
    _, drifts = records.drift(tables)
    _, codes = records.trim_temperature(tables)
    plot_response(tables)
    plot_transfer(outputs)
    plot_resolution(resolutions)
    plot_temperature(drifts, codes)
    record = calibration_record(need(CALIBRATION).read_text())
    recorded = re.search(r"on (\d{4}-\d{2}-\d{2})", need(CALIBRATION).read_text())
    if not recorded:
        raise DatasheetError(f"{CALIBRATION} does not say when it was made")
    tt = model.chain_at(tables["tt"])
    slope = model.slope(tt) * 1e-15 * 1e3
    made = re.search(r"on (\d{4}-\d{2}-\d{2})", generated)
    if not made:
        raise DatasheetError(f"{PARAMETERS} does not say when it was made")
    return f"""# TALC datasheet

Generated by `make datasheet` (talc/datasheet.py) from the sign-off runs' `spec/values.csv` of
signoff/talc.toml ({dates['talc']}) and signoff/core.toml ({dates['core']}), and from the model with the
parameter tables in `{PARAMETERS}`, which `make records` wrote on {made.group(1)} from the block runs
of the model bench.

TALC reads a differential capacitive sensor on SKY130 at a few tens of microwatts. A 500 kHz carrier
drives the two sensor capacitors in antiphase against two baseline MIMs, so a capacitance step appears
as a carrier-frequency signal on the sense nodes. Two inverter-based Rm-C bandpass stages amplify it by
about 20 to 25 dB, a tuning bias holds their feedback resistors against a poly reference, and a
synchronous demodulator clocked by the carrier returns a DC voltage proportional to the step
({slope:.2f} mV/fF at tt, from the model). FTRIM centres the bandpass on the carrier at each corner and
QTRIM sets its Q.

## Ports

| Port | Kind | Description |
|---|---|---|
""" + "\n".join(f"| {port} | {kind} | {text} |" for port, kind, text in PORTS) + """

## Operating conditions

| Condition | Value |
|---|---|
""" + "\n".join(f"| {name} | {text} |" for name, text in conditions(found["talc"])) + f"""

## Specification rows

Each row gives its figure at each corner; a range with a count in parentheses covers fixed-seed
mismatch samples, and an empty cell is a corner that the row does not name. Rows marked stretch gate
nothing. Every figure below comes from the transistors except `model_gain`, which compares the
model with them. The core in every run below is the layout drawn by layout/talc_core.tcl and extracted by Magic;
the bias and the demodulator are schematics. The sign-off tool's values.csv labels the talc
configuration's figures "schematic" as a whole; the source column here names what each bench
simulates.

{row_table(found)}

## Model against transistors

The model is the Rm-C reference's biquad for each stage (eqns. 3 to 7, with Cd kept in B), loaded by
the next block's input admittance at 500 kHz, with the sense node's own admittance as the source. Its
parameters come from port runs at the flat extracted core's named nets at each corner (doc/model.rst).
The transistors' figures are the tune search of the same runs.

{agreement_table(tables)}

Stage values at tt, half circuit, best trim code:

{stage_table(tables)}

![Frequency response](response.png)

## Transfer

{transfer_table(outputs, found['talc'])}

![Transfer](transfer.png)

## Resolution

{resolution_text(tables, resolutions)}

![Resolution against bandwidth](resolution.png)

## Temperature

{drift_text(tables, drifts, codes)}

![Centre frequency and best code against temperature](temperature.png)

## Calibration

With CALEN high, a rising RSTN starts a calibration, and so does every rise of CALEN. The logic scans the 16 FTRIM codes with a 100 fF
test capacitor driven on SNSP and then on SNSN, keeps the code and side of the largest demodulated
output read in the test's own direction, loads that code, and raises CALDONE once the read-out has
settled at it. CALEN falling abandons a scan and puts FTRIM3 to FTRIM0 on the core at once. A
power-down during a scan starts the calibration again after wake-up, and one after CALDONE keeps the
code, with CALDONE low from PD rising until 100 carrier periods after PD falls. {recalibration_text(record)} The rows `cal_readout_ratio`, `cal_time` and `cal_done_error` above are CI's, at
ΔC = -200 fF. The record below is `{CALIBRATION}`, written by `make calibration` on
{recorded.group(1)} (extracted core, logic co-simulated in Icarus). The output ratio is the calibrated
code's read-out output over the largest within two codes of the AC sweep's most sensitive code, from a
transient. The sensitivity ratio is the same from the AC sweep's in-phase estimate, which ranks the two
best codes differently from the transient at the slow corners. The spans are read with the calibration's
filter, whose DC gain is the read-out's.

{calibration_table(record)}

## Power-down

PD high turns off the servo, both stage tails, the Q sources, the calibration's latch and the
demodulator's re-bias divider, and stops the demodulator's clock. The reference diode keeps sinking
IREF, which its own supply feeds. For about 25 us after PD falls, switches in the core tie each
feedback segment's gate to VCN and join each stage's outputs, common-mode tap and cross-coupled gates,
so those slow nodes settle with the outputs. The rows `pd_current`, `wake` and `wake_readout` above give the VDD
current with PD high and the carrier running, the time from PD falling until the bias nodes and the
stages' output common mode settle within 10 mV, and the read-out 150 µs after PD falls against a plain
read-out.

## Layout

![Drawn core](talc_core.png)

![Calibration logic, routed by the stock OpenROAD flow](talc_calctl.png)
"""


def main():
    try:
        text = document()
    except (DatasheetError, model.ModelError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.md").write_text(text)
    print(f"wrote {ROOT / 'doc' / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
