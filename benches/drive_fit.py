"""drive: lag of the wien_bridge drive behind its clocks at three temperatures, and its drift."""

import os
import sys
from pathlib import Path

from cavlet.sensor_phase import PhaseError, drive_lags

# The temperatures of the deck's loop, coldest first
TEMPERATURES = (-40, 27, 85)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("drive_fit: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    try:
        lags = drive_lags(Path(folder), TEMPERATURES)
    except PhaseError as failure:
        print(f"drive_fit: {failure}", file=sys.stderr)
        return 1

    for celsius, lag in zip(lags.temperatures, lags.lags_mdeg):
        print(f"lag_mdeg = {lag:.4f}")
        print(f"drive_fit: {lag:.4f} mdeg at {celsius:g} C")
    print(f"drift_mdeg = {lags.drift_mdeg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
