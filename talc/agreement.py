import json
import math
import os
from dataclasses import replace
from pathlib import Path

import numpy as np

from talc import bench, demodnoise, measure, model, spice

OMEGA = 2 * math.pi * bench.CARRIER_HZ
PORTS = ("sense", "gate1", "output1", "gate2", "output2")
SENSE, GATE1, OUTPUT1, GATE2, OUTPUT2 = range(len(PORTS))
CROSS = ("xs1.xg", "xs2.xg")
TRIM_ENDS = (0, 15)
FORCING_F = 1.0   # 0.3 uohm at 500 kHz, an AC short beside any node here, open at DC
MIM_MATCHING = 4.7e-3   # the kit's sw_mm_cmim: sigma(C)/C times sqrt(area in um2)
BASELINE_AREA_UM2 = 31.62 * 31.62


def port_nodes():
    return {"sense": ("snsp", "snsn"),
            "gate1": (bench.core_net("xs1.g1p"), bench.core_net("xs1.g1n")),
            "output1": (bench.core_net("o1p"), bench.core_net("o1n")),
            "gate2": (bench.core_net("xs2.g2p"), bench.core_net("xs2.g2n")),
            "output2": ("xtalc.aoutp", "xtalc.aoutn")}


# PORT RUNS

def forcing():
    """A source behind a large capacitor on each side of every port, and on the cross-coupled
    gates. The ports' capacitors short them at 500 kHz; the gates' stay negligible until altered."""
    lines = []
    for index, (plus, minus) in enumerate(port_nodes().values()):
        for side, node in (("P", plus), ("N", minus)):
            lines.append(f"CPORT{index}{side} {node} DPORT{index}{side} {FORCING_F}")
            lines.append(f"VPORT{index}{side} DPORT{index}{side} 0 dc 0 ac 0{' 180' if side == 'N' else ''}")
    for index, path in enumerate(CROSS, start=1):
        for side in "pn":
            lines.append(f"CCROSS{index}{side} {bench.core_net(path + side)} DCROSS{index}{side} 1e-24")
            lines.append(f"VCROSS{index}{side} DCROSS{index}{side} 0 0")
    return "\n".join(lines)


def column(name, driven):
    """Drive one port differentially, hold the others at AC ground, and write every port's current."""
    steps = []
    for index in range(len(PORTS)):
        level = 1 if index == driven else 0
        steps.append(f"alter @VPORT{index}P[acmag] = {level}\nalter @VPORT{index}N[acmag] = {level}")
    currents = " ".join(f"real(i(VPORT{index}P)) imag(i(VPORT{index}P))" for index in range(len(PORTS)))
    steps.append(f"ac lin 1 {bench.CARRIER_HZ:.6g} {bench.CARRIER_HZ:.6g}\nwrdata {name}.txt {currents}")
    return "\n".join(steps)


def cross_forcing(value):
    return "\n".join(f"alter CCROSS{index}{side} {value}" for index in (1, 2) for side in "pn")


def port_runs(folder, vdd, code):
    """Port admittance matrices at 500 kHz: at the given code, at the trim's two ends, at the
    highest Q code, and at the given code with the cross-coupled gates held, which takes the
    pair's gn out of the outputs."""
    settings = [("code", code, bench.QTRIM_NOMINAL), ("highest", code, bench.QTRIM_HIGHEST)]
    settings += [(f"end{end}", end, bench.QTRIM_NOMINAL) for end in TRIM_ENDS]
    steps = ["set wr_singlescale", "alter @VCAR[acmag] = 0", "alter @VCARB[acmag] = 0"]
    for label, ftrim, qtrim in settings:
        steps += [bench.set_ftrim(ftrim, vdd), bench.set_qtrim(qtrim, vdd)]
        steps += [column(f"ports_{label}_{port}", driven) for driven, port in enumerate(PORTS)]
    steps += [bench.set_ftrim(code, vdd), bench.set_qtrim(bench.QTRIM_NOMINAL, vdd), cross_forcing(FORCING_F)]
    steps += [column(f"ports_held_{PORTS[driven]}", driven) for driven in (OUTPUT1, OUTPUT2)]
    text = bench.deck("model ports", bench.circuit(0.0, 0, bench.QTRIM_NOMINAL, "ac") + forcing(), "\n".join(steps))
    spice.run(text, folder, "ports")
    matrices = {label: admittances(folder, [f"ports_{label}_{port}" for port in PORTS]) for label, _, _ in settings}
    held = {driven: currents(Path(folder) / f"ports_held_{PORTS[driven]}.txt") for driven in (OUTPUT1, OUTPUT2)}
    return matrices, held


