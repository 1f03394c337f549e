"""Synthetic converter waveforms with known figures, written as ngspice wrdata."""
import numpy as np

PERIOD = 200e-6
FIRST_EDGE = 10e-6
VDD = 1.35
TAU_N = 13.7e-6
TAU_P = 474e-9


def converter(codes, residuals_ma, peak_ma=8.0, vin=0.06, vst=1.8, vst_slope=0.0,
              i_vctl=0.3e-6, i_vstctl=0.1e-6, i_load=8e-6, i_store=-0.5e-6, i_cin=10e-6,
              sw_lead_ns=None, blocked=(), glitches=()):
    """One waveform set; currents are constant but the inductor's, voltages constant but a drifting vst.

    sw_lead_ns gives, by cycle, how long after the pMOS gate falls sw reaches storage (default -1:
    1 ns of body-diode conduction first). blocked cycles have no pMOS pulse. glitches are cycles in
    which early toggles 1 us before nMOS turn-off and back 100 ns later.
    """
    cycles = len(codes)
    assert len(residuals_ma) == cycles
    sw_lead_ns = sw_lead_ns or {}
    stop = FIRST_EDGE + cycles * PERIOD + 5e-6
    events = {"clk": [(0, 0)], "il": [(0, 0)], "gate": [(0, 1.8)], "sw": [(0, vin)], "early": [(0, 0)],
              "qp": [(0, 0)]}
    bits = {bit: [(0, 0)] for bit in range(4)}
    for number, code in enumerate(codes):
        edge = FIRST_EDGE + number * PERIOD
        events["clk"] += [(edge - 0.5e-9, 0), (edge + 0.5e-9, VDD),
                          (edge + PERIOD / 2 - 0.5e-9, VDD), (edge + PERIOD / 2 + 0.5e-9, 0)]
        for bit in range(4):
            high = VDD if code >> bit & 1 else 0.0
            bits[bit] += [(edge + 5e-9, bits[bit][-1][1]), (edge + 6e-9, high)]
        turn_on = edge + TAU_N + 3e-9
        turn_off = turn_on + TAU_P
        reach = turn_on + sw_lead_ns.get(number, -1.0) * 1e-9
        level = events["early"][-1][1]
        if number in glitches:
            events["early"] += [(edge + TAU_N - 1e-6, level), (edge + TAU_N - 1e-6 + 1e-9, VDD - level),
                                (edge + TAU_N - 0.9e-6, VDD - level), (edge + TAU_N - 0.9e-6 + 1e-9, level)]
        if number in blocked:
            continue
        events["il"] += [(edge, 0), (edge + TAU_N, peak_ma * 1e-3),
                         (turn_off, residuals_ma[number] * 1e-3), (turn_off + 10e-9, 0)]
        events["gate"] += [(turn_on - 1e-9, 1.8), (turn_on + 1e-9, 0),
                           (turn_off - 1e-9, 0), (turn_off + 1e-9, 1.8)]
        storage = vst + vst_slope * reach
        events["qp"] += [(turn_on - 4e-9, 0), (turn_on - 3e-9, VDD),
                         (turn_off - 16e-9, VDD), (turn_off - 15e-9, 0)]
        events["sw"] += [(edge + TAU_N, vin), (reach, storage), (reach + 0.5e-9, storage + 0.02),
                         (turn_off + 20e-9, storage + 0.02), (turn_off + 40e-9, vin)]
        decision = VDD if code % 2 else 0.0
        events["early"] += [(turn_off + 30e-9, level), (turn_off + 31e-9, decision)]
    final = FIRST_EDGE + cycles * PERIOD
    events["clk"] += [(final - 0.5e-9, 0), (final + 0.5e-9, VDD)]
    grid = set(np.linspace(0, stop, 2001))
    for points in list(events.values()) + list(bits.values()):
        grid.update(t for t, _ in points)
    time = np.array(sorted(grid))

    def wave(points):
        t, v = zip(*points)
        return np.interp(time, t, v)

    ones = np.ones_like(time)
    return {
        "time": time,
        "clk": wave(events["clk"]),
        "vin": vin * ones,
        "igen": (0.12 - vin) / 212 * ones,
        "icin": i_cin * ones,
        "il": wave(events["il"]),
        "vst": vst + vst_slope * time,
        "iload": i_load * ones,
        "istore": i_store * ones,
        "vctl": VDD * ones,
        "ictl": i_vctl * ones,
        "vstctl": vst * ones,
        "istctl": i_vstctl * ones,
        "gate": wave(events["gate"]),
        "sw": wave(events["sw"]),
        "early": wave(events["early"]),
        "qp": wave(events["qp"]),
        "code0": wave(bits[0]),
        "code1": wave(bits[1]),
        "code2": wave(bits[2]),
        "code3": wave(bits[3]),
    }


def write(path, columns, drop=()):
    names = [name for name in columns if name not in drop]
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
