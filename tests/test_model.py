import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "model"))

from blocks import BlockError, expand, model_parameters, parse_figures, pick  # noqa: E402
from simulate import ModelError, compile_model, run_model  # noqa: E402

PARAMETERS = os.path.join(CASES, "model_parameters.txt")


def load(path=PARAMETERS):
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                values[name] = float(value)
    return values


def write(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return str(path)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_model(str(tmp_path_factory.mktemp("model")))


def changed(tmp_path, **updates):
    values = load()
    values.update(updates)
    return write(tmp_path / "parameters.txt", values)


def lossless(tmp_path, **updates):
    # no switch resistance, no controller, a tiny switch charge and a gate that falls as sw arrives
    values = load()
    values.update(nmos_resistance_ohm=1e-6, pmos_resistance_ohm=1e-6, switch_charge_pc=1e-3,
                  control_idle_power_nw=0, control_cycle_energy_pj=0, nmos_off_delay_ns=0,
                  trigger_delay_ns=0, pmos_on_delay_ns=0, pmos_off_delay_ns=0, sampler_offset_mv=0,
                  decision_delay_ns=1)
    values.update({f"tap_{select}_ns": 0 for select in range(8)})
    values.update(updates)
    return write(tmp_path / "lossless.txt", values)


# printed figures

def test_figures_parsed_from_echo_and_meas_lines():
    text = "tau_n_us = 13.7079\ntready              =  1.587481e-05\nnoise\nerror: x = not\nlead = -2.5e-1\n"
    assert parse_figures(text) == {"tau_n_us": 13.7079, "tready": 1.587481e-05, "lead": -0.25}


def test_garbled_figure_is_not_read():
    assert parse_figures("tau_n_us = 13.7x\nwidth = \n= 4\n") == {}


def test_missing_or_nan_figure_fails():
    with pytest.raises(BlockError, match="printed no"):
        pick("switch_node", {"switch_charge_pc": 30, "pmos_diode_drop_v": 0.7}, "case")
    with pytest.raises(BlockError, match="not finite"):
        pick("switch_node", {"switch_charge_pc": math.nan, "pmos_diode_drop_v": 0.7, "nmos_diode_drop_v": 0.5},
             "case")


# decks

def test_deck_inlines_includes_and_drops_supplied_cells():
    lines = expand(os.path.join(CASES, "deck", "top.sp"), {"cell"})
    assert ".subckt local a b" in lines and "xlocal vdd 0 local" in lines
    assert not any(line.startswith(".subckt cell") for line in lines)
    assert "r1 a b 1k" not in lines and "xcell a b cell" in lines


def test_deck_that_includes_itself_or_never_ends_fails():
    with pytest.raises(BlockError, match="includes itself"):
        expand(os.path.join(CASES, "deck", "loop.sp"), set())
    with pytest.raises(BlockError, match="no .ends"):
        expand(os.path.join(CASES, "deck", "open.sp"), {"cell"})
    with pytest.raises(BlockError, match="cannot read"):
        expand(os.path.join(CASES, "deck", "absent.sp"), set())


# parameters from block figures

def block_results():
    return {
        "pulse_n": {"tau_n_us": 13.7, "qn_late_fall_delay_ns": 1.0, "vctl_power_nw": 40, "bias_power_nw": 70},
        "oneshot_table": dict({f"tau_code{code}": 100 + 20 * code for code in range(16)},
                              trigger_delay_ns=0.7, pulse_energy_pj=0.8),
        "deadtime_taps": dict({f"delay_sel{select}_ns": 2 + select for select in range(8)}, cycle_energy_pj=0.9),
        "switch_n": {"ron_ohm": 0.25, "t_off_ns": 2.0, "vctl_energy_pj": 11, "vctl_idle_na": 0.1},
        "switch_p": {"ron_ohm": 2.5, "t_on_ns": 1.1, "t_off_ns": 0.9, "vst_ctl_energy_pj": 6,
                     "vctl_energy_pj": 0.02, "vst_ctl_idle_na": 2, "vctl_idle_na": 0},
        "switch_node": {"switch_charge_pc": 33, "pmos_diode_drop_v": 0.73, "nmos_diode_drop_v": 0.54},
        "sampler": {"strobe_delay_ns": 9.5, "done_ns": 39, "vctl_energy_pj": 0.8, "vst_ctl_energy_pj": 0.07,
                    "vctl_idle_na": 4},
        "sampler_offset": {"offset_mv": -1.5},
        "search_power": {"idle_power_nw": 0.6, "cycle_energy_pj": 0.24},
        "timing_idle": {"oneshot_idle_nw": 200, "deadtime_idle_nw": 100},
    }


def test_parameters_from_known_block_figures():
    parameters = model_parameters(block_results(), 1.35, 1.8)
    assert parameters["tau_n_ns"] == pytest.approx(13700)
    assert parameters["width_15_ns"] == 400 and parameters["tap_7_ns"] == 9
    assert parameters["nmos_off_delay_ns"] == pytest.approx(3.0)
    assert parameters["decision_delay_ns"] == pytest.approx(48.5)
    assert parameters["sampler_offset_mv"] == -1.5
    assert parameters["control_idle_power_nw"] == pytest.approx(70 + 40 + 4.1 * 1.35 + 2 * 1.8 + 0.6 + 300)
    assert parameters["control_cycle_energy_pj"] == pytest.approx(11 + 0.02 + 6 + 0.8 + 0.07 + 0.9 + 0.8 + 0.24)


def test_rail_voltages_scale_their_own_currents():
    low = model_parameters(block_results(), 1.25, 1.8)["control_idle_power_nw"]
    high = model_parameters(block_results(), 1.5, 1.8)["control_idle_power_nw"]
    assert high - low == pytest.approx(4.1 * 0.25)
    other = model_parameters(block_results(), 1.25, 1.6)["control_idle_power_nw"]
    assert low - other == pytest.approx(2 * 0.2)


def test_missing_block_run_fails():
    results = block_results()
    del results["timing_idle"]
    with pytest.raises(BlockError, match="timing_idle"):
        model_parameters(results, 1.35, 1.8)


def test_negative_block_figure_fails():
    results = block_results()
    results["switch_node"]["switch_charge_pc"] = -33
    with pytest.raises(BlockError, match="switch_charge_pc"):
        model_parameters(results, 1.35, 1.8)


# the model

def test_control_power_is_idle_power_plus_cycle_energy(binary, tmp_path):
    figures = run_model(binary, changed(tmp_path, control_idle_power_nw=100, control_cycle_energy_pj=20), 60, 12, 6)
    assert figures["control_power_uw"] == pytest.approx(0.1 + 20e-12 * 5e3 * 1e6, rel=1e-6)


def test_matched_on_time_holds_the_input_at_the_matched_point(binary, tmp_path):
    matched = run_model(binary, lossless(tmp_path), 60, 32, 8)
    assert matched["vin_mv"] == pytest.approx(60, abs=1.5)
    # twice the on-time quarters the input resistance: 120 mV * 53 / (53 + 212)
    doubled = run_model(binary, lossless(tmp_path, tau_n_ns=2 * load()["tau_n_ns"]), 60, 32, 8)
    # the input capacitor droops by a third of that during the longer on-time, so the bound is wide
    assert doubled["vin_mv"] == pytest.approx(24.1, abs=3)


def test_inductor_resistance_is_the_only_loss_left(binary, tmp_path):
    # every code ends the pmos just before zero current (vin * tau_n / (vst - vin) is about 461 ns),
    # so the search saturates at 15 with no reverse current and no dither
    figures = run_model(binary, lossless(tmp_path, **{f"width_{code}_ns": 455 for code in range(16)}), 60, 32, 8)
    assert figures["codes"][-1] == 15 and 0 < figures["zcs_residual_pct"] < 2
    # 0.3 ohm carries triangles of 8 mA peak: (2/3) * 0.3 * 8.0 mA / 59 mV is 2.7% of the input
    assert figures["efficiency_pct"] == pytest.approx(100 - 2.7, abs=0.4)


def test_dither_about_zero_current_costs_the_diode_losses(binary, tmp_path):
    figures = run_model(binary, lossless(tmp_path), 60, 32, 8)
    assert 95 < figures["efficiency_pct"] < 99.5


def test_controller_power_comes_off_the_efficiency_once(binary, tmp_path):
    free = run_model(binary, lossless(tmp_path, **{f"width_{code}_ns": 455 for code in range(16)}), 60, 32, 8)
    loaded = run_model(binary, lossless(tmp_path, control_idle_power_nw=1700,
                                        **{f"width_{code}_ns": 455 for code in range(16)}), 60, 32, 8)
    share = 100 * 1.7 / free["source_power_uw"]
    assert free["efficiency_pct"] - loaded["efficiency_pct"] == pytest.approx(share, abs=0.3)


def test_short_widths_walk_up_and_long_widths_walk_down(binary, tmp_path):
    short = run_model(binary, changed(tmp_path, **{f"width_{code}_ns": 100 + code for code in range(16)}), 60, 12, 4)
    assert short["codes"] == [8, 9, 10, 11, 12, 13, 14, 15, 15, 15, 15, 15]
    long = run_model(binary, changed(tmp_path, **{f"width_{code}_ns": 900 + code for code in range(16)}), 60, 12, 4)
    assert long["codes"][:9] == [8, 7, 6, 5, 4, 3, 2, 1, 0]


def test_worst_residual_is_the_largest_of_the_window_in_either_order(binary, tmp_path):
    # a residual of the same size either side of zero gives the same figure whichever cycle ends the window
    path = changed(tmp_path)
    ending_high = run_model(binary, path, 60, 12, 4)
    ending_low = run_model(binary, path, 60, 13, 4)
    assert ending_high["codes"][-1] != ending_low["codes"][-1]
    assert ending_high["zcs_residual_pct"] == pytest.approx(ending_low["zcs_residual_pct"], rel=0.05)
    assert ending_high["zcs_residual_pct"] > 3


def test_missing_duplicated_or_garbled_parameter_fails(binary, tmp_path):
    values = load()
    del values["pmos_resistance_ohm"]
    with pytest.raises(ModelError, match="pmos_resistance_ohm missing"):
        run_model(binary, write(tmp_path / "missing.txt", values), 60, 12, 6)
    duplicated = tmp_path / "duplicated.txt"
    duplicated.write_text(open(PARAMETERS).read() + "tau_n_ns 13000\n")
    with pytest.raises(ModelError, match="given twice"):
        run_model(binary, str(duplicated), 60, 12, 6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(PARAMETERS).read().replace("tau_n_ns 13707.9", "tau_n_ns thirteen"))
    with pytest.raises(ModelError, match="unreadable"):
        run_model(binary, str(garbled), 60, 12, 6)
    with pytest.raises(ModelError, match="cannot open"):
        run_model(binary, str(tmp_path / "absent.txt"), 60, 12, 6)


def test_model_bench_outside_signoff_fails():
    script = os.path.join(HERE, "..", "model", "extract.py")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, script], capture_output=True, text=True, env=environment)
    assert result.returncode != 0 and "not run by signoff" in result.stdout


