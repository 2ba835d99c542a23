import numpy as np

from talc import bench, measure, spice


def noise(folder, code):
    """Output noise at 500 kHz at the best code, and the demodulator's baseband noise.

    The demodulator is held in one switch state (carrier high), because ngspice has no periodic
    noise analysis; its share is an estimate.
    """
    control = f"""set wr_singlescale
noise v(xtalc.aoutp, xtalc.aoutn) VCAR lin 3 499k 501k
setplot noise1
wrdata amp_noise.txt onoise_spectrum
noise v(outp, outn) VCAR lin 3 900 1100
setplot noise3
wrdata demod_noise.txt onoise_spectrum
ac lin 3 499k 501k
let hs = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / (v(snsp) - v(snsn)))
wrdata sense_gain.txt hs"""
    body = ".options sparse\n" + bench.circuit(100e-15, code, bench.QTRIM_NOMINAL, "ac")
    spice.run(bench.deck("tune noise", body, control), folder, "noise")
    amp = spice.read_table(folder / "amp_noise.txt", 2)
    demod = spice.read_table(folder / "demod_noise.txt", 2)
    gain = spice.read_table(folder / "sense_gain.txt", 2)
    sense_gain = np.interp(bench.CARRIER_HZ, gain[:, 0], gain[:, 1])
    amp_out = np.interp(bench.CARRIER_HZ, amp[:, 0], amp[:, 1])
    demod_out = np.interp(1e3, demod[:, 0], demod[:, 1])
    return amp_out / sense_gain, demod_out / (2 / np.pi * sense_gain)


def tune(folder):
    vdd = bench.supply()
    code, error_pct, f0, q, gain = bench.tuned(folder, vdd)
    highest = bench.sweep_codes(folder, vdd, qtrim=bench.QTRIM_HIGHEST, codes=[code], name="highest_q")
    freq, carrier_response, *_ = highest[code]
    _, q_highest = measure.centre_and_q(freq, carrier_response)
    amp_noise, demod_noise = noise(folder, code)

    bench.emit("best_code", code)
    bench.emit("f0_khz", f0 / 1e3)
    bench.emit("f0_error_pct", error_pct)
    bench.emit("q_loaded", q)
    bench.emit("q_code7", q_highest)
    bench.emit("q_code_ratio", q_highest / q)
    bench.emit("gain_db", 20 * np.log10(gain))
    bench.emit("noise_nv", amp_noise * 1e9)
    bench.emit("demod_noise_nv", demod_noise * 1e9)


if __name__ == "__main__":
    bench.main(tune)
