import os
import re
import sys
from pathlib import Path

import numpy as np

from talc import measure, model, spice

CARRIER_HZ = 500e3
PERIOD = 1 / CARRIER_HZ
CARRIER_V = 1.8
SENSOR_F = 2e-12
PARASITIC_F = 5e-12
FTRIM_CODES = range(16)
QTRIM_NOMINAL = 4
QTRIM_HIGHEST = 7
SWEEP = "ac dec 200 150k 2.5meg"
ROOT = Path(__file__).resolve().parent.parent


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise spice.SimulationError("SIGNOFF_VDD is not set: run the bench through signoff") from error
    except ValueError as error:
        raise spice.SimulationError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}") from error


def set_ftrim(ftrim, vdd):
    return "\n".join(f"alter @VF{3 - k}[dc] = {vdd * b}" for k, b in enumerate(bits(ftrim, 4)))


def set_qtrim(qtrim, vdd):
    return "\n".join(f"alter @VQ{2 - k}[dc] = {vdd * b}" for k, b in enumerate(bits(qtrim, 3)))


def carrier(kind):
    """Carrier and its complement, as AC drive or a running square wave."""
    if kind == "ac":
        return (f"VCAR CARS 0 dc {CARRIER_V} ac 1\n"
                f"VCARB CARBS 0 dc 0 ac 1 180")
    width = PERIOD / 2 - 20e-9
    return (f"VCAR CARS 0 pulse(0 {CARRIER_V} 0 20n 20n {width:.4g} {PERIOD:.4g})\n"
            f"VCARB CARBS 0 pulse({CARRIER_V} 0 0 20n 20n {width:.4g} {PERIOD:.4g})")


def circuit(dcap, ftrim, qtrim, kind):
    """The whole circuit in the project's fixture, with the trim codes and capacitance step."""
    names = [f"ft{3 - k}={b}" for k, b in enumerate(bits(ftrim, 4))]
    names += [f"qt{2 - k}={b}" for k, b in enumerate(bits(qtrim, 3))]
    return (f".param dcap={dcap:.6g} {' '.join(names)}\n"
            f".include {ROOT / 'benches' / 'fixture.spice'}\n"
            f"VDD VDD 0 {{vdd}}\nVREF REFS 0 {{vdd}}\nIREF REFS IREF 1u\n{carrier(kind)}\n")


def core_net(path):
    """A probe below the core's own nets. The drawn core is extracted flat (xs1/g1p becomes
    xs1_g1p), so the name depends on the netlist that the sign-off run prepared."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise spice.SimulationError("SIGNOFF_NETLIST is not set: run the bench through signoff") from error
    if not netlist.is_file():
        raise spice.SimulationError(f"{netlist} is missing")
    hierarchical = re.search(r"^\.subckt\s+rmc_stage1\b", netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    return "xtalc.xcore." + (path if hierarchical else path.replace(".", "_"))


def deck(title, body, control, beside=(), above=()):
    """A bench deck; beside names the blocks that a configuration listing only the core must add,
    above the files of the levels over talc."""
    cells = "".join(f".include {ROOT / 'cells' / name}.spice\n" for name in beside)
    tops = "".join(f".include {ROOT / path}\n" for path in above)
    return (f"{title}\n{spice.header()}{cells}.include {ROOT / 'cells' / 'talc.spice'}\n{tops}"
            f"{body}\n.control\n{control}\n.endc\n.end\n")


def sweep_codes(folder, vdd, dcap=100e-15, qtrim=QTRIM_NOMINAL, codes=FTRIM_CODES, name="sweep",
                beside=()):
    """AC response of the given FTRIM codes in one run: code -> (freq, carrier response, sense
    response, in-phase response at the demodulator's switch inputs)."""
    steps = []
    for code in codes:
        steps.append(f"{set_ftrim(code, vdd)}\n{SWEEP}\n"
                     f"let rc = mag(v(xtalc.aoutp) - v(xtalc.aoutn))\n"
                     f"let rs = mag(v(snsp) - v(snsn))\n"
                     f"let ri = real(v(xtalc.xdemod.coupledp) - v(xtalc.xdemod.coupledn))\n"
                     f"wrdata {name}_code{code:02d}.txt rc rs ri")
    control = "set wr_singlescale\n" + "\n".join(steps)
    text = deck(f"tune {name}", circuit(dcap, 0, qtrim, "ac"), control, beside)
    spice.run(text, folder, name)
    responses = {}
    for code in codes:
        table = spice.read_table(Path(folder) / f"{name}_code{code:02d}.txt", 4)
        responses[code] = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    return responses


def search(responses, target=CARRIER_HZ):
    """Best FTRIM code by the carrier-to-output peak, with every code's centre frequency."""
    centres = {}
    for code, (freq, carrier_response, *_) in responses.items():
        try:
            centres[code], _ = measure.peak(freq, carrier_response)
        except measure.MeasureError:
            centres[code] = None
    code, error_pct = measure.best_code(centres, target)
    return code, error_pct, centres


def tuned(folder, vdd, beside=()):
    """Best FTRIM code with its centre-frequency error, f0, loaded Q and sense-node gain at f0."""
    responses = sweep_codes(folder, vdd, beside=beside)
    code, error_pct, _ = search(responses)
    freq, carrier_response, sense_response, _ = responses[code]
    f0, q = measure.centre_and_q(freq, carrier_response)
    gain = np.interp(f0, freq, carrier_response / sense_response)
    return code, error_pct, f0, q, gain


def result(log, label):
    """The number that a deck echoed after label, once; anything else is an error."""
    found = re.findall(rf"^{label} (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"the log holds {len(found)} lines {label}, expected one")
    try:
        return float(found[0])
    except ValueError as error:
        raise spice.SimulationError(f"{label} is not a number: {found[0]}") from error


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise measure.MeasureError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def main(job):
    """Run a bench or post script in its run folder; a failed simulation or measurement ends with
    a message and exit code 1."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        job(folder)
    except (spice.SimulationError, measure.MeasureError, model.ModelError) as error:
        print(f"{job.__name__} failed: {error}", file=sys.stderr)
        sys.exit(1)
