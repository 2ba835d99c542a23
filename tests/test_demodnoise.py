import numpy as np
import pytest

from talc import demodnoise
from talc.demodnoise import (HARMONICS, device_power, estimate, folded, read, read_raw, row_at,
                             sideband_weight, source_group)
from talc.measure import MeasureError
from talc.spice import SimulationError

CARRIER_ONLY = 8 / np.pi ** 2  # both sidebands of the fundamental, 0.8106


def carrier_only_weight():
    return folded({n: (1.0, 1.0) if n == 1 else (0.0, 0.0) for n in HARMONICS})


# SQUARE-WAVE WEIGHTS

def test_white_source_passes_with_unit_weight():
    many = range(1, 40001, 2)
    assert folded({n: (1.0, 1.0) for n in many}, many) == pytest.approx(1.0, abs=2e-5)
    expected = sum(8 / (np.pi * n) ** 2 for n in (1, 3, 5, 7, 9, 11, 13, 15))
    assert folded({n: (1.0, 1.0) for n in HARMONICS}) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.97470, abs=1e-5)


def test_source_at_the_carrier_gets_both_sidebands():
    assert carrier_only_weight() == pytest.approx(CARRIER_ONLY, rel=1e-12)
    assert carrier_only_weight() == pytest.approx(2 * (2 / np.pi) ** 2, rel=1e-12)


@pytest.mark.parametrize("wrong", [
    lambda n: 2 * (2 / (n * np.pi)) ** 2,
    lambda n: 0.5 * (2 / (n * np.pi)) ** 2,
    lambda n: (4 / (n * np.pi)) ** 2,
])
def test_a_wrong_weight_fails_the_check(monkeypatch, wrong):
    monkeypatch.setattr(demodnoise, "sideband_weight", wrong)
    with pytest.raises(AssertionError):
        assert carrier_only_weight() == pytest.approx(CARRIER_ONLY, rel=1e-6)


def test_third_harmonic_gets_a_ninth():
    third = folded({n: (1.0, 1.0) if n == 3 else (0.0, 0.0) for n in HARMONICS})
    assert third == pytest.approx(CARRIER_ONLY / 9, rel=1e-12)
    assert sideband_weight(3) == pytest.approx(sideband_weight(1) / 9, rel=1e-12)


def test_unequal_sidebands_add_in_either_order():
    low_high = folded({1: (3e-16, 1e-16)}, (1,))
    high_low = folded({1: (1e-16, 3e-16)}, (1,))
    assert low_high == pytest.approx(high_low, rel=1e-12)
    assert low_high == pytest.approx((2 / np.pi) ** 2 * 4e-16, rel=1e-12)


def test_harmonics_add_in_either_order():
    sidebands = {1: (2.0, 1.0), 3: (5.0, 4.0), 5: (0.5, 0.25)}
    forward = folded(sidebands, (1, 3, 5))
    backward = folded(dict(reversed(list(sidebands.items()))), (5, 3, 1))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx((4 / np.pi ** 2) * (3.0 + 9.0 / 9 + 0.75 / 25), rel=1e-12)


@pytest.mark.parametrize("harmonic", [0, 2, -1, 1.5])
def test_even_or_odd_shaped_harmonics_are_refused(harmonic):
    with pytest.raises(MeasureError):
        sideband_weight(harmonic)


@pytest.mark.parametrize("sidebands", [
    {1: (1.0, 1.0)},
    {1: (1.0, 1.0), 3: (1.0,)},
    {1: (1.0, 1.0), 3: (1.0, "abc")},
    {1: (1.0, float("nan")), 3: (1.0, 1.0)},
    {1: (1.0, -1.0), 3: (1.0, 1.0)},
])
def test_missing_or_garbled_sidebands_raise(sidebands):
    with pytest.raises(MeasureError):
        folded(sidebands, (1, 3))


# SOURCE GROUPS

