"""bd_sinc3 against the model's words in both modes, and its reset test, in Icarus Verilog.

usage: python3 tb/decim.py [FOLDER]        (FOLDER: $SIGNOFF_DIR when set)
"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.integrator import Integrator
from model.loop import modulate
from model.sinc3 import FULL_SCALE, RATIO, sinc3

WIDTH = 26
WRAP = 2 ** (WIDTH - 1)

# stimulus
SINE_CYCLES = 20480
SINE_PERIOD = 4096
SINE_AMPLITUDE = 0.5
RUN = 10240
ALTERNATING = 1024
SPARSE = 1024

TIMEOUT_S = 600


class BenchError(Exception):
    pass


def stimulus():
    """Bits as 0/1: the model's loop on a sine, then the edge cases."""
    n = np.arange(SINE_CYCLES)
    u = SINE_AMPLITUDE * np.sin(2.0 * np.pi * n / SINE_PERIOD)
    bits, _, _ = modulate(u, Integrator.linear(0.2), Integrator.linear(0.4))
    sine = (bits[0] > 0).astype(np.int64)

    # ones and zeros long enough that the second integral passes 2^25
    ones = np.ones(RUN, dtype=np.int64)
    zeros = np.zeros(RUN, dtype=np.int64)
    alternating = np.arange(ALTERNATING, dtype=np.int64) % 2
    sparse = (np.arange(SPARSE) % 331 == 7).astype(np.int64)
    return np.concatenate((sine, ones, zeros, alternating, sparse))


def check_stimulus(bits, expected):
    """The edge cases must reach what they are there for."""
    x = np.concatenate(([-1], 2 * bits - 1))
    second = np.cumsum(np.cumsum(x))
    if np.abs(second).max() < WRAP:
        raise BenchError("stimulus: the second integral never passes 2^25, so no integrator wraps")
    for mode, words in expected.items():
        if FULL_SCALE not in words or -FULL_SCALE not in words:
            raise BenchError(f"stimulus: mode {mode} has no full-scale word of each sign")
        if len(words) < 64:
            raise BenchError(f"stimulus: mode {mode} has {len(words)} words, fewer than 64")
    return np.abs(second).max()


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode}:\n{result.stderr.strip()}")
    return result.stdout


DESIGN = ROOT / "rtl" / "bd_sinc3.sv"


def compile_top(top, output, folder, design=DESIGN):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output),
         str(ROOT / "tb" / f"{top}.sv"), str(design)],
        folder / f"{top}_compile.log")


def signed(binary):
    """A word printed in binary, or None when a bit is unknown."""
    if len(binary) != WIDTH:
        raise BenchError(f"simulator output: word {binary!r} is not {WIDTH} bits")
    if set(binary) - {"0", "1"}:
        if set(binary) - set("01xXzZ"):
            raise BenchError(f"simulator output: word {binary!r} is not binary")
        return None
    value = int(binary, 2)
    return value - 2 * WRAP if value >= WRAP else value


def rtl_words(output, edges):
    words = []
    done = None
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["word"] and len(fields) == 3:
            words.append(signed(fields[2]) if fields[1] == "1" else None)
        elif fields[:1] == ["done"] and len(fields) == 2:
            done = int(fields[1])
    if done is None:
        raise BenchError("simulator output: no 'done' line, so the run did not finish")
    if done != edges:
        raise BenchError(f"simulator output: {done} clock edges run, {edges} bits given")
    return words


def mismatches(expected, words):
    pairs = sum(1 for want, got in zip(expected, words) if got is None or int(want) != got)
    return pairs + abs(len(expected) - len(words))


def reset_unknowns(output):
    for line in output.splitlines():
        fields = line.split()
        if fields[:2] == ["reset", "unknowns"] and len(fields) == 9:
            unknowns, edges, pulses, before = (int(fields[i]) for i in (2, 4, 6, 8))
            if before == 0:
                raise BenchError("reset test: outputs known before reset, so it did not start from x")
            if pulses == 0:
                raise BenchError("reset test: no valid pulse after reset")
            return unknowns, edges, pulses
    raise BenchError("reset test: no 'reset unknowns' line in the simulator output")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) == 2 else None)
    if folder is None:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found: Icarus Verilog is needed")
    start = time.monotonic()

    # stimulus and the model's words
    bits = stimulus()
    expected = {mode: sinc3(bits, mode) for mode in RATIO}
    peak = check_stimulus(bits, expected)
    bits_file = folder / "bits.txt"
    np.savetxt(bits_file, bits, fmt="%d")
    for mode, words in expected.items():
        np.savetxt(folder / f"expected_mode{mode}.txt", words, fmt="%d")
    print(f"stimulus: {len(bits)} bits, second integral peaks at {peak:.3g} (wraps past {WRAP})")

    # the bench in both modes
    compile_top("bd_sinc3_tb", folder / "bench.vvp", folder)
    compile_top("bd_sinc3_reset_tb", folder / "reset.vvp", folder)
    counts = {}
    short = []
    for mode in RATIO:
        output = run(["vvp", "-n", str(folder / "bench.vvp"), f"+bits={bits_file}", f"+mode={mode}"],
                     folder / f"bench_mode{mode}.log")
        words = rtl_words(output, len(bits))
        counts[mode] = mismatches(expected[mode], words)
        print(f"mode {mode}: {len(words)} words out, {len(expected[mode])} expected, "
              f"{counts[mode]} mismatching")
        if len(words) < len(expected[mode]):
            short.append(f"mode {mode}: {len(words)} words out, {len(expected[mode])} expected")

    # reset test in both modes
    unknowns = 0
    for mode in RATIO:
        output = run(["vvp", "-n", str(folder / "reset.vvp"), f"+mode={mode}"],
                     folder / f"reset_mode{mode}.log")
        found, edges, pulses = reset_unknowns(output)
        print(f"reset, mode {mode}: {found} unknown bits over {edges} edges, {pulses} words")
        unknowns += found

    print(f"wall time {time.monotonic() - start:.1f} s")
    for mode in RATIO:
        print(f"mismatches_mode{mode} = {counts[mode]}")
    print(f"mismatches = {sum(counts.values())}")
    print(f"unknowns = {unknowns}")
    if short:
        raise BenchError("; ".join(short))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
