# ---------------------------------------------------------------------------
# coarse_range.py  coarse Rn range for independent RES corners
# ---------------------------------------------------------------------------
# Run from the repository root:
#   python3 benches/review/coarse_range.py
"""Size a coarse Rn range select from the arm values of trim_corners.sp.

The deck runs once in its own temporary folder. Every arm is affine in its
own sheet resistance, so the matched and one-sided rows give the arm values
at any pair of rsil and rhigh sheets by linear interpolation.
"""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

DECK = Path(__file__).with_name("trim_corners.sp")
KIT = "ihp-sg13g2"

RSIL = (6.02, 7.98)
RHIGH = (1020.0, 1700.0)
SEGMENTS = 16             # fixed part of the planned arm
CODES = 31
MARGIN = 2.5              # codes kept free at both ends of the string
GRID = 41


def run_deck():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    with tempfile.TemporaryDirectory(prefix="coarse_range_") as folder:
        shutil.copy(DECK, folder)
        shutil.copy(root / KIT / "libs.tech/ngspice/.spiceinit", folder)
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=env,
                              capture_output=True, text=True, check=True)
    rows = []
    for line in done.stdout.splitlines():
        words = line.split()
        if words and words[0] == "row":
            rows.append({key: float(value) for key, value in zip(words[::2], words[1::2])})
    if len(rows) != 13:
        sys.exit(f"expected 13 rows from {DECK.name}, found {len(rows)}")
    return rows


def interpolate(points, x):
    (x0, y0), (x1, y1) = points
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def arm_models(rows):
    """Needed Rn against the rsil sheet, segment and trim step against rhigh."""
    planned = [row for row in rows if row["segments"] == SEGMENTS]
    rhigh_alone = [row for row in planned if row["rsil"] == 7.0 and row["rhigh"] in RHIGH]
    rsil_alone = [row for row in planned if row["rhigh"] == 1360 and row["rsil"] in RSIL]
    rhigh_alone.sort(key=lambda row: row["rhigh"])
    rsil_alone.sort(key=lambda row: row["rsil"])

    need = [(row["rsil"], row["need"]) for row in rsil_alone]
    segment = [(row["rhigh"], row["rn0"] / SEGMENTS) for row in rhigh_alone]
    step = [(row["rhigh"], row["step"]) for row in rhigh_alone]
    return need, segment, step


def corners():
    for a in range(GRID):
        rsil = RSIL[0] + (RSIL[1] - RSIL[0]) * a / (GRID - 1)
        for b in range(GRID):
            yield rsil, RHIGH[0] + (RHIGH[1] - RHIGH[0]) * b / (GRID - 1)


def worst_margin(models, base, size, count):
    """Smallest over all corners of the best end margin, in codes."""
    need, segment, step = models
    worst = CODES
    for rsil, rhigh in corners():
        target = interpolate(need, rsil)
        unit = interpolate(segment, rhigh)
        trim_step = interpolate(step, rhigh)
        best = -CODES
        for index in range(count):
            code = (target - (base + index * size) * unit) / trim_step
            best = max(best, min(code, CODES - code))
        worst = min(worst, best)
    return worst


def main():
    models = arm_models(run_deck())
    need, segment, step = models
    typical_segment = interpolate(segment, 1360)
    typical_step = interpolate(step, 1360)

    # ------------------------------------------------------------ extremes
    print("needed Rn in typical-unit kOhm, rsil and rhigh independent:")
    for rsil in RSIL:
        for rhigh in RHIGH:
            typical_units = (interpolate(need, rsil) / interpolate(segment, rhigh)
                             * typical_segment)
            print(f"  rsil {rsil:5.2f}  rhigh {rhigh:6.0f}  {typical_units:7.1f}")

    # ------------------------------------------------------------ fewest ranges
    # Base and step are whole fixed segments, so that the coarse sections are
    # drawn from the same unit as the fixed part and track it.
    for count in range(1, 8):
        options = []
        for size in range(1, 12):
            for base in range(1, 33):
                margin = worst_margin(models, base, size, count)
                if margin >= MARGIN:
                    options.append((margin, base, size))
        if options:
            break
    print(f"\nfewest ranges: {count}")
    lowest = interpolate(need, RSIL[0]) / interpolate(segment, RHIGH[1]) * typical_segment
    highest = interpolate(need, RSIL[1]) / interpolate(segment, RHIGH[0]) * typical_segment
    window = (CODES - 2 * MARGIN) * min(
        interpolate(step, rhigh) / interpolate(segment, rhigh) * typical_segment
        for rhigh in RHIGH)
    print(f"  step from {(highest - lowest - window) / (count - 1):.1f} "
          f"to {window:.1f} kOhm, typical")
    print(f"  {'base seg':>8}  {'step seg':>8}  {'step kOhm':>9}  {'codes':>6}  {'margin':>6}")
    for margin, base, size in sorted(options, key=lambda option: (-option[0], option[1])):
        print(f"  {base:8d}  {size:8d}  {size * typical_segment:9.1f}  "
              f"{size * typical_segment / typical_step:6.1f}  {margin:6.2f}")

    # ------------------------------------------------------------ proposal
    margin, base, size = max(options, key=lambda option: option[0])
    print(f"\nproposal: base {base} segments, {count} ranges of step {size} segments")
    print(f"  fixed Rn {', '.join(f'{(base + index * size) * typical_segment:.0f}' for index in range(count))} kOhm, typical")
    print(f"  worst end margin {margin:.2f} codes")


if __name__ == "__main__":
    main()
