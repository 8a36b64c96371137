"""The datasheet's plots (make plots), from a signoff run and the model's records.

    python3 scripts/plots.py SPEC_DIR RECORDS_DIR OUT_DIR

SPEC_DIR is a run's build/signoff/solway/spec (its run folders), RECORDS_DIR the tables of
`make records`. Writes into OUT_DIR, each plot naming its source in its title:
  response.png   the whole filter's AC after trim at each corner (trim bench, transistors)
  trim_k.png     k against code: bias_gen's rppd ratios, and k(0), k(31) of the loops bench
  thd_level.png  THD against level at 1 MHz (model), and the trim bench's THD at 300 mVpp
  code_fc.png    the counter's code against fc over the trim range (model), and the testmode
                 bench's code at each corner's trimmed code
A missing or garbled input fails (exit 1).
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias_trim_gen  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "slow", "slow_hot", "fast")
SIZE = (6.4, 4.0)


class PlotError(Exception):
    pass


def figures(path):
    """{name: value} of the 'name = number' lines of a bench's command.log."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = dict(re.findall(r"(?m)^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", text))
    return {name: float(value) for name, value in found.items()}


def need(found, name, where):
    if name not in found:
        raise PlotError(f"{where} gives no {name}")
    return found[name]


def table(path, columns):
    """The rows of a records table (lines not starting with '#')."""
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip() and not line.startswith("#")]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2:
        raise PlotError(f"{path}: not a table of {columns} columns")
    return data


def save(fig, ax, path, minor=False):
    ax.grid(True, which="both" if minor else "major", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def response(spec, out):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = measure.read_columns(os.path.join(spec, "trim", corner, "corner_ac.txt"), 2)
        keep = data[:, 0] <= 20e6
        ref = measure.gain_at(data[:, 0], data[:, 1], 100e3)
        fc = need(figures(os.path.join(spec, "trim", corner, "command.log")), "fc_mhz", f"trim at {corner}")
        ax.semilogx(data[keep, 0] / 1e6, data[keep, 1] - ref, label=f"{corner}: fc {fc:.3f} MHz")
    ax.axvspan(4.085, 4.515, color="0.9")
    ax.axhline(-3.0103, color="0.6", lw=0.8)
    ax.plot([8.6], [-27], "kv")
    ax.set(xlabel="frequency, MHz", ylabel="gain relative to 100 kHz, dB", ylim=(-45, 3),
           title="Response after trim (trim bench, extracted transconductor)")
    save(fig, ax, os.path.join(out, "response.png"), minor=True)


def trim_k(spec, out):
    codes = np.arange(32)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(codes, [bias_trim_gen.k_of_code(int(c)) for c in codes], "k.-", lw=0.8, label="rppd ratios (design)")
    for corner in CORNERS:
        found = figures(os.path.join(spec, "loops", corner, "command.log"))
        ax.plot([0, 31], [need(found, "k0", f"loops at {corner}"), need(found, "k31", f"loops at {corner}")], "o",
                mfc="none", label=f"k(0), k(31) at {corner} (loops bench)")
    ax.set(xlabel="trim code", ylabel="k = G(code) / G(16)", title="Trim: k against code")
    save(fig, ax, os.path.join(out, "trim_k.png"))


def thd_level(spec, records, out):
    data = table(os.path.join(records, "thd.txt"), 3)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogy(data[:, 0], data[:, 1], "k.-", label="model, code of the parameter file")
    for corner in CORNERS:
        found = figures(os.path.join(spec, "trim", corner, "command.log"))
        ax.semilogy([300], [need(found, "thd_pct", f"trim at {corner}")], "o", mfc="none",
                    label=f"{corner} (trim bench, transistors)")
    ax.axhline(1.5, color="0.6", lw=0.8)
    ax.set(xlabel="input, mVpp differential, 1 MHz", ylabel="THD, %", title="THD against level")
    save(fig, ax, os.path.join(out, "thd_level.png"), minor=True)


def code_fc(spec, records, out):
    data = table(os.path.join(records, "count.txt"), 5)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(data[:, 3], data[:, 1], "k.-", label="model, every trim code")
    ax.plot(data[:, 3], 32 * data[:, 3], color="0.6", lw=0.8, label="32 x fc")
    for corner in CORNERS:
        found = figures(os.path.join(spec, "testmode", corner, "command.log"))
        ax.plot([need(found, "fc_mhz", f"testmode at {corner}")], [need(found, "code", f"testmode at {corner}")], "o",
                mfc="none", label=f"{corner} (testmode bench, transistors)")
    ax.set(xlabel="fc, MHz", ylabel="code", title="Test mode: code against fc")
    save(fig, ax, os.path.join(out, "code_fc.png"))


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    spec, records, out = argv[1:]
    os.makedirs(out, exist_ok=True)
    try:
        response(spec, out)
        trim_k(spec, out)
        thd_level(spec, records, out)
        code_fc(spec, records, out)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
