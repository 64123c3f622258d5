# ----------------------------------------------------------------------------
# test_model.py    real-number model testbenches under Icarus
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from decks import figures_of

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODEL = ROOT / "model" / "sabinamp.sv"

# The recovery cases are worked out for these, whatever the model's defaults.
IDEAL = {"aol_a1": 1e9, "aol_a2": 1e9, "aol_a3": 1e9, "noise_v_rthz": 0.0, "bw_hz": 20e3,
         "slew_rise_v_us": 0.2, "slew_fall_v_us": 0.2, "recover_hold_us": 0.0,
         "out_low_v": 0.03, "out_headroom_v": 0.06}
QUAD = {"pmid_pin": 0.5, "pmid_ref": 0.5, "nmid_nin": 0.5, "nmid_fb": 0.5}


def write_params(folder, params):
    """A parameter file as the corner runs write it."""
    path = folder / "params.svh"
    overrides = ", ".join(f".{name}({value!r})" for name, value in params.items())
    path.write_text(f"`define SABINAMP_PARAMS #({overrides})\n")
    return path


def patched(folder, source, old, new):
    """A copy of source with one edit applied."""
    text = source.read_text()
    if old not in text:
        raise ValueError(f"edit does not apply: {old!r}")
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path


def compile_bench(folder, bench, params=None, model=MODEL, testbench=None):
    testbench = testbench or ROOT / "model" / f"sabinamp_{bench}_tb.sv"
    sources = ([str(params)] if params else []) + [str(model), str(testbench)]
    return subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{bench}.vvp"), *sources],
                          capture_output=True, text=True, timeout=60)


def simulate(folder, bench, params=None, plusargs=(), model=MODEL, testbench=None):
    """Figures printed as 'name = value', the whole output and the exit code."""
    built = compile_bench(folder, bench, params, model, testbench)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run(["vvp", "-n", str(folder / f"{bench}.vvp"), *plusargs],
                            cwd=folder, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    return figures_of(output), output, result.returncode


def slewed_recovery_us(swing_v, slew_v_us, bw_hz=20e3, step_us=0.5, band_v=1e-3):
    """Slew down to the level where the first order takes over, then the exponential tail."""
    alpha = 1 - math.exp(-2 * math.pi * bw_hz * step_us * 1e-6)
    handover_v = slew_v_us * step_us / alpha
    return (swing_v - handover_v) / slew_v_us + math.log(handover_v / band_v) / (2 * math.pi * bw_hz) * 1e6


# gain

def test_gain_of_the_ideal_network(tmp_path):
    figures, output, code = simulate(tmp_path, "gain", CASES / "model_ideal.svh")
    assert code == 0, output
    assert figures["model_gain"] == pytest.approx(20.0, abs=0.01), output
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01), output


def test_gain_follows_the_gain_network(tmp_path):
    figures, output, code = simulate(tmp_path, "gain", CASES / "model_r1_three_units.svh")
    assert code == 0, output
    assert figures["model_gain"] == pytest.approx(1 + 2 * 19 / 3, abs=0.01), output


def test_gain_of_finite_amplifiers(tmp_path):
    params = write_params(tmp_path, {"aol_a1": 2400.0, "aol_a2": 2400.0, "aol_a3": 3000.0, **QUAD})
    figures, output, code = simulate(tmp_path, "gain", params)
    # finite gains of the three amplifiers, solved by hand
    m11, m12 = 1 / 2400 + 0.525, 0.475
    buffers = (m11 + m12) / (m11 * m11 - m12 * m12)
    expected = buffers * 3000 * 0.5 / (1 + 3000 * 0.5)
    assert code == 0, output
    assert figures["model_gain"] == pytest.approx(expected, abs=0.01), output


def test_gain_sign_of_a_swapped_network(tmp_path):
    figures, output, code = simulate(tmp_path, "gain", CASES / "model_swapped_network.svh")
    assert code == 0, output
    assert figures["model_gain"] == pytest.approx(-20.0, abs=0.01), output
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01), output


def test_gain_sign_of_swapped_inputs(tmp_path):
    testbench = patched(tmp_path, ROOT / "model" / "sabinamp_gain_tb.sv",
                        ".inp(inp), .inn(inn)", ".inp(inn), .inn(inp)")
    figures, output, code = simulate(tmp_path, "gain", CASES / "model_ideal.svh",
                                     testbench=testbench)
    assert code == 0, output
    assert figures["model_gain"] == pytest.approx(-20.0, abs=0.01), output


def test_gain_stops_on_nan(tmp_path):
    figures, output, code = simulate(tmp_path, "gain", CASES / "model_open_buffer.svh")
    assert code != 0, output
    assert "NaN" in output
    assert "model_gain" not in figures


# recovery

