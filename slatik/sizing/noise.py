"""Noise and input match of the LNA's common-gate input and active-inductor load."""
import math
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
T0 = 290.0
ROOM = 300.15


def _number(name, value, least=0.0, inclusive=True):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    if value < least or (value == least and not inclusive):
        sign = ">=" if inclusive else ">"
        raise ValueError(f"{name} must be {sign} {least}, not {value!r}")
    return float(value)


def _positive(name, value):
    return _number(name, value, 0.0, inclusive=False)


@dataclass(frozen=True)
class Device:
    """One MOSFET at its operating point: gm, gmb and gds in S, and gamma with sid = 4 k T gamma gm."""
    gm: float
    gmb: float
    gds: float
    gamma: float

    def __post_init__(self):
        _positive("gm", self.gm)
        for name in ("gmb", "gds", "gamma"):
            _number(name, getattr(self, name))

    @property
    def effective(self):
        """Conductance that a resistor at the source sees, with drain and gate held."""
        return self.gm + self.gmb + self.gds

    def channel(self, temperature):
        return 4 * BOLTZMANN * temperature * self.gamma * self.gm


def degenerated_noise(device, resistance, temperature):
    """Drain noise current (A^2/Hz) of a device with a resistor at its source, drain shorted.

    The same expression holds for the current that a follower delivers through a
    series resistor at its source into a shorted node.
    """
    loop = 1 + device.effective * resistance
    channel = device.channel(temperature) / loop ** 2
    resistor = 4 * BOLTZMANN * temperature * resistance * device.effective ** 2 / loop ** 2
    return channel, resistor


def eq3_output_noise(gm2, gm3, rf, gamma2, gamma3, rout, temperature=ROOM):
    """Eq. (3) in V^2/Hz, with the M3 term reduced by (1 + gm3 Rf)^2."""
    gm2, gm3, rout = (_positive(name, value) for name, value in (("gm2", gm2), ("gm3", gm3), ("rout", rout)))
    rf, gamma2, gamma3 = (_number(name, value) for name, value in (("rf", rf), ("gamma2", gamma2), ("gamma3", gamma3)))
    kt4 = 4 * BOLTZMANN * _positive("temperature", temperature)
    loop = 1 + gm3 * rf
    current = gamma2 * gm2 + gamma3 * gm3 / loop ** 2 + rf * gm3 ** 2 / loop ** 2
    return kt4 * current * rout ** 2


def eq4_gain(gm2, rout):
    return _positive("gm2", gm2) * _positive("rout", rout)


def eq6_noise(gm2, gm3, rf, gamma2, gamma3, temperature=ROOM):
    """Eq. (6) in its dimensionally consistent form: input noise of M2, M3 and Rf in V^2/Hz."""
    gm2, gm3 = _positive("gm2", gm2), _positive("gm3", gm3)
    rf, gamma2, gamma3 = (_number(name, value) for name, value in (("rf", rf), ("gamma2", gamma2), ("gamma3", gamma3)))
    kt4 = 4 * BOLTZMANN * _positive("temperature", temperature)
    loop = 1 + gm3 * rf
    return kt4 * (gamma2 / gm2 + gamma3 * gm3 / gm2 ** 2 / loop ** 2 + rf * (gm3 / loop) ** 2 / gm2 ** 2)


def eq6_printed(gm2, gm3, rf, gamma2, gamma3, temperature=ROOM):
    """Eq. (6) as printed, whose second term has gm3/gm2 and so is no resistance."""
    gm2, gm3 = _positive("gm2", gm2), _positive("gm3", gm3)
    rf, gamma2, gamma3 = (_number(name, value) for name, value in (("rf", rf), ("gamma2", gamma2), ("gamma3", gamma3)))
    kt4 = 4 * BOLTZMANN * _positive("temperature", temperature)
    loop = 1 + gm3 * rf
    return kt4 * (gamma2 / gm2 + gamma3 * gm3 / gm2 / loop ** 2 + rf * (gm3 / loop) ** 2 / gm2 ** 2)


