# ==============================================================================
# sar.py    charge on both arrays through the switching sequence
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 10
CODES = 2 ** BITS
GROUPS = 8
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

TOPS = ("top_p", "top_n")
P_PLATES = tuple(f"p{group}" for group in reversed(range(GROUPS))) + ("pl",)
N_PLATES = tuple(f"n{group}" for group in reversed(range(GROUPS))) + ("nl",)
PLATES = P_PLATES + N_PLATES
DRIVEN = PLATES + ("vss",)
NODES = TOPS + DRIVEN
INDEX = {net: number for number, net in enumerate(NODES)}
DRIVEN_INDEX = {net: number for number, net in enumerate(DRIVEN)}
IDEAL_UNITS = {plate: 2 ** int(plate[1:]) if plate[1] != "l" else 1 for plate in PLATES}

# tracking window in slowest time constants, and the least RK4 steps over it
TRACK_TAUS  = 12
TRACK_STEPS = 240


class ModelError(Exception):
    """The model lacks a parameter or was given one it can't use."""


def own_top(plate):
    return "top_p" if plate[0] == "p" else "top_n"


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    unit_f:              float
    mismatch:            float
    comparator_noise_v:  float
    comparator_offset_v: float
    temperature_c:       float
    vref:                float = 1.2
    vcm:                 float = 0.6
    units:               dict = field(default_factory=lambda: dict(IDEAL_UNITS))
    wiring:              dict = field(default_factory=dict)
    network_level_v:     tuple = ()
    network_ohm:         tuple = ()
    network_cap_f:       tuple = ()
    source_ohm:          float = 0.0
    open_delay_s:        float = 0.0
    track_s:             float = 600e-9
    kt_c:                bool = True

    def __post_init__(self):
        for name in ("unit_f", "mismatch", "comparator_noise_v", "comparator_offset_v",
                     "temperature_c", "vref", "vcm", "source_ohm", "open_delay_s", "track_s"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        for name in ("unit_f", "vref", "vcm", "track_s"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        for name in ("mismatch", "comparator_noise_v", "source_ohm", "open_delay_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative: {getattr(self, name)!r}")
        missing = [plate for plate in PLATES if plate not in self.units]
        if missing:
            raise ModelError(f"no unit count for plates {missing}")
        for pair in self.wiring:
            unknown = [net for net in pair if net not in INDEX]
            if unknown:
                raise ModelError(f"wiring to unknown nets {unknown}")
        check_network(self.network_level_v, self.network_ohm, self.network_cap_f)

    @property
    def lsb_v(self):
        return 2 * self.vref / CODES

    @property
    def tracks(self):
        return len(self.network_level_v) > 0


def check_network(levels, ohms, caps):
    """The sampling network's curves: all three or none, on rising levels."""
    curves = {"network_level_v": levels, "network_ohm": ohms, "network_cap_f": caps}
    given = [name for name, curve in curves.items() if len(curve)]
    if not given:
        return
    if len(given) < len(curves):
        missing = sorted(set(curves) - set(given))
        raise ModelError(f"sampling network lacks {missing}")
    if len({len(curve) for curve in curves.values()}) != 1:
        raise ModelError("sampling network curves differ in length")
    if len(levels) < 2:
        raise ModelError("sampling network curves need two or more points")
    for name, curve in curves.items():
        try:
            values = np.asarray(curve, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"{name} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(np.asarray(levels, dtype=float)) > 0):
        raise ModelError("network_level_v does not rise from point to point")
    if not np.all(np.asarray(ohms, dtype=float) >= 0):
        raise ModelError("network_ohm holds a negative resistance")
    if not np.all(np.asarray(caps, dtype=float) > 0):
        raise ModelError("network_cap_f holds a capacitance that is not positive")


# ------------------------------------------------------------------------------
# Array draws
# ------------------------------------------------------------------------------

class Array:
    """Capacitance matrices of one or more drawn pairs of arrays.

    unit_caps maps each plate to an array (draws, units) of the capacitance
    of every unit on it. Each unit is stamped between the plate and its own
    top, then the wiring of the array as simulated.
    """

    def __init__(self, parameters, unit_caps):
        self.parameters = parameters
        self.unit_caps = unit_caps
        draws = {np.shape(caps)[0] for caps in unit_caps.values()}
        if len(draws) != 1:
            raise ModelError("plates hold different numbers of draws")
        self.draws = draws.pop()

        matrix = np.zeros((self.draws, len(NODES), len(NODES)))
        stamps = [(plate, own_top(plate), np.sum(caps, axis=1)) for plate, caps in unit_caps.items()]
        stamps += [(first, second, np.full(self.draws, value))
                   for (first, second), value in parameters.wiring.items() if first != second]
        for first, second, value in stamps:
            a, b = INDEX[first], INDEX[second]
            matrix[:, a, a] += value
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

        tops = slice(0, len(TOPS))
        driven = slice(len(TOPS), len(NODES))
        self.top_top = matrix[:, tops, tops]
        self.top_driven = matrix[:, tops, driven]
        self.top_inverse = np.linalg.inv(self.top_top)

    @classmethod
    def ideal(cls, parameters, draws=1):
        caps = {plate: np.full((draws, parameters.units[plate]), parameters.unit_f) for plate in PLATES}
        return cls(parameters, caps)

    @classmethod
    def drawn(cls, parameters, draws, rng):
        caps = {}
        for plate in PLATES:
            spread = rng.standard_normal((draws, parameters.units[plate]))
            caps[plate] = parameters.unit_f * (1 + parameters.mismatch * spread)
        return cls(parameters, caps)

    def top_voltages(self, charge, driven):
        """Top plates from their held charge and the driven nets, every lane."""
        held = charge - np.einsum("dij,dnj->dni", self.top_driven, driven)
        return np.einsum("dij,dnj->dni", self.top_inverse, held)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def sampled_inputs(parameters, vd):
    """Each side's input for a level held still, which the plates reach exactly."""
    vd = np.asarray(vd, dtype=float)
    return parameters.vcm + vd / 2, parameters.vcm - vd / 2


def time_constant(parameters):
    """Slowest time constant of the sampling network through the source."""
    ohms = parameters.source_ohm + np.asarray(parameters.network_ohm)
    return float(np.max(ohms * np.asarray(parameters.network_cap_f)))


def tracked_inputs(parameters, source_vd, instants):
    """Each side's plate voltage as the top switch opens at each instant.

    source_vd gives the differential source voltage at an array of times.
    Each side follows C(v) dv/dt = (vs - v) / (rin + R(v)) with the
    network's own curves, RK4 over the last TRACK_TAUS slowest time
    constants before the instant, or over the whole sample phase (track_s)
    where that is shorter. Without network curves the plates are the
    source itself.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise ModelError("instants must be a finite array of one dimension")

    def source(times):
        vd = np.asarray(source_vd(times), dtype=float)
        if vd.shape != np.shape(times):
            raise ModelError(f"source_vd gave shape {vd.shape} for times of shape {np.shape(times)}")
        if not np.all(np.isfinite(vd)):
            raise ModelError("source_vd gave a value that is not finite")
        return np.stack(sampled_inputs(parameters, vd))

    if not parameters.tracks:
        vinp, vinn = source(instants)
        return vinp, vinn

    levels = np.asarray(parameters.network_level_v, dtype=float)
    ohms = parameters.source_ohm + np.asarray(parameters.network_ohm, dtype=float)
    caps = np.asarray(parameters.network_cap_f, dtype=float)
    if not np.all(ohms > 0):
        raise ModelError("the sampling network and its source have no resistance to track through")

    def rate(level):
        return 1.0 / (np.interp(level, levels, ohms) * np.interp(level, levels, caps))

    # Steps of half the fastest time constant or less keep RK4 stable where
    # the path resistance spans a wide range, as with a switch cut off.
    # A network too slow for the sample phase gets no more time than the
    # converter gives it.
    window = min(TRACK_TAUS * time_constant(parameters), parameters.track_s)
    steps = max(TRACK_STEPS, math.ceil(window / (0.5 * float(np.min(ohms * caps)))))
    step = window / steps

    # source on the half-step grid, both sides at once
    grid = instants[None, :] - window + 0.5 * step * np.arange(2 * steps + 1)[:, None]
    drive = source(grid)

    # start on the lag of a linear network, so little is left to settle
    lagged = source(grid[0] - 1.0 / rate(drive[:, 0]))
    level = np.stack((lagged[0, 0], lagged[1, 1]))

    for number in range(steps):
        now, half, end = drive[:, 2 * number], drive[:, 2 * number + 1], drive[:, 2 * number + 2]
        k1 = (now - level) * rate(level)
        k2 = (half - (level + 0.5 * step * k1)) * rate(level + 0.5 * step * k1)
        k3 = (half - (level + 0.5 * step * k2)) * rate(level + 0.5 * step * k2)
        k4 = (end - (level + step * k3)) * rate(level + step * k3)
        level = level + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return level[0], level[1]


def convert(array, vinp, vinn, rng=None, offset_v=None):
    """Codes for inputs of shape (draws, lanes); rng None leaves out every noise.

    offset_v, one comparator offset for each draw, stands in for the
    parameters' own offset.
    """
    parameters = array.parameters
    vinp = np.broadcast_to(vinp, (array.draws, np.shape(vinp)[-1]))
    vinn = np.broadcast_to(vinn, vinp.shape)
    lanes = vinp.shape[1]

    threshold = parameters.comparator_offset_v
    if offset_v is not None:
        threshold = np.asarray(offset_v, dtype=float)
        if threshold.shape != (array.draws,) or not np.all(np.isfinite(threshold)):
            raise ModelError(f"need {array.draws} finite offsets, one for each draw")
        threshold = threshold[:, None]

    # sampling: plates on the inputs, tops held at Vcm
    driven = np.zeros((array.draws, lanes, len(DRIVEN)))
    for plate in P_PLATES:
        driven[..., DRIVEN_INDEX[plate]] = vinp
    for plate in N_PLATES:
        driven[..., DRIVEN_INDEX[plate]] = vinn
    top = np.full((array.draws, lanes, len(TOPS)), parameters.vcm)
    if rng is not None and parameters.kt_c:
        kelvin = parameters.temperature_c + KELVIN
        sigma = np.sqrt(BOLTZMANN * kelvin / np.diagonal(array.top_top, axis1=1, axis2=2))
        top = top + sigma[:, None, :] * rng.standard_normal(top.shape)
    charge = np.einsum("dij,dnj->dni", array.top_top, top)
    charge += np.einsum("dij,dnj->dni", array.top_driven, driven)

    # tops float, plates to Vcm
    for plate in PLATES:
        driven[..., DRIVEN_INDEX[plate]] = parameters.vcm

    def decide():
        top = array.top_voltages(charge, driven)
        difference = top[..., 0] - top[..., 1]
        if rng is not None and parameters.comparator_noise_v > 0:
            difference = difference + parameters.comparator_noise_v * rng.standard_normal(difference.shape)
        return difference > threshold

    code = np.zeros((array.draws, lanes), dtype=np.int64)

    # D1 to D8: group up on the lower side, down on the higher side
    for group in reversed(range(GROUPS)):
        comp = decide()
        driven[..., DRIVEN_INDEX[f"p{group}"]] = np.where(comp, 0.0, parameters.vref)
        driven[..., DRIVEN_INDEX[f"n{group}"]] = np.where(comp, parameters.vref, 0.0)
        code = 2 * code + ~comp

    # D9: one unit down on the higher side
    comp = decide()
    driven[..., DRIVEN_INDEX["pl"]] = np.where(comp, 0.0, parameters.vcm)
    driven[..., DRIVEN_INDEX["nl"]] = np.where(comp, parameters.vcm, 0.0)
    code = 2 * code + ~comp

    # D10
    comp = decide()
    return 2 * code + ~comp
