import numpy as np
import pytest

from talc import ring, spice, startup, waveform
from talc.bench import PERIOD
from talc.measure import MeasureError

STOP = ring.STOP


def ringing(late_share, points=20000):
    time = np.linspace(0, 90e-6, points)
    envelope = np.where(time < STOP + 20 * PERIOD, 1.0, late_share)
    return time, 0.3 * envelope * np.sin(2 * np.pi * time / PERIOD)


def write(path, columns):
    np.savetxt(path, np.column_stack(columns))


# RING-DOWN

def test_decay_ratio_of_a_known_envelope():
    time, value = ringing(0.2)
    assert waveform.decay_ratio(time, value, STOP, PERIOD) == pytest.approx(0.2, rel=1e-3)


def test_decay_ratio_of_an_oscillation_is_one():
    time, value = ringing(1.0)
    assert waveform.decay_ratio(time, value, STOP, PERIOD) == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_ring_reports_the_worse_code(tmp_path, capsys, first, second):
    write(tmp_path / "ring_code0.txt", ringing(first))
    write(tmp_path / "ring_code15.txt", ringing(second))
    ring.ring(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["decay_ratio"]) == pytest.approx(0.3, rel=1e-3)
    assert float(lines["decay_code0"]) == pytest.approx(first, rel=1e-3)


def test_ring_fails_on_a_missing_or_short_record(tmp_path):
    with pytest.raises(spice.SimulationError):
        ring.ring(tmp_path)
    time, value = ringing(0.2)
    short = time < 50e-6
    write(tmp_path / "ring_code0.txt", (time[short], value[short]))
    write(tmp_path / "ring_code15.txt", (time, value))
    with pytest.raises(MeasureError):
        ring.ring(tmp_path)


def test_ring_without_ringing_fails():
    time = np.linspace(0, 90e-6, 5000)
    with pytest.raises(MeasureError):
        waveform.decay_ratio(time, np.zeros_like(time), STOP, PERIOD)


# SETTLING

def exponential(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 300e-6, 30001)
    signals = {"node": exponential(time, 10e-6, 10e-6, 1.0)}
    # within 10 mV of 1 V once exp(-t/tau) < 0.01, 46.05 us after the ramp
    settle = waveform.settle_time(time, signals, 0.01, 10e-6)
    assert settle == pytest.approx(10e-6 * np.log(100), rel=5e-3)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_settle_time_follows_the_slowest_signal(order):
    time = np.linspace(0, 300e-6, 30001)
    shapes = {"fast": exponential(time, 10e-6, 5e-6, 1.0), "slow": exponential(time, 10e-6, 20e-6, 1.0)}
    signals = {name: shapes[name] for name in order}
    assert waveform.settle_time(time, signals, 0.01, 10e-6) == pytest.approx(20e-6 * np.log(100), rel=5e-3)


def test_settle_time_before_the_ramp_end_is_zero():
    time = np.linspace(0, 300e-6, 3001)
    assert waveform.settle_time(time, {"node": np.ones_like(time)}, 0.01, 10e-6) == 0


def test_startup_compares_the_final_state_with_the_operating_point(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 30001)
    columns = [time] + [exponential(time, 10e-6, 10e-6, level) for level in (1.6, 0.55, 0.73, 0.9, 0.9)]
    write(tmp_path / "startup.txt", columns)
    (tmp_path / "run.log").write_text("OP vcn 1.6\nOP vbn 0.55\nOP vbq 0.73\nOP cm1 0.9\nOP cm2 0.95\n")
    startup.startup(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["bias_error_mv"]) == pytest.approx(50, rel=1e-3)
    assert float(lines["settle_us"]) == pytest.approx(10 * np.log(160), rel=5e-3)


def test_startup_without_an_operating_point_fails(tmp_path):
    time = np.linspace(0, 300e-6, 301)
    write(tmp_path / "startup.txt", [time] * 6)
    (tmp_path / "run.log").write_text("OP vcn 1.6\n")
    with pytest.raises(spice.SimulationError):
        startup.startup(tmp_path)


@pytest.mark.parametrize("module", ["talc.ring", "talc.startup"])
def test_post_script_on_an_empty_run_exits_with_a_message(module, tmp_path):
    import os
    import subprocess
    import sys
    from pathlib import Path

    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, "-m", module], cwd=root, env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "failed: " in done.stderr
    assert " = " not in done.stdout
