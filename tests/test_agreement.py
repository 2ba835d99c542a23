import json

import numpy as np
import pytest

from talc import agreement, records, spice
from talc.agreement import GATE1, GATE2, OMEGA, OUTPUT1, OUTPUT2, SENSE
from talc.model import ModelError

S = 1j * OMEGA
FIRST = dict(gm=530e-6, gd=5.5e-6, gn=5.3e-6, gf=4.8e-6, cd=6.7e-12, cg=19.7e-12, co=8.8e-12, cf=0.12e-12)
SECOND = dict(gm=133e-6, gd=1.8e-6, gn=0.5e-6, gf=2.4e-6, cd=1.6e-12, cg=19.8e-12, co=2.9e-12, cf=0.4e-12)
DEMODULATOR = {"conductance": 0.9e-6, "capacitance": 0.13e-12, "coupling": 0.97, "coupling_deg": 4.0}
LOAD = complex(0.9e-6, OMEGA * 0.13e-12)
STEP = dict(cd=0.39e-12, cg=1.03e-12, co=0.41e-12)


def matrix(first, second, pair=True, coupling=0.0):
    """Port matrix of the lumped half circuit, the demodulator on the stage-2 output."""
    y = np.zeros((5, 5), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        y[b, b] += admittance
        y[a, b] -= admittance
        y[b, a] -= admittance

    y[SENSE, SENSE] += 1e-6 + S * 9.3e-12
    for stage, inner, gate, output in ((first, SENSE, GATE1, OUTPUT1), (second, OUTPUT1, GATE2, OUTPUT2)):
        branch(inner, gate, S * stage["cd"])
        y[gate, gate] += S * stage["cg"]
        branch(gate, output, stage["gf"] + S * stage["cf"])
        y[output, gate] += stage["gm"]
        y[output, output] += stage["gd"] - (stage["gn"] if pair else 0) + S * stage["co"]
    y[OUTPUT2, OUTPUT2] += LOAD
    branch(SENSE, OUTPUT2, S * coupling)
    return y


def trimmed(stage, steps):
    return dict(stage, **{name: stage[name] + steps * STEP[name] for name in STEP})


# STAGE VALUES

def test_stage_values_read_back_the_lumped_stage():
    found = agreement.stage_values(matrix(FIRST, SECOND), SENSE, GATE1, OUTPUT1)
    for name in ("gm", "gf", "cf", "cd", "cg", "co"):
        assert found[name] == pytest.approx(FIRST[name], rel=1e-9)
    assert found["gt"] == pytest.approx(FIRST["gd"] - FIRST["gn"], rel=1e-9)


def test_stage_two_loses_the_demodulator_load():
    found = agreement.stage_values(matrix(FIRST, SECOND), OUTPUT1, GATE2, OUTPUT2, LOAD)
    assert found["co"] == pytest.approx(SECOND["co"], rel=1e-9)
    assert found["gt"] == pytest.approx(SECOND["gd"] - SECOND["gn"], rel=1e-9)
    assert found["cd"] == pytest.approx(SECOND["cd"], rel=1e-9)


def test_parameters_split_gd_and_gn_and_find_the_trim_steps():
    matrices = {"code": matrix(FIRST, SECOND), "highest": matrix(dict(FIRST, gn=7e-6), SECOND),
                "end0": matrix(trimmed(FIRST, -7), trimmed(SECOND, -7)),
                "end15": matrix(trimmed(FIRST, 8), trimmed(SECOND, 8))}
    held_matrix = matrix(FIRST, SECOND, pair=False)
    held = {OUTPUT1: held_matrix[:, OUTPUT1], OUTPUT2: held_matrix[:, OUTPUT2]}
    found = agreement.parameters(matrices, held, DEMODULATOR, 7)
    assert found["first"]["gd"] == pytest.approx(5.5e-6, rel=1e-9)
    assert found["first"]["gn"] == pytest.approx(5.3e-6, rel=1e-9)
    assert found["second"]["gn"] == pytest.approx(0.5e-6, rel=1e-9)
    assert found["first_highest"]["gn"] == pytest.approx(7e-6, rel=1e-9)
    assert found["trim"]["cg1"] == pytest.approx(1.03e-12, rel=1e-9)
    assert found["trim"]["co2"] == pytest.approx(0.41e-12, rel=1e-9)
    assert found["sense"]["capacitance"] == pytest.approx(9.3e-12, rel=1e-9)
    assert found["left_out_f"] == 0


def test_left_out_names_the_largest_far_coupling():
    assert agreement.left_out(matrix(FIRST, SECOND, coupling=12e-15)) == pytest.approx(12e-15, rel=1e-9)
    assert agreement.left_out(matrix(FIRST, SECOND, coupling=3e-15)) == pytest.approx(3e-15, rel=1e-9)


# PORT FILES

def test_currents_of_a_port_file(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text(" 5.0e+05 " + " ".join(f"{-k:.1f} {-2 * k:.1f}" for k in range(1, 6)) + "\n")
    assert agreement.currents(path) == pytest.approx(np.array([k + 2j * k for k in range(1, 6)]))


def test_port_file_with_two_frequencies_fails(tmp_path):
    path = tmp_path / "ports.txt"
    row = " ".join(["1"] * 11)
    path.write_text(f"{row}\n{row}\n")
    with pytest.raises(spice.SimulationError, match="2 frequencies"):
        agreement.currents(path)


def test_garbled_or_missing_port_file_fails(tmp_path):
    path = tmp_path / "ports.txt"
    path.write_text("5e5 1 2 3\n")
    with pytest.raises(spice.SimulationError, match="columns"):
        agreement.currents(path)
    with pytest.raises(spice.SimulationError, match="not written"):
        agreement.currents(tmp_path / "absent.txt")


# RECORDS

def test_records_need_every_corner(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model.json").write_text(json.dumps({"code": 7}))
    with pytest.raises(ModelError, match="ss_cold"):
        records.collect(tmp_path)


def test_records_refuse_a_garbled_table(tmp_path):
    for corner in records.corners().split(","):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model.json").write_text("{not json")
    with pytest.raises(ModelError, match="not JSON"):
        records.collect(tmp_path)
