# ----------------------------------------------------------------------------
# test_benches.py    bench measurements against stand-in channels
# ----------------------------------------------------------------------------

import math

import pytest

from decks import run


def bridge_input(temp_c):
    """inp - inn of the bench bridge with its NTC at temp_c."""
    rntc = 100e3 * math.exp(3450 * (1 / (273.15 + temp_c) - 1 / 298.15))
    return 0.1 * 100e3 / (100e3 + rntc) - 0.05


def two_pole_loop(rout):
    """Unity-gain frequency and phase margin of the stand-in difference amplifier."""
    gain, f1, f2 = 1e4, 1 / (2 * math.pi * 1e6 * 8e-9), 1 / (2 * math.pi * rout * 2e-12)
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.sqrt((1 + (middle / f1) ** 2) * (1 + (middle / f2) ** 2)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2))


DIFFAMP = "xdut inp inn ref out fb ibias vdd 0 sabinamp_diffamp"


# known answers

def test_power_counts_each_current_once(tmp_path):
    figures, output = run("power", "standin_load.spice", tmp_path)
    # 6.0 uA of load, 200 nA of iref and 100 nA of ref, all at 1.2 V
    assert figures["power_uw"] == pytest.approx(7.56, abs=0.05), output


def test_function_gain_is_signed(tmp_path):
    figures, output = run("function", "standin_gain.spice", tmp_path)
    assert figures["gain_end_low"] == pytest.approx(20.0, abs=0.01), output
    assert figures["gain_end_high"] == pytest.approx(20.0, abs=0.01), output
    assert figures["gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01), output


def test_startup_final_gain_is_signed(tmp_path):
    figures, output = run("startup", "standin_inverted.spice", tmp_path)
    assert figures["final_gain_low"] == pytest.approx(-20.0, abs=0.01), output
    assert figures["final_gain_high"] == pytest.approx(-20.0, abs=0.01), output


# margin falling toward the high end, and toward the low end

@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_diffamp_loop_margin_of_a_two_pole_loop(tmp_path, slope):
    edits = [(DIFFAMP, f"{DIFFAMP} slope={slope}")]
    figures, output = run("diffamp_loop", "standin_diffamp.spice", tmp_path, edits,
                          cell="sabinamp_diffamp")
    margins = []
    for setting, out in (("balance", 0.45), ("low", 0.21), ("high", 0.69)):
        fu, margin = two_pole_loop(230e3 * (1 + slope * (out - 0.45) / 0.24))
        margins.append(margin)
        assert figures[f"out_{setting}_v"] == pytest.approx(out, abs=1e-3), output
        assert figures[f"fu_{setting}_khz"] == pytest.approx(fu / 1e3, rel=0.01), output
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.3), output


# worst of the three bridge settings, with the largest leak last or in the middle;
# a stand-in has no always-on stage, so its shares at the operating point read 0

PD_SHARES = [
    ("let pd_header_na = 1e9*@n.xdut.xdrive.xmheader_1.nsg13_lv_pmos[ids]",
     "let pd_header_na = 0"),
    ("let pd_always_on_na = pd_always_on_na + 1e9*@n.xdut.xdrive.{$dev}.nsg13_lv_pmos[ids]",
     "let pd_always_on_na = 0"),
]


@pytest.mark.parametrize("standin, leak", [
    ("standin_gain.spice", lambda vin: (vin + 0.05) / 0.05),
    ("standin_inverted.spice", lambda vin: (0.05 - vin) / 0.05),
])
def test_pd_keeps_the_worst_pd_current(tmp_path, standin, leak):
    figures, output = run("pd", standin, tmp_path, PD_SHARES)
    worst_na = 1e3 * max(leak(bridge_input(t)) for t in (25, 12.5, 38.5))
    assert figures["pd_current_na"] == pytest.approx(worst_na, rel=0.01), output


# missing or garbled input

def test_power_fails_on_a_garbled_channel(tmp_path):
    figures, output = run("power", "standin_garbled.spice", tmp_path)
    assert "power_uw" not in figures
    assert "error" in output.lower()


