import math
from dataclasses import dataclass, fields, replace

import numpy as np

from talc import measure

CARRIER_HZ = 500e3
CARRIER_FUNDAMENTAL = 4 / math.pi * 0.9   # peak of a 0 to 1.8 V square wave's first harmonic
BOLTZMANN = 1.380649e-23
SWEEP_HZ = np.geomspace(150e3, 2.5e6, 2400)


class ModelError(ValueError):
    """Parameters that cannot make a model."""


def numbers(kind, values, names):
    """The named values as floats; a missing, non-numeric or non-finite one is an error."""
    if not isinstance(values, dict):
        raise ModelError(f"{kind} is not a table of values")
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{kind} lacks {', '.join(missing)}")
    found = {}
    for name in names:
        try:
            number = float(values[name])
        except (TypeError, ValueError):
            raise ModelError(f"{kind}.{name} is not a number: {values[name]!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"{kind}.{name} is not finite: {number}")
        found[name] = number
    return found


class Checked:
    def __post_init__(self):
        numbers(type(self).__name__, {f.name: getattr(self, f.name) for f in fields(self)},
                [f.name for f in fields(self)])

    @classmethod
    def from_values(cls, values, kind=None):
        return cls(**numbers(kind or cls.__name__, values, [f.name for f in fields(cls)]))


# RM-C STAGE

@dataclass(frozen=True)
class Stage(Checked):
    """Half circuit of one Rm-C stage, after the Rm-C reference's Fig. 4. Cd joins the input to the
    gate, Cg the gate to ground, gf and Cf the output back to the gate. The inverter drives the
    output with gm; gd is the output's own conductance, gn the cross-coupled pair's negative one,
    and Co the output's capacitance to ground. Siemens and farads."""
    gm: float
    gd: float
    gn: float
    gf: float
    cd: float
    cg: float
    co: float
    cf: float

    def coefficients(self):
        """A, B and C of eqns. 4 to 6; B keeps Cd, which eqn. 14 as printed leaves out."""
        a = (self.cd + self.cg) * (self.cf + self.co) + self.cf * self.co
        b = (self.gm * self.cf + (self.gd - self.gn) * (self.cd + self.cg + self.cf)
             + self.gf * (self.cd + self.cg + self.co))
        c = (self.gm + self.gd - self.gn) * self.gf
        return a, b, c

    @property
    def transresistance(self):
        """Output voltage per input current at low frequency. Eqn. 1 as printed puts gm times
        (gd - gn) under the line; the node equations give their sum."""
        return (1 - self.gm / self.gf) / (self.gm + self.gd - self.gn)

    def transfer(self, s):
        """Output over input, eqn. 3 with D of eqn. 7 kept whole."""
        a, b, c = self.coefficients()
        return s * self.cd * (s * self.cf - (self.gm - self.gf)) / (a * s * s + b * s + c)

    def input_admittance(self, s):
        """Current into Cd per volt at the input, with the gate left to the stage."""
        a, b, c = self.coefficients()
        gate = s * self.cd * (self.gd - self.gn + self.gf + s * (self.co + self.cf)) / (a * s * s + b * s + c)
        return s * self.cd * (1 - gate)

    def loaded(self, admittance, frequency=CARRIER_HZ):
        """The stage with a load on its output, taken at one frequency as a conductance and a capacitance."""
        return replace(self, gd=self.gd + admittance.real,
                       co=self.co + admittance.imag / (2 * math.pi * frequency))

    @property
    def centre(self):
        """Eqn. 12, in hertz."""
        a, _, c = self.coefficients()
        return math.sqrt(c / a) / (2 * math.pi) if a > 0 and c > 0 else math.nan

    @property
    def q(self):
        """Eqn. 13."""
        a, b, c = self.coefficients()
        return math.sqrt(a * c) / b if a > 0 and c > 0 and b > 0 else math.nan

    @property
    def gn_limit(self):
        """Largest gn that keeps B and C above zero (eqn. 14, with Cd)."""
        damping = (self.gm * self.cf + self.gf * (self.cd + self.cg + self.co)) / (self.cd + self.cg + self.cf)
        return self.gd + min(damping, self.gm)

    @property
    def stable(self):
        return self.gn < self.gn_limit


@dataclass(frozen=True)
class Trim(Checked):
    """Capacitance added per step of the FTRIM code at each stage's three nodes, in farads."""
    cd1: float
    cg1: float
    co1: float
    cd2: float
    cg2: float
    co2: float


def retrimmed(stage, trim, which, steps):
    return replace(stage, cd=stage.cd + steps * getattr(trim, f"cd{which}"),
                   cg=stage.cg + steps * getattr(trim, f"cg{which}"),
                   co=stage.co + steps * getattr(trim, f"co{which}"))


# SENSE NODE AND DEMODULATOR

@dataclass(frozen=True)
class Sense(Checked):
    """The sense node's own admittance to ground: the 1 Mohm bias, the sensor's rest value, the
    baseline MIM and the parasitic, each half circuit."""
    conductance: float
    capacitance: float

    def admittance(self, s, dcap=0.0):
        return self.conductance + s * (self.capacitance + dcap)


@dataclass(frozen=True)
class Demodulator(Checked):
    """Input admittance at the carrier, and the share of the input that reaches the switches, with
    the phase lead of the coupling capacitors into their bias."""
    conductance: float
    capacitance: float
    coupling: float
    coupling_deg: float

    def admittance(self, frequency=CARRIER_HZ):
        return complex(self.conductance, 2 * math.pi * frequency * self.capacitance)


# WHOLE CHAIN

@dataclass(frozen=True)
class Chain:
    """Sense node, both stages and the demodulator's load, at one FTRIM code."""
    sense: Sense
    first: Stage
    second: Stage
    demodulator: Demodulator

    def stages(self):
        """Stage 2 loaded by the demodulator, stage 1 by stage 2's input, both at 500 kHz."""
        second = self.second.loaded(self.demodulator.admittance())
        first = self.first.loaded(second.input_admittance(2j * math.pi * CARRIER_HZ))
        return first, second

    def gain(self, frequency):
        """Sense node to stage-2 output, differential, as a complex ratio."""
        first, second = self.stages()
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return first.transfer(s) * second.transfer(s)

    def sense_voltage(self, frequency, dcap, carrier=1.0):
        """Differential sense voltage for a capacitance step dcap on each side, in antiphase, per
        carrier amplitude. Each side's sensor moves its own node's capacitance too."""
        first, _ = self.stages()
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        plus = s * dcap * carrier / (self.sense.admittance(s, dcap) + first.input_admittance(s))
        minus = s * dcap * carrier / (self.sense.admittance(s, -dcap) + first.input_admittance(s))
        return plus + minus

    def output(self, frequency, dcap, carrier=1.0):
        """Stage-2 differential output, as a complex amplitude against the carrier."""
        return self.sense_voltage(frequency, dcap, carrier) * self.gain(frequency)

    def response(self, frequency=SWEEP_HZ, dcap=100e-15):
        """Carrier-to-output response per volt, as the tune bench measures it."""
        return np.abs(self.output(frequency, dcap))

    def centre_and_q(self):
        return measure.centre_and_q(SWEEP_HZ, self.response())

    def demodulated(self, dcap, frequency=CARRIER_HZ):
        """DC output of the full-wave demodulator, first harmonic only, in volts."""
        coupling = self.demodulator.coupling * np.exp(1j * math.radians(self.demodulator.coupling_deg))
        signal = self.output(frequency, dcap, CARRIER_FUNDAMENTAL) * coupling
        return 2 / math.pi * float(np.real(signal))


def chain_at(parameters, code=None):
    """The chain from a bench's parameter table, moved to another FTRIM code by the trim law."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a table")
    for key in ("sense", "first", "second", "demodulator", "trim", "code"):
        if key not in parameters:
            raise ModelError(f"the parameters lack {key}")
    first = Stage.from_values(parameters["first"], "first")
    second = Stage.from_values(parameters["second"], "second")
    if code is not None:
        trim = Trim.from_values(parameters["trim"], "trim")
        steps = code - int(parameters["code"])
        first = retrimmed(first, trim, 1, steps)
        second = retrimmed(second, trim, 2, steps)
    return Chain(Sense.from_values(parameters["sense"], "sense"), first, second,
                 Demodulator.from_values(parameters["demodulator"], "demodulator"))


def best_code(parameters, codes=range(16), target=CARRIER_HZ):
    """FTRIM code whose model centre frequency lies nearest the target."""
    centres = {}
    for code in codes:
        try:
            centres[code], _ = chain_at(parameters, code).centre_and_q()
        except measure.MeasureError:
            centres[code] = None
    return measure.best_code(centres, target)


# NOISE, RESOLUTION AND OFFSET

def input_noise(chain, output_density, frequency=CARRIER_HZ):
    """Noise density at the stage-2 output, referred to the sense nodes by the model's gain."""
    return output_density / abs(chain.gain(frequency))


def slope(chain, dcap=1e-15):
    """Demodulated output per farad of capacitance step, near zero."""
    return (chain.demodulated(dcap) - chain.demodulated(-dcap)) / (2 * dcap)


def resolution(chain, input_density, demodulator_density, bandwidth):
    """Smallest capacitance step, one sigma, in a noise bandwidth after the demodulator.

    Noise near the carrier lands at baseband as sqrt(2 B) times the sense-node density over the
    sense amplitude per farad; the demodulator's own baseband noise adds in quadrature. The
    carrier's harmonics fold in noise from 1.5 MHz and up, which the stages attenuate, and which
    the model leaves out.
    """
    sense_per_farad = abs(chain.sense_voltage(CARRIER_HZ, 1e-15, CARRIER_FUNDAMENTAL)) / 1e-15
    amplifier = math.sqrt(2 * bandwidth) * input_density / sense_per_farad
    demodulator = math.sqrt(bandwidth) * demodulator_density / abs(slope(chain))
    return math.hypot(amplifier, demodulator)


def baseline_offset(chain, capacitance, area_um2, matching):
    """Demodulated offset, one sigma, from the two baseline MIMs' mismatch.

    matching is the kit's MIM coefficient: sigma(C)/C = matching / sqrt(area in um2).
    """
    sigma = math.sqrt(2) * capacitance * matching / math.sqrt(area_um2)
    return abs(slope(chain)) * sigma
