import numpy as np

from talc import bench, measure


def core(folder):
    """Sense-node to stage-2 gain at the best code, with the schematic bias and demodulator beside
    the drawn core."""
    vdd = bench.supply()
    responses = bench.sweep_codes(folder, vdd, beside=("talc_bias", "talc_demod"))
    code, error_pct, _ = bench.search(responses)
    freq, carrier_response, sense_response = responses[code]
    f0, q = measure.centre_and_q(freq, carrier_response)
    gain = np.interp(f0, freq, carrier_response / sense_response)

    bench.emit("best_code", code)
    bench.emit("f0_error_pct", error_pct)
    bench.emit("q_loaded", q)
    bench.emit("gain_db", 20 * np.log10(gain))


if __name__ == "__main__":
    bench.main(core)
