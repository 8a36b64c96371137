"""logic bench (command, no corners): the counter's self-checking bench around the model, and
its reset test in Icarus.

1. build/model/logic_tb (benches/logic_tb.sv with model/solway_model.sv and rtl/tm_counter.sv,
   make model) with the model's parameters at tt (model/solway_model_tt.params) and a copy
   whose neg_gm gives no current, for the dead oscillator: failures, its count of failed
   checks.
2. The reset test (scripts/reset_test.py): reset_unknowns.
A bench that cannot run, or that prints no count, exits non-zero (benchlib.main).
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
import reset_test  # noqa: E402
from benchlib import BenchError  # noqa: E402

BENCH_BIN = os.path.join(benchlib.ROOT, "build", "model", "logic_tb")
SOURCES = [os.path.join(benchlib.ROOT, path) for path in
           ("model/solway_model.sv", "rtl/tm_counter.sv", "benches/logic_tb.sv")]
PARAMS = os.path.join(benchlib.ROOT, "model", "solway_model_tt.params")


def bench_binary():
    """The logic bench, built from the present sources (make model)."""
    return benchlib.built(BENCH_BIN, SOURCES, "model")


def dead_copy(text):
    """The parameter file with every point of neg_gm's current set to zero."""
    lines, count = [], 0
    for line in text.splitlines():
        if re.match(r"neg_i\d+_ua\s", line):
            line = line.split()[0] + " 0"
            count += 1
        lines.append(line)
    if count < 2:
        raise BenchError("the parameter file has no table of neg_gm's current")
    return "\n".join(lines) + "\n"


def parse_failures(text):
    """(failures, checks) of the bench's last lines; a missing, garbled or inconsistent count
    fails, and so does a bench that ran no check."""
    failures = re.findall(r"(?m)^failures = (\S+)\s*$", text)
    checks = re.findall(r"(?m)^checks = (\S+)\s*$", text)
    if len(failures) != 1 or len(checks) != 1 or not failures[0].isdigit() or not checks[0].isdigit():
        raise BenchError("the logic bench printed no single 'checks = N' and 'failures = N'")
    failed = len(re.findall(r"(?m)^check .*<< FAILED\s*$", text))
    listed = len(re.findall(r"(?m)^check ", text))
    if int(checks[0]) == 0 or listed != int(checks[0]) or failed != int(failures[0]):
        raise BenchError(f"the logic bench's counts ({failures[0]} of {checks[0]}) are not its lines "
                         f"({failed} of {listed})")
    return int(failures[0]), int(checks[0])


def run_bench(folder, params=PARAMS):
    try:
        with open(params) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read the model's parameters: {error}") from None
    dead = os.path.join(folder, "dead.params")
    with open(dead, "w") as stream:
        stream.write(dead_copy(text))
    done = subprocess.run([bench_binary(), f"+params={params}", f"+dead_params={dead}"], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, "logic_tb.log"), "w") as stream:
        stream.write(output)
    if done.returncode != 0 or re.search(r"(?m)^%?(Error|Fatal)", output):
        raise BenchError(f"the logic bench failed (exit {done.returncode}): {output.strip().splitlines()[-1:]}")
    return parse_failures(output)


def body():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise BenchError("no run folder: set SIGNOFF_DIR or give one")
    os.makedirs(folder, exist_ok=True)
    failures, checks = run_bench(folder)
    unknowns = reset_test.reset_unknowns(os.path.join(folder, "reset"))
    print(f"model parameters: {os.path.relpath(PARAMS, benchlib.ROOT)}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    benchlib.main(body)
