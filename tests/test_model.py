import math
from dataclasses import replace

import numpy as np
import pytest

from talc import measure
from talc.model import (Chain, Demodulator, ModelError, Sense, Stage, Trim, baseline_offset, best_code,
                        chain_at, resolution, slope)

# Cf = 0 and gd = gn make eqns. 4 to 6 short: A = (Cd + Cg) Co, B = gf (Cd + Cg + Co), C = gm gf.
# With Cd + Cg = Co = 10 pF and gf = 2 uS, gm = (2 pi 500 kHz)^2 A / gf puts f0 at 500 kHz,
# Q = sqrt(A C) / B = 2.5 pi, and the peak gain Cd (gm - gf) / B.
OMEGA = 2 * math.pi * 500e3
KNOWN = Stage(gm=OMEGA ** 2 * 1e-22 / 2e-6, gd=1e-6, gn=1e-6, gf=2e-6, cd=1e-12, cg=9e-12, co=10e-12, cf=0.0)
KNOWN_GAIN = 1e-12 * (OMEGA ** 2 * 1e-22 / 2e-6 - 2e-6) / 4e-17


def nodal(stage, s):
    """Gate and output voltages per volt at the input, from the two node equations."""
    feedback = stage.gf + s * stage.cf
    matrix = np.array([[s * (stage.cd + stage.cg) + feedback, -feedback],
                       [stage.gm - feedback, stage.gd - stage.gn + s * stage.co + feedback]])
    return np.linalg.solve(matrix, np.array([s * stage.cd, 0]))


def example(**changes):
    values = dict(gm=500e-6, gd=5e-6, gn=4e-6, gf=5e-6, cd=6e-12, cg=20e-12, co=9e-12, cf=0.12e-12)
    values.update(changes)
    return Stage(**values)


def parameters():
    return {"code": 7,
            "sense": {"conductance": 1e-6, "capacitance": 9.3e-12},
            "first": dict(gm=530e-6, gd=5.5e-6, gn=5.3e-6, gf=4.8e-6, cd=6.7e-12, cg=19.7e-12, co=8.8e-12, cf=0.12e-12),
            "second": dict(gm=133e-6, gd=1.8e-6, gn=0.5e-6, gf=2.4e-6, cd=1.6e-12, cg=19.8e-12, co=2.9e-12, cf=0.4e-12),
            "demodulator": {"conductance": 0.9e-6, "capacitance": 0.13e-12, "coupling": 0.97, "coupling_deg": 4.0},
            "trim": dict(cd1=0.39e-12, cg1=1.03e-12, co1=0.41e-12, cd2=0.09e-12, cg2=1.1e-12, co2=0.03e-12)}


# ONE STAGE

def test_known_biquad():
    assert KNOWN.centre == pytest.approx(500e3, rel=1e-9)
    assert KNOWN.q == pytest.approx(2.5 * math.pi, rel=1e-9)
    assert abs(KNOWN.transfer(1j * OMEGA)) == pytest.approx(KNOWN_GAIN, rel=1e-9)


def test_known_biquad_inverts_at_its_centre():
    assert KNOWN.transfer(1j * OMEGA).real == pytest.approx(-KNOWN_GAIN, rel=1e-9)


def test_sweep_finds_the_known_centre_and_q():
    freq = np.geomspace(150e3, 2.5e6, 2000)
    centre, q = measure.centre_and_q(freq, np.abs(KNOWN.transfer(2j * np.pi * freq)))
    assert centre == pytest.approx(500e3, rel=1e-3)
    assert q == pytest.approx(2.5 * math.pi, rel=0.01)


@pytest.mark.parametrize("frequency", [100e3, 480e3, 500e3, 2e6])
def test_transfer_and_input_admittance_match_the_node_equations(frequency):
    stage = example()
    s = 2j * math.pi * frequency
    gate, output = nodal(stage, s)
    assert stage.transfer(s) == pytest.approx(output, rel=1e-9)
    assert stage.input_admittance(s) == pytest.approx(s * stage.cd * (1 - gate), rel=1e-9)


def test_low_frequency_gain_is_s_cd_times_the_transresistance():
    stage = example()
    s = 2j * math.pi * 10.0
    assert stage.transfer(s) / (s * stage.cd) == pytest.approx(stage.transresistance, rel=1e-4)
    assert stage.transresistance == pytest.approx(-(500e-6 - 5e-6) / (5e-6 * 501e-6), rel=1e-12)


def test_centre_and_q_follow_eqns_12_and_13():
    stage = example()
    a = (6e-12 + 20e-12) * (0.12e-12 + 9e-12) + 0.12e-12 * 9e-12
    b = 500e-6 * 0.12e-12 + 1e-6 * (6e-12 + 20e-12 + 0.12e-12) + 5e-6 * (6e-12 + 20e-12 + 9e-12)
    c = (500e-6 + 1e-6) * 5e-6
    assert stage.centre == pytest.approx(math.sqrt(c / a) / (2 * math.pi), rel=1e-12)
    assert stage.q == pytest.approx(math.sqrt(a * c) / b, rel=1e-12)


def test_cd_counts_in_the_damping():
    wider = example(cd=12e-12)
    assert wider.coefficients()[1] - example().coefficients()[1] == pytest.approx((1e-6 + 5e-6) * 6e-12, rel=1e-9)


