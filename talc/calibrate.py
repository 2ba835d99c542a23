import re
import shutil
import subprocess
import sys

import numpy as np

from talc import bench, measure, spice

SENSOR_STEP = -200e-15
RESET_END = 4e-6
CLOCKS_LONGEST = 708   # start-up wait, both passes with every step sampled, and the read-out wait
AFTER_DONE = 100e-6
AVERAGE = 10 * bench.PERIOD
FULL_SCALE_F = 400e-15
SET_ONCE_CODE = 7   # the tune bench's best code at tt and 27 C, as a part trimmed once would keep
CARRIER_FUNDAMENTAL = 4 / np.pi * bench.CARRIER_V / 2
# power-down pulse in the SNSP pass, near code 14 at tt, and long enough for the bias to collapse
PULSE_START = RESET_END + 600e-6
PULSE_LENGTH = 40e-6
# the wrapper first, so that its timescale reaches the RTL
RTL = ("benches/talc_calctl_cosim.sv", "rtl/talc_calctl.sv")
LOGIC = "talc_calctl_cosim"
LINES = ("code3", "code2", "code1", "code0")
# read-out check: codes within WINDOW of the AC sweep's most sensitive one, each held for a settle
# (about 6 time constants of the calibration's filter at ss_cold) and an average over whole periods
WINDOW = 2
READ_STEP = 100e-15
CODE_SETTLE = 30e-6
CODE_AVERAGE = 10 * bench.PERIOD


def sensitivities(responses):
    """Each code's demodulated output per farad of sensor step: the in-phase part at the
    demodulator's switch inputs, at the carrier, through the full-wave demodulator."""
    table = {}
    for code, (freq, _, _, inphase) in responses.items():
        per_step = np.interp(bench.CARRIER_HZ, freq, inphase) / 100e-15
        table[code] = 2 / np.pi * CARRIER_FUNDAMENTAL * per_step
    return table


def gain_ratio(table, code):
    """Sensitivity of the chosen code over the best of all codes; a code of opposite sign gives a
    negative ratio."""
    best = max(table.values())
    if not best > 0:
        raise measure.MeasureError("no code has a positive in-phase sensitivity")
    return table[code] / best


def window(table, code):
    """Codes from WINDOW below to WINDOW above the AC sweep's most sensitive code, widened to
    take in the calibrated code, within the trim's range."""
    peak = max(table, key=table.get)
    low = max(min(peak - WINDOW, code), min(table))
    high = min(max(peak + WINDOW, code), max(table))
    return list(range(low, high + 1))


def readout_ratio(outputs, code):
    """Transient read-out output at the calibrated code over the largest in the window. A largest
    output on an inner edge of the window means that a code outside it may be larger still."""
    codes = sorted(outputs)
    peak = max(outputs, key=outputs.get)
    if (peak == codes[0] and peak > min(bench.FTRIM_CODES)) or \
            (peak == codes[-1] and peak < max(bench.FTRIM_CODES)):
        raise measure.MeasureError(f"the largest read-out output is at code {peak}, an edge of the window")
    return gain_ratio(outputs, code)


