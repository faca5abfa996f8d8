"""Static linearity of a segmented current-steering DAC from its cell currents.

The transfer is the sum of the cells that a code turns on; INL and DNL are end-point
figures in LSB, as in Cong, "Design techniques for current-steering DACs", section 1.1.
"""
import numpy as np

BITS = 8
BINARY = 4
UNARY = 2 ** (BITS - BINARY) - 1


def transfer(i_zero, i_binary, i_unary):
    """Output current of every code, from the code-0 current and the cell currents."""
    i_binary = np.asarray(i_binary, dtype=float)
    i_unary = np.asarray(i_unary, dtype=float)
    if i_binary.shape != (BINARY,) or i_unary.shape != (UNARY,):
        raise ValueError("expected 4 binary and 15 unary cell currents")
    codes = np.arange(2 ** BITS)
    low = codes & (2 ** BINARY - 1)
    high = codes >> BINARY
    bits = (low[:, None] >> np.arange(BINARY)) & 1
    thermometer = np.arange(UNARY)[None, :] < high[:, None]
    return i_zero + bits @ i_binary + thermometer @ i_unary


def inl_dnl(levels):
    """End-point INL and DNL in LSB of a monotonic code-ordered transfer."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("transfer must be a finite vector of three or more levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0:
        raise ValueError("transfer has no span")
    ideal = levels[0] + lsb * np.arange(levels.size)
    inl = (levels - ideal) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def worst(values):
    """Largest magnitude, whatever its sign."""
    values = np.asarray(values, dtype=float)
    return float(np.max(np.abs(values)))


def transfers(i_binary, i_unary, i_zero=0.0):
    """transfer() of many dies, one row of 256 levels a die."""
    i_binary = np.asarray(i_binary, dtype=float)
    i_unary = np.asarray(i_unary, dtype=float)
    if i_binary.ndim != 2 or i_binary.shape[1:] != (BINARY,) or i_unary.shape != (i_binary.shape[0], UNARY):
        raise ValueError("expected rows of 4 binary and 15 unary cell currents")
    codes = np.arange(2 ** BITS)
    bits = ((codes & (2 ** BINARY - 1))[:, None] >> np.arange(BINARY)) & 1
    thermometer = np.arange(UNARY)[None, :] < (codes >> BINARY)[:, None]
    return i_zero + i_binary @ bits.T + i_unary @ thermometer.T


def inl_dnl_rows(levels):
    """inl_dnl() of each row, and each row's worst INL and DNL."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("transfers must be finite rows of three or more levels")
    lsb = (levels[:, -1] - levels[:, 0]) / (levels.shape[1] - 1)
    if np.any(lsb == 0):
        raise ValueError("a transfer has no span")
    ideal = levels[:, :1] + lsb[:, None] * np.arange(levels.shape[1])
    inl = (levels - ideal) / lsb[:, None]
    dnl = np.diff(levels, axis=1) / lsb[:, None] - 1.0
    return inl, dnl, np.max(np.abs(inl), axis=1), np.max(np.abs(dnl), axis=1)
