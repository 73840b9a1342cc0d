# Sizing search history and curves
#
# Run from the project root as .venv/bin/python doc/sizing_plot.py.
# The script reads two printed outputs that the sizing page names,
# doc/sizing_search.txt from inura size and doc/sizing_evaluation.txt from
# inura evaluate, and writes doc/sizing.png, a generated file that is
# committed with this script.

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "doc" / "sizing_search.txt"
EVALUATION = ROOT / "doc" / "sizing_evaluation.txt"
PICTURE = ROOT / "doc" / "sizing.png"

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# One evaluation of the search, as inura size prints it
SEARCH_LINE = re.compile(r"size: (\d+)/(\d+) objective (\S+), (feasible|infeasible), best so far")

# One held power of the chosen code, as inura evaluate prints it
CURVE_LINE = re.compile(
    r"\| (tt|ss|ff) \| ([-+]\d+\.\d+) \| (\d+\.\d+) \| (\d+\.\d+|above the range) \| (\d+\.\d+) \|"
)


def fail(message):
    """Stop with a message, so that a garbled input never draws a plot"""
    print(f"sizing_plot: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    """The lines of one printed output"""
    try:
        return path.read_text().splitlines()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def history(lines):
    """Count, objective (None without one) and feasibility of each evaluation, in order"""
    points = []
    for line in lines:
        if not line.startswith("size: ") or line.startswith("size: point"):
            continue
        found = SEARCH_LINE.match(line)
        if found is None:
            fail(f"{SEARCH.name}: unparsed line {line!r}")
        count, objective, feasible = int(found[1]), found[3], found[4] == "feasible"
        if count != len(points) + 1:
            fail(f"{SEARCH.name}: evaluation {count} follows evaluation {len(points)}")
        points.append((count, None if objective == "none" else float(objective), feasible))
    if not points:
        fail(f"{SEARCH.name} holds no evaluation")
    return points


def curves(lines):
    """Power from the top, VGB and V_target (None above the range) of each corner's chosen code"""
    found = {corner: [] for corner in CORNERS}
    inside = False
    for line in lines:
        # Read only the table of held powers
        if line.startswith("| Corner | Power from the top (dB) |"):
            inside = True
            continue
        if not inside or line.startswith("|---"):
            continue
        if not line.startswith("|"):
            break
        match = CURVE_LINE.match(line)
        if match is None:
            fail(f"{EVALUATION.name}: unparsed line {line!r}")
        target = None if match[4] == "above the range" else float(match[4])
        found[match[1]].append((float(match[2]), float(match[3]), target))
    for corner, points in found.items():
        if len(points) < 2:
            fail(f"{EVALUATION.name} holds {len(points)} held powers at {corner}, not two or more")
    return found


def main():
    points = history(read(SEARCH))
    held = curves(read(EVALUATION))
    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))

    # Draw the objective and the best feasible objective so far
    best, best_line = None, []
    for count, objective, feasible in points:
        if feasible and (best is None or objective < best):
            best = objective
        best_line.append(best)
    feasible = [(count, objective) for count, objective, ok in points if ok]
    infeasible = [(count, objective) for count, objective, ok in points if not ok and objective is not None]
    left.plot(*zip(*feasible), "o", color="tab:blue", markersize=4, label="feasible")
    if infeasible:
        left.plot(*zip(*infeasible), "x", color="tab:red", markersize=5, label="a limit missed")
    left.step([count for count, _, _ in points], best_line, where="post", color="black", label="best so far")
    left.set_xlabel("evaluation")
    left.set_ylabel("worst tracking error over tt, ss and ff (mV)")
    left.set_title("inura size")
    left.grid(True, alpha=0.3)
    left.legend()

    # Draw VGB and V_target against power at each corner's chosen code
    for corner in CORNERS:
        offsets = [offset for offset, _, _ in held[corner]]
        left_of_top = [(offset, target) for offset, _, target in held[corner] if target is not None]
        right.plot(offsets, [vgb for _, vgb, _ in held[corner]], "o-", color=COLOURS[corner], markersize=4,
                   label=f"VGB {corner}")
        right.plot(*zip(*left_of_top), "--", color=COLOURS[corner], label=f"V_target {corner}")
    right.set_xlabel("available input power from the top level (dB)")
    right.set_ylabel("V (V)")
    right.set_title("inura evaluate at the chosen sizes")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7, ncol=2)

    figure.tight_layout()
    figure.savefig(PICTURE, dpi=110)
    print(f"sizing_plot: wrote {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
