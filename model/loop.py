"""The CIFB loop of two integrators and a one-bit quantizer, cycle by cycle.

    x1' - s1(x1') = x1 - s1(x1) + c1 (u + e1 - y + s1(x1'))
    x2' - s2(x2') = x2 - s2(x2) + c2 (x1 + e2 - y + s2(x2'))
    y' = sign(x2' + offset)

In phi2 of cycle k both integrators take the decision y made on p1's rise of the cycle before;
int2 integrates the x1 that CS2 sampled in that phi1. Arrays may carry several runs side by side
(the first axis), one step of each at a time.
"""
import numpy as np


def modulate(u, int1, int2, e1=None, e2=None, offset=0.0):
    u = np.atleast_2d(np.asarray(u, dtype=float))
    runs, cycles = u.shape
    e1 = np.zeros_like(u) if e1 is None else np.broadcast_to(e1, u.shape)
    e2 = np.zeros_like(u) if e2 is None else np.broadcast_to(e2, u.shape)

    x1 = np.zeros(runs)
    x2 = np.zeros(runs)
    y = -np.ones(runs)
    bits = np.empty((runs, cycles))
    x1_out = np.empty((runs, cycles))
    x2_out = np.empty((runs, cycles))
    for k in range(cycles):
        bits[:, k] = y
        x1_next = int1.step(x1, u[:, k] + e1[:, k] - y)
        x2_next = int2.step(x2, x1 + e2[:, k] - y)
        x1, x2 = x1_next, x2_next
        y = np.where(x2 + offset >= 0.0, 1.0, -1.0)
        x1_out[:, k] = x1
        x2_out[:, k] = x2
    return bits, x1_out, x2_out


def replay_first(u, bits, int1, x1_start):
    """int1 alone, driven by a recorded input and bitstream: x1 after each phi2."""
    x1 = float(x1_start)
    out = np.empty(len(u))
    for k in range(len(u)):
        x1 = float(int1.step(x1, u[k] - bits[k]))
        out[k] = x1
    return out
