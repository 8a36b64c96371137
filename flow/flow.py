#!/usr/bin/env python3
"""The counter's OpenROAD flow, as a signoff command bench and from a plain shell.

    python3 flow/flow.py [RUN_FOLDER]      (RUN_FOLDER is $SIGNOFF_DIR when that is set)

Runs the kit's stock ORFS flow (platform ihp-sg13g2) on rtl/tm_counter.sv with flow/config.mk
and flow/tm_counter.sdc, all of it inside RUN_FOLDER/orfs (never in $FLOW_HOME), then times
6_final.odb with OpenSTA once for each Liberty corner (slow, fast) with the SDC (5 % derate)
and the flow's routed SPEF scaled for the corner (CORNER_RC), and prints

    setup_slack_ns = worst setup slack over both corners
    hold_slack_ns  = worst hold slack over both corners
    violations     = routing DRC errors plus antenna violations (logs/.../5_2_route.json)

A flow failure, a missing file or key, or a number that can't be read exits non-zero with no
figure printed.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, "config.mk")
SDC = os.path.join(HERE, "tm_counter.sdc")
DESIGN = "tm_counter"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The platform has one set of extraction rules (nominal): its SPEF's resistances and
# capacitances are scaled to a maximum at slow and a minimum at fast, 11 % from nominal as
# signoff's own corners for this kit.
CORNER_RC = {"slow": 1.11, "fast": 0.89}
# The keys of 5_2_route.json that count violations; the pins' key is counted when present.
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ROUTE_OPTIONAL_KEYS = ("detailedroute__antenna__violating__pins",)

# The flow's hooks (config.mk names them under $(WORK_HOME)/tcl).
HOOKS = {
    # the cells' grid on Metal1..Metal5; the top metals as the platform has them
    "make_tracks.tcl": """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
""",
    "fastroute.tcl": """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
""",
    # the port budgets count from the built tree: read the SDC again, then repair
    "post_cts.tcl": """\
