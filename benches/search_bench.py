#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join("build", "rtl", "search_netlist.v")
CELL_MODELS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")


class BenchError(Exception):
    pass


def figure(text, name):
    values = []
    for line in text.splitlines():
        if not re.match(r"\s*%s\s*=" % re.escape(name), line):
            continue
        match = re.fullmatch(r"\s*%s\s*=\s*(\d+)\s*" % re.escape(name), line)
        if not match:
            raise BenchError("unreadable line: %s" % line.strip())
        values.append(int(match.group(1)))
    if not values:
        raise BenchError("no %s line in the output" % name)
    if len(values) > 1:
        raise BenchError("%s printed %d times" % (name, len(values)))
    if not re.search(r"\$finish called", text):
        raise BenchError("the simulation did not reach its end")
    return values[0]


def report_lines(text, name):
    return [line for line in text.splitlines()
            if line.strip() and not re.match(r"\s*%s\s*=" % re.escape(name), line)
            and "$finish called" not in line]


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError("%s exited with %d (log in %s):\n%s"
                         % (" ".join(command), result.returncode, log_path, result.stdout[-2000:]))
    return result.stdout


def compile_and_run(sources, defines, image, log_name, out, plusargs):
    run(["iverilog", "-g2012"] + defines + ["-o", image] + sources, os.path.join(out, log_name + ".compile.log"))
    return run(["vvp", "-n", image] + plusargs, os.path.join(out, log_name + ".log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking bench and reset test of the search logic")
    parser.add_argument("parameters", help="block parameter file of the real-number stage")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "search_bench")))
    options = parser.parse_args(argv)

    parameters = os.path.abspath(options.parameters)
    out = os.path.abspath(options.out)
    os.makedirs(out, exist_ok=True)
    try:
        if not os.path.isfile(parameters):
            raise BenchError("no parameter file %s" % options.parameters)

        # the bench's timescale must reach search.sv, so it is compiled first
        bench = compile_and_run(["model/boost_cycle.sv", "rtl/search_bench.sv", "rtl/search.sv"], [],
                                os.path.join(out, "search_bench.vvp"), "search_bench", out,
                                ["+parameters=" + parameters])
        failures = figure(bench, "failures")

        reset_rtl = compile_and_run(["rtl/search_reset.sv", "rtl/search.sv"], [],
                                    os.path.join(out, "search_reset.vvp"), "search_reset", out, [])
        unknown_rtl = figure(reset_rtl, "unknown_outputs")

        # synthesised netlist on the kit's functional cell models
        netlist = os.path.join(ROOT, NETLIST)
        if not os.path.isfile(netlist):
            raise BenchError("no synthesised netlist %s (make rtl)" % NETLIST)
        if os.path.getmtime(netlist) < os.path.getmtime(os.path.join(ROOT, "rtl", "search.sv")):
            raise BenchError("%s is older than rtl/search.sv (make rtl)" % NETLIST)
        models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_MODELS)
        reset_gates = compile_and_run(["rtl/search_reset.sv", NETLIST,
                                       os.path.join(models, "primitives.v"),
                                       os.path.join(models, "sky130_fd_sc_hd.v")],
                                      ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
                                      os.path.join(out, "search_reset_gates.vvp"), "search_reset_gates", out, [])
        unknown_gates = figure(reset_gates, "unknown_outputs")
    except (BenchError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    for line in report_lines(bench, "failures"):
        print(line)
    for label, text in (("rtl", reset_rtl), ("gates", reset_gates)):
        for line in report_lines(text, "unknown_outputs"):
            print("reset test, %s: %s" % (label, line))
    print("reset test: %d unknown outputs on the RTL, %d on the synthesised netlist" % (unknown_rtl, unknown_gates))
    print("failures = %d" % failures)
    print("unknown_outputs = %d" % (unknown_rtl + unknown_gates))
    return 0


if __name__ == "__main__":
    sys.exit(main())