def test_function_fails_when_the_sweep_is_cut_short(tmp_path):
    edits = [("tran 1u 1500u 0 0.5u", "tran 1u 1000u 0 0.5u")]
    figures, output = run("function", "standin_gain.spice", tmp_path, edits)
    assert "gain_end_high" not in figures and "gain_db" not in figures
    assert "error" in output.lower()


def test_diffamp_loop_fails_without_a_loop(tmp_path):
    figures, output = run("diffamp_loop", "standin_diffamp_open.spice", tmp_path,
                          cell="sabinamp_diffamp")
    assert "pm_deg" not in figures
    assert "error" in output.lower()


def test_diffamp_loop_fails_when_the_sweep_ends_below_unity(tmp_path):
    edits = [("ac dec 20 10 100meg", "ac dec 20 10 1k")]
    figures, output = run("diffamp_loop", "standin_diffamp.spice", tmp_path, edits,
                          cell="sabinamp_diffamp")
    assert "pm_deg" not in figures
    assert "error" in output.lower()


# overdrive: clipped ends, fold-back and recovery

CLIPPING = "xdut vdd 0 inp inn ref out iref pd clk chop sample sabinamp"


def test_overdrive_reads_the_clipped_ends(tmp_path):
    figures, output = run("overdrive", "standin_clipping.spice", tmp_path)
    assert figures["out_low_v"] == pytest.approx(0.15, abs=1e-4), output
    assert figures["out_high_v"] == pytest.approx(0.80, abs=1e-4), output
    assert figures["foldback_mv"] == pytest.approx(0.0, abs=1e-6), output
    assert figures["bridge_cold_mv"] == pytest.approx(1e3 * bridge_input(-20), abs=0.01), output
    assert figures["bridge_hot_mv"] == pytest.approx(1e3 * bridge_input(85), abs=0.01), output


def test_overdrive_catches_a_fold_back(tmp_path):
    figures, output = run("overdrive", "standin_foldback.spice", tmp_path)
    # 30 mV in one step, against rises of about 10 mV a step near 25 C
    assert figures["foldback_mv"] == pytest.approx(30.0, abs=0.1), output
    assert figures["out_high_v"] == pytest.approx(0.69, abs=1e-4), output


# worse step from 85 C, then from -20 C

@pytest.mark.parametrize("low, high", [(0.15, 0.80), (0.10, 0.75)])
def test_overdrive_keeps_the_slower_recovery(tmp_path, low, high):
    tau = 20e-6
    edits = [(CLIPPING, f"{CLIPPING} lo={low} hi={high} tau={tau}")]
    figures, output = run("overdrive", "standin_clipping.spice", tmp_path, edits)
    # first-order settling from the clipped level to 0.45 V, after a 1 us edge
    step = max(0.45 - low, high - 0.45)
    settle_us = 1e6 * tau * math.log(step / 1e-3)
    assert settle_us < figures["recovery_us"] < settle_us + 1.5, output


# missing or garbled input

def test_overdrive_fails_on_a_garbled_channel(tmp_path):
    figures, output = run("overdrive", "standin_garbled.spice", tmp_path)
    assert not {"out_low_v", "out_high_v", "foldback_mv", "recovery_us"} & figures.keys()
    assert "error" in output.lower()


def test_overdrive_fails_when_the_sweep_is_cut_short(tmp_path):
    edits = [("dc vtntc -20 85 0.5", "dc vtntc -20 60 0.5")]
    figures, output = run("overdrive", "standin_clipping.spice", tmp_path, edits)
    assert not {"out_low_v", "out_high_v", "foldback_mv", "bridge_hot_mv"} & figures.keys()
    assert "error" in output.lower()


def test_overdrive_fails_when_a_transient_is_cut_short(tmp_path):
    edits = [("tran 0.5u 800u 0 0.5u", "tran 0.5u 400u 0 0.5u")]
    figures, output = run("overdrive", "standin_clipping.spice", tmp_path, edits)
    assert "recovery_us" not in figures
    assert "error" in output.lower()


