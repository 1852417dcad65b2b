import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid.thresholds import read_decisions, trip_point

# the deck logs each decision against the input offset from the nominal threshold
inputs, outcomes = read_decisions(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
trip, half_width = trip_point(inputs, outcomes)
print(f"threshold_error_mv = {1000 * trip:.3f}")
print(f"bracket_mv = {1000 * half_width:.3f}")
