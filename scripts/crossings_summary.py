"""Summary of `make crossings`: for each crossing and bench, the rows that signoff judged in the
run's log, or why the run gave none. Usage: crossings_summary.py DIR CROSSING ... -- BENCH ...
Prints a markdown table and writes it to DIR/summary.md; exits 1 if any run gave no row."""

import os
import re
import sys

ROW = re.compile(r"^row (\S+), (.+?): (.+)$")


def read_runs(folder, crossings, benches):
    """[(crossing, bench, [(row, verdict, text)], problem or "")]"""
    runs = []
    for crossing in crossings:
        for bench in benches:
            path = os.path.join(folder, crossing, f"{bench}.log")
            try:
                with open(path) as stream:
                    text = stream.read()
            except OSError:
                runs.append((crossing, bench, [], "no log: the run did not start"))
                continue
            rows = [m.groups() for m in map(ROW.match, text.splitlines()) if m]
            problem = ""
            if not rows:
                why = [line.strip() for line in text.splitlines() if "fail" in line.lower() or "error" in line.lower()]
                problem = "no row judged" + (f": {why[-1]}" if why else "")
            runs.append((crossing, bench, rows, problem))
    return runs


def table(runs):
    lines = ["| crossing | bench | row | verdict | figure |", "|---|---|---|---|---|"]
    for crossing, bench, rows, problem in runs:
        if problem:
            lines.append(f"| {crossing} | {bench} | - | FAILED | {problem.replace('|', '/')} |")
        for name, verdict, figure in rows:
            lines.append(f"| {crossing} | {bench} | {name} | {verdict} | {figure.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if "--" not in argv or len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    split = argv.index("--")
    folder, crossings, benches = argv[1], argv[2:split], argv[split + 1:]
    if not crossings or not benches:
        print(__doc__, file=sys.stderr)
        return 2
    runs = read_runs(folder, crossings, benches)
    text = table(runs)
    with open(os.path.join(folder, "summary.md"), "w") as stream:
        stream.write(text)
    print(text, end="")
    return 1 if any(problem for *_, problem in runs) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
