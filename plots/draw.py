# ----------------------------------------------------------------------------
# draw.py    typical curves of the channel for the datasheet
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "sabinamp.limits.toml"

PLOTS   = ["gain", "noise", "sweep", "mismatch"]
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SAMPLES = 30

# output span of the specification
SPAN_LOW  = 0.21
SPAN_HIGH = 0.69

# 640 x 420 pixels
SIZE_INCH = (6.4, 4.2)
DPI       = 100


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_limits():
    table = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in table["spec"]}
    corners = {corner["name"]: corner for corner in table["corner"]}
    return rows, corners


def corner_label(corners, name):
    corner = corners[name]
    process = "" if corner["process"] == name else f"{corner['process']}, "
    return f"{name} ({process}{corner['vdd']:.2f} V, {corner['temp']} C)"


def read_columns(path, names):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header[1:] != names:
        raise DataError(f"{path}: columns {header}, expected a scale and {names}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise DataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data.T


def curve_file(runs, bench, corner):
    return runs / f"{bench}.{corner}" / "spec" / bench / corner / f"{bench}.dat"


def extraction(runs, bench, corner):
    drawn = runs / f"{bench}.{corner}" / "cells" / "sabinamp_diffamp" / "flat.spice"
    return "A3 extracted" if drawn.is_file() else "A3 schematic"


def read_values(folder, row, corner):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with path.open(newline="") as stream:
        records = [record for record in csv.DictReader(stream) if record["row"] == row]
    if not records:
        raise DataError(f"{path} has no row {row}")
    samples = {}
    for record in records:
        match = re.fullmatch(rf"{corner} sample (\d+)", record["where"])
        if match:
            samples[int(match.group(1))] = float(record["value"])
    return records, samples


# The offset row is judged on its sigma, so values.csv holds only that
# figure. The samples themselves are read from each run's log.
def read_logged(folder, bench, figure, corner):
    values = []
    for number in range(1, SAMPLES + 1):
        log = folder / "spec" / bench / f"{corner}_sample_{number}" / "run.log"
        if not log.is_file():
            raise DataError(f"{log} is missing")
        found = re.findall(rf"^{figure} = (\S+)$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise DataError(f"{log}: {len(found)} lines of {figure}")
        values.append(float(found[0]))
    return np.array(values)


def read_model(path):
    if not path.is_file():
        raise DataError(f"the model curve {path} is missing; the model bench "
                        "(signoff sim signoff/sabinamp.toml model --corner tt) writes it")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, [])
        if header != ["temp_c", "vd_v", "out_v"]:
            raise DataError(f"{path}: header {header}, expected temp_c,vd_v,out_v")
        rows = [[float(value) for value in row] for row in reader if row]
    data = np.array(rows, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise DataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data.T


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.subplots(rows, columns, figsize=SIZE_INCH, dpi=DPI, **options)


def finish(figure, title, note, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.99, 0.01, f"plots/draw.py from {note}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def read_gain(runs, out, corners):
    curves = {corner: read_columns(curve_file(runs, "ac_curve", corner), ["gain_db", "phase_deg"])
              for corner in CORNERS}
    note = f"signoff sim ac_curve, {extraction(runs, 'ac_curve', 'tt')}, tt slow fast"
    return lambda: render_gain(curves, corners, note, out / "plot_gain.png")


def render_gain(curves, corners, note, path):
    figure, (gain_axes, phase_axes) = new_figure(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, gain_db, phase_deg = curves[corner]
        label = corner_label(corners, corner)
        gain_axes.semilogx(frequency, gain_db, color=COLOURS[corner], label=label)
        phase_axes.semilogx(frequency, phase_deg, color=COLOURS[corner], label=label)

    gain_axes.set_ylabel("Gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(loc="lower left")

    finish(figure, "Differential gain and phase, (out - ref) / (inp - inn), tt, slow and fast",
           note, path)


def read_noise(runs, out, rows):
    curve = read_columns(curve_file(runs, "noise_curve", "tt"), ["vn_nv"])
    note = f"signoff sim noise_curve, {extraction(runs, 'noise_curve', 'tt')}, bridge included, tt"
    return lambda: render_noise(curve, rows["noise"]["max"], note, out / "plot_noise.png")


def render_noise(curve, limit, note, path):
    frequency, density_nv = curve
    at_1k = float(np.exp(np.interp(np.log(1e3), np.log(frequency), np.log(density_nv))))

    figure, axes = new_figure()
    axes.loglog(frequency, density_nv, color="tab:blue", label="input-referred noise")
    axes.plot([1e3], [at_1k], "o", color="tab:red", label=f"{at_1k:.0f} nV/rtHz at 1 kHz")
    axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8,
                 label=f"limit at 1 kHz, {limit:g} nV/rtHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right")

    finish(figure, "Input-referred noise density, tt", note, path)


def read_sweep(runs, out, model_path):
    curve = read_columns(curve_file(runs, "sweep_curve", "tt"), ["vd_v", "out_v"])
    model = read_model(model_path)
    note = (f"signoff sim sweep_curve, {extraction(runs, 'sweep_curve', 'tt')}, tt; "
            f"model from {model_path.name} of the model bench, tt")
    return lambda: render_sweep(curve, model, note, out / "plot_sweep.png")


def render_sweep(curve, model, note, path):
    temp_c, vd_v, out_v = curve
    model_temp_c, model_vd_v, model_out_v = model

    figure, (temp_axes, vd_axes) = new_figure(1, 2, sharey=True)
    temp_axes.plot(temp_c, out_v, color="tab:blue", label="transistors")
    temp_axes.plot(model_temp_c, model_out_v, color="tab:orange", linestyle="--",
                   label="real-number model")
    vd_axes.plot(1e3 * vd_v, out_v, color="tab:blue", label="transistors")
    vd_axes.plot(1e3 * model_vd_v, model_out_v, color="tab:orange", linestyle="--",
                 label="real-number model")

    for axes in (temp_axes, vd_axes):
        axes.axhspan(SPAN_LOW, SPAN_HIGH, color="0.9", zorder=0,
                     label=f"output span, {SPAN_LOW} to {SPAN_HIGH} V")
        axes.grid(True, linewidth=0.3)
    temp_axes.set_xlabel("NTC temperature (C)")
    vd_axes.set_xlabel("inp - inn (mV)")
    temp_axes.set_ylabel("out (V)")
    temp_axes.legend(loc="upper left")

    finish(figure, "Output against NTC temperature and bridge voltage, tt", note, path)


def read_mismatch(runs, out, rows):
    offset_folder = runs / "offset.tt"
    sigma_records, _ = read_values(offset_folder, "offset", "tt")
    if len(sigma_records) != 1 or "sigma" not in sigma_records[0]["where"]:
        raise DataError(f"{offset_folder}: the offset row holds no sigma")
    sigma_mv = float(sigma_records[0]["value"])
    offset_mv = read_logged(offset_folder, "offset", "offset_mv", "tt")

    cmrr_db = {}
    for corner in CORNERS:
        _, samples = read_values(runs / f"cmrr.{corner}", "cmrr", corner)
        if sorted(samples) != list(range(1, SAMPLES + 1)):
            raise DataError(f"cmrr.{corner}: {len(samples)} samples, expected {SAMPLES}")
        cmrr_db[corner] = np.array([samples[number] for number in sorted(samples)])

    limits = (rows["offset"]["max"], rows["cmrr"]["min"], rows["cmrr_stretch"]["min"])
    note = (f"signoff sim signoff/sabinamp.toml offset and cmrr --samples {SAMPLES}, "
            f"{extraction(runs, 'offset', 'tt')}, tt slow fast")
    return lambda: render_mismatch(offset_mv, sigma_mv, cmrr_db, limits, note,
                                   out / "plot_mismatch.png")


def render_mismatch(offset_mv, sigma_mv, cmrr_db, limits, note, path):
    sigma_limit, cmrr_limit, cmrr_stretch = limits

    figure, (offset_axes, cmrr_axes) = new_figure(1, 2)
    reach = max(2 * sigma_limit, float(np.max(np.abs(offset_mv))))
    offset_axes.hist(offset_mv, bins=np.linspace(-reach, reach, 21), color="tab:blue",
                     edgecolor="white", label=f"tt, sigma {sigma_mv:.2f} mV")
    for side in (-1, 1):
        offset_axes.axvline(side * sigma_limit, color="0.3", linestyle="--", linewidth=0.8,
                            label=f"sigma limit, {sigma_limit:g} mV" if side > 0 else None)
    offset_axes.set_xlabel("Input-referred offset (mV)")
    offset_axes.set_ylabel("Samples")
    offset_axes.set_title(f"Offset, {SAMPLES} samples at tt")
    offset_axes.legend(loc="upper left")

    highest = max(float(np.max(values)) for values in cmrr_db.values())
    bins = np.arange(cmrr_limit - 10, highest + 5, 2.5)
    for corner in CORNERS:
        cmrr_axes.hist(cmrr_db[corner], bins=bins, histtype="step", linewidth=1.2,
                       color=COLOURS[corner],
                       label=f"{corner}, least {np.min(cmrr_db[corner]):.1f} dB")
    cmrr_axes.axvline(cmrr_limit, color="0.3", linestyle="--", linewidth=0.8,
                      label=f"limit, {cmrr_limit:g} dB")
    cmrr_axes.axvline(cmrr_stretch, color="0.3", linestyle=":", linewidth=0.8,
                      label=f"stretch, {cmrr_stretch:g} dB")
    cmrr_axes.set_xlabel("CMRR at 100 Hz (dB)")
    cmrr_axes.set_ylabel("Samples")
    cmrr_axes.set_title(f"CMRR, {SAMPLES} samples at each corner")
    cmrr_axes.legend(loc="upper right")

    for axes in (offset_axes, cmrr_axes):
        axes.grid(True, linewidth=0.3)

    finish(figure, "Mismatch, offset at tt and CMRR at tt, slow and fast", note, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the channel's typical curves.")
    parser.add_argument("plots", nargs="+", choices=PLOTS)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots",
                        help="folder of the signoff sim runs, one folder each BENCH.CORNER")
    parser.add_argument("--model", type=Path,
                        default=ROOT / "build/signoff/sabinamp.sim.model/spec/model/tt/sweep.csv",
                        help="sweep CSV of the model bench (temp_c,vd_v,out_v)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    rows, corners = read_limits()
    readers = {
        "gain": lambda: read_gain(arguments.runs, arguments.out, corners),
        "noise": lambda: read_noise(arguments.runs, arguments.out, rows),
        "sweep": lambda: read_sweep(arguments.runs, arguments.out, arguments.model),
        "mismatch": lambda: read_mismatch(arguments.runs, arguments.out, rows),
    }

    # Every input is read before the first file is written, so that a missing
    # run leaves the committed plots as they were.
    try:
        renderers = [readers[plot]() for plot in dict.fromkeys(arguments.plots)]
    except DataError as error:
        sys.exit(f"draw.py: {error}")
    for render in renderers:
        render()


if __name__ == "__main__":
    main()