def noise_factor(noise, rs=50.0):
    """F = 1 + vn^2 / (4 k T0 Rs), for vn^2 in V^2/Hz referred in series with the source."""
    return 1 + _number("noise", noise) / (4 * BOLTZMANN * T0 * _positive("rs", rs))


def decibels(factor):
    return 10 * math.log10(_positive("noise factor", factor))


def input_resistance(m2, zy):
    """(rds2 + ZY) / (1 + (gm2 + gmb2) rds2), written with gds2 so that gds2 = 0 is allowed."""
    if not isinstance(m2, Device):
        raise ValueError(f"m2 must be a Device, not {m2!r}")
    zy = _number("zy", zy)
    return (1 + m2.gds * zy) / m2.effective


def s11_db(rin, rs=50.0):
    rin, rs = _positive("rin", rin), _positive("rs", rs)
    reflection = abs(rin - rs) / (rin + rs)
    return -math.inf if reflection == 0 else 20 * math.log10(reflection)


@dataclass(frozen=True)
class Lna:
    """Noise network of the input stage: every impedance real, devices and resistors at temperature.

    A device left as None is absent; m1 None is an ideal current sink at X. The load
    is a resistor from Y to a supply, noiseless when load_noisy is False.
    """
    m2: Device
    rs: float = 50.0
    temperature: float = ROOM
    m1: Device | None = None
    r1: float = 0.0
    m3: Device | None = None
    rf: float = 0.0
    m12: Device | None = None
    r12: float = 0.0
    load: float | None = None
    load_noisy: bool = True
    m4: Device | None = None
    m10: Device | None = None

    def __post_init__(self):
        if not isinstance(self.m2, Device):
            raise ValueError(f"m2 must be a Device, not {self.m2!r}")
        for name in ("m1", "m3", "m12", "m4", "m10"):
            value = getattr(self, name)
            if value is not None and not isinstance(value, Device):
                raise ValueError(f"{name} must be a Device or None, not {value!r}")
        _positive("rs", self.rs)
        _positive("temperature", self.temperature)
        for name, device in (("r1", "m1"), ("rf", "m3"), ("r12", "m12")):
            _number(name, getattr(self, name))
            if getattr(self, name) > 0 and getattr(self, device) is None:
                raise ValueError(f"{name} is given without {device}")
        if self.load is not None:
            _positive("load", self.load)
        if not isinstance(self.load_noisy, bool):
            raise ValueError(f"load_noisy must be True or False, not {self.load_noisy!r}")
        if self.m10 is not None and self.m4 is None:
            raise ValueError("m10 is given without m4, whose drain it joins")
        if self.load_conductance() == 0 and self.m2.gds == 0:
            raise ValueError("node Y has no load and M2 no output conductance")

    def load_conductance(self):
        """1/ZY, the conductance at Y seen from M2's drain with M2 excluded and M3's gate held."""
        total = 0.0
        if self.load is not None:
            total += 1 / self.load
        if self.m3 is not None:
            total += self.m3.effective / (1 + self.m3.effective * self.rf)
        if self.m12 is not None:
            total += self.m12.gds / (1 + self.m12.effective * self.r12)
        return total

    @property
    def zy(self):
        conductance = self.load_conductance()
        return math.inf if conductance == 0 else 1 / conductance

    def _shunt_x(self):
        if self.m1 is None:
            return 0.0
        return self.m1.gds / (1 + self.m1.effective * self.r1)

    def input_resistance(self):
        """M2's input resistance in parallel with M1's output resistance."""
        yy = self.load_conductance()
        total = self.m2.effective * yy / (yy + self.m2.gds) + self._shunt_x()
        return math.inf if total == 0 else 1 / total

    def _nodes(self, into_x, into_y):
        """Voltages at X and Y for currents forced into them, the source shorted."""
        m2 = self.m2
        gx = 1 / self.rs + self._shunt_x()
        yy = self.load_conductance()
        across = m2.effective
        det = (gx + across) * (yy + m2.gds) - m2.gds * across
        vx = (into_x * (yy + m2.gds) + m2.gds * into_y) / det
        vy = ((gx + across) * into_y + across * into_x) / det
        return vx, vy

    def _output(self, vx, vy):
        # output sensed as the current into Z, or as vy without M4
        # the gyrator loop and the resistance at Z scale signal and every noise current alike,
        # so they cancel. assumed: M3's gate is held while ZY is taken, M10's current does not
        # return to Y through M3, and M4's and M10's own noise enters Z directly.
        if self.m4 is None:
            return vy
        gm10 = self.m10.gm if self.m10 is not None else 0.0
        return self.m4.gm * vy + gm10 * vx

    def terms(self):
        """Each source's noise referred in series with the 50 ohm source, in V^2/Hz."""
        temperature = self.temperature
        signal = self._output(*self._nodes(1 / self.rs, 0.0))

        def referred(into_x, into_y):
            return (self._output(*self._nodes(into_x, into_y)) / signal) ** 2

        at_x = referred(1.0, 0.0)
        at_y = referred(0.0, 1.0)
        found = {"m2": self.m2.channel(temperature) * referred(1.0, -1.0)}
        if self.m1 is not None:
            channel, resistor = degenerated_noise(self.m1, self.r1, temperature)
            found["m1"] = channel * at_x
            found["r1"] = resistor * at_x
        if self.m3 is not None:
            channel, resistor = degenerated_noise(self.m3, self.rf, temperature)
            found["m3"] = channel * at_y
            found["rf"] = resistor * at_y
        if self.m12 is not None:
            channel, resistor = degenerated_noise(self.m12, self.r12, temperature)
            found["m12"] = channel * at_y
            found["r12"] = resistor * at_y
        if self.load is not None and self.load_noisy:
            found["load"] = 4 * BOLTZMANN * temperature / self.load * at_y
        if self.m4 is not None:
            found["m4"] = self.m4.channel(temperature) / signal ** 2
        if self.m10 is not None:
            found["m10"] = self.m10.channel(temperature) / signal ** 2
        return found

    def weight_y(self):
        """Factor from a noise current at Y to its input noise, over 1/gm2^2: (1 + gm2 Rs)^2 in the simple case."""
        signal = self._output(*self._nodes(1 / self.rs, 0.0))
        return (self._output(*self._nodes(0.0, 1.0)) / signal) ** 2 * self.m2.gm ** 2

    def input_noise(self):
        return sum(self.terms().values())

    def noise_factor(self):
        return noise_factor(self.input_noise(), self.rs)

    def noise_figure_db(self):
        return decibels(self.noise_factor())


