"""Records too long for CI, on the real-number model (make records).

    python3 scripts/model_records.py PARAMS OUT [thd] [trim] [count]

PARAMS is a parameter file written by the model bench (model/solway_model_tt.params by default
in the make target); OUT a folder for the tables:
  thd.txt     THD of the output for a 1 MHz differential tone from 100 mVpp to 1.2 Vpp, at the
              file's code
  trim.txt    -3 dB cutoff, gain and attenuation at 8.6 MHz at every trim code
  count.txt   the counter's code (rtl/tm_counter.sv on the model's oscillator) at every trim
              code, against 32 x the cutoff at that code (trim.txt)
Each table says that its figures are the model's, and from which parameter file.
"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
from benchlib import ROOT, BenchError  # noqa: E402

COUNT_BIN = os.path.join(ROOT, "build", "model", "model_count")
LEVELS_MVPP = [100, 200, 300, 450, 600, 800, 1000, 1200]


def code_of(params_path):
    with open(params_path) as stream:
        found = re.search(r"(?m)^code_ref\s+(\d+)\s*$", stream.read())
    if not found:
        raise BenchError(f"{params_path} names no code_ref")
    return int(found[1])


def header(params_path, what):
    return [f"# {what}: the real-number model (model/solway_model.sv, Verilator), parameters "
            f"{os.path.relpath(os.path.abspath(params_path), ROOT)}"]


def thd_record(params_path, out):
    code = code_of(params_path)
    rows = header(params_path, f"THD at 1 MHz against level, code {code}") + ["# mVpp  thd_pct  gain_db"]
    for level in LEVELS_MVPP:
        freq, gain, thd = model.model_tones(out, params_path, code, [1e6], amp=level / 2000, name="thd_tone")
        rows.append(f"{level:6d}  {thd[0]:.4f}  {gain[0]:.3f}")
    return rows


def trim_record(params_path, out):
    rows = header(params_path, "response at every trim code") + ["# code  fc_mhz  gain_db  atten_db"]
    cutoffs = {}
    for code in range(32):
        freq, gain, _ = model.model_tones(out, params_path, code, sweep_grid(code), name="trim_tones")
        cutoffs[code] = measure.cutoff(freq, gain)
        rows.append(f"{code:4d}  {cutoffs[code] / 1e6:.4f}  {measure.gain_at(freq, gain, 100e3):.3f}  "
                    f"{measure.attenuation(freq, gain, 8.6e6):.2f}")
    return rows, cutoffs


def sweep_grid(code):
    """The tone bench's grid, widened for the trim's ends (its cutoff spans 0.7 to 1.3 times)."""
    band = [2.2e6 * 1.01 ** n for n in range(int(3.8 / 0.01)) if 2.2e6 * 1.01 ** n < 8e6]
    return [100e3, 1e6] + band + [8.3e6, 8.9e6]


def count_record(params_path, cutoffs):
    done = subprocess.run([COUNT_BIN, f"+params={params_path}"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    found = re.findall(r"(?m)^count (\d+) (\d+) (\S+)\s*$", text)
    total = re.search(r"(?m)^counts = (\d+)\s*$", text)
    if done.returncode != 0 or not total or int(total[1]) != len(found) or len(found) != 32:
        raise BenchError(f"the count bench failed: {text.strip().splitlines()[-1:]}")
    rows = header(params_path, "counter code against 32 x fc at every trim code") + \
        ["# code  count  f_osc_mhz  fc_mhz  ratio"]
    for code, count, f_osc in found:
        fc = cutoffs[int(code)]
        rows.append(f"{int(code):4d}  {int(count):5d}  {float(f_osc):.4f}  {fc / 1e6:.4f}  "
                    f"{int(count) / (32 * fc / 1e6):.4f}")
    return rows


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    params_path, out = os.path.abspath(argv[1]), os.path.abspath(argv[2])
    which = argv[3:] or ["thd", "trim", "count"]
    os.makedirs(out, exist_ok=True)
    try:
        tables = {}
        if "thd" in which:
            tables["thd"] = thd_record(params_path, out)
        if "trim" in which or "count" in which:
            tables["trim"], cutoffs = trim_record(params_path, out)
        if "count" in which:
            tables["count"] = count_record(params_path, cutoffs)
    except (BenchError, measure.MeasureError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1
    for name, rows in tables.items():
        with open(os.path.join(out, f"{name}.txt"), "w") as stream:
            stream.write("\n".join(rows) + "\n")
        print("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
