import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import timing_core  # noqa: E402

SINK = {"name": "xsink", "nets": ["sinkd", "nbias", "vss", "vss"], "model": "sky130_fd_pr__nfet_01v8", "w": 25.0, "l": 2.0, "m": 1}
DRIVER = {"name": "xqninvp", "nets": ["qnb", "qn", "vctl", "vctl"], "model": "sky130_fd_pr__pfet_01v8", "w": 4.2, "l": 0.15, "m": 1}


def fingers(device, count, **change):
    return [(device, dict(device, name=f"{device['name']}_{n}", w=device["w"] / count, **change)) for n in range(count)]


def refused(pairs):
    with pytest.raises(SystemExit) as caught:
        timing_core.check_bins(pairs)
    return str(caught.value.code)


# splits that keep the bin
def test_two_and_three_fingers_of_the_sink_pass():
    timing_core.check_bins(fingers(SINK, 2))
    timing_core.check_bins(fingers(SINK, 3))


def test_split_draws_the_sink_in_two_fingers_and_copies_of_m():
    drawn = timing_core.split([SINK, dict(SINK, name="xhold", w=0.42, l=0.5, m=8)])
    assert sorted(drawn) == ["xhold_0", "xhold_1", "xhold_2", "xhold_3", "xhold_4", "xhold_5", "xhold_6", "xhold_7", "xsink_0", "xsink_1"]
    assert drawn["xsink_1"]["w"] == 12.5
    assert drawn["xhold_7"]["w"] == 0.42


# splits that leave it
def test_five_fingers_of_the_sink_fail():
    assert "xsink_0" in refused(fingers(SINK, 5))


def test_four_fingers_just_below_the_width_edge_fail():
    assert "w=6.25" in refused(fingers(SINK, 4))


def test_shorter_fingers_fail():
    assert "l=1.9" in refused(fingers(SINK, 2, l=1.9))


def test_halved_pmos_fails():
    assert "xqninvp_1" in refused(fingers(DRIVER, 2))


# inputs that must fail
def test_unknown_model_fails():
    assert "nokit" in refused(fingers(dict(SINK, model="sky130_fd_pr__nokit"), 1))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing_core, "KIT", str(tmp_path))
    timing_core.model_bins.cache_clear()
    try:
        assert "missing kit file" in refused(fingers(SINK, 2))
    finally:
        timing_core.model_bins.cache_clear()
