# ----------------------------------------------------------------------------
# test_cells.py    netlist rules of the channel's cells and benches
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from netlist import NetlistError, TOP, lint, parse, read_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
# The core's Icarus view is a simulation view of a cell, made of XSPICE devices.
ICARUS_VIEW = ROOT / "spice" / "sabinamp_chopcore_icarus.spice"
CELL_FILES = sorted(set((ROOT / "spice").glob("*.spice")) - {ICARUS_VIEW})
CHANNEL_CELLS = {"sabinamp", "sabinamp_opamp", "sabinamp_bias", "sabinamp_gainnet",
                 "sabinamp_quad", "sabinamp_diffamp", "sabinamp_irefmonitor", "sabinamp_chopcore",
                 "sabinamp_chopdrive", "sabinamp_chopper", "sabinamp_chopper_p", "sabinamp_opamp_chop"}
WIRE_LOAD_CELLS = {"sabinamp", "sabinamp_diffamp"}


def test_every_cell_is_there():
    assert set(read_cells(CELL_FILES)) == CHANNEL_CELLS


def test_cells_follow_the_rules():
    cells = read_cells(CELL_FILES)
    assert lint(cells, CHANNEL_CELLS, WIRE_LOAD_CELLS) == []


def test_core_views_share_their_pins():
    core = read_cells([ROOT / "spice" / "sabinamp_chopcore.spice"])["sabinamp_chopcore"]
    icarus = parse(ICARUS_VIEW.read_text())["sabinamp_chopcore_icarus"]
    assert icarus["ports"] == core["ports"] == ["clk", "resetn", "phase", "strobe", "vddl", "vss"]


def test_diffamp_keeps_out_and_fb_apart():
    cells = read_cells(CELL_FILES)
    ports = cells["sabinamp_diffamp"]["ports"]
    assert ports == ["inp", "inn", "ref", "out", "fb", "ibias", "vdd", "vss"]
    channel = cells["sabinamp"]["elements"]
    diffamp = [nodes for _, nodes, model, _ in channel if model == "sabinamp_diffamp"]
    assert len(diffamp) == 1 and diffamp[0][3] == diffamp[0][4] == "out"


def channel_view(elements, rename):
    """Block instances and capacitors, with probe nodes merged and ground as vss."""
    view = []
    for name, nodes, model, params in elements:
        nodes = [rename.get(n, n) for n in nodes]
        nodes = ["vss" if n == "0" else n for n in nodes]
        if model and model.startswith("sabinamp_"):
            view.append((model, tuple(nodes)))
        elif model is None and name[0].lower() == "c" and name.lower().startswith("cw_"):
            view.append((name.lower(), tuple(nodes), params.get("c") or ""))
    return sorted(view)


def test_block_wiring_matches_the_channel():
    channel = read_cells([ROOT / "spice" / "sabinamp.spice"])["sabinamp"]["elements"]
    deck = parse((ROOT / "benches" / "blocks.inc").read_text(), top=True)[TOP]["elements"]
    channel_caps = [(n, nodes, None, {"c": nodes[-1]}) for n, nodes, m, _ in channel if m is None]
    channel_rest = [e for e in channel if e[2] is not None]
    deck_caps = [(n, nodes, None, {"c": nodes[-1]}) for n, nodes, m, _ in deck
                 if m is None and n.lower().startswith("cw_")]
    deck_rest = [e for e in deck if e[2] is not None and e[2].startswith("sabinamp_")]
    probes = {"a1o": "outp", "a2o": "outn", "fb": "out", "ph_drive": "ph", "phb_drive": "phb"}
    assert channel_view(channel_rest + channel_caps, {}) == \
        channel_view(deck_rest + deck_caps, probes)


def test_icarus_channel_matches_the_channel():
    channel = read_cells([ROOT / "spice" / "sabinamp.spice"])["sabinamp"]
    icarus = parse((ROOT / "benches" / "channel_icarus.inc").read_text())["sabinamp_icarus"]
    assert icarus["ports"] == channel["ports"]
    renamed = [(n, nodes, "sabinamp_chopcore" if m == "sabinamp_chopcore_icarus" else m, p)
               for n, nodes, m, p in icarus["elements"]]
    assert channel_view(renamed, {}) == channel_view(channel["elements"], {})


def test_ac_replicas_match_a3():
    # The ac bench reads A3's saturation from replicas, which must keep A3's
    # sizes and terminals as sabinamp_opamp changes.
    opamp = {name.lower(): (nodes, model, params)
             for name, nodes, model, params in read_cells([ROOT / "spice" / "sabinamp_opamp.spice"])
             ["sabinamp_opamp"]["elements"]}
    deck = (ROOT / "benches" / "ac.sp").read_text().split(".control")[0]
    replicas = {name.lower(): (nodes, model, params)
                for name, nodes, model, params in parse(deck, top=True)[TOP]["elements"]
                if name.lower().startswith("xrep_")}
    in_diffamp = {"inp": "pmid", "inn": "nmid", "vss": "0"}
    assert set(replicas) == {"xrep_tail", "xrep_load", "xrep_inp", "xrep_inn", "xrep_outt", "xrep_cs"}
    for name, (nodes, model, params) in replicas.items():
        cell_nodes, cell_model, cell_params = opamp["xm" + name.removeprefix("xrep_")]
        assert model == cell_model
        assert [n.removeprefix("rep_") for n in nodes] == [in_diffamp.get(n, n) for n in cell_nodes]
        assert {k: params.get(k) for k in ("w", "l", "ng")} == {k: cell_params.get(k) for k in ("w", "l", "ng")}
        assert params["mm_ok"] == "0"


@pytest.mark.parametrize("case, fault", [
    ("m_on_own_cell.spice", "m= on the project's own"),
    ("short_channel.spice", "L 0.1 um outside"),
    ("wide_finger.spice", "finger 20 um outside"),
    ("ideal_resistor.spice", "ideal element"),
    ("wire_load_in_opamp.spice", "ideal element"),
    ("unknown_device.spice", "neither a kit device"),
    ("param_short_instance.spice", "dut/XMsw: L 0.05 um outside"),
])
def test_lint_finds_each_planted_case(case, fault):
    cells = parse((CASES / case).read_text())
    faults = lint(cells, CHANNEL_CELLS | {"dut"}, WIRE_LOAD_CELLS)
    assert any(fault in f for f in faults), faults


def test_lint_passes_a_clean_case():
    cells = parse((CASES / "clean.spice").read_text())
    assert lint(cells, CHANNEL_CELLS | {"dut"}, WIRE_LOAD_CELLS) == []


def test_lint_passes_the_good_instance_of_a_parametrised_cell():
    cells = parse((CASES / "param_short_instance.spice").read_text())
    faults = lint(cells, CHANNEL_CELLS | {"dut"}, WIRE_LOAD_CELLS)
    assert faults == ["dut/XMsw: L 0.05 um outside the models"]


@pytest.mark.parametrize("case", ["no_ends.spice", "bad_number.spice", "orphan_element.spice",
                                  "param_unbound.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(NetlistError):
        cells = parse((CASES / case).read_text())
        lint(cells, CHANNEL_CELLS, WIRE_LOAD_CELLS)


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        read_cells([CASES / "no_such_file.spice"])