@pytest.mark.parametrize("device, group", [
    ("xtalc.xdemod.xrbiasp", "rebias"),
    ("xtalc.xdemod.xrbiasn", "rebias"),
    ("xtalc.xdemod.xrtop", "rebias"),
    ("xtalc.xdemod.xrbottom", "rebias"),
    ("xtalc.xdemod.xrebiasswitch", "rebias"),
    ("xtalc.xdemod.xrfilterp", "filter"),
    ("xtalc.xdemod.xswppn", "switch"),
    ("xtalc.xdemod.xinvn", "other"),
    ("xtalc.xdemod.xfootp", "other"),
    ("xtalc.xcal.xr2p", "other"),
    ("xtalc.xcore.x13", "amplifier"),
    ("xtalc.xcore.xs1.xin", "amplifier"),
    ("xtalc.xbias.xref", "amplifier"),
    ("rcar", "amplifier"),
])
def test_source_groups(device, group):
    assert source_group(device) == group


def circuit():
    """A small demodulator: baseband output powers, and sideband powers at the switch inputs."""
    baseband = {"xtalc.xdemod.xrbiasp": 5e-14, "xtalc.xdemod.xrfilterp": 2e-14,
                "xtalc.xdemod.xswppn": 1e-17, "xtalc.xcore.x1": 3e-16}
    harmonics = {}
    for n in HARMONICS:
        harmonics[n] = {"xtalc.xdemod.xrbiasp": (1e-16 / n ** 2, 1.2e-16 / n ** 2),
                        "xtalc.xdemod.xrfilterp": (7e-13, 7e-13),
                        "xtalc.xdemod.xswppn": (4e-14, 4e-14),
                        "xtalc.xcore.x1": (3e-13 / n ** 2, 2e-13 / n ** 2)}
    return baseband, harmonics


def test_sources_behind_the_switches_count_as_held():
    baseband, harmonics = circuit()
    groups = estimate(baseband, harmonics, 0.9)
    assert groups["filter"] == pytest.approx(2e-14, rel=1e-12)
    assert groups["switch"] == pytest.approx(1e-17, rel=1e-12)


def test_sources_ahead_of_the_switches_are_folded_through_the_filter():
    baseband, harmonics = circuit()
    groups = estimate(baseband, harmonics, 0.9)
    rebias = 0.81 * sum(sideband_weight(n) * 2.2e-16 / n ** 2 for n in HARMONICS)
    assert groups["rebias"] == pytest.approx(rebias, rel=1e-12)
    amplifier = 0.81 * sum(sideband_weight(n) * 5e-13 / n ** 2 for n in HARMONICS if n > 1)
    assert groups["amplifier"] == pytest.approx(amplifier, rel=1e-12)


def test_estimate_does_not_depend_on_order():
    baseband, harmonics = circuit()
    reordered = {n: dict(reversed(list(harmonics[n].items()))) for n in reversed(HARMONICS)}
    forward = estimate(baseband, harmonics, 0.9)
    backward = estimate(dict(reversed(list(baseband.items()))), reordered, 0.9)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_a_missing_harmonic_raises():
    baseband, harmonics = circuit()
    del harmonics[7]
    with pytest.raises(MeasureError):
        estimate(baseband, harmonics, 0.9)


@pytest.mark.parametrize("change", ["drop", "add"])
def test_a_device_missing_from_one_run_raises(change):
    baseband, harmonics = circuit()
    if change == "drop":
        del harmonics[3]["xtalc.xdemod.xrbiasp"]
    else:
        harmonics[3]["xtalc.xdemod.xrbiasn"] = (1e-16, 1e-16)
    with pytest.raises(MeasureError):
        estimate(baseband, harmonics, 0.9)


@pytest.mark.parametrize("device", ["xtalc.xdemod.xrbiasp", "xtalc.xdemod.xrfilterp"])
def test_a_circuit_without_a_needed_group_raises(device):
    baseband, harmonics = circuit()
    del baseband[device]
    for table in harmonics.values():
        del table[device]
    with pytest.raises(MeasureError):
        estimate(baseband, harmonics, 0.9)


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), -1e-15])
def test_a_garbled_baseband_power_raises(value):
    baseband, harmonics = circuit()
    baseband["xtalc.xdemod.xrfilterp"] = value
    with pytest.raises(MeasureError):
        estimate(baseband, harmonics, 0.9)