def test_recovery_of_the_first_order(tmp_path):
    params = write_params(tmp_path, IDEAL)
    figures, output, code = simulate(tmp_path, "recovery", params)
    # 0.69 V from the upper limit to ref, exponential all the way
    expected = math.log(0.69 / 1e-3) / (2 * math.pi * 20e3) * 1e6
    assert code == 0, output
    assert figures["model_recovery_us"] == pytest.approx(expected, abs=1.0), output


# worst after the positive overdrive, then after the negative one

@pytest.mark.parametrize("rise, fall, expected", [
    (0.2, 0.002, slewed_recovery_us(0.69, 0.002)),
    (0.002, 0.2, slewed_recovery_us(0.42, 0.002)),
])
def test_recovery_limited_by_slew(tmp_path, rise, fall, expected):
    params = write_params(tmp_path, {**IDEAL, "slew_rise_v_us": rise, "slew_fall_v_us": fall})
    figures, output, code = simulate(tmp_path, "recovery", params)
    assert code == 0, output
    assert figures["model_recovery_us"] == pytest.approx(expected, abs=1.5), output


def test_recovery_includes_the_hold(tmp_path):
    params = write_params(tmp_path, {**IDEAL, "recover_hold_us": 100.0})
    figures, output, code = simulate(tmp_path, "recovery", params)
    expected = 100.0 + math.log(0.69 / 1e-3) / (2 * math.pi * 20e3) * 1e6
    assert code == 0, output
    assert figures["model_recovery_us"] == pytest.approx(expected, abs=1.0), output


def test_recovery_stops_when_never_settled(tmp_path):
    params = write_params(tmp_path, {**IDEAL, "recover_hold_us": 1900.0})
    figures, output, code = simulate(tmp_path, "recovery", params)
    assert code != 0, output
    assert "model_recovery_us" not in figures


# sweep

def test_sweep_passes_with_defaults(tmp_path):
    csv = tmp_path / "sweep.csv"
    figures, output, code = simulate(tmp_path, "sweep", plusargs=[f"+csv={csv}"])
    assert code == 0, output
    assert figures["sweep_errors"] == 0, output
    assert "ERROR" not in output
    rows = csv.read_text().splitlines()
    assert rows[0] == "temp_c,vd_v,out_v"
    assert 900 <= len(rows) <= 1100
    first, last = (list(map(float, row.split(","))) for row in (rows[1], rows[-1]))
    assert first[0] == pytest.approx(-20.0, abs=0.2) and last[0] == pytest.approx(85.0, abs=0.2)
    assert first[2] < 0.25 and last[2] > 0.65


def test_sweep_catches_unknown_pd(tmp_path):
    figures, output, code = simulate(tmp_path, "sweep", plusargs=["+pd_unknown"])
    # one NaN sample a microsecond for the first 100 us
    assert code == 0, output
    assert figures["sweep_errors"] == 100, output
    assert "ERROR" in output and "NaN" in output


def test_sweep_catches_a_low_limit_above_ref(tmp_path):
    figures, output, code = simulate(tmp_path, "sweep", CASES / "model_low_above_ref.svh")
    assert code == 0, output
    assert figures["sweep_errors"] > 0, output
    assert "not below" in output


@pytest.mark.parametrize("vdd", ["1.200", "1.140"])
def test_sweep_catches_a_low_limit_below_ground(tmp_path, vdd):
    figures, output, code = simulate(tmp_path, "sweep", CASES / "model_low_below_ground.svh",
                                     plusargs=[f"+vdd={vdd}"])
    assert code == 0, output
    assert figures["sweep_errors"] > 0, output
    assert f"outside 0 to {vdd} V" in output


def test_sweep_catches_a_clamp_above_the_limit(tmp_path):
    model = patched(tmp_path, MODEL, "high   = vdd - out_headroom_v;",
                    "high   = vdd - out_headroom_v / 2.0;")
    figures, output, code = simulate(tmp_path, "sweep", model=model)
    assert code == 0, output
    assert figures["sweep_errors"] > 0, output
    assert "outside the limits" in output


def test_sweep_catches_a_missing_wake_up(tmp_path):
    model = patched(tmp_path, MODEL, "if (pd || $realtime < awake_at) begin", "if (pd) begin")
    figures, output, code = simulate(tmp_path, "sweep", model=model)
    assert code == 0, output
    assert figures["sweep_errors"] > 0, output
    assert "in wake-up" in output


# parameter file

@pytest.mark.parametrize("case", ["model_garbled.svh", "model_unknown_name.svh"])
def test_compile_fails_on_a_bad_parameter_file(tmp_path, case):
    built = compile_bench(tmp_path, "gain", CASES / case)
    assert built.returncode != 0, built.stdout + built.stderr


def test_compile_fails_on_a_missing_parameter_file(tmp_path):
    built = compile_bench(tmp_path, "gain", tmp_path / "absent.svh")
    assert built.returncode != 0, built.stdout + built.stderr
