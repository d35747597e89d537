#------------------------------------------------------------------------------
# floor_cases.py   Writes the synthetic floor.txt cases for tests/test_floor.py
#------------------------------------------------------------------------------
# Run from anywhere: python3 tests/cases/floor_cases.py. Each case is a wrdata
# file as benches/floor.sp writes it (time, v(vddp), v(por_n) with a header),
# VDD on a 10 mV grid, 100 ms for a 0-3.3 V rise, then a 100 us hold.
from pathlib import Path

HERE  = Path(__file__).resolve().parent
STEP  = 0.01            # V a row
RATE  = 3.3 / 100e-3    # V/s, the bench's 100 ms rise
TOP   = 3.3
HOLD  = 100e-6


def rise(levels):
    """Rows (time, vdd) through the listed VDD corners, STEP apart."""
    rows, time, vdd = [], 0.0, levels[0]
    for target in levels[1:]:
        sign = 1 if target > vdd else -1
        while abs(target - vdd) > STEP / 2:
            vdd = round(vdd + sign * STEP, 6)
            time += STEP / RATE
            rows.append((time, vdd))
    rows.append((time + HOLD, vdd))
    return rows


def write(name, rows, por, header="time v(vddp) v(por_n)", swap=False):
    lines = [" " + "  ".join(f"{word:<16}" for word in header.split())]
    for time, vdd in rows:
        values = (time, por(time, vdd), vdd) if swap else (time, vdd, por(time, vdd))
        lines.append(" " + "  ".join(f"{value:.6e}" for value in values))
    (HERE / name).write_text("\n".join(lines) + "\n")


def follows_until(limit, release=2.7):
    """por_n follows VDD up to limit, low until the release, then high."""
    return lambda t, vdd: vdd if vdd <= limit + 1e-9 or vdd >= release - 1e-9 else 0.0


if __name__ == "__main__":
    up = rise([0.0, TOP])
    # por_n follows VDD to 0.4 V, low until a release at 2.7 V: floor 0.4
    write("floor_follow.txt", up, follows_until(0.4))
    # the same with the columns of VDD and por_n swapped in the file
    write("floor_swapped.txt", up, follows_until(0.4),
          header="time v(por_n) v(vddp)", swap=True)
    # por_n held low from the start: floor 0
    write("floor_held.txt", up, lambda t, vdd: vdd if vdd >= 2.7 - 1e-9 else 0.0)
    # two stretches, the higher one last: follows to 0.25 V, low, follows
    # from 0.3 to 0.4 V, low until 2.7 V: floor 0.4
    write("floor_high_last.txt", up,
          lambda t, vdd: vdd if vdd <= 0.25 + 1e-9 or 0.3 - 1e-9 <= vdd <= 0.4 + 1e-9
          or vdd >= 2.7 - 1e-9 else 0.0)
    # two stretches, the higher one first: VDD to 0.6 V with por_n following
    # to 0.4 V, back to 0.1 V and up again with por_n following to 0.25 V, low
    # until 2.7 V: floor 0.4
    dip = rise([0.0, 0.6, 0.1, TOP])
    t_back = next(t for t, vdd in dip if vdd == 0.6)
    write("floor_high_first.txt", dip,
          lambda t, vdd: vdd if (t <= t_back and vdd <= 0.4 + 1e-9)
          or (t > t_back and vdd <= 0.25 + 1e-9) or vdd >= 2.7 - 1e-9 else 0.0)
    # no release: por_n low to the end
    write("floor_no_release.txt", up, follows_until(0.4, release=9.9))
    # por_n never held: it follows VDD all the way
    write("floor_never_held.txt", up, lambda t, vdd: vdd)
    # garbled: one value unreadable, a row short of a column, a header
    # without por_n, and an empty file
    lines = (HERE / "floor_follow.txt").read_text().splitlines()
    (HERE / "floor_garbled.txt").write_text(
        "\n".join(lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:]) + "\n")
    (HERE / "floor_short_row.txt").write_text(
        "\n".join(lines[:40] + [lines[40].rsplit(None, 1)[0]] + lines[41:]) + "\n")
    (HERE / "floor_header.txt").write_text(
        "\n".join([" time  v(vddp)  v(out)"] + lines[1:]) + "\n")
    (HERE / "floor_empty.txt").write_text("")
