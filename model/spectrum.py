"""SFDR of a full-scale tone near fs/10 through a static transfer.

The tone is coherent (409 cycles in 4096 samples, a prime count near a tenth), so every bin
holds one frequency and no window is needed. Codes are the tone rounded to 8 bits; the output
is the transfer's level at each code.
"""
import numpy as np

SAMPLES = 4096
CYCLES = 409


def tone_codes(bits=8, samples=SAMPLES, cycles=CYCLES):
    top = 2 ** bits - 1
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.rint(top / 2 * (1 + np.sin(phase))).astype(int)


def sfdr_dbc(levels, samples=SAMPLES, cycles=CYCLES):
    """Fundamental over the largest other bin (DC left out), in dB."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("transfer must be a finite vector of levels")
    bits = int(np.log2(levels.size))
    if 2 ** bits != levels.size:
        raise ValueError("transfer must have a power-of-two count of levels")
    out = levels[tone_codes(bits, samples, cycles)]
    power = np.abs(np.fft.rfft(out - out.mean())) ** 2
    fundamental = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    return float(10 * np.log10(fundamental / spurs.max()))
