import numpy as np

from talc import bench


def core(folder):
    """Sense-node to stage-2 gain at the best code, with the schematic bias, demodulator and
    calibration block beside the drawn core."""
    code, error_pct, _, q, gain = bench.tuned(folder, bench.supply(),
                                              beside=("talc_bias", "talc_demod", "talc_cal"))

    bench.emit("best_code", code)
    bench.emit("f0_error_pct", error_pct)
    bench.emit("q_loaded", q)
    bench.emit("gain_db", 20 * np.log10(gain))


if __name__ == "__main__":
    bench.main(core)
