"""The model's first integrator against bd_int1 in the running modulator.

The transistor modulator runs a sine at half scale; at each counted cycle its input, decision and
x1 at phi2's end are read. The model's int1, on this corner's s(x) table and CS/CI, replays the
same input and bitstream from the same start.

The replay is open-loop: a slip that the model does not carry makes it drift, and it may leave
int1's table while the transistor x1 stays inside. The model then has no x1 for the rest of the
record, and the figure is LEFT_TABLE_PCT, printed with the cycle where it left and the error on
the cycles before. A transistor x1 outside the table is an error: no figure.
"""
import re
import sys

import numpy as np

from . import blocks
from .integrator import FULL_SCALE
from .loop import replay_first

CYCLES = 256
# the figure of a replay that left int1's table: the whole swing, far above any limit
LEFT_TABLE_PCT = 100.0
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


def score(model_x1, transistor_x1, reach):
    """The figures of one replay: err_pct and whether it left the table; if it did (model_x1 nan
    from there on), the cycle and the error on the cycles before.

    transistor_x1 holds the replay's start first, then the counted cycles that model_x1 replays.
    """
    model_x1 = np.asarray(model_x1, dtype=float)
    transistor_x1 = np.asarray(transistor_x1, dtype=float)
    if model_x1.ndim != 1 or transistor_x1.shape != (len(model_x1) + 1,) or len(model_x1) < 2:
        raise ValueError(f"{len(model_x1)} replayed cycles against {len(transistor_x1)} transistor "
                         "values: not the start and the same cycles")
    if not np.all(np.isfinite(transistor_x1)):
        raise ValueError("the transistor x1 holds a value that is not a number")
    outside = np.flatnonzero(np.abs(transistor_x1) > reach)
    if len(outside):
        raise ValueError(f"the transistor x1 leaves int1's s(x) table (reach {reach:.4g} of full "
                         f"scale) at cycle {outside[0] - 1}: {transistor_x1[outside[0]]:.4g}")
    counted = transistor_x1[1:]
    lost = np.flatnonzero(~np.isfinite(model_x1))
    if not len(lost):
        return {"err_pct": error_pct(model_x1, counted), "replay_left_table": 0}
    left = int(lost[0])
    if not np.all(np.isnan(model_x1[left:])):
        raise ValueError(f"the replay is not a number at cycle {left} but returns later")
    figures = {"err_pct": LEFT_TABLE_PCT, "replay_left_table": 1, "replay_left_cycle": left}
    if left >= 2:
        figures["err_before_left_pct"] = error_pct(model_x1[:left], counted[:left])
    return figures


def report(figures):
    lines = []
    if figures["replay_left_table"]:
        lines.append(f"note: the replay left int1's s(x) table at cycle {figures['replay_left_cycle']} "
                     f"while the transistor x1 stayed inside: err_pct is set to {LEFT_TABLE_PCT:g}")
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in figures.items()]
    return lines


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
    figures = score(model_x1, x1, int1.reach)
    np.savez_compressed(where["folder"] / "match_records.npz", u=u[1:], y=y[1:],
                        transistor_x1=x1[1:], model_x1=model_x1)
    print("\n".join(report(figures)))
    print(f"reach_fs = {int1.reach:.6g}")
    print(f"x1_swing_fs = {np.ptp(x1[1:]):.6g}")
    print(f"ones = {int((y[1:] > 0).sum())}")
    return 0
