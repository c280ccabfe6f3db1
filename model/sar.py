# ==============================================================================
# sar.py    charge on both arrays through the switching sequence
# ==============================================================================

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
    ron_level_v:         tuple = ()
    ron_ohm:             tuple = ()
    side_f:              float = 0.0
    source_ohm:          float = 0.0
    kt_c:                bool = True

    def __post_init__(self):
        for name in ("unit_f", "mismatch", "comparator_noise_v", "comparator_offset_v",
                     "temperature_c", "vref", "vcm", "side_f", "source_ohm"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        for name in ("unit_f", "vref", "vcm"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive: {getattr(self, name)!r}")
        for name in ("mismatch", "comparator_noise_v", "side_f", "source_ohm"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative: {getattr(self, name)!r}")
        missing = [plate for plate in PLATES if plate not in self.units]
        if missing:
            raise ModelError(f"no unit count for plates {missing}")
        for pair in self.wiring:
            unknown = [net for net in pair if net not in INDEX]
            if unknown:
                raise ModelError(f"wiring to unknown nets {unknown}")
        if len(self.ron_level_v) != len(self.ron_ohm):
            raise ModelError("on-resistance levels and values differ in length")
        if self.ron_ohm and (len(self.ron_ohm) < 2 or not np.all(np.isfinite(self.ron_ohm))):
            raise ModelError("on-resistance curve needs two or more finite points")

    @property
    def lsb_v(self):
        return 2 * self.vref / CODES

    @property
    def tracks(self):
        return len(self.ron_ohm) > 0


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

def sampled_inputs(parameters, vd, slope=None):
    """Each side's input as the switches open; slope is dVd/dt at that instant.

    The path's time constant follows the input level, so a moving input is
    taken a little late by an amount that depends on where it is.
    """
    vinp = parameters.vcm + vd / 2
    vinn = parameters.vcm - vd / 2
    if slope is None or not parameters.tracks:
        return vinp, vinn
    levels = np.asarray(parameters.ron_level_v)
    ohms = np.asarray(parameters.ron_ohm)
    lag_p = (parameters.source_ohm + np.interp(vinp, levels, ohms)) * parameters.side_f
    lag_n = (parameters.source_ohm + np.interp(vinn, levels, ohms)) * parameters.side_f
    return vinp - lag_p * slope / 2, vinn + lag_n * slope / 2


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
