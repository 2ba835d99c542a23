import numpy as np

from talc import bench, measure, spice

# Equal sensor halves with both plates driven in phase move only the sense nodes' common mode.
CONTROL = """ac lin 1 500k 500k
let differential = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / (v(snsp) - v(snsn)))
echo DIFFERENTIAL $&differential
alter CSP = {sensor}
alter CSN = {sensor}
alter @VCARB[acphase] = 0
ac lin 1 500k 500k
let common = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / ((v(snsp) + v(snsn)) / 2))
echo COMMON $&common"""


def rejection_db(differential, common):
    """Differential gain over common-mode-to-differential gain, in dB."""
    gains = np.array([differential, common], dtype=float)
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise measure.MeasureError(f"gains must be positive numbers, got {differential} and {common}")
    return float(20 * np.log10(differential / common))


def cmrr(folder):
    """Differential over common-mode-to-differential gain at 500 kHz, at this sample's best code."""
    vdd = bench.supply()
    code, _, _ = bench.search(bench.sweep_codes(folder, vdd))
    body = bench.circuit(100e-15, code, bench.QTRIM_NOMINAL, "ac")
    log = spice.run(bench.deck("cmrr", body, CONTROL.format(sensor=bench.SENSOR_F)), folder, "cmrr")
    differential = bench.result(log, "DIFFERENTIAL")
    common = bench.result(log, "COMMON")
    bench.emit("best_code", code)
    bench.emit("differential_db", 20 * np.log10(differential))
    bench.emit("cmrr_db", rejection_db(differential, common))


if __name__ == "__main__":
    bench.main(cmrr)