# sweep

def test_lowest_working_input_stops_at_the_first_failure_from_the_top():
    from sweep import lowest_working_input
    rows = [{"corner": "tt", "input_mv": mv, "settled": 1, "net_power_uw": mv / 10 - 1} for mv in (5, 10, 15, 20)]
    assert lowest_working_input(rows, "tt") == 15
    rows[1]["net_power_uw"] = 0.5
    rows[2]["settled"] = 0
    assert lowest_working_input(rows, "tt") == 20
    assert lowest_working_input(list(reversed(rows)), "tt") == 20
    assert lowest_working_input(rows, "fast_hot") is None


def test_deck_edit_replaces_one_line_or_fails(tmp_path):
    from blocks import DECKS, write_deck
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt steady_boost a b\n.ends steady_boost\n")
    path = write_deck("converter", "header.spice", str(netlist), str(tmp_path),
                      edits=[(r"\.tran\s", ".tran 1n 1.655m 0 1u uic")])
    text = open(path).read()
    assert ".tran 1n 1.655m 0 1u uic" in text and "2.455m" not in text
    assert DECKS["converter"][0] == "converter.sp"
    with pytest.raises(BlockError, match="0 lines matching"):
        write_deck("converter", "header.spice", str(netlist), str(tmp_path), edits=[(r"\.noise\s", "")])