@dataclass(frozen=True)
class FirstPoint:
    gm3: float
    gm3_effective: float
    nf_db: float
    nf_eq6_db: float
    rin: float
    s11_db: float


def first_point(m2, zy, rf, gamma3, rs=50.0, temperature=ROOM):
    """gm3 that sets gm3 / (1 + gm3 Rf) = 1/ZY, and the NF, Rin and S11 that follow.

    M3 has neither body effect nor output conductance here, as in eq. (6).
    """
    if not isinstance(m2, Device):
        raise ValueError(f"m2 must be a Device, not {m2!r}")
    zy, rf = _positive("zy", zy), _number("rf", rf)
    if zy <= rf:
        raise ValueError(f"no gm3 gives ZY = {zy} ohm with Rf = {rf} ohm, since 1/gm3' is Rf + 1/gm3")
    gm3 = 1 / (zy - rf)
    m3 = Device(gm3, 0.0, 0.0, gamma3)
    lna = Lna(m2, rs=rs, temperature=temperature, m3=m3, rf=rf)
    eq6 = eq6_noise(m2.gm, gm3, rf, m2.gamma, gamma3, temperature)
    rin = input_resistance(m2, zy)
    return FirstPoint(gm3, gm3 / (1 + gm3 * rf), lna.noise_figure_db(), decibels(noise_factor(eq6, rs)), rin, s11_db(rin, rs))
