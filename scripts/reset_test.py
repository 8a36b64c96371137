"""The counter's reset test in Icarus: unknown output bits during and just after reset.

reset_unknowns(folder) compiles benches/tm_counter_reset_tb.sv around rtl/tm_counter.sv in
folder (iverilog -g2012 -Wall -Wno-timescale), runs it with vvp and returns the figure that the
bench prints last, "reset_unknowns = N": the output bits (code[11:0], valid, tm_sw) found X or Z,
summed over its sampling instants. A missing source, a failed compile or run, an error message,
or a missing or garbled figure raises ResetTestError (vvp exits 0 even on $error).

    python3 scripts/reset_test.py [FOLDER]    prints reset_unknowns = N (FOLDER: $SIGNOFF_DIR,
                                              else a temporary folder)
"""

import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchlib import ROOT, BenchError  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "tm_counter.sv")
TB = os.path.join(ROOT, "benches", "tm_counter_reset_tb.sv")
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
# A safety net against a hung simulator only: the bench ends by itself at a fixed time.
TIMEOUT_S = 300

FIGURE = re.compile(r"(?m)^reset_unknowns = (\S+)\s*$")
MESSAGES = re.compile(r"(?mi)^\s*(ERROR|FATAL)\b|^\s*\S+:\d+: (error|syntax error)|"
                      r"assertion failed|Unable to|can't open|No such file")


class ResetTestError(BenchError):
    """The reset test could not give its figure."""


def parse_unknowns(text):
    """The count of the bench's last line 'reset_unknowns = N'; raises if missing or garbled."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise ResetTestError(f"{len(found)} lines 'reset_unknowns = N' in the simulation's output, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise ResetTestError(f"reset_unknowns {found[0]!r} is not a count")
    bad = MESSAGES.search(text)
    if bad:
        raise ResetTestError(f"the simulation reported an error: {bad.group(0).strip()!r}")
    return int(found[0])


def _run(command, cwd, what):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ResetTestError(f"{what} could not run: {error}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise ResetTestError(f"{what} exited {done.returncode}:\n{text[-2000:]}")
    return text


def reset_unknowns(folder, rtl=RTL, tb=TB):
    """Compiles and runs the reset bench in folder; returns the unknown output bits counted."""
    for path in (tb, rtl):
        if not os.path.isfile(path):
            raise ResetTestError(f"no source at {path}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tm_counter_reset_tb.vvp")
    if os.path.exists(image):
        os.remove(image)
    text = _run(IVERILOG + ["-o", image, os.path.abspath(tb), os.path.abspath(rtl)], folder, "iverilog")
    if MESSAGES.search(text) or not os.path.isfile(image):
        raise ResetTestError(f"iverilog gave no clean image:\n{text[-2000:]}")
    text = _run(["vvp", "-n", image], folder, "vvp")
    with open(os.path.join(folder, "tm_counter_reset_tb.log"), "w") as stream:
        stream.write(text)
    return parse_unknowns(text)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    try:
        if folder:
            count = reset_unknowns(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="reset_test_") as scratch:
                count = reset_unknowns(scratch)
    except ResetTestError as error:
        print(f"reset_test: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
