"""Line error and dead-tank levels of the peak detector, read from the detector bench's run log."""

import os
import pathlib
import sys

import numpy as np

# Line fitted at typical with make detector-fit, from the detector bench at tt (schematic).
SLOPE = 0.3359
OFFSET = -0.00053

AMPLITUDES = (0.0, 0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
BIASES = 3
SWING_MIN = 0.3
SWING_MAX = 0.8
LIVE_AMPLITUDE = 0.15
START_LIMIT_V = 1e-3
SETTLE_LIMIT = 2e-3
FIELDS = 11


def read_points(log_path):
    """Rows of (bias, amplitude, swing, level) from the detpoint lines, after the run's own checks."""
    if not log_path.is_file():
        raise SystemExit(f"detector_line: no run log at {log_path}")
    rows = []
    for line in log_path.read_text().splitlines():
        if not line.startswith("detpoint"):
            continue
        fields = line.split()
        if len(fields) != FIELDS:
            raise SystemExit(f"detector_line: unparsed line: {line!r}")
        try:
            bias, amplitude, swing, level, early, *start_errors = map(float, fields[1:])
        except ValueError:
            raise SystemExit(f"detector_line: unparsed line: {line!r}")

        # Each point must start from its DC operating point and end settled.
        if max(start_errors) > START_LIMIT_V:
            raise SystemExit(f"detector_line: point at {amplitude} V, {bias} A starts "
                             f"{max(start_errors) * 1e3:.2f} mV off its operating point")
        if abs(level - early) > SETTLE_LIMIT * max(abs(level), 0.01):
            raise SystemExit(f"detector_line: point at {amplitude} V, {bias} A still moves "
                             f"from {early:.5f} to {level:.5f} V")
        rows.append((bias, amplitude, swing, level))
    expected = BIASES * len(AMPLITUDES)
    if len(rows) != expected:
        raise SystemExit(f"detector_line: {len(rows)} points in {log_path}, expected {expected}")
    rows = np.array(rows)
    if sorted(set(rows[:, 1])) != sorted(AMPLITUDES) or len(set(rows[:, 0])) != BIASES:
        raise SystemExit("detector_line: the points do not cover every amplitude at every bias")
    return rows


def line_points(rows):
    inside = rows[:, 1] >= SWING_MIN
    swings, levels = rows[inside, 2], rows[inside, 3]
    if swings.min() < 0.95 * SWING_MIN or swings.max() > 1.05 * SWING_MAX:
        raise SystemExit("detector_line: swings outside 0.3 to 0.8 V peak differential")
    return swings, levels


def fit(swings, levels):
    # Weighted by 1/level, so the fit balances the relative error that the row judges.
    slope, offset = np.polyfit(swings, levels, 1, w=1 / np.abs(levels))
    return float(slope), float(offset)


def line_error_pct(swings, levels, slope, offset):
    line = slope * swings + offset
    if np.any(line <= 0):
        raise SystemExit("detector_line: fitted line is not positive over the range")
    return float(np.max(np.abs(levels - line) / line) * 100)


def dead_and_live(rows):
    """Highest reading with no swing and lowest at the smallest live swing, over the biases."""
    dead = rows[rows[:, 1] == 0.0, 3]
    live = rows[rows[:, 1] == LIVE_AMPLITUDE, 3]
    if np.any(np.abs(rows[rows[:, 1] == 0.0, 2]) > 1e-3):
        raise SystemExit("detector_line: the zero-swing points carry a swing")
    return float(dead.max()), float(live.min())


def main(argv):
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_points(run_dir / "run.log")
    swings, levels = line_points(rows)
    if "--fit" in argv:
        slope, offset = fit(swings, levels)
        print(f"fitted slope {slope:.4f} offset {offset:.5f}")
        return
    dead, live = dead_and_live(rows)
    print(f"line_err_pct = {line_error_pct(swings, levels, SLOPE, OFFSET):.3f}")
    print(f"zero_swing_mv = {dead * 1e3:.2f}")
    print(f"low_swing_mv = {live * 1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
