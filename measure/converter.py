#!/usr/bin/env python3
"""Figures of the whole-converter bench, read from the run's wrdata file."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from cycles import (MeasureError, at, available_power, crossings, cycle_edges, code_of,  # noqa: E402
                    efficiency, mean, read_wrdata, settling, worst_residual)

COLUMNS = ["time", "clk", "vin", "igen", "icin", "il", "vst", "iload", "istore",
           "vctl", "ictl", "vstctl", "istctl", "gate", "qp", "sw", "early", "code0", "code1", "code2", "code3"]

VST_DRIFT_LIMIT = 5e-3
VIN_RANGE = (54e-3, 66e-3)
STROBE_WINDOW = 300e-9


def analyse(data, cycles, window, open_voltage, resistance):
    if not 0 < window <= cycles:
        raise MeasureError(f"a window of {window} cycles does not fit a run of {cycles}")
    time = data["time"]
    vdd = float(data["vctl"][-1])
    edges = cycle_edges(time, data["clk"], vdd / 2)
    if len(edges) - 1 < cycles:
        raise MeasureError(f"{len(edges) - 1} whole cycles where {cycles} were expected")
    edges = edges[:cycles + 1]
    period = (edges[-1] - edges[0]) / cycles

    codes = []
    for start in edges[:-1]:
        bits = [at(time, data[f"code{bit}"], start + period / 2) for bit in range(4)]
        codes.append(code_of(bits, vdd / 2))

    start, stop = edges[-1 - window], edges[-1]
    figures = {}
    messages = []

    cycle_vst = [mean(time, data["vst"], edges[index], edges[index + 1])
                 for index in range(cycles - window, cycles)]
    drift = max(cycle_vst) - min(cycle_vst)
    vin = mean(time, data["vin"], start, stop)
    void = []
    if drift > VST_DRIFT_LIMIT:
        void.append(f"cycle-averaged storage voltage moved {drift * 1e3:.1f} mV in the window")
    if not VIN_RANGE[0] <= vin <= VIN_RANGE[1]:
        void.append(f"mean input voltage {vin * 1e3:.1f} mV lies outside "
                    f"{VIN_RANGE[0] * 1e3:.0f} to {VIN_RANGE[1] * 1e3:.0f} mV")

    def power(voltage, current):
        return mean(time, data[voltage] * data[current], start, stop)

    p_source = power("vin", "igen")
    p_input_cap = power("vin", "icin")
    p_load = power("vst", "iload")
    p_store = power("vst", "istore")
    p_vctl = power("vctl", "ictl")
    p_vstctl = power("vstctl", "istctl")

    # the pmos gate falls through half the storage voltage at turn-on and rises through it at turn-off
    gate = data["gate"] - data["vst"] / 2
    above = data["sw"] - data["vst"]
    gate_falls = crossings(time, gate, 0.0, rising=False)
    gate_rises = crossings(time, gate, 0.0, rising=True)
    sw_arrivals = crossings(time, above, 0.0, rising=True)
    pulse_ends = crossings(time, data["qp"], vdd / 2, rising=False)
    early_changes = np.concatenate((crossings(time, data["early"], vdd / 2, rising=True),
                                    crossings(time, data["early"], vdd / 2, rising=False)))

    turn_offs = []
    leads = []
    shortfalls = []
    blocked = 0
    disturbances = 0
    for index in range(cycles - window, cycles):
        begin, end = edges[index], edges[index + 1]
        inside = (time >= begin) & (time <= end)
        peak = float(max(data["il"][inside].max(), 0.0))
        rises = [t for t in gate_rises if begin < t < end]
        ends = [t for t in pulse_ends if begin < t < end]
        changes = [t for t in early_changes if begin < t < end]
        if not rises or not ends:
            blocked += 1
            disturbances += len(changes)
            continue
        # the attenuators are released when the one-shot ends, and the strobe follows
        disturbances += sum(1 for t in changes if not ends[0] <= t <= ends[0] + STROBE_WINDOW)
        turn_offs.append((index, (peak, at(time, data["il"], rises[0]))))
        falls = [t for t in gate_falls if begin < t < rises[0]]
        arrivals = [t for t in sw_arrivals if begin < t < rises[0]]
        if not falls or not arrivals:
            raise MeasureError(f"cycle {index} has no pMOS turn-on or no rise of sw to storage")
        leads.append(arrivals[0] - falls[0])
        shortfalls.append(-at(time, above, falls[0]))

    figures["blocked_cycles"] = blocked
    figures["early_disturbances"] = disturbances
    if turn_offs:
        residual, worst_cycle = worst_residual(turn_offs)
        figures["turn_on_early_ns"] = max(0.0, max(leads)) * 1e9
        figures["sw_below_vst_mv"] = max(0.0, max(shortfalls)) * 1e3
        figures["body_diode_ns"] = max(0.0, -min(leads)) * 1e9
    else:
        void.append("every cycle of the window is blocked")

    figures["vin_mv"] = vin * 1e3
    figures["source_power_uw"] = p_source * 1e6
    figures["extracted_pct"] = 100 * p_source / available_power(open_voltage, resistance)
    figures["control_power_uw"] = (p_vctl + p_vstctl) * 1e6
    figures["vctl_power_uw"] = p_vctl * 1e6
    figures["vst_ctl_power_uw"] = p_vstctl * 1e6
    figures["vst_drift_mv"] = drift * 1e3
    settled = settling(codes, window)
    if settled is None:
        messages.append("not settled: the last cycles span more than two codes")
        void.append("the code has not settled")
    else:
        figures["settle_cycles"] = settled

    if not void:
        figures["efficiency_pct"] = efficiency(p_load, p_store, p_vctl, p_source, p_input_cap)
        figures["zcs_residual_pct"] = residual
        figures["worst_residual_cycle"] = worst_cycle
    messages += [f"void window: {reason}" for reason in void]
    messages.append("codes " + " ".join(str(code) for code in codes))
    return figures, messages


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "converter.dat"))
    parser.add_argument("--cycles", type=int, default=32)
    parser.add_argument("--window", type=int, default=8)
    parser.add_argument("--voc", type=float, default=0.12)
    parser.add_argument("--rsrc", type=float, default=212.0)
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(args.data, COLUMNS)
        figures, messages = analyse(data, args.cycles, args.window, args.voc, args.rsrc)
    except MeasureError as error:
        print(f"converter measurement failed: {error}")
        return 1
    for line in messages:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if any(line.startswith("void window") for line in messages) else 0


if __name__ == "__main__":
    sys.exit(main())