@pytest.mark.parametrize("gain", [0, -0.5, float("nan"), "abc"])
def test_a_garbled_filter_gain_raises(gain):
    baseband, harmonics = circuit()
    with pytest.raises(MeasureError):
        estimate(baseband, harmonics, gain)


# RAWFILES

def raw_text(frequency, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in vectors]
    return "\n".join(lines) + "\n"


def noise_vectors(densities):
    """Per-generator vectors of a run from each device's density: a MOSFET-like total with its parts
    for the switch, two resistor elements for the others, and onoise_spectrum."""
    vectors = {}
    for device, density in densities.items():
        density = np.asarray(density, dtype=float)
        if "xsw" in device:
            total = f"onoise.m.{device}.msky130_fd_pr__nfet_01v8_lvt"
            vectors[total] = density
            vectors[total + ".id"] = density * 0.8
            vectors[total + ".1overf"] = density * 0.6
        else:
            for element in ("rbody", "rhead"):
                vectors[f"onoise_r.{device}.{element}"] = density / np.sqrt(2)
                vectors[f"onoise_r.{device}.{element}_thermal"] = density / np.sqrt(2)
    vectors["onoise_spectrum"] = np.sqrt(sum(np.asarray(d, dtype=float) ** 2 for d in densities.values()))
    return vectors


