"""Compiles the real-number model in Icarus and runs it at one input voltage."""
import os
import subprocess

from blocks import ROOT, parse_figures

SOURCES = [os.path.join(ROOT, "model", "boost_cycle.sv"),
           os.path.join(ROOT, "model", "steady_boost_model.sv"),
           os.path.join(ROOT, "rtl", "search.sv")]
REQUIRED = ["vin_mv", "source_power_uw", "control_power_uw", "net_power_uw", "silicon_net_power_uw", "substrate_loss_uw",
            "blocked_cycles", "settled"]


class ModelError(Exception):
    pass


def compile_model(folder):
    binary = os.path.join(folder, "steady_boost_model.vvp")
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelError("iverilog is not installed") from error
    if result.returncode != 0:
        raise ModelError(f"the model did not compile:\n{result.stderr}")
    return binary


def run_model(binary, parameters, input_mv, cycles=32, window=8, timeout=300):
    """Figures of one closed-loop run, with the code history under 'codes'."""
    command = ["vvp", "-n", binary, f"+parameters={parameters}", f"+input_mv={input_mv}",
               f"+cycles={cycles}", f"+window={window}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError("vvp is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"the model ran past {timeout} s at {input_mv} mV") from error
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"the model failed at {input_mv} mV:\n{output}")
    figures = parse_figures(result.stdout)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)} at {input_mv} mV")
    codes = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("codes ")]
    if len(codes) != 1 or len(codes[0]) != cycles:
        raise ModelError(f"the model printed no code history of {cycles} cycles at {input_mv} mV")
    figures["codes"] = [int(code) for code in codes[0]]
    return figures
