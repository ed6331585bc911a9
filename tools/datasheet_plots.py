"""Draw the datasheet's curves from the records of one `signoff run signoff/botdelta.toml`.

    python3 tools/datasheet_plots.py [RUN_FOLDER]      (default build/signoff/botdelta)

Reads spec/model/*/model_records.npz and spec/model_match/*/match_records.npz, which the model's
command benches write, and writes docs/datasheet_*.png.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/botdelta")
DOCS = Path("docs")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
MODE_NAMES = {0: "Mode A", 1: "Mode B"}
DPI = 110


def records(bench, corner, mode, name):
    # a whole run names the folder tt_mode_0, `signoff sim --at mode=0` tt_mode_0.0
    folders = [RUN / "spec" / bench / f"{corner}_mode_{mode}{suffix}" for suffix in ("", ".0")]
    path = next((f / name for f in folders if (f / name).is_file()), folders[0] / name)
    if not path.is_file():
        sys.exit(f"datasheet_plots: no {path}: run `signoff run signoff/botdelta.toml` first")
    return np.load(path)


def psd_dbfs(bits):
    count = len(bits)
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    # a full-scale sine (amplitude 1) reads 0 dBFS in its three bins
    full_scale = (count * window.mean() / 2) ** 2 * (1 + 2 * 0.25)
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def worst_corner(mode):
    # refused levels hold nan
    peaks = {corner: np.nanmax(records("model", corner, mode, "model_records.npz")["sndr_db"])
             for corner in CORNERS}
    return min(peaks, key=peaks.get)


def spectra():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, mode in zip(axes, (0, 1)):
        for corner in ("tt", worst_corner(mode)):
            data = records("model", corner, mode, "model_records.npz")
            bits = data["peak_bits"]
            frequency = np.arange(len(bits) // 2 + 1) * float(data["fs_hz"]) / len(bits)
            axis.semilogx(frequency[1:], psd_dbfs(bits)[1:], linewidth=0.6,
                          label=f"{corner}, {data['levels_dbfs'][np.nanargmax(data['sndr_db'])]:g} dBFS")
        band = float(data["fs_hz"]) / (2 * int(data["osr"]))
        axis.axvline(band, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(f"{MODE_NAMES[mode]}, model, 2^16 points, Hann")
        axis.set_xlabel("frequency (Hz)")
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("dBFS per bin")
    axes[0].set_ylim(-160, 5)
    save(figure, "datasheet_spectra.png")


def sndr_levels():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, mode in zip(axes, (0, 1)):
        for corner in CORNERS:
            data = records("model", corner, mode, "model_records.npz")
            axis.plot(data["levels_dbfs"], data["sndr_db"], marker="o", markersize=3, label=corner)
        axis.plot(data["levels_dbfs"], data["sqnr_db"], color="black", linestyle="--",
                  linewidth=0.8, label="ideal loop")
        axis.set_title(f"{MODE_NAMES[mode]}, model")
        axis.set_xlabel("input level (dBFS)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("SNDR (dB)")
    save(figure, "datasheet_sndr.png")


def transfer_curves():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, name in zip(axes, ("int1", "int2")):
        for corner in CORNERS:
            for mode, style in ((0, "-"), (1, "--")):
                data = records("model", corner, mode, "model_records.npz")
                axis.plot(data[f"{name}_x"], 1e3 * 0.8 * data[f"{name}_s"], style, linewidth=0.8,
                          label=f"{corner} {MODE_NAMES[mode][-1]}")
        axis.set_title(f"bd_{name} s(x), step bench")
        axis.set_xlabel("output x (full scale)")
        axis.set_ylabel("summing node (mV differential)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=6, ncol=2)
    save(figure, "datasheet_sx.png")


def model_against_transistors():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axis, mode in zip(axes, (0, 1)):
        data = records("model_match", "tt", mode, "match_records.npz")
        cycles = np.arange(len(data["transistor_x1"]))
        axis.plot(cycles, data["transistor_x1"], linewidth=0.8, label="transistors")
        axis.plot(cycles, data["model_x1"], linewidth=0.8, linestyle="--", label="model replay")
        axis.set_title(f"x1 at phi2's end, tt, {MODE_NAMES[mode]}")
        axis.set_xlabel("cycle")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("x1 (full scale)")
    save(figure, "datasheet_match.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOCS / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote docs/{name}")


spectra()
sndr_levels()
transfer_curves()
model_against_transistors()