def currents(path):
    """Current from each port's source into the circuit, per volt of the driven port."""
    table = spice.read_table(path, 1 + 2 * len(PORTS), least=1)
    if table.shape[0] != 1:
        raise spice.SimulationError(f"{Path(path).name} holds {table.shape[0]} frequencies, expected one")
    values = table[0, 1:]
    return -(values[0::2] + 1j * values[1::2])


def admittances(folder, names):
    """Y[k, j]: current into port k per volt on port j, half circuit."""
    return np.column_stack([currents(Path(folder) / f"{name}.txt") for name in names])


# STAGE VALUES

def stage_values(matrix, inner, gate, output, load=0j):
    """Read one stage's half circuit off the port matrix.

    The feedback is what the output drives into the gate, gm the part of the forward current that
    the feedback does not return, Cd what the input drives into the gate. The gate's row sum is its
    capacitance to ground, the output's column sum its own conductance and capacitance; the load
    of the next block, measured on its own, is taken off the latter.
    """
    feedback = -matrix[gate, output]
    own = matrix[:, output].sum() - load
    return {"gm": (matrix[output, gate] - matrix[gate, output]).real,
            "gf": feedback.real,
            "cf": feedback.imag / OMEGA,
            "cd": -matrix[gate, inner].imag / OMEGA,
            "cg": matrix[gate].sum().imag / OMEGA,
            "co": own.imag / OMEGA,
            "gt": own.real}


def left_out(matrix):
    """Largest coupling between ports that are not neighbours, in farads."""
    neighbours = {(SENSE, GATE1), (GATE1, OUTPUT1), (OUTPUT1, GATE2), (GATE2, OUTPUT2)}
    largest = 0.0
    for row in range(len(PORTS)):
        for col in range(row + 1, len(PORTS)):
            if (row, col) not in neighbours:
                largest = max(largest, abs(matrix[row, col].imag) / OMEGA, abs(matrix[col, row].imag) / OMEGA)
    return largest


def parameters(matrices, held, demodulator, code):
    load = complex(demodulator["conductance"], OMEGA * demodulator["capacitance"])
    matrix = matrices["code"]
    first = stage_values(matrix, SENSE, GATE1, OUTPUT1)
    second = stage_values(matrix, OUTPUT1, GATE2, OUTPUT2, load)
    highest = stage_values(matrices["highest"], SENSE, GATE1, OUTPUT1)
    gd1 = held[OUTPUT1].sum().real
    for stage, gd in ((first, gd1), (highest, gd1), (second, (held[OUTPUT2].sum() - load).real)):
        stage["gd"] = gd
        stage["gn"] = gd - stage.pop("gt")
    ends = {end: (stage_values(matrices[f"end{end}"], SENSE, GATE1, OUTPUT1),
                  stage_values(matrices[f"end{end}"], OUTPUT1, GATE2, OUTPUT2, load)) for end in TRIM_ENDS}
    low, high = TRIM_ENDS
    trim = {}
    for which in (1, 2):
        for node in ("cd", "cg", "co"):
            trim[f"{node}{which}"] = (ends[high][which - 1][node] - ends[low][which - 1][node]) / (high - low)
    sense = matrix[:, SENSE].sum()
    return {"code": code, "first_highest": highest,
            "sense": {"conductance": sense.real, "capacitance": sense.imag / OMEGA},
            "first": first, "second": second, "demodulator": demodulator, "trim": trim,
            "left_out_f": left_out(matrix)}


# DEMODULATOR AND NOISE

def demodulator_load(folder, vdd):
    """The demodulator on its own, its clock held high as in the AC runs: input admittance and the
    share of the input that reaches its switches, at 500 kHz."""
    body = f"""VDD VDD 0 {vdd}
VCAR CARS 0 {bench.CARRIER_V}
RCAR CARS CAR 1k
VINP INP 0 dc {vdd / 2:.4g} ac 1
VINN INN 0 dc {vdd / 2:.4g} ac 1 180
XDEMOD VDD 0 CAR 0 INP INN OUTP OUTN CK 0 talc_demod
CLP OUTP 0 2p
CLN OUTN 0 2p"""
    control = f"""set wr_singlescale
ac lin 1 {bench.CARRIER_HZ:.6g} {bench.CARRIER_HZ:.6g}
let coupled = (v(xdemod.coupledp) - v(xdemod.coupledn)) / 2
wrdata demodulator.txt real(i(VINP)) imag(i(VINP)) real(coupled) imag(coupled)"""
    text = f"demodulator load\n{spice.header()}{body}\n.control\n{control}\n.endc\n.end\n"
    spice.run(text, folder, "demodulator")
    row = spice.read_table(Path(folder) / "demodulator.txt", 5, least=1)[0]
    current = -(row[1] + 1j * row[2])
    coupling = complex(row[3], row[4])
    return {"conductance": current.real, "capacitance": current.imag / OMEGA, "coupling": abs(coupling),
            "coupling_deg": math.degrees(math.atan2(coupling.imag, coupling.real))}


