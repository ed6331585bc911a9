"""Block runs that give the model its parameters, at the corner signoff names.

Each run is a deck of benches/ or model/decks/ with signoff's corner header and cell netlist
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) included after its own lines, so the corner's parameters
override the deck's defaults as they do in signoff's own runs.
"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from .integrator import FULL_SCALE, Integrator

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SX_ROW = re.compile(rf"^sx ({NUMBER}) ({NUMBER}) ({NUMBER})$")
BOLTZMANN = 1.380649e-23
TIMEOUT_S = 1800
SX_SPACING_V = 1e-3
# block runs at once, each ngspice on one thread in its own folder
JOBS = 3


class BlockRunError(RuntimeError):
    pass


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_MODE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError("not run by signoff: " + " ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "mode": int(float(os.environ["SIGNOFF_MODE"])),
        "name": os.environ.get("SIGNOFF_CORNER", "corner"),
    }


def run_deck(deck, name, where, extra_lines=(), cut_at=None):
    """Run a deck on the corner's cells; its printed figures and its whole output."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    # includes resolve from the project's root, as in signoff's own runs
    body = [f".include {ROOT / line.split()[1]}" if line.lower().startswith(".include ")
            and not line.split()[1].startswith("/") else line for line in body]
    if cut_at is not None:
        marks = [k for k, line in enumerate(body) if line.startswith(cut_at)]
        if len(marks) != 1:
            raise BlockRunError(f"{deck}: no single line starting '{cut_at}'")
        body = body[:marks[0]]
    folder = where["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = [lines[0], *body, *extra_lines,
            f".include {where['netlist']}", f".include {where['header']}", ".end", ""]
    (folder / "run.sp").write_text("\n".join(text))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockRunError(f"{name}: ngspice did not finish ({error})") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit {done.returncode}"
        raise BlockRunError(f"{name}: the simulation failed ({first}); see {folder}/run.log")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, output