def test_rawfile_reads_every_vector(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(raw_text([900.0, 1000.0, 1100.0], {"onoise_spectrum": [3.0, 2.0, 1.0]}))
    frequency, vectors = read_raw(path)
    assert list(frequency) == [900.0, 1000.0, 1100.0]
    assert list(vectors["onoise_spectrum"]) == [3.0, 2.0, 1.0]


@pytest.mark.parametrize("damage", ["number", "short", "header", "missing"])
def test_a_damaged_rawfile_raises(tmp_path, damage):
    path = tmp_path / "run.raw"
    text = raw_text([900.0, 1000.0], {"onoise_spectrum": [3.0, 2.0]})
    if damage == "number":
        text = text.replace("3.000000000000000e+00", "3.0e+0x")
    elif damage == "short":
        text = text.rsplit("\t", 1)[0]
    elif damage == "header":
        text = text.replace("No. Points: 2", "No. Points: two")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(SimulationError):
        read_raw(path)


def test_device_totals_leave_out_their_parts():
    densities = {"xtalc.xdemod.xswppn": [3e-9, 4e-9], "xtalc.xdemod.xrfilterp": [1e-7, 2e-7]}
    powers = device_power(noise_vectors(densities))
    assert sorted(powers) == ["xtalc.xdemod.xrfilterp", "xtalc.xdemod.xswppn"]
    assert powers["xtalc.xdemod.xswppn"] == pytest.approx([9e-18, 16e-18], rel=1e-12)
    assert powers["xtalc.xdemod.xrfilterp"] == pytest.approx([1e-14, 4e-14], rel=1e-12)


def test_devices_that_miss_the_total_raise():
    vectors = noise_vectors({"xtalc.xdemod.xrfilterp": [1e-7]})
    vectors["onoise_spectrum"] = np.array([2e-7])
    with pytest.raises(SimulationError):
        device_power(vectors)


def test_row_at_picks_the_matching_point_only():
    assert row_at(np.array([499e3, 501e3]), 501e3) == 1
    assert row_at(np.array([501e3, 499e3]), 501e3) == 0
    with pytest.raises(SimulationError):
        row_at(np.array([499e3, 501e3]), 500e3)


def write_runs(folder, skip=None):
    densities = {"xtalc.xdemod.xrbiasp": 2.4e-7, "xtalc.xdemod.xrfilterp": 1.5e-7,
                 "xtalc.xdemod.xswppn": 6e-9, "xtalc.xcore.x1": 1e-8}
    frequency = [900.0, 1000.0, 1100.0]
    (folder / demodnoise.BASEBAND_FILE).write_text(
        raw_text(frequency, noise_vectors({device: [value] * 3 for device, value in densities.items()})))
    for n in HARMONICS:
        if n == skip:
            continue
        sides = {"xtalc.xdemod.xrbiasp": [1e-8 / n, 1.1e-8 / n], "xtalc.xdemod.xrfilterp": [1.6e-8 / n] * 2,
                 "xtalc.xdemod.xswppn": [6e-10 / n] * 2, "xtalc.xcore.x1": [5e-7 / n ** 2, 6e-7 / n ** 2]}
        (folder / demodnoise.harmonic_file(n)).write_text(
            raw_text([n * 500e3 - 1e3, n * 500e3 + 1e3], noise_vectors(sides)))
    (folder / demodnoise.GAIN_FILE).write_text("".join(f" {f:.8e}  {0.996:.8e}\n" for f in frequency))


def test_read_places_each_source(tmp_path):
    write_runs(tmp_path)
    held, groups = read(tmp_path)
    assert held == pytest.approx(np.sqrt(2.4e-7 ** 2 + 1.5e-7 ** 2 + 6e-9 ** 2 + 1e-8 ** 2), rel=1e-9)
    assert groups["filter"] == pytest.approx(1.5e-7 ** 2, rel=1e-9)
    assert groups["switch"] == pytest.approx(6e-9 ** 2, rel=1e-9)
    rebias = 0.996 ** 2 * sum(sideband_weight(n) * (1e-16 + 1.21e-16) / n ** 2 for n in HARMONICS)
    assert groups["rebias"] == pytest.approx(rebias, rel=1e-9)
    amplifier = 0.996 ** 2 * sum(sideband_weight(n) * (25e-14 + 36e-14) / n ** 4 for n in HARMONICS if n > 1)
    assert groups["amplifier"] == pytest.approx(amplifier, rel=1e-9)


def test_read_raises_on_a_missing_harmonic_run(tmp_path):
    write_runs(tmp_path, skip=9)
    with pytest.raises(SimulationError):
        read(tmp_path)


def test_a_part_that_is_not_a_number_is_left_out():
    vectors = noise_vectors({"xtalc.xdemod.xswppn": [3e-9, 4e-9], "xtalc.xdemod.xrfilterp": [1e-7, 2e-7]})
    vectors["onoise.m.xtalc.xdemod.xswppn.msky130_fd_pr__nfet_01v8_lvt.id"] = np.array([np.nan, np.nan])
    powers = device_power(vectors)
    assert powers["xtalc.xdemod.xswppn"] == pytest.approx([9e-18, 16e-18], rel=1e-12)


@pytest.mark.parametrize("name", ["onoise.m.xtalc.xdemod.xswppn.msky130_fd_pr__nfet_01v8_lvt", "onoise_spectrum"])
def test_a_total_that_is_not_a_number_raises(name):
    vectors = noise_vectors({"xtalc.xdemod.xswppn": [3e-9, 4e-9], "xtalc.xdemod.xrfilterp": [1e-7, 2e-7]})
    vectors[name] = np.array([np.nan, 4e-9])
    with pytest.raises(SimulationError):
        device_power(vectors)


def test_a_rawfile_with_a_part_that_is_not_a_number_reads(tmp_path):
    path = tmp_path / "run.raw"
    text = raw_text([900.0, 1000.0], {"onoise_spectrum": [3.0, 2.0], "onoise.m.x1.mn.id": [5.0, 6.0]})
    path.write_text(text.replace("5.000000000000000e+00", "-nan"))
    _, vectors = read_raw(path)
    assert np.isnan(vectors["onoise.m.x1.mn.id"][0])
    assert list(vectors["onoise_spectrum"]) == [3.0, 2.0]


def test_a_rawfile_with_a_frequency_that_is_not_a_number_raises(tmp_path):
    path = tmp_path / "run.raw"
    text = raw_text([900.0, 1000.0], {"onoise_spectrum": [3.0, 2.0]})
    path.write_text(text.replace("9.000000000000000e+02", "nan"))
    with pytest.raises(SimulationError):
        read_raw(path)
