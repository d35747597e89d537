#------------------------------------------------------------------------------
# plot_powerup.py   Power-up and dip waveforms of the function bench
#------------------------------------------------------------------------------
"""Writes doc/powerup_tt.png from the function bench at tt, on the netlist that signoff simulates (the extracted layout).

The deck is the one that signoff sim writes for the bench, rerun with the supply, por_n
and por_n_lv saved to a text file.
"""
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT   = Path(__file__).resolve().parent.parent
OUT    = ROOT / "build" / "plots"
FIGURE = ROOT / "doc" / "powerup_tt.png"


def main():
    subprocess.run(["signoff", "sim", "signoff/regard.toml", "function", "--corner", "tt",
                    "--at", "vdd=3.3", "-j", "1", "--out", str(OUT)], cwd=ROOT, check=True)
    run = OUT / "spec" / "function" / "tt_vdd_3.3"
    deck = (run / "run.sp").read_text()
    waves = run / "waves.txt"
    deck = deck.replace("\n.end", "\n.control\nrun\nwrdata waves.txt v(vddp) v(por_n) v(por_n_lv)\nquit\n.endc\n.end")
    (run / "plot.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(OUT / "spice"), PDK="ihp-sg13g2")
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run, env=environment, check=True,
                   stdout=subprocess.DEVNULL)

    # wrdata writes time and value pairs for each vector
    time, supply, output, core = [], [], [], []
    for line in waves.read_text().split("\n"):
        words = line.split()
        if len(words) == 6:
            time.append(float(words[0]) * 1e6)
            supply.append(float(words[1]))
            output.append(float(words[3]))
            core.append(float(words[5]))
    if len(time) < 100:
        sys.exit("plot_powerup: the rerun wrote no waveform")

    figure, axes = plot.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(time, supply, label="VDD at the pin")
    axes.plot(time, output, label="por_n")
    axes.plot(time, core, label="por_n_lv (vdd_lv 1.2 V)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("REGARD function bench, tt, 3.3 V, extracted layout (doc/plot_powerup.py)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(FIGURE)


if __name__ == "__main__":
    main()
