#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
TYPICAL_LIB = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = "rtl/np_seq.sv"

TESTS = {
    "bench": {"sources": ["tb/np_seq_ref.sv", "tb/np_seq_tb.sv"], "figure": "failures"},
    "reset": {"sources": ["tb/np_seq_reset_tb.sv"], "figure": "unknown_outputs"},
}


class SeqError(Exception):
    pass


def read_figure(text, name):
    """The one whole number that a run printed as 'name = N'."""
    values = []
    for line in text.splitlines():
        if re.match(rf"\s*{re.escape(name)}\s*=", line):
            found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", line)
            if not found:
                raise SeqError(f"garbled line: {line.strip()}")
            values.append(int(found.group(1)))
    if len(values) != 1:
        raise SeqError(f"{name} printed {len(values)} times, not once")
    return values[0]


def run(command, log_path):
    """Run a tool, keep its output in a log and fail with its tail."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, text=True)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise SeqError(f"{command[0]} exited with {result.returncode} ({log_path}):\n{tail}")
    return text


def synthesise(kit, out):
    """Map the RTL onto the kit's cells, as the reset test must see them."""
    liberty = os.path.join(kit, TYPICAL_LIB)
    netlist = os.path.join(out, "np_seq_gates.v")
    script = "; ".join([
        f"read_verilog -sv {RTL}",
        "synth -top np_seq -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty} -dont_use sky130_fd_sc_hd__lpflow_*",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ])
    run(["yosys", "-q", "-p", script], os.path.join(out, "synth.log"))
    with open(netlist) as handle:
        cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\w+\s", handle.read(), re.M))
    if cells == 0:
        raise SeqError("synthesis left no kit cells")
    return netlist, cells


def simulate(test, design, out, tag, defines=()):
    """Compile and run one testbench; return its figure."""
    program = os.path.join(out, f"{test}_{tag}.vvp")
    command = ["iverilog", "-g2012", *defines, "-o", program, *design, *TESTS[test]["sources"]]
    run(command, os.path.join(out, f"{test}_{tag}.compile.log"))
    text = run(["vvp", "-n", program], os.path.join(out, f"{test}_{tag}.log"))
    return read_figure(text, TESTS[test]["figure"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(TESTS))
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/seq/TEST)")
    args = parser.parse_args()

    out = args.out or os.environ.get("SIGNOFF_DIR") or os.path.join("build", "seq", args.test)
    os.makedirs(out, exist_ok=True)
    figure = TESTS[args.test]["figure"]

    try:
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise SeqError(f"{tool} is not on PATH")
        if not os.environ.get("PDK_ROOT"):
            raise SeqError("PDK_ROOT is not set")
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        models = os.path.join(kit, "verilog")

        print(f"seq {args.test}: RTL", flush=True)
        rtl = simulate(args.test, [RTL], out, "rtl")

        print(f"seq {args.test}: synthesis on sky130_fd_sc_hd", flush=True)
        netlist, cells = synthesise(kit, out)
        print(f"seq {args.test}: {cells} cells, gate-level run", flush=True)
        gate_models = [os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")]
        gates = simulate(args.test, gate_models + [netlist], out, "gates",
                         defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    except (SeqError, OSError) as error:
        print(f"seq {args.test}: {error}", file=sys.stderr)
        return 1

    print(f"{figure}_rtl = {rtl}")
    print(f"{figure}_gates = {gates}")
    print(f"{figure} = {rtl + gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