def need(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockRunError(f"{run}: printed no {' '.join(missing)}")
    return [figures[name] for name in names]


def sx_table(output, run):
    """The step bench's 'sx vout vsum vcm' rows, a side in volts, as x and s in full scale.

    Rows closer than SX_SPACING_V in vout to the last row kept are dropped: where a leaky
    amplifier settles, the ramp repeats one point, which carries nothing new.
    """
    rows = [line.strip() for line in output.splitlines() if line.startswith("sx")]
    values = []
    for row in rows:
        match = SX_ROW.match(row)
        if not match:
            raise BlockRunError(f"{run}: s(x) row not read: '{row}'")
        values.append([float(match.group(1)), float(match.group(2))])
    table = np.array(values).reshape(-1, 2)
    table = table[np.argsort(table[:, 0], kind="stable")]
    kept = []
    for row in table:
        if not kept or row[0] - kept[-1][0] >= SX_SPACING_V:
            kept.append(row)
    if len(kept) < 20:
        raise BlockRunError(f"{run}: {len(kept)} s(x) rows at least {SX_SPACING_V * 1e3:g} mV apart, fewer than 20")
    table = np.array(kept)
    # a side to differential: x = 2 vout / 0.8 V
    return 2.0 * table[:, 0] / FULL_SCALE, 2.0 * table[:, 1] / FULL_SCALE


def capacitor_ratio(deck, name, where):
    figures, _ = run_deck(deck, name, where)
    ratio_p, ratio_n, ci_pf, cs_pf = need(figures, ["ratio_p", "ratio_n", "ci_pf", "cs_pf"], name)
    return 0.5 * (1.0 / ratio_p + 1.0 / ratio_n), cs_pf * 1e-12, ci_pf * 1e-12


def side_by_side(runs):
    """Each (function, arguments...) at once, at most JOBS at a time, in the order given; their
    results in that order. Every run is let finish, then any failure ends the bench, naming each."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run[0], *run[1:]) for run in runs]
        wait(futures)
    errors = [future.exception() for future in futures if future.exception() is not None]
    unexpected = [error for error in errors if not isinstance(error, (BlockRunError, ValueError))]
    if unexpected:
        raise unexpected[0]
    if errors:
        raise BlockRunError("; ".join(str(error) for error in errors))
    return [future.result() for future in futures]


def step_run(step_deck, name, where):
    return run_deck(step_deck, f"{name}_step", where)


def ratio_run(ratio_deck, name, where):
    return capacitor_ratio(ratio_deck, f"{name}_ratio", where)


def integrator(step, ratio, name):
    """An integrator from its step bench's s(x) table and its charge-measured CS/CI (the results
    of step_run and ratio_run)."""
    figures, output = step
    c, cs, ci = ratio
    need(figures, ["gain_db"], f"{name}_step")
    x, s = sx_table(output, f"{name}_step")
    return Integrator(c, x, s), {"c": c, "cs_f": cs, "ci_f": ci, "gain_db": figures["gain_db"],
                                 "offset_fs": float(np.interp(0.0, x, s)), "x": x, "s": s}


def first_amplifier_noise(where):
    """Summing-node noise density of bd_int1 in the held phi2 (int1_loop's operating point), and
    the PMOS's share of the gain there, alpha_p = gm_p / (gm_n + gm_p).

    ngspice has no periodic noise analysis: this .noise about the held point is an estimate of
    what phi2's end samples. Below the loop's crossover the summing node carries the amplifier's
    input-referred noise; above it the loop rolls the density off, which bounds the sampled white
    variance. The holds of the bench (vctl, the CIs and the summing node to PMOS gate levels) are
    made noiseless. Fitted as white + flicker/f over 100 Hz to 100 kHz.
    """
    noise_lines = [
        "let alpha_p = $alpha_t",
        "print alpha_p",
        "save all",
        "alter @rcip[noisy] = 0",
        "alter @rcin[noisy] = 0",
        "alter @rctlh[noisy] = 0",
        "alter @rgpp[noisy] = 0",
        "alter @rgpn[noisy] = 0",
        "alter @vdp[acmag] = 1",
        "noise v(sp,sn) vdp dec 20 10 1g",
        "setplot previous",
        "wrdata density.txt onoise_spectrum",
        ".endc",
    ]
    figures, _ = run_deck("benches/int1_loop.sp", "int1_noise", where, extra_lines=noise_lines,
                          cut_at="* --- 5:")
    (alpha_p,) = need(figures, ["alpha_p"], "int1_noise")
    if not 0.0 < alpha_p < 1.0:
        raise BlockRunError(f"int1_noise: alpha_p = {alpha_p:g} is not a share of the gain")
    density_file = where["folder"] / "int1_noise" / "density.txt"
    if not density_file.is_file():
        raise BlockRunError("int1_noise: no density.txt written")
    data = np.loadtxt(density_file)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise BlockRunError("int1_noise: density.txt has too few rows")
    frequency, density = data[:, 0], data[:, 1] ** 2
    white, flicker, sampled_white = fit_density(frequency, density, "int1_noise")
    return {"white_v2_hz": white, "flicker_v2": flicker, "sampled_white_v2": sampled_white,
            "frequency": frequency, "density": density, "alpha_p": alpha_p}


def battery_run(where):
    """Cls, Cb and the PMOS gate's own capacitance (the battery noise's Cgs) of bd_int1, a half,
    from model/decks/int1_battery.sp."""
    figures, _ = run_deck("model/decks/int1_battery.sp", "int1_battery", where)
    cls, cb, cgs = need(figures, ["cls_pf", "cb_pf", "cgs_pf"], "int1_battery")
    return {"cls_f": cls * 1e-12, "cb_f": cb * 1e-12, "cgs_f": cgs * 1e-12}


def fit_density(frequency, density, run):
    """White + flicker/f over 100 Hz to 100 kHz, and the white variance that the samples take."""
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise BlockRunError(f"{run}: a noise density is not a positive number")
    fit = (frequency >= 100.0) & (frequency <= 1e5)
    if fit.sum() < 10:
        raise BlockRunError(f"{run}: fewer than 10 points between 100 Hz and 100 kHz")
    design = np.column_stack([np.ones(fit.sum()), 1.0 / frequency[fit]])
    weights = 1.0 / density[fit]
    solution, *_ = np.linalg.lstsq(design * weights[:, None], density[fit] * weights, rcond=None)
    white, flicker = solution
    if white <= 0 or flicker < 0:
        raise BlockRunError(f"{run}: the fit white {white:.3g}, flicker {flicker:.3g} is not a density")
    # the whole white part folds into the samples; flicker stays at low frequency
    excess = np.clip(density - flicker / frequency, 0.0, None)
    return white, flicker, np.trapezoid(excess, frequency)


def ktc_variance(cs, temp_c):
    """kT/C of one integrator's input, 4kT/CS a sample, differential."""
    return 4.0 * BOLTZMANN * (temp_c + 273.15) / cs


def battery_variance(alpha_p, cb, cls, cgs, temp_c):
    """The level-shift battery's sampled noise in summing-node volts, a sample, differential:
    alpha_p^2 kT (2/Cb + 1/(Cls + Cgs)) a half, twice that for both. .noise cannot see it."""
    values = {"alpha_p": alpha_p, "Cb": cb, "Cls": cls, "Cgs": cgs, "temperature": temp_c}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad or not 0.0 < alpha_p < 1.0 or cb <= 0 or cls <= 0 or cgs < 0:
        raise ValueError("battery noise: " + ", ".join(f"{name} {value:g}" for name, value in values.items())
                         + " are not a share and capacitances")
    half = alpha_p ** 2 * BOLTZMANN * (temp_c + 273.15) * (2.0 / cb + 1.0 / (cls + cgs))
    return 2.0 * half
