"""Line error of the peak detector, read from the detector bench's run log."""

import os
import pathlib
import sys

import numpy as np

# Line fitted at typical with --fit, from signoff sim of the detector bench at tt (schematic).
SLOPE = 0.2515
OFFSET = -0.04052

POINTS = 54
SWING_MIN = 0.3
SWING_MAX = 0.8


def read_points(log_path):
    if not log_path.is_file():
        raise SystemExit(f"detector_line: no run log at {log_path}")
    swings, levels = [], []
    for line in log_path.read_text().splitlines():
        if not line.startswith("detpoint"):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise SystemExit(f"detector_line: unparsed line: {line!r}")
        try:
            swing, level = float(fields[4]), float(fields[5])
        except ValueError:
            raise SystemExit(f"detector_line: unparsed line: {line!r}")
        swings.append(swing)
        levels.append(level)
    if len(swings) != POINTS:
        raise SystemExit(f"detector_line: {len(swings)} points in {log_path}, expected {POINTS}")
    swings, levels = np.array(swings), np.array(levels)
    if swings.min() < 0.95 * SWING_MIN or swings.max() > 1.05 * SWING_MAX:
        raise SystemExit("detector_line: swings outside 0.3 to 0.8 V peak differential")
    return swings, levels


def fit(swings, levels):
    # Weighted by 1/level, so the fit balances the relative error that the row judges.
    slope, offset = np.polyfit(swings, levels, 1, w=1 / np.abs(levels))
    return slope, offset


def line_error_pct(swings, levels, slope, offset):
    line = slope * swings + offset
    if np.any(line <= 0):
        raise SystemExit("detector_line: fitted line is not positive over the range")
    return float(np.max(np.abs(levels - line) / line) * 100)


def main(argv):
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    swings, levels = read_points(run_dir / "run.log")
    if "--fit" in argv:
        slope, offset = fit(swings, levels)
        print(f"fitted slope {slope:.4f} offset {offset:.5f}")
        return
    print(f"line_err_pct = {line_error_pct(swings, levels, SLOPE, OFFSET):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
