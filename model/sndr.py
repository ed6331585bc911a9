"""Peak SNDR of the channel at one corner and mode, on that corner's block runs."""
import json
import os
import sys

import numpy as np

from . import blocks, spectrum
from .integrator import FULL_SCALE, Integrator
from .loop import modulate

MODES = {
    0: {"fs_hz": 2.56e6, "osr": 128, "signal_bin": 53},
    1: {"fs_hz": 256e3, "osr": 256, "signal_bin": 29},
}
LEVELS_DBFS = (-40, -30, -20, -15, -12, -10, -8, -6, -4.5, -3, -2, -1)
POINTS = 2 ** 16
SETTLE = 1024

# the long record (make records): 1 dB steps and four times the points, the sine on the prime
# bin nearest four times the short record's
LONG_LEVELS_DBFS = tuple(range(-60, 1))
LONG_POINTS = 2 ** 18
LONG_SIGNAL_BIN = {0: 211, 1: 113}


def flicker_sequence(flicker_v2, fs_hz, count, rng):
    """A sampled sequence whose one-sided density is flicker/f from fs/count up."""
    bins = np.arange(count // 2 + 1)
    frequency = bins * fs_hz / count
    density = np.zeros_like(frequency)
    density[1:] = flicker_v2 / frequency[1:]
    # E|X_k|^2 = count fs S(f)/2 for a one-sided density S
    scale = np.sqrt(count * fs_hz * density / 2.0)
    spectrum_k = scale * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins))) / np.sqrt(2.0)
    spectrum_k[0] = 0.0
    return np.fft.irfft(spectrum_k, n=count)


def battery_noise(parameters):
    """The first integrator's battery noise, a sample, differential (summing-node volts squared)."""
    battery = parameters["battery"]
    return blocks.battery_variance(parameters["noise"]["alpha_p"], battery["cb_f"], battery["cls_f"],
                                   battery["cgs_f"], parameters["temp_c"])


def input_noise(parameters, fs_hz, count, rng):
    """e1 and e2 in full-scale units: kT/C of each input, the first amplifier's noise and its
    battery's."""
    ktc1 = blocks.ktc_variance(parameters["int1"]["cs_f"], parameters["temp_c"])
    ktc2 = blocks.ktc_variance(parameters["int2"]["cs_f"], parameters["temp_c"])
    white = parameters["noise"]["sampled_white_v2"]
    battery = battery_noise(parameters)
    e1 = (rng.standard_normal(count) * np.sqrt(ktc1 + battery + white)
          + flicker_sequence(parameters["noise"]["flicker_v2"], fs_hz, count, rng)) / FULL_SCALE
    e2 = rng.standard_normal(count) * np.sqrt(ktc2) / FULL_SCALE
    return e1, e2


def sweep(int1, int2, levels_dbfs, setting, e1=None, e2=None, points=POINTS):
    """The loop at each level. A level whose x1 or x2 leaves its table's reach in any cycle,
    settling included, ends as nan (the integrators never extrapolate): it is marked out."""
    n = np.arange(points + SETTLE) - SETTLE
    amplitude = 10.0 ** (np.asarray(levels_dbfs) / 20.0)
    u = amplitude[:, None] * np.sin(2.0 * np.pi * setting["signal_bin"] * n / points)[None, :]
    bits, x1, x2 = modulate(u, int1, int2, e1, e2)
    return {
        "amplitude": amplitude,
        "bits": bits[:, SETTLE:],
        "x1_peak": np.abs(x1[:, SETTLE:]).max(axis=1),
        "x2_peak": np.abs(x2[:, SETTLE:]).max(axis=1),
        "x1_out": ~np.all(np.isfinite(x1), axis=1),
        "x2_out": ~np.all(np.isfinite(x2), axis=1),
        "x1_left": first_out(x1),
        "x2_left": first_out(x2),
    }


def first_out(x):
    """The first cycle at which each run's x is nan, or the run's length."""
    out = ~np.isfinite(x)
    return np.where(out.any(axis=1), out.argmax(axis=1), x.shape[1])


def refused(*runs):
    """Levels at which x1 or x2 left its reach in any of the runs."""
    return np.any([run["x1_out"] | run["x2_out"] for run in runs], axis=0)


def in_band(run, setting, out):
    """SNDR and in-band noise of the levels not refused; nan at the refused ones, never computed."""
    points = run["bits"].shape[-1]
    band = points // (2 * setting["osr"])
    sndr = np.full(len(out), np.nan)
    noise = np.full(len(out), np.nan)
    inside = ~out
    if inside.any():
        sndr[inside] = spectrum.sndr_db(run["bits"][inside], setting["signal_bin"], band)
        noise[inside] = spectrum.inband_noise_rms(run["bits"][inside], setting["signal_bin"], band,
                                                  run["amplitude"][inside])
    return sndr, noise


def peak_inside(levels, values, out):
    """The best value over the levels not refused; a sweep with none inside fails."""
    out = np.asarray(out, dtype=bool)
    if out.all():
        raise ValueError("every level takes x1 or x2 past its s(x) table's reach: no SNDR")
    return spectrum.peak(np.asarray(levels)[~out], np.asarray(values)[~out])


def refused_line(levels, out, *runs):
    """A plain line naming the refused levels, each with the integrator that left first (once
    one leaves, the other follows within cycles)."""
    names = []
    for k in np.flatnonzero(out):
        left = [run for run in runs if run["x1_out"][k] or run["x2_out"][k]]
        which = "x1" if min(run["x1_left"][k] - run["x2_left"][k] for run in left) <= 0 else "x2"
        names.append(f"{levels[k]:g} dBFS ({which})")
    if not names:
        return "model: no level refused, x1 and x2 inside their s(x) tables at every level"
    return "model: levels refused, x1 or x2 past its s(x) table's reach: " + ", ".join(names)