# only the run from 85 C, or only the one from -20 C, still settling at 800 us

@pytest.mark.parametrize("low, high", [(0.44, 0.80), (0.10, 0.46)])
def test_overdrive_fails_when_out_has_not_settled(tmp_path, low, high):
    # 100 us from 0.35 V takes 590 us to reach 1 mV, past the end of the run
    edits = [(CLIPPING, f"{CLIPPING} lo={low} hi={high} tau=100u")]
    figures, output = run("overdrive", "standin_clipping.spice", tmp_path, edits)
    assert "recovery_us" not in figures
    assert "error" in output.lower()


# recorded runs outside normal operation

def test_adc_reconnect_acquisition_of_a_resistive_output(tmp_path):
    # 1 MOhm into the fixture's 2 pF and the sampling 2 pF: half the step is
    # shared at once, the rest settles with 4 us
    figures, output = run("records/adc_reconnect", "standin_gain.spice", tmp_path)
    low = 0.45 + 20 * bridge_input(12.5)
    worst_us = 4 * math.log(0.5 * (1.2 - low) / 1e-3)
    assert figures["acquisition_us"] == pytest.approx(worst_us, rel=0.02), output


# worst run second of six, or last

@pytest.mark.parametrize("order", ["12.5 25 38.5", "38.5 25 12.5"])
def test_adc_reconnect_keeps_the_slowest_run(tmp_path, order):
    edits = [("foreach temp_ntc 12.5 25 38.5", f"foreach temp_ntc {order}")]
    figures, output = run("records/adc_reconnect", "standin_gain.spice", tmp_path, edits)
    low = 0.45 + 20 * bridge_input(12.5)
    worst_us = 4 * math.log(0.5 * (1.2 - low) / 1e-3)
    assert figures["acquisition_us"] == pytest.approx(worst_us, rel=0.02), output


def test_pd_toggle_level_and_rails(tmp_path):
    figures, output = run("records/pd_toggle", "standin_gain.spice", tmp_path)
    assert figures["out_pd_v"] == pytest.approx(0.45, abs=1e-3), output
    assert figures["out_min_v"] == pytest.approx(0.45 + 20 * bridge_input(12.5), abs=1e-3), output
    assert figures["out_within_rails"] == 1, output


def test_pd_toggle_wake_of_a_first_order_channel(tmp_path):
    figures, output = run("records/pd_toggle", "standin_clipping.spice", tmp_path)
    # released at 1100.5 us of the 12.5 to 38.5 C sweep over 3 ms, from ref
    released = 12.5 + 26 * 1100.5 / 3000
    wake_us = 20 * math.log(20 * abs(bridge_input(released)) / 1e-3)
    assert figures["wake_us"] == pytest.approx(wake_us, abs=2), output


def test_pd_toggle_sees_out_below_the_rail(tmp_path):
    # the sweep starts at -20 C, where out clips at -50 mV
    edits = [(CLIPPING, f"{CLIPPING} lo=-0.05"), ("pwl(0 12.5 3m 38.5)", "pwl(0 -20 3m 38.5)")]
    figures, output = run("records/pd_toggle", "standin_clipping.spice", tmp_path, edits)
    assert figures["out_min_v"] == pytest.approx(-0.05, abs=1e-3), output
    assert figures["out_within_rails"] == 0, output


# slower run at 38.5 C, second or first

@pytest.mark.parametrize("order", ["25 38.5", "38.5 25"])
def test_supply_ramp_settling_of_a_first_order_channel(tmp_path, order):
    edits = [("foreach temp_ntc 25 38.5", f"foreach temp_ntc {order}")]
    figures, output = run("records/supply_ramp", "standin_clipping.spice", tmp_path, edits)
    # from 0 V at the start of the run, counted from the end of the 10 us ramp
    high = 0.45 + 20 * bridge_input(38.5)
    assert figures["settle_us"] == pytest.approx(20 * math.log(high / 1e-3) - 10, abs=0.5), output
    assert figures["final_gain"] == pytest.approx(20.0, abs=0.01), output


