"""Dies drawn from one corner's parameters: every cell current, CALDAC bit and trip point.

Currents are in uA, one row a die. A cell of U unit currents I_u carries I = I_u U (1 + e):

    unary j       I_j = 16 I_u (1 + s_u + e_j)         e_j ~ N(0, sigma_u)
    master        M   = 16 I_u (1 + e_m)               e_m ~ N(0, sigma_u), a unary cell's twin
    binary, dummy b_k = M f_k (1 + D_k) / sum_k f_k (1 + D_k)
                                                       D_k ~ N(0, sigma_split / sqrt(n_k))
    temp          T   = 16 I_u (1 + s_t + e_t)         e_t ~ N(0, sigma_u)
    caldac bit    w   = w_0 (1 + c / sqrt(u))          c ~ N(0, sigma_unit), u units a bit

The binary cells and the dummy are n_k = 1, 2, 4, 8 and 1 of the master's 16 split branches,
so they sum to the master exactly and the master's own error is common to every unary trim
(design review R3-14). f_k are the nominal fractions, s_u and s_t the nominal systematic errors.
"""
from dataclasses import dataclass, replace

import numpy as np

from model.params import BRANCHES, UNITS

UNARY = 15
CALDACS = 16


@dataclass
class Mismatch:
    """The relative errors of a die, kept apart so that a temperature change can scale them."""

    lsb_ua: np.ndarray      # (n,)
    unary: np.ndarray       # (n, 15)
    master: np.ndarray      # (n,)
    split: np.ndarray       # (n, 5), each group's mean branch error
    temp: np.ndarray        # (n,)
    unary_shift: np.ndarray  # (n,), a common move of the unary cells against the master


@dataclass
class Die:
    """Currents of n dies in uA."""

    unary: np.ndarray       # (n, 15)
    binary: np.ndarray      # (n, 4)
    dummy: np.ndarray       # (n,)
    temp: np.ndarray        # (n,)
    sink: np.ndarray        # (n, 16, 3): caldacs of unary 0 to 14, then the temp source's
    source: np.ndarray      # (n, 16, 3)
    trip: np.ndarray        # (n,)

    @property
    def reference(self):
        """Phase A's reference on CALB: the binary cells and the dummy, summed in that order."""
        return self.binary[:, 0] + self.binary[:, 1] + self.binary[:, 2] + self.binary[:, 3] \
            + self.dummy

    def __len__(self):
        return self.unary.shape[0]


def draw_mismatch(parameters, rng, count):
    p = parameters
    return Mismatch(
        lsb_ua=p.lsb_ua + p.lsb_sigma_ua * rng.standard_normal(count),
        unary=p.unary_sigma.value * rng.standard_normal((count, UNARY)),
        master=p.unary_sigma.value * rng.standard_normal(count),
        split=p.split_sigma.value / np.sqrt(BRANCHES) * rng.standard_normal((count, BRANCHES.size)),
        temp=p.unary_sigma.value * rng.standard_normal(count),
        unary_shift=np.zeros(count),
    )


def scaled(mismatch, unit, split, shift_ua=0.0):
    """The same dies with every source's error times unit, every split error times split, and
    the unary cells moved by shift_ua against the master (another temperature)."""
    return replace(mismatch, unary=mismatch.unary * unit, master=mismatch.master * unit,
                   split=mismatch.split * split, temp=mismatch.temp * unit,
                   unary_shift=mismatch.unary_shift + shift_ua / (16 * mismatch.lsb_ua))


def currents(parameters, mismatch, caldac, trip):
    """The cell currents of dies with the given mismatch, caldac weights (sink, source) and trip."""
    p, m = parameters, mismatch
    full = 16 * m.lsb_ua
    unary = full[:, None] * (1 + p.unary_systematic + m.unary_shift[:, None] + m.unary)
    master = full * (1 + m.master)
    groups = p.fractions * (1 + m.split)
    shares = groups / groups.sum(axis=1, keepdims=True)
    branches = master[:, None] * shares
    temp = full * (1 + p.temp_systematic + m.temp)
    sink, source = caldac
    return Die(unary=unary, binary=branches[:, :4], dummy=branches[:, 4], temp=temp,
               sink=sink, source=source, trip=trip)


def draw_caldacs(parameters, rng, count):
    """Bit weights of 16 caldacs a die: each unit of a bit draws its own error."""
    p = parameters
    spread = rng.standard_normal((count, CALDACS, 3))
    sink = p.sink_ua * (1 + p.sink_unit_sigma.value / np.sqrt(UNITS) * spread)
    spread = rng.standard_normal((count, CALDACS, 3))
    source = p.source_ua * (1 + p.source_unit_sigma.value / np.sqrt(UNITS) * spread)
    return sink, source


def draw_trip(parameters, rng, count):
    return parameters.trip_ua + parameters.trip_sigma.value * rng.standard_normal(count)


def draw(parameters, rng, count):
    """count dies at one corner, and their mismatch for a later change of temperature."""
    mismatch = draw_mismatch(parameters, rng, count)
    caldac = draw_caldacs(parameters, rng, count)
    trip = draw_trip(parameters, rng, count)
    return currents(parameters, mismatch, caldac, trip), mismatch
