"""Charge equation of one switched-capacitor integrator, in full-scale units.

    x' - s(x') = x - s(x) + c (v + s(x'))        v = u + e - y

x is the output at the end of phi2, s(x) the summing-node voltage at which the amplifier holds its
output at x, c = CS/CI. All voltages are differential over the 0.8 V full scale.
"""
import numpy as np

FULL_SCALE = 0.8

# the span of the linear integrator's table, far past any loop's swing
LINEAR_SPAN = 8.0


class Integrator:
    """An integrator on its measured s(x) table, never extrapolated.

    The reach is the least of the table's two ends. A step whose x or x' lies past it gives nan,
    which carries through the loop, so a run that leaves the table ends as nan, not a number.
    """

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
        if not x[0] < 0.0 < x[-1]:
            raise ValueError(f"s(x) table: x runs from {x[0]:.3g} to {x[-1]:.3g}, not across 0")
        self.c = float(c)
        self.reach = float(min(-x[0], x[-1]))
        self.x_grid = x
        self.s_grid = s

        # x' - (1 + c) s(x') is piecewise linear on the same points: its inverse is exact
        self.g_grid = self.x_grid - (1.0 + self.c) * self.s_grid
        if np.any(np.diff(self.g_grid) <= 0):
            raise ValueError("s(x) table: x - (1 + c) s(x) does not rise, so a step has no single root")

    def inside(self, x):
        return np.where(np.abs(x) <= self.reach, x, np.nan)

    def s(self, x):
        return np.interp(self.inside(x), self.x_grid, self.s_grid)

    def step(self, x, v):
        right = x - self.s(x) + self.c * v
        return self.inside(np.interp(right, self.g_grid, self.x_grid, left=np.nan, right=np.nan))

    @classmethod
    def linear(cls, c, gain=np.inf, offset=0.0):
        """s(x) = offset - x/gain, the finite-gain integrator."""
        x = np.linspace(-LINEAR_SPAN, LINEAR_SPAN, 161)
        return cls(c, x, offset - x / gain)