def noise_densities(folder, code):
    """Differential output noise of each stage at 500 kHz, and the demodulator's at 1 kHz with each
    source taken where the switches put it (talc.demodnoise; ngspice has no periodic noise analysis)."""
    output1 = bench.core_net("o1")
    control = f"""set wr_singlescale
noise v({output1}p, {output1}n) VCAR lin 3 499k 501k
setplot noise1
wrdata noise_output1.txt onoise_spectrum
noise v(xtalc.aoutp, xtalc.aoutn) VCAR lin 3 499k 501k
setplot noise3
wrdata noise_output2.txt onoise_spectrum
{demodnoise.control(2)}"""
    body = ".options sparse\n" + bench.circuit(100e-15, code, bench.QTRIM_NOMINAL, "ac")
    spice.run(bench.deck("model noise", body, control), folder, "noise")
    densities = {}
    for name in ("output1", "output2"):
        table = spice.read_table(Path(folder) / f"noise_{name}.txt", 2)
        densities[name] = float(np.interp(bench.CARRIER_HZ, table[:, 0], table[:, 1]))
    _, groups = demodnoise.read(folder)
    densities["demodulator"] = math.sqrt(sum(groups.values()))
    return densities


# FIGURES

def figures(values):
    """The model's figures from a parameter table, beside nothing else."""
    chain = model.chain_at(values)
    f0, q = chain.centre_and_q()
    first, second = chain.stages()
    highest = replace(chain, first=model.Stage.from_values(values["first_highest"], "first_highest"))
    _, q_highest = highest.centre_and_q()
    best, best_error = model.best_code(values)
    points = np.array([-200, -100, 0, 100, 200]) * 1e-15
    outputs = np.array([chain.demodulated(point) for point in points])
    noise = model.input_noise(chain, values["noise"]["output2"])
    offset = model.baseline_offset(chain, bench.SENSOR_F, BASELINE_AREA_UM2, MIM_MATCHING)
    return {"model_best_code": best,
            "model_f0_error_pct": best_error,
            "model_f0_khz": f0 / 1e3,
            "model_q": q,
            "model_q_code7": q_highest,
            "model_gain_db": 20 * math.log10(abs(chain.gain(f0))),
            "model_noise_nv": noise * 1e9,
            "model_span_mv": (outputs[-1] - outputs[0]) * 1e3,
            "model_linearity_pct": measure.linearity(points, outputs),
            "model_offset_mv": 3 * offset * 1e3,
            "f01_khz": first.centre / 1e3, "q1": first.q,
            "f02_khz": second.centre / 1e3, "q2": second.q}


def agreement(folder):
    vdd = bench.supply()
    code, error_pct, f0, q, gain = bench.tuned(folder, vdd)
    matrices, held = port_runs(folder, vdd, code)
    values = parameters(matrices, held, demodulator_load(folder, vdd), code)
    values["noise"] = noise_densities(folder, code)
    values["transistors"] = {"best_code": code, "f0_error_pct": error_pct, "f0": f0, "q": q, "gain": gain}
    values["corner"] = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("corner", "process", "vdd", "temp")}
    (Path(folder) / "model.json").write_text(json.dumps(values, indent=1, default=float) + "\n")
    found = figures(values)

    bench.emit("best_code", code)
    bench.emit("f0_khz", f0 / 1e3)
    bench.emit("q_loaded", q)
    bench.emit("gain_db", 20 * math.log10(gain))
    for name, value in found.items():
        bench.emit(name, value)
    bench.emit("gain_error_db", found["model_gain_db"] - 20 * math.log10(gain))
    for which, stage in ((1, values["first"]), (2, values["second"])):
        for name in ("gm", "gd", "gn", "gf"):
            bench.emit(f"{name}{which}_us", stage[name] * 1e6)
        for name in ("cd", "cg", "co", "cf"):
            bench.emit(f"{name}{which}_pf", stage[name] * 1e12)
    bench.emit("left_out_ff", values["left_out_f"] * 1e15)


if __name__ == "__main__":
    bench.main(agreement)
