import re
from pathlib import Path

import numpy as np

from talc import bench, measure, spice

BASEBAND_HZ = 1e3
HARMONICS = tuple(range(1, 16, 2))  # odd, up to 15
DEMODULATOR = "xtalc.xdemod"
CALIBRATION = "xtalc.xcal"
AHEAD = ("xccouple", "xrbias", "xrebias", "xcrebias", "xrtop", "xrbottom")  # coupling and re-bias divider
GROUPS = ("rebias", "filter", "switch", "other", "amplifier")
BASEBAND_FILE = "demod_baseband.raw"
GAIN_FILE = "filter_gain.txt"


def harmonic_file(harmonic):
    return f"demod_harmonic{harmonic:02d}.raw"


def sideband_weight(harmonic):
    """Power weight that a full-wave +-1 square wave gives each sideband of its odd harmonic n: the
    Fourier coefficient of exp(jn w0 t) has magnitude 2/(n pi)."""
    if not isinstance(harmonic, (int, np.integer)) or harmonic < 1 or harmonic % 2 == 0:
        raise measure.MeasureError(f"harmonic {harmonic} is not a positive odd integer")
    return (2 / (harmonic * np.pi)) ** 2


def _power(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"{what} is not a number: {value!r}") from error
    if not np.isfinite(value) or value < 0:
        raise measure.MeasureError(f"{what} is {value}, expected a finite power of zero or more")
    return value


def folded(sidebands, harmonics=HARMONICS):
    """Baseband power density (V^2/Hz) that the switches make of a source ahead of them.

    sidebands maps each odd harmonic n to the source's one-sided densities at n f0 - f and n f0 + f.
    """
    total = 0.0
    for harmonic in harmonics:
        if harmonic not in sidebands:
            raise measure.MeasureError(f"no density at harmonic {harmonic}")
        try:
            lower, upper = sidebands[harmonic]
        except (TypeError, ValueError) as error:
            raise measure.MeasureError(f"harmonic {harmonic} needs a lower and an upper sideband") from error
        total += sideband_weight(harmonic) * (_power(lower, f"harmonic {harmonic} lower sideband")
                                              + _power(upper, f"harmonic {harmonic} upper sideband"))
    return total


def source_group(device):
    """Where a noise source sits: ahead of the switches (rebias), behind them (filter, switch, other),
    or in the amplifier and everything before it (amplifier)."""
    parent, _, name = device.rpartition(".")
    if parent == DEMODULATOR:
        if name.startswith(AHEAD):
            return "rebias"
        if name.startswith("xrfilter"):
            return "filter"
        if name.startswith("xsw"):
            return "switch"
        return "other"
    if parent == CALIBRATION:
        return "other"
    return "amplifier"


def estimate(baseband, harmonics, filter_gain, orders=HARMONICS):
    """Output noise power (V^2/Hz) of each group at the baseband frequency.

    baseband maps each device to its power at the outputs, switches held; harmonics maps each odd
    harmonic to a map of each device to its (lower, upper) sideband powers at the switch inputs.
    Sources behind the switches count as held. Sources ahead of them are folded and pass the filter's
    gain. The amplifier's noise at the carrier itself is noise_nv, so only its higher harmonics count.
    """
    gain = _power(filter_gain, "filter gain")
    if gain == 0:
        raise measure.MeasureError("filter gain is zero")
    devices = set(baseband)
    for harmonic in orders:
        if harmonic not in harmonics:
            raise measure.MeasureError(f"no run at harmonic {harmonic}")
        missing = sorted(devices ^ set(harmonics[harmonic]))
        if missing:
            raise measure.MeasureError(f"device {missing[0]} is in one run but not at harmonic {harmonic}")

    groups = dict.fromkeys(GROUPS, 0.0)
    for device in sorted(devices):
        group = source_group(device)
        if group == "rebias":
            groups[group] += gain ** 2 * folded({n: harmonics[n][device] for n in orders}, orders)
        elif group == "amplifier":
            higher = [n for n in orders if n > 1]
            groups[group] += gain ** 2 * folded({n: harmonics[n][device] for n in higher}, higher)
        else:
            groups[group] += _power(baseband[device], f"{device} at baseband")

    for needed in ("rebias", "filter"):
        if not any(source_group(device) == needed for device in devices):
            raise measure.MeasureError(f"no {needed} source among the devices")
    return groups


# NGSPICE RUNS

