import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from weyhybrid.decisions import FLASH_THRESHOLDS
from weyhybrid.thresholds import read_slice_decisions, threshold_gain, trip_point

# each slice logs its decisions against the residue offset from its nominal threshold
found = read_slice_decisions(Path(os.environ["SIGNOFF_DIR"]) / "run.log")
trips = []
for index, nominal in enumerate(FLASH_THRESHOLDS):
    offset, half_width = trip_point(*found[index])
    trips.append(nominal + offset)
    print(f"threshold_{index}_mv = {1000 * (nominal + offset):.3f}")
    print(f"error_{index}_mv = {1000 * offset:.3f}")
    print(f"bracket_{index}_mv = {1000 * half_width:.3f}")
print(f"threshold_gain = {threshold_gain(FLASH_THRESHOLDS, trips):.5f}")
