#!/usr/bin/env python3
"""Model bench: block runs at the corner, their parameters, and the model at 60 mV and 15 mV."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import BlockError, model_parameters, run_all, write_parameters  # noqa: E402
from simulate import ModelError, compile_model, run_model  # noqa: E402

MAIN_FIGURES = ["efficiency_pct", "silicon_efficiency_pct", "vin_mv", "extracted_pct", "control_power_uw",
                "net_power_uw", "substrate_loss_uw", "zcs_residual_pct", "turn_on_lead_ns", "settle_cycles"]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VSTORE", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def block_parameters(env):
    folder = env["SIGNOFF_DIR"]
    results = run_all(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder)
    parameters = model_parameters(results, float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VSTORE"]))
    path = os.path.join(folder, "parameters.txt")
    write_parameters(parameters, path, f"block runs at {env['SIGNOFF_CORNER']}, written by model/extract.py")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=32)
    parser.add_argument("--window", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        env = environment()
        parameters = block_parameters(env)
        binary = compile_model(env["SIGNOFF_DIR"])
        main_point = run_model(binary, parameters, 60, args.cycles, args.window)
        low_point = run_model(binary, parameters, 15, args.cycles, args.window)
    except (BlockError, ModelError) as error:
        print(f"model bench failed: {error}")
        return 1

    print("codes at 60 mV " + " ".join(str(code) for code in main_point["codes"]))
    print("codes at 15 mV " + " ".join(str(code) for code in low_point["codes"]))
    if not main_point["settled"]:
        print("model bench failed: the search did not settle at 60 mV")
        return 1
    for name in MAIN_FIGURES:
        if name not in main_point:
            print(f"model bench failed: the model printed no {name} at 60 mV")
            return 1
        print(f"{name} = {main_point[name]:.6g}")
    print(f"net_power_15mv_uw = {low_point['net_power_uw']:.6g}")
    print(f"silicon_net_power_15mv_uw = {low_point['silicon_net_power_uw']:.6g}")
    print(f"vin_15mv_mv = {low_point['vin_mv']:.6g}")
    print(f"settled_15mv = {low_point['settled']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
