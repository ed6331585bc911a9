"""The model's first integrator against bd_int1 in the running modulator.

The transistor modulator runs a sine at half scale; at each counted cycle its input, decision and
x1 at phi2's end are read. The model's int1, on this corner's s(x) table and CS/CI, replays the
same input and bitstream from the same start.
"""
import re
import sys

import numpy as np

from . import blocks
from .integrator import FULL_SCALE
from .loop import replay_first

CYCLES = 256
RECORD = re.compile(rf"^rec (-?\d+) ({blocks.NUMBER}) ([01]) ({blocks.NUMBER})$")


def transistor_record(output):
    rows = [line.strip() for line in output.splitlines() if line.startswith("rec")]
    values = []
    for row in rows:
        match = RECORD.match(row)
        if not match:
            raise blocks.BlockRunError(f"mod_sine: record not read: '{row}'")
        values.append([int(match.group(1)), float(match.group(2)), int(match.group(3)),
                       float(match.group(4))])
    if [row[0] for row in values] != list(range(-1, CYCLES)):
        raise blocks.BlockRunError(f"mod_sine: {len(values)} records, not cycles -1 to {CYCLES - 1}")
    table = np.array(values)
    u = table[:, 1] / FULL_SCALE
    y = 2.0 * table[:, 2] - 1.0
    x1 = table[:, 3] / FULL_SCALE
    return u, y, x1


def error_pct(model_x1, transistor_x1):
    swing = np.ptp(transistor_x1)
    if not swing > 0:
        raise ValueError("the transistor x1 does not move")
    return 100.0 * np.sqrt(np.mean((model_x1 - transistor_x1) ** 2)) / swing


def main():
    where = blocks.corner()
    (_, output), step, ratio = blocks.side_by_side([
        (blocks.run_deck, "model/decks/mod_sine.sp", "mod_sine", where),
        (blocks.step_run, "benches/int1_step.sp", "int1", where),
        (blocks.ratio_run, "benches/int1_ratio.sp", "int1", where),
    ])
    int1, _ = blocks.integrator(step, ratio, "int1")
    u, y, x1 = transistor_record(output)
    model_x1 = replay_first(u[1:], y[1:], int1, x1[0])
    if not np.all(np.isfinite(model_x1)):
        raise ValueError(f"the replay left int1's s(x) table (reach {int1.reach:.4g} of full scale; "
                         f"the transistor x1 spans {x1.min():.4g} to {x1.max():.4g})")
    err = error_pct(model_x1, x1[1:])
    np.savez_compressed(where["folder"] / "match_records.npz", u=u[1:], y=y[1:],
                        transistor_x1=x1[1:], model_x1=model_x1)
    print(f"err_pct = {err:.6g}")
    print(f"x1_swing_fs = {np.ptp(x1[1:]):.6g}")
    print(f"ones = {int((y[1:] > 0).sum())}")
    return 0