def control(earlier):
    """Control lines for the runs, after earlier noise analyses in the same deck: the outputs at
    baseband, the switch inputs at each harmonic's sidebands, and the filter's gain."""
    plot = 2 * earlier + 1
    lines = ["set filetype=ascii",
             f"noise v(outp, outn) VCAR lin 3 {BASEBAND_HZ - 100:g} {BASEBAND_HZ + 100:g} 1",
             f"setplot noise{plot}",
             f"write {BASEBAND_FILE}"]
    for harmonic in HARMONICS:
        plot += 2
        centre = harmonic * bench.CARRIER_HZ
        lines += [f"noise v({DEMODULATOR}.coupledp, {DEMODULATOR}.coupledn) VCAR lin 2 "
                  f"{centre - BASEBAND_HZ:g} {centre + BASEBAND_HZ:g} 1",
                  f"setplot noise{plot}",
                  f"write {harmonic_file(harmonic)}"]
    lines += [f"ac lin 3 {BASEBAND_HZ - 100:g} {BASEBAND_HZ + 100:g}",
              f"let hf = mag((v(outp) - v(outn)) / (v({DEMODULATOR}.filterp) - v({DEMODULATOR}.filtern)))",
              f"wrdata {GAIN_FILE} hf"]
    return "\n".join(lines)


def read_raw(path):
    """Frequency and every vector of an ASCII rawfile holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(_field(lines, "No. Variables"))
        points = int(_field(lines, "No. Points"))
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path.name} is not a rawfile ngspice wrote") from error
    if len(tokens) != points * (count + 1):
        raise spice.SimulationError(f"{path.name} holds {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise spice.SimulationError(f"{path.name} holds a value that is not a number") from error
    # A generator's part can be 0/0 in the model (the channel part of a switch with no drain
    # voltage), so only the vectors that are read are checked for finite values.
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise spice.SimulationError(f"{path.name} holds a point out of order")
    vectors = dict(zip(names, table[:, 1:].T))
    if "frequency" not in vectors or len(vectors) != count:
        raise spice.SimulationError(f"{path.name} has no frequency or repeats a name")
    frequency = vectors.pop("frequency")
    if not np.all(np.isfinite(frequency)):
        raise spice.SimulationError(f"{path.name} holds a frequency that is not finite")
    return frequency, vectors


def _field(lines, label):
    found = [line.split(":", 1)[1] for line in lines if line.startswith(label + ":")]
    if len(found) != 1:
        raise ValueError(label)
    return found[0]


def device_power(vectors):
    """Each device's noise power (V^2/Hz) from the per-generator vectors of a .noise run.

    A device's total is a vector whose name does not extend another's (onoise.m.x1.mnfet, not
    onoise.m.x1.mnfet.id), and its device is the name less the prefix and the model's own element.
    The totals must add up to onoise_spectrum.
    """
    pattern = re.compile(r"^onoise[._][a-z]\.")
    names = {name for name in vectors if pattern.match(name)}
    if not names:
        raise spice.SimulationError("the run holds no noise contribution of any device")
    powers = {}
    for name in sorted(names):
        if any(name[:index] in names for index, letter in enumerate(name) if letter in "._"):
            continue
        device = pattern.sub("", name).rpartition(".")[0] or pattern.sub("", name)
        density = np.asarray(vectors[name], dtype=float)
        if not np.all(np.isfinite(density)):
            raise spice.SimulationError(f"{name} holds a value that is not finite")
        powers[device] = powers.get(device, 0.0) + density ** 2
    if "onoise_spectrum" in vectors:
        total = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
        if not np.all(np.isfinite(total)):
            raise spice.SimulationError("onoise_spectrum holds a value that is not finite")
        if not np.allclose(sum(powers.values()), total, rtol=0.01, atol=0):
            raise spice.SimulationError("the devices' noise does not add up to onoise_spectrum")
    return powers


def row_at(frequency, target):
    found = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0))
    if found.size != 1:
        raise spice.SimulationError(f"the run has {found.size} points at {target:g} Hz, expected one")
    return int(found[0])


def read(folder):
    """The held output density at baseband (V/rtHz) and each group's output power (V^2/Hz) as the
    switches place it."""
    folder = Path(folder)
    frequency, vectors = read_raw(folder / BASEBAND_FILE)
    row = row_at(frequency, BASEBAND_HZ)
    if "onoise_spectrum" not in vectors:
        raise spice.SimulationError(f"{BASEBAND_FILE} has no onoise_spectrum")
    held = float(vectors["onoise_spectrum"][row])
    baseband = {device: power[row] for device, power in device_power(vectors).items()}

    harmonics = {}
    for harmonic in HARMONICS:
        frequency, vectors = read_raw(folder / harmonic_file(harmonic))
        lower = row_at(frequency, harmonic * bench.CARRIER_HZ - BASEBAND_HZ)
        upper = row_at(frequency, harmonic * bench.CARRIER_HZ + BASEBAND_HZ)
        harmonics[harmonic] = {device: (power[lower], power[upper])
                               for device, power in device_power(vectors).items()}

    gain = spice.read_table(folder / GAIN_FILE, 2)
    filter_gain = gain[row_at(gain[:, 0], BASEBAND_HZ), 1]
    return held, estimate(baseband, harmonics, filter_gain)
