"""Block runs for the model: the project's decks, simulated at the corner that signoff sets."""
import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)

# decks, and the figures of each that the model reads
DECKS = {
    "pulse_n": ("pulse_n.sp", ["tau_n_us", "qn_late_fall_delay_ns", "vctl_power_nw", "bias_power_nw"]),
    "oneshot_table": ("oneshot_table.sp", [f"tau_code{code}" for code in range(16)]
                      + ["trigger_delay_ns", "pulse_energy_pj"]),
    "deadtime_taps": ("deadtime_taps.sp", [f"delay_sel{select}_ns" for select in range(8)]
                      + ["cycle_energy_pj"]),
    "switch_n": ("switch_n.sp", ["ron_ohm", "t_off_ns", "vctl_energy_pj", "vctl_idle_na"]),
    "switch_p": ("switch_p.sp", ["ron_ohm", "t_on_ns", "t_off_ns", "vst_ctl_energy_pj", "vctl_energy_pj",
                                 "vst_ctl_idle_na", "vctl_idle_na"]),
    "switch_node": ("switch_node.sp", ["switch_charge_pc", "pmos_diode_drop_v", "nmos_diode_drop_v"]),
    "sampler": ("sampler.sp", ["strobe_delay_ns", "done_ns", "vctl_energy_pj", "vst_ctl_energy_pj",
                               "vctl_idle_na"]),
    "sampler_offset": ("sampler_offset.sp", ["offset_mv"]),
    "search_power": ("search_power.sp", ["idle_power_nw", "cycle_energy_pj"]),
    "timing_idle": ("timing_idle.sp", ["oneshot_idle_nw", "deadtime_idle_nw"]),
}
MODEL_DECKS = list(DECKS)
DECKS["converter"] = ("converter.sp", [])

# the model takes the systematic offset, so the offset deck's own mismatch switch is dropped
NOMINAL = {"sampler_offset": [re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\s*$", re.IGNORECASE)]}


class BlockError(Exception):
    pass


def parse_figures(text):
    """Figures printed as 'name = number'. A name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, drop_subckts, seen=None):
    """Deck body with its includes inlined and the cells that the netlist supplies left out."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        raise BlockError(f"{path} includes itself")
    seen.add(real)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from error
    out = []
    skipping = False
    for line in lines:
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in drop_subckts:
            skipping = True
            continue
        if skipping:
            if ENDS.match(line):
                skipping = False
            continue
        include = INCLUDE.match(line)
        if include:
            target = os.path.join(os.path.dirname(path), include.group(1).strip("'\""))
            out.extend(expand(target, drop_subckts, seen))
            continue
        out.append(line)
    if skipping:
        raise BlockError(f"{path}: a .subckt has no .ends")
    return out


def write_deck(name, header, netlist, folder, edits=()):
    """A runnable copy of a project deck on signoff's header and netlist, each edit a line pattern and its text."""
    deck, _ = DECKS[name]
    try:
        with open(netlist) as handle:
            supplied = subckt_names(handle.read())
    except OSError as error:
        raise BlockError(f"cannot read the netlist {netlist}: {error.strerror}") from error
    lines = expand(os.path.join(BENCHES, deck), supplied)
    if not lines:
        raise BlockError(f"{deck} is empty")
    body = [line for line in lines[1:]
            if not any(pattern.match(line) for pattern in NOMINAL.get(name, []))]
    for pattern, text in edits:
        hits = [index for index, line in enumerate(body) if re.match(pattern, line)]
        if len(hits) != 1:
            raise BlockError(f"{deck} has {len(hits)} lines matching {pattern}, one expected")
        body[hits[0]] = text
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    return path


def run_deck(name, header, netlist, folder, timeout=1800, edits=()):
    """Runs one deck and returns the figures that the model reads from it."""
    path = write_deck(name, header, netlist, folder, edits)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name} ran past {timeout} s") from error
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name} failed with exit code {result.returncode}, see {log}")
    return pick(name, parse_figures(result.stdout), log)


def pick(name, figures, where):
    wanted = DECKS[name][1]
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise BlockError(f"{name} printed no {', '.join(missing)} ({where})")
    bad = [figure for figure in wanted if not math.isfinite(figures[figure])]
    if bad:
        raise BlockError(f"{name} printed a value that is not finite for {', '.join(bad)} ({where})")
    return {figure: figures[figure] for figure in wanted}


def run_all(header, netlist, folder, names=None):
    results = {}
    for name in names or MODEL_DECKS:
        results[name] = run_deck(name, header, netlist, folder)
    return results


def model_parameters(results, vdd, vstore):
    """Model parameters from the block figures, in the units of the parameter file."""
    missing = [name for name in MODEL_DECKS if name not in results]
    if missing:
        raise BlockError(f"no block figures from {', '.join(missing)}")
    pulse, shot, taps = results["pulse_n"], results["oneshot_table"], results["deadtime_taps"]
    low, high = results["switch_n"], results["switch_p"]
    node, sampler, search = results["switch_node"], results["sampler"], results["search_power"]
    rest = results["timing_idle"]
    parameters = {"tau_n_ns": pulse["tau_n_us"] * 1e3}
    parameters.update({f"width_{code}_ns": shot[f"tau_code{code}"] for code in range(16)})
    parameters.update({f"tap_{select}_ns": taps[f"delay_sel{select}_ns"] for select in range(8)})
    parameters.update({
        "nmos_off_delay_ns": pulse["qn_late_fall_delay_ns"] + low["t_off_ns"],
        "trigger_delay_ns": shot["trigger_delay_ns"],
        "pmos_on_delay_ns": high["t_on_ns"],
        "pmos_off_delay_ns": high["t_off_ns"],
        "nmos_resistance_ohm": low["ron_ohm"],
        "pmos_resistance_ohm": high["ron_ohm"],
        "switch_charge_pc": node["switch_charge_pc"],
        "pmos_diode_drop_v": node["pmos_diode_drop_v"],
        "nmos_diode_drop_v": node["nmos_diode_drop_v"],
        "decision_delay_ns": sampler["strobe_delay_ns"] + sampler["done_ns"],
        "sampler_offset_mv": results["sampler_offset"]["offset_mv"],
        # pulse_n's figure is its mean over a whole cycle, its pulse included
        "control_idle_power_nw": (pulse["bias_power_nw"] + pulse["vctl_power_nw"]
                                  + (low["vctl_idle_na"] + high["vctl_idle_na"] + sampler["vctl_idle_na"]) * vdd
                                  + high["vst_ctl_idle_na"] * vstore + search["idle_power_nw"]
                                  + rest["oneshot_idle_nw"] + rest["deadtime_idle_nw"]),
        "control_cycle_energy_pj": (low["vctl_energy_pj"] + high["vctl_energy_pj"] + high["vst_ctl_energy_pj"]
                                    + sampler["vctl_energy_pj"] + sampler["vst_ctl_energy_pj"]
                                    + taps["cycle_energy_pj"] + shot["pulse_energy_pj"]
                                    + search["cycle_energy_pj"]),
        "storage_voltage_v": vstore,
    })
    negative = [name for name, value in parameters.items() if value < 0 and name != "sampler_offset_mv"]
    if negative:
        raise BlockError(f"negative model parameters: {', '.join(negative)}")
    return parameters


def write_parameters(parameters, path, comment=None):
    with open(path, "w") as handle:
        if comment:
            handle.write("".join(f"# {line}\n" for line in comment.splitlines()))
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")