def test_iref_open_supply_current(tmp_path):
    figures, output = run("records/iref_open", "standin_load.spice", tmp_path)
    # 6.0 uA of load, and nothing from the bench mirror
    assert figures["supply_balance_ua"] == pytest.approx(6.0, abs=0.01), output
    assert figures["supply_end_ua"] == pytest.approx(6.0, abs=0.01), output
    assert figures["out_end_v"] == pytest.approx(0.45, abs=1e-3), output
    assert figures["iref_pin_v"] == pytest.approx(0.0, abs=1e-6), output


@pytest.mark.parametrize("bench, figure", [
    ("records/adc_reconnect", "acquisition_us"),
    ("records/pd_toggle", "wake_us"),
    ("records/supply_ramp", "settle_us"),
    ("records/iref_open", "supply_end_ua"),
])
def test_records_fail_on_a_garbled_channel(tmp_path, bench, figure):
    figures, output = run(bench, "standin_garbled.spice", tmp_path)
    assert figure not in figures
    assert "error" in output.lower()


def test_supply_ramp_fails_when_out_has_not_settled(tmp_path):
    edits = [(CLIPPING, f"{CLIPPING} tau=100u")]
    figures, output = run("records/supply_ramp", "standin_clipping.spice", tmp_path, edits)
    assert "settle_us" not in figures
    assert "error" in output.lower()


# iref removed at release

def test_iref_open_reads_a_channel_that_ignores_iref(tmp_path):
    figures, output = run("iref_open", "standin_gain.spice", tmp_path)
    assert figures["iref_open_out_v"] == pytest.approx(0.45 + 20 * bridge_input(38.5),
                                                       abs=1e-3), output
    assert figures["iref_open_leave_us"] == pytest.approx(999.5, abs=0.1), output


def test_iref_open_times_the_fall_of_out(tmp_path):
    figures, output = run("iref_open", "standin_monitor.spice", tmp_path)
    # the switch opens 0.04 us after release, the pin falls to 0.3 V in
    # 3.3 us ln(0.66/0.3), and out falls from 0.45 V past 0.21 V in
    # 20 us ln(0.35/0.11)
    leave_us = 0.04 + 3.3 * math.log(0.66 / 0.3) + 20 * math.log(0.35 / 0.11)
    assert figures["iref_open_leave_us"] == pytest.approx(leave_us, abs=1.0), output
    assert figures["iref_open_out_v"] == pytest.approx(0.1, abs=1e-3), output


def test_iref_open_fails_on_a_garbled_channel(tmp_path):
    figures, output = run("iref_open", "standin_garbled.spice", tmp_path)
    assert "iref_open_out_v" not in figures
    assert "error" in output.lower()


# chopper clock logic against stand-in edges

CHOPCLK = {"bench": "chopclk", "cell": "sabinamp_chopcore"}
DRIVE = "xdrive pd chop phase strobe resetn ph phb sample vddl vdd vss sabinamp_chopdrive"


def test_chopclk_reads_known_edges(tmp_path):
    figures, output = run(standin="standin_chopclk.spice", folder=tmp_path, **CHOPCLK)
    # ph from clk edge 14 of the sequence, chop up at 10.305 us, pd down at 24.605 us
    period = 1e-6 / 1.2
    expected = {
        "fchop_khz": 300.0, "clk_ratio": 4.0, "duty_pct": 50.0, "first_half_pct": 100.0,
        "start_periods": (100e-9 + 14 * period - 10.305e-6) / period,
        "wake_periods": (100e-9 + 31 * period - 24.605e-6) / period, "wake_half_pct": 100.0,
        "skew_ns": 1.0, "strobe_ns": 2.0, "chop_off_ns": 3.5, "pd_off_ns": 3.5,
        "pd_current_na": 12.0, "pd_stopped_na": 12.0, "idle_current_na": 100.0,
        "chop_current_na": 400.0, "unknown_pct": 0.0, "failures": 0.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), (name, output)


