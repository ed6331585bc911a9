"""The sinc3 decimator's words, from its equation.

    w[m] = G sum_n x[n] h[m R - 4 - n]        h = b * b * b,  b[t] = 1 for 0 <= t < R

x is the bitstream as +-1 and h the convolution of three boxcars of length R, so the weights sum to
R^3. G = 2^24 / R^3 puts a full-scale input at +-2^24 (8 for R = 128, 1 for R = 256).
"""
import numpy as np

RATIO = {0: 128, 1: 256}
FULL_SCALE = 2 ** 24

# alignment from reset: x[0] is the -1 that the bs register holds in reset, x[n] the bit taken on
# the nth rising edge of clk after reset; word m comes out on edge m R, its newest input that of
# edge m R - 4
LATENCY = 4


def signs(bits):
    """The bitstream as +-1, from +-1 or from 0/1."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"bitstream of shape {bits.shape}: one run at a time")
    if not (np.issubdtype(bits.dtype, np.number) or bits.dtype == bool):
        raise ValueError(f"bitstream of type {bits.dtype}: not numbers")
    values = set(np.unique(bits).tolist())
    if values <= {-1, 1}:
        return bits.astype(np.int64)
    if values <= {0, 1}:
        return 2 * bits.astype(np.int64) - 1
    raise ValueError(f"bitstream holds {sorted(values, key=str)}: neither +-1 nor 0/1")


def weights(ratio):
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def sinc3(bits, mode):
    """Every whole word of a bitstream that starts on the first clock edge after reset."""
    if mode not in RATIO:
        raise ValueError(f"mode {mode}: 0 (R = 128) or 1 (R = 256)")
    ratio = RATIO[mode]
    x = np.concatenate(([-1], signs(bits)))
    sums = np.convolve(x, weights(ratio))
    newest = ratio * np.arange(1, (len(x) - 1) // ratio + 1) - LATENCY
    return sums[newest] * (FULL_SCALE // ratio ** 3)