def block_parameters(where):
    """The six block runs side by side, the longest first."""
    step1, noise, step2, ratio1, ratio2, battery = blocks.side_by_side([
        (blocks.step_run, "benches/int1_step.sp", "int1", where),
        (blocks.first_amplifier_noise, where),
        (blocks.step_run, "benches/int2_step.sp", "int2", where),
        (blocks.ratio_run, "benches/int1_ratio.sp", "int1", where),
        (blocks.ratio_run, "model/decks/int2_ratio.sp", "int2", where),
        (blocks.battery_run, where),
    ])
    int1, first = blocks.integrator(step1, ratio1, "int1")
    int2, second = blocks.integrator(step2, ratio2, "int2")
    return int1, int2, {"int1": first, "int2": second, "noise": noise, "battery": battery,
                        "temp_c": where["temp_c"]}


def main():
    where = blocks.corner()
    setting = dict(MODES[where["mode"]])
    levels, points = LEVELS_DBFS, POINTS
    if os.environ.get("MODEL_RECORD") == "long":
        levels, points = LONG_LEVELS_DBFS, LONG_POINTS
        setting["signal_bin"] = LONG_SIGNAL_BIN[where["mode"]]
    elif os.environ.get("MODEL_RECORD"):
        raise ValueError(f"MODEL_RECORD={os.environ['MODEL_RECORD']}: only 'long' is known")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    rng = np.random.default_rng(seed)
    int1, int2, parameters = block_parameters(where)

    fs_hz, osr = setting["fs_hz"], setting["osr"]
    e1, e2 = input_noise(parameters, fs_hz, points + SETTLE, rng)
    full = sweep(int1, int2, levels, setting, e1, e2, points)
    quiet = sweep(int1, int2, levels, setting, points=points)
    ideal = sweep(Integrator.linear(0.2), Integrator.linear(0.4), levels, setting, points=points)
    if refused(ideal).any():
        raise ValueError("the ideal loop left its linear table")

    out = refused(full, quiet)
    print(refused_line(levels, out, full, quiet))
    if out.all():
        raise ValueError(f"every level takes x1 or x2 past its s(x) table's reach (x1 {int1.reach:.4g}, "
                         f"x2 {int2.reach:.4g} of full scale): no SNDR")
    full_sndr, full_noise = in_band(full, setting, out)
    quiet_sndr, _ = in_band(quiet, setting, out)
    ideal_sndr, ideal_noise = in_band(ideal, setting, np.zeros(len(levels), dtype=bool))
    sndr, level = peak_inside(levels, full_sndr, out)
    sndr_quiet, _ = peak_inside(levels, quiet_sndr, out)
    sqnr, _ = spectrum.peak(levels, ideal_sndr)
    at = list(levels).index(level)

    band_hz = fs_hz / (2 * osr)
    lowest_hz = spectrum.DC_BINS * fs_hz / points
    noise = parameters["noise"]
    ktc1 = blocks.ktc_variance(parameters["int1"]["cs_f"], where["temp_c"])
    battery = parameters["battery"]
    figures = {
        "sndr_db": sndr,
        "peak_dbfs": level,
        "sqnr_db": sqnr,
        "sndr_noiseless_db": sndr_quiet,
        "noise_total_uv": 1e6 * FULL_SCALE * full_noise[at],
        "noise_quantization_uv": 1e6 * FULL_SCALE * ideal_noise[at],
        "noise_ktc_uv": 1e6 * np.sqrt(ktc1 / osr),
        "noise_battery_uv": 1e6 * np.sqrt(battery_noise(parameters) / osr),
        "noise_amp_white_uv": 1e6 * np.sqrt(noise["sampled_white_v2"] / osr),
        "noise_amp_flicker_uv": 1e6 * np.sqrt(noise["flicker_v2"] * np.log(band_hz / lowest_hz)),
        "amp_white_nv_rthz": 1e9 * np.sqrt(noise["white_v2_hz"]),
        "amp_flicker_corner_hz": noise["flicker_v2"] / noise["white_v2_hz"],
        "alpha_p": noise["alpha_p"],
        "battery_cb_pf": 1e12 * battery["cb_f"],
        "battery_cls_pf": 1e12 * battery["cls_f"],
        "battery_cgs_pf": 1e12 * battery["cgs_f"],
        "int1_c": parameters["int1"]["c"],
        "int2_c": parameters["int2"]["c"],
        "int1_gain_db": parameters["int1"]["gain_db"],
        "int2_gain_db": parameters["int2"]["gain_db"],
        "x1_peak_fs": full["x1_peak"][at],
        "x2_peak_fs": full["x2_peak"][at],
        "x1_reach_fs": int1.reach,
        "x2_reach_fs": int2.reach,
        "levels_refused": int(out.sum()),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"Error: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")

    # records for the datasheet's curves
    np.savez_compressed(
        where["folder"] / "model_records.npz",
        levels_dbfs=np.asarray(levels), sndr_db=full_sndr, sndr_noiseless_db=quiet_sndr,
        sqnr_db=ideal_sndr, refused=out, peak_bits=full["bits"][at], fs_hz=fs_hz, osr=osr,
        signal_bin=setting["signal_bin"], int1_x=parameters["int1"]["x"], int1_s=parameters["int1"]["s"],
        int2_x=parameters["int2"]["x"], int2_s=parameters["int2"]["s"],
        noise_frequency=noise["frequency"], noise_density=noise["density"])
    (where["folder"] / "model_figures.json").write_text(json.dumps(
        {name: float(value) for name, value in figures.items()}, indent=1))
    return 0
