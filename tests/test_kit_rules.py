# ----------------------------------------------------------------------------
# test_kit_rules.py    LU.b and wide-line spacing on small cases
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from decks import FIGURE

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def write_gds(folder, case, reverse=False, drop=None, extra=()):
    """The case as a GDS, reversed (one cell only), a layer left out or lines added."""
    lines = (CASES / f"{case}.shapes").read_text().splitlines() + list(extra)
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if reverse:
        boxes = [line for line in lines if line[:1].isupper()]
        rest = [line for line in lines if not line[:1].isupper()]
        lines = rest + boxes[::-1]
    text = folder / f"{case}.shapes"
    text.write_text("\n".join(lines) + "\n")
    gds = folder / f"{case}.gds"
    subprocess.run([PYTHON, str(HERE / "shapes.py"), str(text), str(gds)],
                   check=True, capture_output=True, text=True, timeout=60)
    return gds


def kit_rules(gds, top=None, env=None):
    """Exit code, figures and the whole output of the script."""
    command = [PYTHON, str(HERE / "kit_rules.py"), str(gds)] + ([top] if top else [])
    result = subprocess.run(command, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, **(env or {})))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


# known answers

def test_tie_in_a_subcell_at_12_um(tmp_path):
    code, figures, output = kit_rules(write_gds(tmp_path, "lub_known"), "lub_known")
    assert code == 0, output
    assert figures["lub_max_um"] == pytest.approx(12.0, abs=0.05), output
    assert figures["lub_nplus_areas"] == 1 and figures["lub_ties"] == 1, output


def test_clean_layout_passes(tmp_path):
    code, figures, output = kit_rules(write_gds(tmp_path, "kit_clean"), "kit_clean")
    assert code == 0, output
    assert figures["lub_max_um"] == pytest.approx(15.0, abs=0.01), output
    assert figures["m1_wide_space_um"] == pytest.approx(0.22, abs=1e-6), output
    assert figures["m2_wide_space_um"] == pytest.approx(0.24, abs=1e-6), output
    assert all(value == 0 for name, value in figures.items() if name.endswith("violations"))


# planted violations

@pytest.mark.parametrize("case, prefix, space, rule, message", [
    ("wide_m1", "m1", 0.20, 0.22, "Metal1 wide-line spacing violations: 1"),
    ("wide_m2", "m2", 0.22, 0.24, "Metal2 wide-line spacing violations: 1"),
    ("wide_both", "m1", 0.20, 0.22, "Metal1 wide-line spacing violations: 1"),
    ("wide_tm2", "tm2", 4.0, 5.0, "TopMetal2 wide-line spacing violations: 1"),
])
def test_wide_spacing_violation(tmp_path, case, prefix, space, rule, message):
    code, figures, output = kit_rules(write_gds(tmp_path, case), case)
    assert code == 1, output
    assert message in output
    assert figures[f"{prefix}_wide_space_um"] == pytest.approx(space, abs=1e-6), output
    assert figures[f"{prefix}_wide_rule_um"] == pytest.approx(rule, abs=1e-6), output
    assert figures[f"{prefix}_wide_violations"] == 1
    assert figures["lub_violations"] == 0


def test_no_tie_fails(tmp_path):
    code, figures, output = kit_rules(write_gds(tmp_path, "lub_far", drop="pSD"), "lub_far")
    assert code == 1 and "lub_max_um" not in figures, output
    assert "LU.b: no substrate tie outside NWell" in output
    assert figures["lub_nplus_areas"] == 2 and figures["lub_violations"] == 2


@pytest.mark.parametrize("case, reach", [("lub_far", 26.0), ("lub_partial", 30.0)])
def test_lub_violation(tmp_path, case, reach):
    code, figures, output = kit_rules(write_gds(tmp_path, case), case)
    assert code == 1, output
    assert "LU.b: N+ areas farther than 20 um from a tie: 1 of 1" in output
    assert figures["lub_max_um"] == pytest.approx(reach, abs=0.01), output
    assert figures["lub_violations"] == 1
    assert figures["m1_wide_violations"] == 0


# worst of several, in both orders

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_values(tmp_path, reverse):
    code, figures, output = kit_rules(write_gds(tmp_path, "kit_worst", reverse), "kit_worst")
    assert code == 1, output
    assert figures["lub_max_um"] == pytest.approx(19.0, abs=0.01), output
    assert figures["m1_wide_space_um"] == pytest.approx(0.20, abs=1e-6), output
    assert figures["m1_wide_violations"] == 2


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_margins_pick_the_smaller_space(tmp_path, reverse):
    code, figures, output = kit_rules(write_gds(tmp_path, "kit_equal", reverse), "kit_equal")
    assert code == 1, output
    assert figures["m1_wide_space_um"] == pytest.approx(0.20, abs=1e-6), output
    assert figures["m1_wide_rule_um"] == pytest.approx(0.22, abs=1e-6), output
    assert figures["m1_wide_violations"] == 2


# inputs that stop the check

def garble(folder, how):
    gds = write_gds(folder, "kit_clean")
    data = gds.read_bytes()
    if how == "missing":
        gds.unlink()
    elif how == "empty":
        gds.write_bytes(b"")
    elif how == "truncated":
        gds.write_bytes(data[:len(data) // 2])
    elif how == "text":
        gds.write_text("not a layout\n")
    return gds


@pytest.mark.parametrize("how, message", [
    ("missing", "no GDS at"),
    ("empty", "empty GDS"),
    ("truncated", "unreadable GDS"),
    ("text", "unreadable GDS"),
])
def test_bad_gds_fails(tmp_path, how, message):
    code, figures, output = kit_rules(garble(tmp_path, how), "kit_clean")
    assert code == 2 and figures == {}, output
    assert message in output


@pytest.mark.parametrize("drop, message", [
    ("Activ", "no Activ.drawing (1/0)"),
    ("Metal1", "no Metal1.drawing (8/0)"),
])
def test_missing_layer_fails(tmp_path, drop, message):
    code, figures, output = kit_rules(write_gds(tmp_path, "kit_clean", drop=drop), "kit_clean")
    assert code == 2 and figures == {}, output
    assert message in output


def test_missing_top_cell_fails(tmp_path):
    code, figures, output = kit_rules(write_gds(tmp_path, "kit_clean"), "sabinamp_diffamp")
    assert code == 2 and figures == {}, output
    assert "no cell sabinamp_diffamp" in output


def test_top_cell_found_or_named(tmp_path):
    code, figures, output = kit_rules(write_gds(tmp_path, "lub_known"))
    assert code == 0 and "lub_max_um" in figures, output

    gds = write_gds(tmp_path, "lub_known", extra=["cell spare", "Metal1 0 0 1 1"])
    code, figures, output = kit_rules(gds)
    assert code == 2 and figures == {}, output
    assert "2 top cells" in output
    code, figures, output = kit_rules(gds, "lub_known")
    assert code == 0 and "lub_max_um" in figures, output


def test_wrong_kit_fails(tmp_path):
    gds = write_gds(tmp_path, "kit_clean")
    code, figures, output = kit_rules(gds, "kit_clean", {"PDK_ROOT": str(tmp_path / "nokit")})
    assert code == 2 and figures == {}, output
    assert "kit layer file missing" in output
