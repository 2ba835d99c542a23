import numpy as np

from talc import bench, demodnoise, measure, spice


def noise(folder, code):
    """Amplifier noise at 500 kHz at the best code, and the demodulator's baseband noise, both referred
    to the sense nodes.

    ngspice has no periodic noise analysis, so the switches are held (carrier high) and each source is
    taken where the switches put it. Sources behind the switches (filter resistors, switch channels,
    the calibration block on the outputs) are read at the outputs at 1 kHz. The coupling and re-bias
    sources ahead of them are read at the switch inputs at n 500 kHz -+ 1 kHz for odd n up to 15, and
    the sidebands are weighted by (2/(n pi))^2, so white noise passes with unit weight. The amplifier
    at 500 kHz is noise_nv, so only its higher harmonics are added. The output density is referred by
    (2/pi) times the sense-to-stage-2 gain, as the held figure is.
    """
    control = f"""set wr_singlescale
noise v(xtalc.aoutp, xtalc.aoutn) VCAR lin 3 499k 501k
setplot noise1
wrdata amp_noise.txt onoise_spectrum
{demodnoise.control(1)}
ac lin 3 499k 501k
let hs = mag((v(xtalc.aoutp) - v(xtalc.aoutn)) / (v(snsp) - v(snsn)))
wrdata sense_gain.txt hs"""
    body = ".options sparse\n" + bench.circuit(100e-15, code, bench.QTRIM_NOMINAL, "ac")
    spice.run(bench.deck("tune noise", body, control), folder, "noise")
    amp = spice.read_table(folder / "amp_noise.txt", 2)
    gain = spice.read_table(folder / "sense_gain.txt", 2)
    sense_gain = np.interp(bench.CARRIER_HZ, gain[:, 0], gain[:, 1])
    amp_out = np.interp(bench.CARRIER_HZ, amp[:, 0], amp[:, 1])
    held_out, groups = demodnoise.read(folder)

    scale = 2 / np.pi * sense_gain
    total = sum(groups.values())
    lines = [f"{'source':<10}{'nV/rtHz':>10}{'share %':>10}"]
    lines += [f"{name:<10}{np.sqrt(power) / scale * 1e9:10.2f}{100 * power / total:10.1f}"
              for name, power in groups.items()]
    (folder / "demod_noise_split.txt").write_text("\n".join(lines) + "\n")
    return amp_out / sense_gain, np.sqrt(total) / scale, held_out / scale


def tune(folder):
    vdd = bench.supply()
    code, error_pct, f0, q, gain = bench.tuned(folder, vdd)
    highest = bench.sweep_codes(folder, vdd, qtrim=bench.QTRIM_HIGHEST, codes=[code], name="highest_q")
    freq, carrier_response, *_ = highest[code]
    _, q_highest = measure.centre_and_q(freq, carrier_response)
    amp_noise, demod_noise, demod_held = noise(folder, code)

    bench.emit("best_code", code)
    bench.emit("f0_khz", f0 / 1e3)
    bench.emit("f0_error_pct", error_pct)
    bench.emit("q_loaded", q)
    bench.emit("q_code7", q_highest)
    bench.emit("q_code_ratio", q_highest / q)
    bench.emit("gain_db", 20 * np.log10(gain))
    bench.emit("noise_nv", amp_noise * 1e9)
    bench.emit("demod_noise_nv", demod_noise * 1e9)
    bench.emit("demod_noise_held_nv", demod_held * 1e9)
    bench.emit("demod_noise_ratio", demod_noise / amp_noise)


if __name__ == "__main__":
    bench.main(tune)
