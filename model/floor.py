#------------------------------------------------------------------------------
# floor.py   Lowest VDD from which por_n is valid, from the floor bench's data
#------------------------------------------------------------------------------
"""Post script of the floor bench (benches/floor.sp).

Reads floor.txt, the bench's wrdata of time, v(vddp) and v(por_n) with their
names in a header line, from $SIGNOFF_DIR (or the file named as the one
argument), and prints:

    floor_v      the highest VDD before the release at which por_n was not
                 held below VDD/2 (por_n >= VDD/2), taken at the crossing
                 where por_n - VDD/2 turns negative; from this VDD por_n stays
                 below VDD/2 until the release. 0 when it never was.
    vdd_release  VDD at the release: the last rise of por_n through VDD/2,
                 after which por_n stays above VDD/2 to the end of the record
                 (the bench ends on a hold at full supply).

Exits non-zero with a message on a missing, empty or garbled file and when
no release is seen.
"""
import math
import os
import re
import sys
from pathlib import Path

DATA    = "floor.txt"
COLUMNS = ("time", "v(vddp)", "v(por_n)")
NUMBER  = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FloorError(Exception):
    """A data file that cannot be read, or a record with no release."""


#------------------------------------------------------------------------------
# data
#------------------------------------------------------------------------------
def read_data(path):
    """(time, vdd, por_n) rows of a wrdata file with a header of names, the
    columns found by name, time rising."""
    path = Path(path)
    if not path.is_file():
        raise FloorError(f"no data file {path}")
    lines = [text for text in path.read_text().splitlines() if text.strip()]
    if not lines:
        raise FloorError(f"{path.name}: empty")
    names = lines[0].lower().split()
    missing = [name for name in COLUMNS if name not in names]
    if missing or len(set(names)) != len(names):
        raise FloorError(f"{path.name}: header garbled, needs {' '.join(COLUMNS)}: "
                         f"{lines[0].strip()}")
    where = [names.index(name) for name in COLUMNS]
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(names) or not all(NUMBER.fullmatch(f) for f in fields):
            raise FloorError(f"{path.name}, line {number}: garbled: {text.strip()}")
        row = tuple(float(fields[i]) for i in where)
        if not all(math.isfinite(value) for value in row):
            raise FloorError(f"{path.name}, line {number}: not finite: {text.strip()}")
        if rows and row[0] <= rows[-1][0]:
            raise FloorError(f"{path.name}, line {number}: time does not rise")
        rows.append(row)
    if len(rows) < 2:
        raise FloorError(f"{path.name}: fewer than two points")
    return rows


#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------
def crossing(a, b):
    """VDD where por_n - VDD/2 passes 0 between rows a and b, linear."""
    margin_a, margin_b = a[2] - a[1] / 2, b[2] - b[1] / 2
    share = 0.0 if margin_a == margin_b else margin_a / (margin_a - margin_b)
    return a[1] + share * (b[1] - a[1])


def floor_and_release(rows):
    """(floor_v, vdd_release) of rows (time, vdd, por_n)."""
    held = [row[2] < row[1] / 2 for row in rows]
    if held[-1]:
        raise FloorError("no release: por_n is below VDD/2 at the end of the record")
    rises = [i for i in range(1, len(rows)) if held[i - 1] and not held[i]]
    if not rises:
        raise FloorError("no release: por_n was never held below VDD/2")
    release = rises[-1]
    vdd_release = crossing(rows[release - 1], rows[release])
    # every point before the release where por_n was not held, and the VDD
    # where each such stretch ends
    levels = [0.0]
    for i in range(release - 1):
        if not held[i]:
            levels.append(rows[i][1])
            if held[i + 1]:
                levels.append(crossing(rows[i], rows[i + 1]))
    return max(levels), vdd_release


def main(argv):
    if len(argv) > 1:
        print("usage: floor.py [DATA]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"], DATA)
    else:
        print("floor.py: no data file named and SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    try:
        floor_v, vdd_release = floor_and_release(read_data(path))
    except FloorError as error:
        print(f"floor.py: {error}", file=sys.stderr)
        return 1
    print(f"floor_v = {floor_v:.4f}")
    print(f"vdd_release = {vdd_release:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