@pytest.mark.parametrize("rise_lag, fall_lag", [(1.5, 0.5), (0.5, 1.5)])
def test_chopclk_keeps_the_worst_skew(tmp_path, rise_lag, fall_lag):
    edits = [(DRIVE, f"{DRIVE} rise_lag={rise_lag}n fall_lag={fall_lag}n")]
    figures, output = run(standin="standin_chopclk.spice", folder=tmp_path, edits=edits,
                          **CHOPCLK)
    assert figures["skew_ns"] == pytest.approx(1.5, abs=0.01), output
    assert figures["failures"] == 0, output


@pytest.mark.parametrize("setting, figure, value", [
    ("exit_lag=20n", "chop_off_ns", 20.5),
    ("strobe_shift=-8n", "strobe_ns", 8.0),
])
def test_chopclk_counts_a_failed_check(tmp_path, setting, figure, value):
    edits = [(DRIVE, f"{DRIVE} {setting}")]
    figures, output = run(standin="standin_chopclk.spice", folder=tmp_path, edits=edits,
                          **CHOPCLK)
    assert figures[figure] == pytest.approx(value, abs=0.01), output
    assert figures["failures"] == 1, output


def test_chopclk_fails_on_an_unknown_core_output(tmp_path):
    edits = [("vunknown unknown 0 0", "vunknown unknown 0 pwl(0 0 12u 0 12.001u 1.2)")]
    figures, output = run(standin="standin_chopclk.spice", folder=tmp_path, edits=edits,
                          **CHOPCLK)
    assert figures["unknown_pct"] == pytest.approx(100.0, abs=0.01), output
    assert figures["failures"] == 1, output


def test_chopclk_fails_on_a_garbled_logic(tmp_path):
    figures, output = run(standin="standin_chopclk_garbled.spice", folder=tmp_path, **CHOPCLK)
    assert "skew_ns" not in figures
    assert "error" in output.lower()


def test_chopclk_fails_when_the_sequence_is_cut_short(tmp_path):
    edits = [("tran 0.5n 30u 0 1n", "tran 0.5n 26u 0 1n")]
    figures, output = run(standin="standin_chopclk.spice", folder=tmp_path, edits=edits,
                          **CHOPCLK)
    assert "wake_half_pct" not in figures
    assert "error" in output.lower()


# chopped offset bench: offset, ripple and split at the strobes, core in Icarus.
# KLU stops with "out of memory" on the stand-in's few nodes, so these runs
# take ngspice's default solver; the ripple is read to 1 %, as the solver
# overshoots ph's 50 ns edges by about 0.5 %.

CHOPPED = [(".option method=gear reltol=1e-3 klu", ".option method=gear reltol=1e-3")]


def test_chop_offset_reads_offset_ripple_and_split(tmp_path):
    figures, output = run("chop_offset", "standin_chopped.spice", tmp_path, CHOPPED,
                          cell="sabinamp_icarus")
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-3), output
    assert figures["ripple_mv"] == pytest.approx(2.0, abs=0.02), output
    assert figures["split_mv"] == pytest.approx(2.0, abs=0.01), output
    assert figures["drift_uv"] == pytest.approx(0.0, abs=1.0), output


def test_chop_offset_fails_on_an_unknown_core_output(tmp_path):
    figures, output = run("chop_offset", "standin_chopped_unknown.spice", tmp_path, CHOPPED,
                          cell="sabinamp_icarus")
    assert "offset_mv" not in figures and "ripple_mv" not in figures
    assert "a core output was unknown" in output


def test_chop_offset_fails_with_a_strobe_missing(tmp_path):
    edits = CHOPPED + [("let avg_to   = avg_from + 8*period", "let avg_to   = avg_from + 6*period")]
    figures, output = run("chop_offset", "standin_chopped.spice", tmp_path, edits,
                          cell="sabinamp_icarus")
    assert "offset_mv" not in figures
    assert "3 strobes in the window, not 4" in output
