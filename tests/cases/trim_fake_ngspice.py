#------------------------------------------------------------------------------
# trim_fake_ngspice.py   Stand-in ngspice for the trim search tests
#------------------------------------------------------------------------------
# Release threshold 2.95 V (or TRIM_FAKE_UNTRIMMED) - 37.5 mV a code step;
# TRIM_FAKE_ERROR logs an error.
import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
code = int(re.search(r"^\.param code = (-?\d+)$", deck, re.MULTILINE).group(1))
threshold = float(os.environ.get("TRIM_FAKE_UNTRIMMED", "2.95")) - 0.0375 * code

# log
print("\nNote: No compatibility mode selected!\n")
print("  Measurements for Transient Analysis\n")
if os.environ.get("TRIM_FAKE_ERROR"):
    print("doAnalyses: TRAN:  Timestep too small; time = 5e-05")
    print("tran simulation(s) aborted")
    sys.exit(0)
if "judged at its end" in deck:
    target = float(re.search(r"pwl\(0 0 \S+ (\S+)\)", deck).group(1))
    print(f"por_end             =  {target if threshold <= target else 0.0:e}")
    print(f"half_end            =  {target / 2:e}")
else:
    print(f"vth_high            =  {threshold:e}")
