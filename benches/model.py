#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    model parameters from block runs, then the model in Icarus
# ----------------------------------------------------------------------------
# Run by signoff at each corner from the project's root. Only the figures go
# to stdout as "name = value"; the decks, logs and the parameter file stay in
# $SIGNOFF_DIR.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)\s*$",
                    re.IGNORECASE)
ERROR = re.compile(r"\berror\b", re.IGNORECASE)

# ----------------------------------------------------------------------------
# Block runs and the figures each must print
# ----------------------------------------------------------------------------

RUNS = {
    "opamps":   ["aol_a1", "aol_a2", "aol_a3"],
    "gainnet":  ["fbp_outp", "fbp_outn", "fbn_outp", "fbn_outn"],
    "quad":     ["pmid_pin", "pmid_ref", "nmid_nin", "nmid_fb"],
    "response": ["offset_uv", "bw_hz", "noise_nv"],
    "limits":   ["out_low_v", "out_high_v"],
    "dynamics": ["out_pd_v", "wake_us", "slew_rise_v_us", "slew_fall_v_us", "recovery_us"],
}
CHANNEL = ("channel", ["channel_gain_db"])

# ----------------------------------------------------------------------------
# Parameter order of the model, and how each comes from the figures
# ----------------------------------------------------------------------------

PARAMETERS = [
    ("aol_a1",          lambda f: f["aol_a1"]),
    ("aol_a2",          lambda f: f["aol_a2"]),
    ("aol_a3",          lambda f: f["aol_a3"]),
    ("fbp_outp",        lambda f: f["fbp_outp"]),
    ("fbp_outn",        lambda f: f["fbp_outn"]),
    ("fbn_outp",        lambda f: f["fbn_outp"]),
    ("fbn_outn",        lambda f: f["fbn_outn"]),
    ("pmid_pin",        lambda f: f["pmid_pin"]),
    ("pmid_ref",        lambda f: f["pmid_ref"]),
    ("nmid_nin",        lambda f: f["nmid_nin"]),
    ("nmid_fb",         lambda f: f["nmid_fb"]),
    ("bw_hz",           lambda f: f["bw_hz"]),
    ("slew_rise_v_us",  lambda f: f["slew_rise_v_us"]),
    ("slew_fall_v_us",  lambda f: f["slew_fall_v_us"]),
    ("offset_v",        lambda f: 1e-6 * f["offset_uv"]),
    ("noise_v_rthz",    lambda f: 1e-9 * f["noise_nv"]),
    ("out_low_v",       lambda f: f["out_low_v"]),
    ("out_headroom_v",  lambda f: f["vdd"] - f["out_high_v"]),
    ("recover_hold_us", lambda f: f.get("recover_hold_us", 0.0)),
    ("out_pd_v",        lambda f: f["out_pd_v"]),
    ("wake_us",         lambda f: f["wake_us"]),
]


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """The named figures printed as 'name = value'; each must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not a number")
    return {name: found[name] for name in names}


def deck_text(name, header, netlist):
    """A block deck with the corner's header and netlist, includes made absolute."""
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {ROOT / line.split()[1]}"
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(name, folder, text, names):
    """Run one deck in folder; its figures, or BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({first})")
    return parse_figures(output, names)


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

def parameter_file(path, values, title):
    width = max(len(name) for name, _ in PARAMETERS)
    entries = [f"    .{name:<{width}} ({values[name]:.9g})" for name, _ in PARAMETERS]
    path.write_text(f"// {title}\n"
                    "`define SABINAMP_PARAMS #( \\\n"
                    + ", \\\n".join(entries) + " \\\n)\n")


def icarus(testbench, params, folder, names, plusargs=()):
    binary = folder / f"{testbench}.vvp"
    sources = [str(params), str(MODEL / "sabinamp.sv"), str(MODEL / f"{testbench}.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        (folder / f"{testbench}.log").write_text(result.stdout + result.stderr)
        raise BenchError(f"{testbench}: iverilog failed")
    result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / f"{testbench}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{testbench}: vvp failed (exit {result.returncode})")
    return parse_figures(result.stdout, names)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs
    figures = {"vdd": vdd}
    for name, names in RUNS.items():
        figures.update(simulate(name, folder, deck_text(name, header, netlist), names))

    # overdrive hold, so that the model's recovery equals the transistors'
    params = folder / "sabinamp_params.svh"
    plusargs = [f"+vdd={vdd}"]
    values = {name: rule(figures) for name, rule in PARAMETERS}
    parameter_file(params, values, f"Generated by benches/model.py at the {corner} corner")
    recovery = icarus("sabinamp_recovery_tb", params, folder, ["model_recovery_us"], plusargs)
    values["recover_hold_us"] = max(0.0, figures["recovery_us"] - recovery["model_recovery_us"])
    parameter_file(params, values, f"Generated by benches/model.py at the {corner} corner")
    recovery = icarus("sabinamp_recovery_tb", params, folder, ["model_recovery_us"], plusargs)

    # the model's gain and its full bridge sweep
    gain = icarus("sabinamp_gain_tb", params, folder, ["model_gain", "model_gain_db"], plusargs)
    sweep = icarus("sabinamp_sweep_tb", params, folder, ["sweep_errors"],
                   plusargs + [f"+csv={folder / 'sweep.csv'}"])

    # the channel's own gain, simulated apart from the blocks
    channel = simulate(CHANNEL[0], folder, deck_text(CHANNEL[0], header, netlist), CHANNEL[1])

    report = dict(figures)
    del report["vdd"]
    report.update(recover_hold_us=values["recover_hold_us"],
                  model_recovery_us=recovery["model_recovery_us"],
                  model_gain=gain["model_gain"],
                  gain_db=gain["model_gain_db"],
                  channel_gain_db=channel["channel_gain_db"],
                  gain_error_db=abs(gain["model_gain_db"] - channel["channel_gain_db"]),
                  sweep_errors=sweep["sweep_errors"])
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
