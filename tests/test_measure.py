import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "cases"))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import waveforms  # noqa: E402
from cycles import MeasureError, crossings, mean, settling, worst_residual  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "measure", "converter.py")
CODES = [8, 9, 10, 11, 12] + [11, 12] * 13 + [11]
P_SOURCE = 0.06 * 0.06 / 212


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, "--data", str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout


def measured(tmp_path, codes=CODES, residuals=None, **options):
    residuals = residuals or {}
    currents = [residuals.get(number, 0.1) for number in range(len(codes))]
    path = tmp_path / "converter.dat"
    waveforms.write(path, waveforms.converter(codes, currents, **options))
    return run(path)


def test_known_figures(tmp_path):
    code, figures, _ = measured(tmp_path, residuals={26: 0.4})
    assert code == 0
    assert figures["efficiency_pct"] == pytest.approx(100 * (14.4 - 0.9 - 0.405) / (P_SOURCE * 1e6 - 0.6), abs=0.01)
    assert figures["control_power_uw"] == pytest.approx(0.585, abs=1e-4)
    assert figures["zcs_residual_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["worst_residual_cycle"] == 26
    assert figures["settle_cycles"] == 3
    assert figures["vin_mv"] == pytest.approx(60, abs=1e-6)
    assert figures["extracted_pct"] == pytest.approx(100, abs=1e-3)


def test_rails_counted_apart(tmp_path):
    # the control rail is subtracted from the output, the storage rail is not
    code, figures, _ = measured(tmp_path, i_vctl=0.1e-6, i_vstctl=0.3e-6)
    assert code == 0
    assert figures["control_power_uw"] == pytest.approx(0.135 + 0.54, abs=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(100 * (14.4 - 0.9 - 0.135) / (P_SOURCE * 1e6 - 0.6), abs=0.01)


@pytest.mark.parametrize("residuals, worst, cycle", [
    ({30: 0.4, 26: 0.2}, 5.0, 30),
    ({25: 0.2, 29: 0.4}, 5.0, 29),
    ({25: -0.6, 29: 0.4}, 7.5, 25),
    ({25: 0.4, 29: -0.6}, 7.5, 29),
])
def test_worst_residual_either_order_and_sign(tmp_path, residuals, worst, cycle):
    code, figures, _ = measured(tmp_path, residuals=residuals)
    assert code == 0
    assert figures["zcs_residual_pct"] == pytest.approx(worst, abs=0.01)
    assert figures["worst_residual_cycle"] == cycle


def test_turn_on_timing_default(tmp_path):
    code, figures, _ = measured(tmp_path)
    assert code == 0
    assert figures["body_diode_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["turn_on_early_ns"] == 0
    assert figures["sw_below_vst_mv"] == 0
    assert figures["blocked_cycles"] == 0
    assert figures["early_disturbances"] == 0


@pytest.mark.parametrize("leads, early, below, diode", [
    ({25: 1.0, 29: 0.4}, 1.0, 1740 / 4.0, 1.0),
    ({25: 0.4, 29: 1.0}, 1.0, 1740 / 4.0, 1.0),
    ({25: -2.0, 29: 0.5}, 0.5, 1740 * 0.5 / 3.5, 2.0),
    ({25: 0.5, 29: -2.0}, 0.5, 1740 * 0.5 / 3.5, 2.0),
])
def test_turn_on_timing_either_order(tmp_path, leads, early, below, diode):
    # sw ramps from the input to storage over 3 ns plus the lead, starting 3 ns before the gate falls
    code, figures, _ = measured(tmp_path, sw_lead_ns=leads)
    assert code == 0
    assert figures["turn_on_early_ns"] == pytest.approx(early, abs=0.01)
    assert figures["sw_below_vst_mv"] == pytest.approx(below, rel=0.01)
    assert figures["body_diode_ns"] == pytest.approx(diode, abs=0.01)


def test_blocked_cycles_counted(tmp_path):
    code, figures, _ = measured(tmp_path, blocked=(27, 28))
    assert code == 0
    assert figures["blocked_cycles"] == 2
    assert figures["early_disturbances"] == 0


def test_blocked_window(tmp_path):
    code, figures, output = measured(tmp_path, blocked=range(24, 32))
    assert code == 1
    assert figures["blocked_cycles"] == 8
    assert "zcs_residual_pct" not in figures and "efficiency_pct" not in figures
    assert "blocked" in output


@pytest.mark.parametrize("glitches, count", [((), 0), ((26,), 2), ((10, 26, 30), 4)])
def test_early_disturbances(tmp_path, glitches, count):
    code, figures, _ = measured(tmp_path, glitches=glitches)
    assert figures["early_disturbances"] == count


def test_decision_before_gate_crossing_allowed(tmp_path):
    # at a fast corner the strobe can come before the gate has risen through vst/2
    path = tmp_path / "converter.dat"
    columns = waveforms.converter(CODES, [0.1] * 32)
    time = columns["time"]
    turn_off = waveforms.FIRST_EDGE + 27 * waveforms.PERIOD + waveforms.TAU_N + 3e-9 + waveforms.TAU_P
    moved = (time > turn_off - 10e-9) & (time < turn_off + 31e-9)
    columns["early"] = np.where(moved, waveforms.VDD - columns["early"], columns["early"])
    waveforms.write(path, columns)
    code, figures, _ = run(path)
    assert figures["early_disturbances"] == 0


def test_early_disturbance_in_blocked_cycle(tmp_path):
    code, figures, _ = measured(tmp_path, blocked=(26,), glitches=(26,))
    assert figures["early_disturbances"] == 2


def test_residual_before_window_ignored(tmp_path):
    code, figures, _ = measured(tmp_path, residuals={10: 4.0})
    assert figures["zcs_residual_pct"] == pytest.approx(1.25, abs=0.01)


def test_drifting_storage_voids_window(tmp_path):
    code, figures, output = measured(tmp_path, vst_slope=5.0)
    assert code == 1
    assert "efficiency_pct" not in figures and "zcs_residual_pct" not in figures
    assert "void window" in output


def test_slow_storage_drift_allowed(tmp_path):
    code, figures, _ = measured(tmp_path, vst_slope=2.0)
    assert code == 0
    assert figures["vst_drift_mv"] == pytest.approx(2.8, abs=0.05)
    assert "efficiency_pct" in figures


@pytest.mark.parametrize("vin, void", [(0.07, True), (0.05, True), (0.064, False), (0.056, False)])
def test_input_voltage_window(tmp_path, vin, void):
    code, figures, _ = measured(tmp_path, vin=vin)
    assert (code == 1) == void
    assert ("efficiency_pct" not in figures) == void
    assert figures["vin_mv"] == pytest.approx(vin * 1e3, abs=1e-6)


def test_wide_dither_not_settled(tmp_path):
    codes = CODES[:24] + [10, 11, 12, 11, 10, 11, 12, 11]
    code, figures, output = measured(tmp_path, codes=codes)
    assert code == 1
    assert "settle_cycles" not in figures and "efficiency_pct" not in figures
    assert "not settled" in output


def test_settled_from_start(tmp_path):
    code, figures, _ = measured(tmp_path, codes=[8, 7] * 16)
    assert figures["settle_cycles"] == 0


def test_missing_file(tmp_path):
    code, figures, output = run(tmp_path / "absent.dat")
    assert code == 1 and not figures and "cannot read" in output


def test_missing_column(tmp_path):
    path = tmp_path / "converter.dat"
    columns = waveforms.converter(CODES, [0.1] * 32)
    waveforms.write(path, columns, drop=("istctl",))
    code, figures, output = run(path)
    assert code == 1 and not figures and "istctl" in output


def test_garbled_line(tmp_path):
    path = tmp_path / "converter.dat"
    waveforms.write(path, waveforms.converter(CODES, [0.1] * 32))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(path)
    assert code == 1 and not figures


def edit_rows(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def test_repeated_time_keeps_later_row(tmp_path):
    path = tmp_path / "converter.dat"
    waveforms.write(path, waveforms.converter(CODES, [0.1] * 32))
    _, reference, _ = run(path)

    def repeat(lines):
        # a copy of row 600 with its time and a wrong storage current, then the true row again
        words = lines[600].split()
        bad = words[:8] + ["1e-3"] + words[9:]
        lines[600:600] = [" ".join(bad)]
    edit_rows(path, repeat)
    code, figures, _ = run(path)
    assert code == 0
    assert figures["efficiency_pct"] == pytest.approx(reference["efficiency_pct"], abs=1e-9)


def test_repeated_time_later_row_wins():
    from cycles import read_wrdata
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "rows.dat")
        with open(path, "w") as handle:
            handle.write("time v\n0 1\n1 2\n1 5\n2 3\n")
        data = read_wrdata(path, ["time", "v"])
    assert list(data["time"]) == [0, 1, 2]
    assert list(data["v"]) == [1, 5, 3]


def test_time_falling_back_refused(tmp_path):
    path = tmp_path / "converter.dat"
    waveforms.write(path, waveforms.converter(CODES, [0.1] * 32))

    def swap(lines):
        lines[600], lines[601] = lines[601], lines[600]
    edit_rows(path, swap)
    code, figures, output = run(path)
    assert code == 1 and not figures and "falls back" in output


def test_window_longer_than_run(tmp_path):
    path = tmp_path / "converter.dat"
    waveforms.write(path, waveforms.converter(CODES[:6], [0.1] * 6))
    result = subprocess.run([sys.executable, SCRIPT, "--data", str(path), "--cycles", "6"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not fit" in result.stdout and "Traceback" not in result.stderr


def test_bench_length(tmp_path):
    # the bench runs 10 cycles and judges the last 6
    path = tmp_path / "converter.dat"
    codes = [8, 7, 6, 5, 4, 5, 4, 5, 4, 5]
    residuals = [0.1] * 8 + [0.4, 0.1]
    waveforms.write(path, waveforms.converter(codes, residuals))
    result = subprocess.run([sys.executable, SCRIPT, "--data", str(path), "--cycles", "10", "--window", "6"],
                            capture_output=True, text=True)
    figures = dict((name, float(value)) for name, _, value in
                   (line.partition(" = ") for line in result.stdout.splitlines()) if value)
    assert result.returncode == 0
    assert figures["settle_cycles"] == 3
    assert figures["worst_residual_cycle"] == 8
    assert figures["zcs_residual_pct"] == pytest.approx(5.0, abs=0.01)


def test_short_run(tmp_path):
    code, figures, output = measured(tmp_path, codes=CODES[:20], residuals={})
    assert code == 1 and "whole cycles" in output


def test_crossing_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 2.0, 2.0, 0.0]
    assert list(crossings(__import__("numpy").array(time), __import__("numpy").array(value), 1.0)) == [0.5]
    assert list(crossings(__import__("numpy").array(time), __import__("numpy").array(value), 1.0, rising=False)) == [2.5]


def test_mean_of_ramp():
    import numpy as np
    time = np.array([0.0, 4.0])
    assert mean(time, np.array([0.0, 4.0]), 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        mean(time, np.array([0.0, 4.0]), 1.0, 5.0)


def test_settling_band():
    assert settling([8, 9, 7, 6, 7, 6, 7, 6, 7, 6, 7]) == 2
    assert settling([8, 9, 8, 6, 7, 6, 7, 6, 7, 6, 7]) == 3
    assert settling([8, 6, 7, 8, 6, 7, 8, 6, 7]) is None
    assert settling([8, 9, 8, 6, 7, 6, 7, 6, 7], tail_length=6) == 3
    assert settling([8, 9, 8, 9, 7, 6, 7, 6, 7], tail_length=6) is None
    assert settling([8, 9, 8, 9, 7, 6, 7, 6, 7], tail_length=5) == 4
    with pytest.raises(MeasureError):
        settling([])


def test_worst_residual_needs_peak():
    with pytest.raises(MeasureError):
        worst_residual([(3, (0.0, 0.1))])
    with pytest.raises(MeasureError):
        worst_residual([])
