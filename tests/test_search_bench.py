import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "search_bench")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import search_bench  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_clean_run():
    assert search_bench.figure(case("clean.log"), "failures") == 0


def test_dropped_trial_cycle():
    text = case("trial_dropped.log")
    assert search_bench.figure(text, "failures") == 5
    lines = search_bench.report_lines(text, "failures")
    assert any(line.startswith("failed guard_trial:") for line in lines)
    assert not any("failures" in line for line in lines)


def test_reset_known_answers():
    assert search_bench.figure(case("reset.log"), "unknown_outputs") == 0
    assert search_bench.figure(case("reset_block_unset.log"), "unknown_outputs") == 4


def test_similar_name_is_not_the_figure():
    text = "failures_total = 3\nfailures = 2\n$finish called at 10 (1ps)\n"
    assert search_bench.figure(text, "failures") == 2


@pytest.mark.parametrize("text, message", [
    ("cycles run 327\n$finish called at 10 (1ps)\n", "no failures line"),
    ("failures = none\n$finish called at 10 (1ps)\n", "unreadable"),
    ("failures = -1\n$finish called at 10 (1ps)\n", "unreadable"),
    ("failures = 2.5\n$finish called at 10 (1ps)\n", "unreadable"),
    ("failures = 0\nfailures = 3\n$finish called at 10 (1ps)\n", "printed 2 times"),
    ("failures = 0\n", "did not reach its end"),
    ("", "no failures line"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(search_bench.BenchError, match=message):
        search_bench.figure(text, "failures")


def test_truncated_log_fails():
    text = case("clean.log")
    cut = text[:text.index("failures =")]
    with pytest.raises(search_bench.BenchError):
        search_bench.figure(cut, "failures")


def test_missing_parameter_file_fails(tmp_path, capsys):
    status = search_bench.main([str(tmp_path / "absent.txt"), "--out", str(tmp_path)])
    assert status != 0
    assert "no parameter file" in capsys.readouterr().err


def test_garbled_parameter_file_fails(tmp_path, capsys):
    status = search_bench.main([os.path.join(CASES, "garbled_parameters.txt"), "--out", str(tmp_path)])
    assert status != 0
    assert "unreadable line" in capsys.readouterr().err
