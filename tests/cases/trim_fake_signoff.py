#------------------------------------------------------------------------------
# trim_fake_signoff.py   Stand-in signoff sim for the trim search tests
#------------------------------------------------------------------------------
# Writes the trim bench's result as trim/search.py --check would: code 3 - trimset,
# and no bracket for trimset 8.
import argparse
import json
import sys
import tomllib
from pathlib import Path

parser = argparse.ArgumentParser()
parser.add_argument("sim")
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("--corner")
parser.add_argument("--at", action="append")
parser.add_argument("-j")
parser.add_argument("--out")
options = parser.parse_args()

corner = next(corner for corner in tomllib.loads(Path(options.config).read_text())["corner"]
              if corner["name"] == options.corner)
trimset = corner["params"]["trimset"]
folder = Path(options.out, "spec", "trim", f"{options.corner}_temp_27.0_vdd_3.3")
folder.mkdir(parents=True)

# result
if trimset == 8:
    result = {"trimset": trimset, "code": None, "rises": [],
              "failure": "no bracket, code -8 releases by 2.78 V"}
else:
    result = {"trimset": trimset, "code": 3 - trimset, "rises": [{}] * 4,
              "vth_high_untrimmed": 2.9, "vth_high_trimmed": 2.77,
              "step": 0.04, "step_codes": [2 - trimset, 3 - trimset]}
(folder / "trim.json").write_text(json.dumps(result))
print(f"trim {options.corner}: done")
sys.exit(1 if result["code"] is None else 0)