def test_gn_limit_puts_b_at_zero():
    stage = example()
    edge = replace(stage, gn=stage.gn_limit)
    assert edge.coefficients()[1] == pytest.approx(0, abs=1e-25)
    assert replace(stage, gn=stage.gn_limit * 0.99).stable
    assert not replace(stage, gn=stage.gn_limit * 1.01).stable


def test_more_gn_raises_q():
    assert example(gn=4.5e-6).q > example(gn=4e-6).q > example(gn=3e-6).q


def test_load_adds_to_gd_and_co():
    loaded = example().loaded(complex(2e-6, OMEGA * 1e-12), 500e3)
    assert loaded.gd == pytest.approx(7e-6)
    assert loaded.co == pytest.approx(10e-12)


# PARAMETERS

def test_missing_parameter_is_named():
    values = parameters()
    del values["first"]["gf"]
    with pytest.raises(ModelError, match="first lacks gf"):
        chain_at(values)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "fast", None])
def test_non_finite_parameter_fails(bad):
    values = parameters()
    values["second"]["cd"] = bad
    with pytest.raises(ModelError, match="second.cd"):
        chain_at(values)


def test_direct_stage_checks_its_values():
    with pytest.raises(ModelError, match="Stage.gm"):
        example(gm=math.nan)


def test_missing_table_fails():
    values = parameters()
    del values["demodulator"]
    with pytest.raises(ModelError, match="demodulator"):
        chain_at(values)


# WHOLE CHAIN

def test_chain_gain_is_the_product_of_the_loaded_stages():
    chain = chain_at(parameters())
    first, second = chain.stages()
    s = 1j * OMEGA
    assert chain.gain(500e3) == pytest.approx(first.transfer(s) * second.transfer(s), rel=1e-12)
    assert second.gd == pytest.approx(1.8e-6 + 0.9e-6)
    assert first.co - 8.8e-12 == pytest.approx(second.input_admittance(s).imag / OMEGA, rel=1e-9)


def test_sense_voltage_of_an_ideal_source():
    chain = Chain(Sense(0.0, 10e-12), replace(example(), cd=0.0), example(), Demodulator(0.0, 0.0, 1.0, 0.0))
    # each side divides its step by its own node, 10 pF moved by the same step
    assert chain.sense_voltage(500e3, 1e-12) == pytest.approx(1e-12 / 11e-12 + 1e-12 / 9e-12, rel=1e-9)


def test_trim_law_moves_each_node():
    values = parameters()
    chain = chain_at(values, 9)
    assert chain.first.cg == pytest.approx(19.7e-12 + 2 * 1.03e-12)
    assert chain.second.co == pytest.approx(2.9e-12 + 2 * 0.03e-12)
    assert chain_at(values, 4).first.cd == pytest.approx(6.7e-12 - 3 * 0.39e-12)


def test_higher_code_lowers_the_centre():
    values = parameters()
    centres = [chain_at(values, code).centre_and_q()[0] for code in (3, 7, 11)]
    assert centres[0] > centres[1] > centres[2]


def test_best_code_walks_towards_the_target():
    values = parameters()
    centre, _ = chain_at(values).centre_and_q()
    code, _ = best_code(values, target=centre)
    assert code == 7
    lower, _ = best_code(values, target=chain_at(values, 10).centre_and_q()[0])
    assert lower == 10


def test_demodulated_output_is_odd_and_rises():
    chain = chain_at(parameters())
    up = chain.demodulated(100e-15)
    assert up > 0
    assert chain.demodulated(-100e-15) == pytest.approx(-up, rel=1e-9)
    assert chain.demodulated(200e-15) == pytest.approx(2 * up, rel=0.01)


# NOISE, RESOLUTION AND OFFSET

def test_resolution_goes_with_the_root_of_bandwidth():
    chain = chain_at(parameters())
    narrow = resolution(chain, 40e-9, 0.0, 100)
    assert resolution(chain, 40e-9, 0.0, 400) == pytest.approx(2 * narrow, rel=1e-9)
    assert resolution(chain, 80e-9, 0.0, 100) == pytest.approx(2 * narrow, rel=1e-9)


def test_baseline_offset_by_hand():
    chain = chain_at(parameters())
    sigma = math.sqrt(2) * 2e-12 * 4.7e-3 / 31.62
    assert baseline_offset(chain, 2e-12, 31.62 ** 2, 4.7e-3) == pytest.approx(abs(slope(chain)) * sigma, rel=1e-6)


def test_trim_needs_every_node():
    with pytest.raises(ModelError, match="Trim lacks co2"):
        Trim.from_values(dict(cd1=1, cg1=1, co1=1, cd2=1, cg2=1))


def test_coupling_lead_moves_the_demodulated_output():
    values = parameters()
    chain = chain_at(values)
    phase = np.angle(chain.output(500e3, 100e-15))
    straight = dict(values, demodulator=dict(values["demodulator"], coupling_deg=0.0))
    turned = dict(values, demodulator=dict(values["demodulator"], coupling_deg=-math.degrees(phase)))
    base = chain_at(straight).demodulated(100e-15)
    assert chain_at(turned).demodulated(100e-15) == pytest.approx(base / math.cos(phase), rel=1e-9)