set ::clock_tree_built 1
source $::env(TM_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
""",
    "pre_detail_route.tcl": """\
filler_placement $::env(FILL_CELLS)
check_placement
""",
}

STA_SCRIPT = """\
read_db {odb}
read_liberty {lib}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
report_units
puts "tm_flow: setup"
report_worst_slack -max -digits 4
puts "tm_flow: hold"
report_worst_slack -min -digits 4
puts "tm_flow: done"
"""


class FlowError(Exception):
    """The flow or its reading failed: no figure may be printed."""


# ---------------------------------------------------------------- parsing (product code)

UNIT_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "s": 1e9}


def time_unit_ns(text):
    """The STA session's time unit in ns, from report_units ('time 1ns', 'time 1ps')."""
    found = re.findall(r"(?m)^\s*time\s+([0-9.eE+-]*)\s*([fpnu]?s)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"report_units gave {len(found)} time units, not one")
    factor, unit = found[0]
    try:
        factor = float(factor) if factor else 1.0
    except ValueError:
        raise FlowError(f"time unit factor {factor!r} is not a number") from None
    return factor * UNIT_SCALE_NS[unit]


def worst_slack_ns(text, side):
    """The worst slack of 'report_worst_slack -max|-min' in ns (side 'max' or 'min')."""
    if side not in ("max", "min"):
        raise ValueError(side)
    found = re.findall(rf"(?m)^\s*worst slack {side}\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines 'worst slack {side}' in the STA output, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} {found[0]!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e20:
        raise FlowError(f"worst slack {side} is {found[0]}: nothing constrained")
    return value * time_unit_ns(text)


def route_violations(path):
    """Routing DRC errors plus antenna violations from the flow's 5_2_route.json."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics object")
    missing = [key for key in ROUTE_KEYS if key not in metrics]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    total = 0
    for key in ROUTE_KEYS + tuple(k for k in ROUTE_OPTIONAL_KEYS if k in metrics):
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def scale_spef(text, factor):
    """The SPEF text with every net's total capacitance, capacitor and resistor times factor."""
    out, section, nets = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "*D_NET":
            if len(words) != 3:
                raise FlowError(f"SPEF: unreadable net line {line!r}")
            line = f"*D_NET {words[1]} {_number(words[2], line) * factor:.6g}"
            nets += 1
            section = None
        elif words and words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif section in ("*CAP", "*RES") and words:
            if len(words) not in (3, 4):
                raise FlowError(f"SPEF: unreadable {section[1:]} line {line!r}")
            line = " ".join(words[:-1] + [f"{_number(words[-1], line) * factor:.6g}"])
        out.append(line)
    if nets == 0:
        raise FlowError("SPEF: no net")
    return "\n".join(out) + "\n"


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"SPEF: {word!r} is not a number in {line!r}") from None
    if not math.isfinite(value) or value < 0:
        raise FlowError(f"SPEF: {word!r} in {line!r}")
    return value


# ---------------------------------------------------------------- running

def run(command, log, cwd, env):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log) as stream:
            tail = stream.read()[-3000:]
        raise FlowError(f"{' '.join(command[:3])} ... exited {done.returncode} (log {log}):\n{tail}")


def flow(run_dir):
    """Runs the flow in run_dir; returns {figure: value} and the per-corner slacks."""
    run_dir = os.path.abspath(run_dir)
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    work = os.path.join(run_dir, "orfs")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(os.path.join(work, "tcl"))
    xdg = os.path.join(run_dir, "xdg")
    os.makedirs(xdg, exist_ok=True)
    os.chmod(xdg, 0o700)
    for name, text in HOOKS.items():
        with open(os.path.join(work, "tcl", name), "w") as stream:
            stream.write(text)

    env = dict(os.environ, FLOW_HOME=flow_home, WORK_HOME=work, XDG_RUNTIME_DIR=xdg,
               NUM_CORES=str(NUM_CORES), DESIGN_CONFIG=CONFIG)
    # the tools on PATH (the Makefile's default is a tree beside $FLOW_HOME)
    for name, tool in (("OPENROAD_EXE", "openroad"), ("OPENSTA_EXE", "sta"), ("YOSYS_EXE", "yosys")):
        if not env.get(name) and shutil.which(tool):
            env[name] = shutil.which(tool)
    # the Makefile's own folder is the flow's; make runs in the run folder
    run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", f"NUM_CORES={NUM_CORES}", "finish"],
        os.path.join(run_dir, "flow.log"), work, env)

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        if not os.path.isfile(path):
            raise FlowError(f"the flow left no {path}")

    with open(spef) as stream:
        spef_text = stream.read()
    slacks = {}
    for corner, lib in CORNER_LIBS.items():
        lib_path = os.path.join(flow_home, "platforms", PLATFORM, "lib", lib)
        corner_spef = os.path.join(run_dir, f"6_final_{corner}.spef")
        with open(corner_spef, "w") as stream:
            stream.write(scale_spef(spef_text, CORNER_RC[corner]))
        script = os.path.join(run_dir, f"sta_{corner}.tcl")
        with open(script, "w") as stream:
            stream.write(STA_SCRIPT.format(odb=odb, lib=lib_path, sdc=SDC, spef=corner_spef))
        log = os.path.join(run_dir, f"sta_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-threads", str(NUM_CORES), "-exit", script], log, run_dir, env)
        with open(log) as stream:
            text = stream.read()
        if "tm_flow: done" not in text:
            raise FlowError(f"the STA run at {corner} stopped early (log {log})")
        slacks[corner] = (worst_slack_ns(text, "max"), worst_slack_ns(text, "min"))

    figures = {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "violations": route_violations(os.path.join(logs, "5_2_route.json")),
    }
    return figures, slacks


def main(argv):
    run_dir = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not run_dir:
        print("usage: flow.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures, slacks = flow(run_dir)
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"corner {corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
