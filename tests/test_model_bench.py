# ----------------------------------------------------------------------------
# test_model_bench.py    model bench decks against stand-in blocks
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import shutil
from pathlib import Path

import pytest

from decks import CASES, HEADER, ROOT
from test_benches import bridge_input

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BOLTZMANN = 1.380649e-23
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(KIT.parent))


def edited(source, folder, edits):
    text = (CASES / source).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = folder / source
    path.write_text(text)
    return path


def run_deck(folder, name, edits=(), channel=None):
    """A model bench deck around stand-in blocks, or around a stand-in channel."""
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    header = folder / "header.spice"
    header.write_text(HEADER)
    netlist = edited("standin_blocks.spice", folder, () if channel else edits)
    text = bench.deck_text(name, header, netlist)
    if channel:
        top = edited(channel, folder, edits)
        text = text.replace(f".include {ROOT / 'spice' / 'sabinamp.spice'}", f".include {top}")
    return bench.simulate(name, folder, text, bench.RUNS[name])


# parsing

def test_figures_are_read():
    text = "Note: x\naol_a1 = 3.4552252568e+03\nbw_hz=1.8e4\n"
    assert bench.parse_figures(text, ["aol_a1", "bw_hz"]) == {"aol_a1": 3455.2252568,
                                                              "bw_hz": 18000.0}


@pytest.mark.parametrize("text", ["aol_a1 = \n", "aol_a1 = 3.4.5\n", "aol_a1 = nan\n", "bw_hz = 1\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_figures(text, ["aol_a1"])


def test_parameter_file_holds_every_parameter(tmp_path):
    values = {name: float(index) for index, (name, _) in enumerate(bench.PARAMETERS)}
    path = tmp_path / "params.svh"
    bench.parameter_file(path, values, "test")
    text = path.read_text()
    assert text.count("(") == len(bench.PARAMETERS) + 1
    assert ".wake_us" in text and "(20)" in text


# known answers

@pytest.mark.parametrize("r1, tap", [("92k", 966 / 1840), ("138k", 1012 / 1886)])
def test_gain_network_taps(tmp_path, r1, tap):
    figures = run_deck(tmp_path, "gainnet", [("fbn 92k", f"fbn {r1}")])
    assert figures["fbp_outp"] == pytest.approx(tap, rel=1e-6)
    assert figures["fbn_outn"] == pytest.approx(tap, rel=1e-6)
    assert figures["fbp_outn"] == pytest.approx(1 - tap, rel=1e-6)


def test_quad_taps_of_unequal_legs(tmp_path):
    figures = run_deck(tmp_path, "quad", [("inp  pmid 1meg", "inp  pmid 3meg"),
                                          ("nmid fb   1meg", "nmid fb   4meg")])
    assert figures["pmid_pin"] == pytest.approx(0.25, rel=1e-6)
    assert figures["pmid_ref"] == pytest.approx(0.75, rel=1e-6)
    assert figures["nmid_nin"] == pytest.approx(0.8, rel=1e-6)
    assert figures["nmid_fb"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("aol", [1000, 2000])
def test_open_loop_gain_in_place(tmp_path, aol):
    figures = run_deck(tmp_path, "opamps", [("aol = 1000", f"aol = {aol}")])
    for name in ("aol_a1", "aol_a2", "aol_a3"):
        assert figures[name] == pytest.approx(aol, rel=0.005)


def test_offset_bandwidth_and_noise(tmp_path):
    figures = run_deck(tmp_path, "response", [], "standin_clip.spice")
    assert figures["offset_uv"] == pytest.approx(0, abs=0.01)
    assert figures["bw_hz"] == pytest.approx(1 / (2 * math.pi * 5e6 * 2e-12), rel=0.01)
    resistor = math.sqrt(4 * BOLTZMANN * 300.15 * 5e6) / 20
    assert figures["noise_nv"] == pytest.approx(1e9 * resistor, rel=0.01)


def test_offset_sign(tmp_path):
    figures = run_deck(tmp_path, "response", [("offset = 0", "offset = 1m")],
                       "standin_clip.spice")
    assert figures["offset_uv"] == pytest.approx(1000, rel=1e-3)


# the worst of two, in both orders

@pytest.mark.parametrize("high", [1.15, 0.6])
def test_recovery_and_wake_keep_the_worse_end(tmp_path, high):
    figures = run_deck(tmp_path, "dynamics", [("clamp_high = 1.15", f"clamp_high = {high}")],
                       "standin_clip.spice")
    tau = 10.0
    recovery = tau * max(math.log((0.45 - 0.05) / 1e-3), math.log((high - 0.45) / 1e-3))
    assert figures["recovery_us"] == pytest.approx(recovery, abs=1.5)
    settled = [min(0.45 + 20 * bridge_input(temp), high) for temp in (12.5, 38.5)]
    wake = tau * max(math.log(abs(level - 0.3) / 1e-3) for level in settled)
    assert figures["wake_us"] == pytest.approx(wake, abs=1.5)
    assert figures["out_pd_v"] == pytest.approx(0.3, abs=1e-3)


def test_a_failed_measure_fails_the_deck(tmp_path):
    # pd ignored: out never leaves its final value after release, so there
    # is no wake to measure
    with pytest.raises(bench.BenchError):
        run_deck(tmp_path, "dynamics", [("v(pd) < 0.6 ?", "1 ?")],
                 "standin_clip.spice")
