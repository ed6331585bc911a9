"""Charge equation of one switched-capacitor integrator, in full-scale units.

    x' - s(x') = x - s(x) + c (v + s(x'))        v = u + e - y

x is the output at the end of phi2, s(x) the summing-node voltage at which the amplifier holds its
output at x, c = CS/CI. All voltages are differential over the 0.8 V full scale.
"""
import numpy as np

FULL_SCALE = 0.8

# s(x) is extended linearly from its end slopes up to this far, so that every step has a root
REACH = 8.0


class Integrator:

    def __init__(self, c, x_table, s_table):
        x = np.asarray(x_table, dtype=float)
        s = np.asarray(s_table, dtype=float)
        if not 0.0 < c < 1.0:
            raise ValueError(f"c = {c}: not a capacitor ratio CS/CI")
        if x.ndim != 1 or x.shape != s.shape or len(x) < 8:
            raise ValueError("s(x) table: fewer than 8 points, or x and s of unequal length")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(s))):
            raise ValueError("s(x) table: a value is not a number")
        if np.any(np.diff(x) <= 0):
            raise ValueError("s(x) table: x does not rise from point to point")
        self.c = float(c)
        self.x_low = x[0]
        self.x_high = x[-1]

        # linear extension past both ends
        slope_low = (s[1] - s[0]) / (x[1] - x[0])
        slope_high = (s[-1] - s[-2]) / (x[-1] - x[-2])
        self.x_grid = np.concatenate(([-REACH], x, [REACH]))
        self.s_grid = np.concatenate(([s[0] + slope_low * (-REACH - x[0])], s,
                                      [s[-1] + slope_high * (REACH - x[-1])]))

        # x' - (1 + c) s(x') is piecewise linear on the same points: its inverse is exact
        self.g_grid = self.x_grid - (1.0 + self.c) * self.s_grid
        if np.any(np.diff(self.g_grid) <= 0):
            raise ValueError("s(x) table: x - (1 + c) s(x) does not rise, so a step has no single root")

    def s(self, x):
        return np.interp(x, self.x_grid, self.s_grid)

    def step(self, x, v):
        right = x - self.s(x) + self.c * v
        return np.interp(right, self.g_grid, self.x_grid)

    @classmethod
    def linear(cls, c, gain=np.inf, offset=0.0):
        """s(x) = offset - x/gain, the finite-gain integrator."""
        x = np.linspace(-2.0, 2.0, 41)
        return cls(c, x, offset - x / gain)
