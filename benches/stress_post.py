"""Runs the stress checker on the raw file that the stress and ramp benches write.

Every deep n-well is tied to VDDA. The kit's p-well/deep-n-well diode models are left out of
the netlists because they upset the operating point in ngspice 45.
"""
import os
import sys

from bagstack import stress

run_dir = os.environ["SIGNOFF_DIR"]
raw = sys.argv[1] if len(sys.argv) > 1 else "stress.raw"
sys.exit(stress.main([os.path.join(run_dir, "run.sp"), os.path.join(run_dir, raw), "--substrate", "0", "--dnw", "vdda"]))
