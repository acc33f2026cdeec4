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

import math
import os
import shutil
import subprocess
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
RANGES = 7                # most coarse ranges searched
ROWS = 13
KEYS = ("rsil", "rhigh", "segments", "need", "rn0", "step")


def run_deck():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    with tempfile.TemporaryDirectory(prefix="coarse_range_") as folder:
        shutil.copy(DECK, folder)
        shutil.copy(root / KIT / "libs.tech/ngspice/.spiceinit", folder)
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=env,
                              capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join(done.stderr.splitlines()[-20:])
        raise RuntimeError(f"ngspice exited {done.returncode} on {DECK.name}:\n{tail}")
    return parse_rows(done.stdout)


def parse_rows(text):
    """One dict per `row` line, keyed by the words before each value.

    A row line reads `row <index> key value key value ...`, so the index is
    the value of the key `row` and the line has an even number of words.
    """
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "row":
            continue
        if len(words) % 2:
            raise ValueError(f"key without a value in {DECK.name} output: {line!r}")
        row = {}
        for key, value in zip(words[::2], words[1::2]):
            # float() also takes nan and inf
            try:
                row[key] = float(value)
                garbled = not math.isfinite(row[key])
            except ValueError:
                garbled = True
            if garbled:
                raise ValueError(f"{key} {value!r} is not a number in {DECK.name} output: {line!r}")
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise ValueError(f"no {', '.join(missing)} in {DECK.name} output: {line!r}")
        rows.append(row)
    if len(rows) != ROWS:
        raise ValueError(f"expected {ROWS} rows from {DECK.name}, found {len(rows)}")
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
    for name, pair in (("rhigh", rhigh_alone), ("rsil", rsil_alone)):
        if len(pair) != 2:
            raise ValueError(f"expected 2 rows of {SEGMENTS} segments that move {name} "
                             f"alone, found {len(pair)}")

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


def fewest_ranges(models, margin=MARGIN):
    """Fewest ranges that keep margin codes free, with every option at that count.

    Base and step are whole fixed segments, so that the coarse sections are
    drawn from the same unit as the fixed part and track it.
    """
    for count in range(1, RANGES + 1):
        options = []
        for size in range(1, 12):
            for base in range(1, 33):
                worst = worst_margin(models, base, size, count)
                if worst >= margin:
                    options.append((worst, base, size))
        if options:
            return count, options
    raise ValueError(f"no choice of up to {RANGES} ranges keeps {margin} codes free")


def best_option(options):
    return max(options, key=lambda option: option[0])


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
    count, options = fewest_ranges(models)
    print(f"\nfewest ranges: {count}")
    lowest = interpolate(need, RSIL[0]) / interpolate(segment, RHIGH[1]) * typical_segment
    highest = interpolate(need, RSIL[1]) / interpolate(segment, RHIGH[0]) * typical_segment
    window = (CODES - 2 * MARGIN) * min(
        interpolate(step, rhigh) / interpolate(segment, rhigh) * typical_segment
        for rhigh in RHIGH)
    if count > 1:
        print(f"  step from {(highest - lowest - window) / (count - 1):.1f} "
              f"to {window:.1f} kOhm, typical")
    print(f"  {'base seg':>8}  {'step seg':>8}  {'step kOhm':>9}  {'codes':>6}  {'margin':>6}")
    for margin, base, size in sorted(options, key=lambda option: (-option[0], option[1])):
        print(f"  {base:8d}  {size:8d}  {size * typical_segment:9.1f}  "
              f"{size * typical_segment / typical_step:6.1f}  {margin:6.2f}")

    # ------------------------------------------------------------ proposal
    margin, base, size = best_option(options)
    print(f"\nproposal: base {base} segments, {count} ranges of step {size} segments")
    print(f"  fixed Rn {', '.join(f'{(base + index * size) * typical_segment:.0f}' for index in range(count))} kOhm, typical")
    print(f"  worst end margin {margin:.2f} codes")


if __name__ == "__main__":
    main()
