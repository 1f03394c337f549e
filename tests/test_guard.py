import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")


def clock():
    # vclk clk_in 0 pulse(0 {vdd} 50u 5n 5n 100u 200u)
    with open(os.path.join(BENCHES, "board.inc")) as handle:
        line = next(line for line in handle if line.startswith("vclk "))
    words = line[line.index("(") + 1:line.index(")")].split()
    scale = {"n": 1, "u": 1000}
    return [float(word[:-1]) * scale[word[-1]] for word in words[2:7]]


def generated():
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "guard.py")], capture_output=True, text=True, check=True)
    return result.stdout


def times(text):
    body = text[text.index("pwl(") + 4:text.index(")")]
    return [float(word[:-1]) for word in body.replace("+", " ").split()[0::2]]


def test_committed_guard_is_generated():
    with open(os.path.join(BENCHES, "guard.inc")) as handle:
        assert handle.read() == generated()


def test_guard_times_rise():
    points = times(generated())
    assert all(later > earlier for earlier, later in zip(points, points[1:]))


def test_guard_brackets_both_clock_edges():
    points = times(generated())
    # rising edge 100 ns and falling edge 100.105 us after the source's delay
    assert [95.0, 90.0, 80.0] == [t for t in points if 0 < t < 100][::-1]
    assert [t for t in points if 100000 < t < 100105] == [100085.0, 100095.0, 100100.0]
    assert points[-1] == 200000.0


def test_guard_follows_the_board_clock():
    delay, rise, _, high, period = clock()
    sys.path.insert(0, BENCHES)
    import guard
    assert (guard.DELAY_NS, guard.RISE_NS, guard.HIGH_NS, guard.PERIOD_NS) == (delay, rise, high, period)
