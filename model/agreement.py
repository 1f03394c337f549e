#!/usr/bin/env python3
"""Agreement bench: the model at 60 mV against the transistor converter at the same corner."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import ROOT, BlockError, parse_figures, run_deck  # noqa: E402
from extract import block_parameters, environment  # noqa: E402
from simulate import ModelError, compile_model, run_model  # noqa: E402

# the transistor run and the model are judged over the same cycles and window. the
# converter settles by cycle 2 at tt, so 8 cycles leave a settled window of 4 and save a
# third of the converter bench's 12
CYCLES = 8
WINDOW = 4
STOP = "1.655m"


def transistor_efficiency(env):
    folder = env["SIGNOFF_DIR"]
    run_deck("converter", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
             edits=[(r"\.tran\s", f".tran 1n {STOP} 0 1u uic")])
    command = [sys.executable, os.path.join(ROOT, "measure", "converter.py"), "--data",
               os.path.join(folder, "converter.dat"), "--cycles", str(CYCLES), "--window", str(WINDOW)]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise BlockError("the converter measurement failed")
    figures = parse_figures(result.stdout)
    if "efficiency_pct" not in figures:
        raise BlockError("the converter measurement printed no efficiency")
    return figures


def main():
    try:
        env = environment()
        parameters = block_parameters(env)
        binary = compile_model(env["SIGNOFF_DIR"])
        model = run_model(binary, parameters, 60, CYCLES, WINDOW)
        if "efficiency_pct" not in model:
            raise ModelError("the model printed no efficiency at 60 mV")
        transistors = transistor_efficiency(env)
    except (BlockError, ModelError) as error:
        print(f"agreement bench failed: {error}")
        return 1
    print("model codes " + " ".join(str(code) for code in model["codes"]))
    figures = {"model_efficiency_pct": model["efficiency_pct"],
               "transistor_efficiency_pct": transistors["efficiency_pct"],
               "model_vin_mv": model["vin_mv"], "transistor_vin_mv": transistors["vin_mv"],
               "difference_pp": abs(model["efficiency_pct"] - transistors["efficiency_pct"])}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
