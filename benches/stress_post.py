"""Runs the stress checker on the raw file that the stress and ramp benches write.

Every deep n-well is tied to VDDA. The kit's p-well/deep-n-well diode models are left out of
the netlists because they upset the operating point in ngspice 45.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bagstack import stress  # noqa: E402

run_dir = os.environ["SIGNOFF_DIR"]
raw = sys.argv[1] if len(sys.argv) > 1 else "stress.raw"
sys.exit(stress.main([os.path.join(run_dir, "run.sp"), os.path.join(run_dir, raw), "--substrate", "0", "--dnw", "vdda"]))