def code_lines(codes, vdd):
    """Piecewise-linear FTRIM lines that hold each code for one slot, with 10 ns edges."""
    slot = CODE_SETTLE + CODE_AVERAGE
    lines = []
    for bit in range(3, -1, -1):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {levels[0]:.4g}"]
        for index in range(1, len(codes)):
            start = index * slot
            points.append(f"{start:.6g} {levels[index - 1]:.4g} {start + 10e-9:.6g} {levels[index]:.4g}")
        lines.append(f"VW{bit} W{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def readout(folder, vdd, codes, dcap=READ_STEP, name="readout"):
    """Demodulated output at each code in one transient at the sensor step dcap, the carrier running, with
    the calibration's filter (the same DC gain as the read-out's, a quarter of its time constant)
    and no test drive: code -> output in volts."""
    slot = CODE_SETTLE + CODE_AVERAGE
    names = " ".join(f"ft{bit}=0" for bit in range(4)) + " qt2=1 qt1=0 qt0=0"
    body = f""".param dcap={dcap:.6g} {names}
.include {bench.ROOT / 'benches' / 'sensor.spice'}
VDD VDD 0 {{vdd}}
VREF REFS 0 {{vdd}}
IREF REFS IREF 1u
{bench.carrier("pulse")}
{code_lines(codes, vdd)}
VFAST FAST 0 {{vdd}}
XTALC VDD 0 CAR CARB SNSP SNSN IREF W3 W2 W1 W0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ 0 0 0 FAST 0 0 COMP CLK 0 talc"""
    lines = ["save outp outn", f"tran 20n {len(codes) * slot:.6g} 0 20n", "let out = v(outp) - v(outn)"]
    for index in range(len(codes)):
        start = index * slot + CODE_SETTLE
        lines.append(f"meas tran slot{index} avg out from={start:.6g} to={start + CODE_AVERAGE:.6g}")
        lines.append(f"echo RESULT slot{index} $&slot{index}")
    log = spice.run(bench.deck(f"calibrate {name}", body, "\n".join(lines)), folder, name)
    return {code: bench.result(log, f"RESULT slot{index}") for index, code in enumerate(codes)}


def compile_logic(folder):
    """Icarus image of the calibration logic, named as the d_cosim model expects it."""
    if shutil.which("iverilog") is None:
        raise spice.SimulationError("iverilog is not installed")
    sources = [str(bench.ROOT / path) for path in RTL]
    done = subprocess.run(["iverilog", "-g2012", "-o", LOGIC, *sources], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()}")


def top_circuit(vdd, dcap, pulse=False):
    """The whole circuit as a user instantiates it, with the sensor of the bench's fixture, reset
    released at RESET_END with CALEN high, and PD low or pulsed in the scan."""
    names = " ".join(f"ft{bit}=0" for bit in range(4)) + " qt2=1 qt1=0 qt0=0"
    end = PULSE_START + PULSE_LENGTH
    power = (f"VPD PD 0 pwl(0 0 {PULSE_START:.6g} 0 {PULSE_START + 10e-9:.6g} {vdd} {end:.6g} {vdd} "
             f"{end + 10e-9:.6g} 0)" if pulse else "VPD PD 0 0")
    return f""".param dcap={dcap:.6g} {names}
.include {bench.ROOT / 'benches' / 'sensor.spice'}
VDD VDD 0 {{vdd}}
VREF REFS 0 {{vdd}}
IREF REFS IREF 1u
{bench.carrier("pulse")}
VRSTN RSTN 0 pwl(0 0 {RESET_END - 1e-9:.6g} 0 {RESET_END:.6g} {vdd})
VCALEN CALEN 0 {vdd}
{power}
XTOP VDD 0 CAR CARB SNSP SNSN IREF FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0 OUTP OUTN
+ RSTN CALEN CALDONE PD talc_top"""


def transient(folder, vdd, dcap, pulse=False):
    """One calibration from reset to 100 us past CALDONE, with the logic co-simulated; with pulse,
    PD high for a while in the scan and the calibration's start again after it."""
    start = PULSE_START + PULSE_LENGTH if pulse else RESET_END
    stop = start + CLOCKS_LONGEST * bench.PERIOD + AFTER_DONE + AVERAGE + 20e-6
    half = vdd / 2
    lines = [f"save outp outn caldone pd xtop.sample xtop.side {' '.join('xtop.' + line for line in LINES)}",
             f"tran 20n {stop:.6g} 0 20n",
             "let out = v(outp) - v(outn)",
             f"meas tran done when v(caldone)={half:.4g} rise=1",
             f"let early_end = done + {AVERAGE:.6g}",
             f"let late_start = done + {AFTER_DONE:.6g}",
             f"let late_end = late_start + {AVERAGE:.6g}",
             "meas tran at_done avg out from=$&done to=$&early_end",
             "meas tran later avg out from=$&late_start to=$&late_end",
             f"meas tran last_sample when v(xtop.sample)={half:.4g} fall=last",
             "let sample_at = last_sample - 1u",
             "meas tran side_level find v(xtop.side) at=$&sample_at"]
    for line in LINES:
        lines.append(f"meas tran {line}_level find v(xtop.{line}) at=$&late_start")
    names = ["done", "at_done", "later", "last_sample", "side_level"] + [f"{line}_level" for line in LINES]
    if pulse:
        lines += [f"meas tran pd_rise when v(pd)={half:.4g} rise=1",
                  f"meas tran pd_fall when v(pd)={half:.4g} fall=1",
                  f"meas tran done_before_pd max v(caldone) from=0 to=$&pd_rise"]
        names += ["pd_rise", "pd_fall", "done_before_pd"]
    lines += [f"echo RESULT {name} $&{name}" for name in names]
    body = top_circuit(vdd, dcap, pulse)
    text = bench.deck("calibrate", body, "\n".join(lines),
                      above=("cells/talc_top.spice", "benches/talc_calctl.spice"))
    log = spice.run(text, folder, "calibrate")
    if re.search(r"mismatched", log, re.IGNORECASE):
        raise spice.SimulationError("the logic's port counts do not match its bridges")
    found = {name: bench.result(log, f"RESULT {name}") for name in names}
    return found


def level(value, vdd, name):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise measure.MeasureError(f"{name} sits at {value:.3g} V, neither low nor high")


def decoded(found, vdd):
    """Code and side that the logic kept, read off its output lines."""
    code = 0
    for line in LINES:
        code = 2 * code + level(found[f"{line}_level"], vdd, line)
    side = level(found["side_level"], vdd, "side")
    return code, side


def spans(folder, vdd, codes):
    """Read-out span, +200 fF less -200 fF, at each code, from two transients with the
    calibration's filter: code -> span in volts."""
    plus = readout(folder, vdd, codes, 200e-15, "span_plus")
    minus = readout(folder, vdd, codes, -200e-15, "span_minus")
    return {code: plus[code] - minus[code] for code in codes}


def arguments(words):
    """Sensor step and mode from the command line: nothing for CI's -200 fF, 'record STEP_FF' for
    the record, which adds the spans, or 'pulse' for CI's step with PD pulsed in the scan."""
    if not words:
        return SENSOR_STEP, "plain"
    if words == ["pulse"]:
        return SENSOR_STEP, "pulse"
    if len(words) == 2 and words[0] == "record":
        try:
            step = float(words[1]) * 1e-15
        except ValueError:
            step = None
        if step is not None and np.isfinite(step) and abs(step) <= FULL_SCALE_F / 2:
            return step, "record"
    raise SystemExit("usage: python -m talc.calibrate [record STEP_FF | pulse], with |STEP_FF| <= 200; "
                     f"got {' '.join(words)}")


def calibrate(folder, dcap=SENSOR_STEP, mode="plain"):
    vdd = bench.supply()
    responses = bench.sweep_codes(folder, vdd)
    best_code, _, centres = bench.search(responses)
    table = sensitivities(responses)

    compile_logic(folder)
    pulse = mode == "pulse"
    found = transient(folder, vdd, dcap, pulse)
    if pulse and found["done_before_pd"] > vdd / 2:
        raise measure.MeasureError("CALDONE rose before the power-down pulse, which missed the scan")
    code, side = decoded(found, vdd)
    if centres[code] is None:
        raise measure.MeasureError(f"code {code} has no peak in the sweep")
    span = FULL_SCALE_F * table[code]
    outputs = readout(folder, vdd, window(table, code))

    (folder / "sensitivity.txt").write_text(
        "code  ac_sensitivity_mv_per_100ff  f0_khz  transient_output_mv\n" + "".join(
            f"{c:4d}  {1e3 * 100e-15 * table[c]:10.3f}  "
            f"{'-' if centres[c] is None else f'{centres[c] / 1e3:.1f}'}  "
            f"{f'{1e3 * outputs[c]:.2f}' if c in outputs else '-'}\n" for c in sorted(table)))

    bench.emit("cal_code", code)
    bench.emit("cal_side", side)
    bench.emit("best_code", best_code)
    bench.emit("cal_gain_ratio", gain_ratio(table, code))
    bench.emit("cal_readout_ratio", readout_ratio(outputs, code))
    bench.emit("cal_f0_error_pct", 100 * (centres[code] / bench.CARRIER_HZ - 1))
    bench.emit("cal_time_us", 1e6 * (found["done"] - RESET_END))
    bench.emit("cal_done_error_pct", 100 * (found["at_done"] - found["later"]) / span)
    bench.emit("span_estimate_mv", 1e3 * span)
    if pulse:
        bench.emit("pd_rise_us", 1e6 * (found["pd_rise"] - RESET_END))
        bench.emit("cal_restart_us", 1e6 * (found["done"] - found["pd_fall"]))

    if mode == "record":
        measured = spans(folder, vdd, sorted({code, SET_ONCE_CODE, best_code}))
        bench.emit("span_cal_mv", 1e3 * measured[code])
        bench.emit("span_code7_mv", 1e3 * measured[SET_ONCE_CODE])
        bench.emit("span_best_mv", 1e3 * measured[best_code])


if __name__ == "__main__":
    step, mode = arguments(sys.argv[1:])

    def calibrate_at_step(folder):
        calibrate(folder, step, mode)

    bench.main(calibrate_at_step)
