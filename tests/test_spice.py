import os
import subprocess
import sys
from pathlib import Path

import pytest

from talc import spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def test_table_reads_wrdata_output():
    table = spice.read_table(CASES / "wrdata_good.txt", 3)
    assert table.shape == (3, 3)
    assert table[1, 0] == pytest.approx(1.5e5)
    assert table[2, 2] == pytest.approx(-3e-2)


@pytest.mark.parametrize("name, columns", [
    ("wrdata_garbled.txt", 3),
    ("wrdata_short_row.txt", 3),
    ("wrdata_good.txt", 5),
    ("wrdata_nan.txt", 3),
    ("wrdata_missing.txt", 3),
])
def test_table_rejects_bad_output(name, columns):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / name, columns)


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "broken\nR1 a 0 1k\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_run_returns_the_log_of_a_clean_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho RESULT $&v(b)\n.endc\n.end\n"
    log = spice.run(deck, tmp_path, "divider")
    assert "RESULT 0.75" in log


@pytest.mark.parametrize("module", ["talc.tune", "talc.readout", "talc.offset", "talc.cmrr"])
def test_bench_outside_signoff_exits_with_a_message(module, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "is not set: run the bench through signoff" in done.stderr
    assert " = " not in done.stdout
