#------------------------------------------------------------------------------
# standin.py   A bench deck run around a stand-in for the macro
#------------------------------------------------------------------------------
"""Runs a bench deck as it stands, with its includes inlined as signoff hands
it to ngspice, around a stand-in subcircuit regard whose outputs are set by
the test, so that the deck's figures have known answers."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PORTS = "vdd vss trim0 trim1 trim2 trim3 por_n vdd_lv por_n_lv por_lv"


def inlined(path):
    """The deck with every .include replaced by its file, relative to the
    including file."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            lines += inlined(Path(path).parent / match.group(1)).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(folder, bench, macro, parameters=""):
    """ngspice on the bench with the stand-in macro (a .subckt regard ...
    text) at tt: the printed 'name = value' figures, and the whole output."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    osdi = "\n".join(f"osdi {PDK / 'osdi' / name}" for name in
                     ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi + "\n")
    head = (f"* {bench} with a stand-in macro\n"
            f".lib {PDK / 'models' / 'cornerMOShv.lib'} mos_tt\n"
            f".lib {PDK / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
            + parameters + macro)
    body = inlined(BENCHES / bench).split("\n", 1)[1]
    deck = folder / "run.sp"
    deck.write_text(head + body)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=600)
    output = done.stdout + done.stderr
    figures = {}
    for line in output.splitlines():
        match = re.match(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output
