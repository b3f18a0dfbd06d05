"""Tuning figures from the tuning bench's run log: range, cover and band overlap."""

import os
import pathlib
import sys

import numpy as np

CODES = 8
TUNES = (0.2, 0.6, 1.0)
BAND_LOW_GHZ = 9.6
BAND_HIGH_GHZ = 10.4
SWING_MIN = 0.15


def read_points(log_path):
    if not log_path.is_file():
        raise SystemExit(f"tuning_cover: no run log at {log_path}")
    table = {}
    for line in log_path.read_text().splitlines():
        if not line.startswith("tunepoint"):
            continue
        fields = line.split()
        try:
            code, tune, freq, swing = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise SystemExit(f"tuning_cover: unparsed line: {line!r}")
        if len(fields) != 5:
            raise SystemExit(f"tuning_cover: unparsed line: {line!r}")
        if swing < SWING_MIN:
            raise SystemExit(f"tuning_cover: code {code} at vtune {tune} swings {swing:.3f} V, under {SWING_MIN} V")
        table[(code, round(tune, 3))] = freq
    missing = [(c, t) for c in range(CODES) for t in TUNES if (c, round(t, 3)) not in table]
    if missing:
        raise SystemExit(f"tuning_cover: missing points {missing}")
    return np.array([[table[(c, round(t, 3))] for t in TUNES] for c in range(CODES)])


def monotonic_span(freqs):
    # Longest run of rising points from vtune 0.2 upwards; a fold or a flat stretch ends the band.
    best = (freqs[0], freqs[0])
    start = 0
    for index in range(1, len(freqs) + 1):
        if index == len(freqs) or freqs[index] <= freqs[index - 1]:
            low, high = freqs[start], freqs[index - 1]
            if high - low > best[1] - best[0]:
                best = (low, high)
            start = index
    return best


def cover_pct(spans):
    edges = sorted(spans)
    covered = 0.0
    reach = BAND_LOW_GHZ
    for low, high in edges:
        low, high = max(low, reach), min(high, BAND_HIGH_GHZ)
        if high > low:
            covered += high - low
            reach = high
    return 100 * covered / (BAND_HIGH_GHZ - BAND_LOW_GHZ)


def smallest_overlap_mhz(spans):
    # Code 0 is the highest band, so band k+1 must reach above the bottom of band k.
    return min(1000 * (spans[code + 1][1] - spans[code][0]) for code in range(CODES - 1))


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    freqs = read_points(run_dir / "run.log")
    spans = [monotonic_span(row) for row in freqs]
    print(f"f_low_ghz = {freqs.min():.4f}")
    print(f"f_high_ghz = {freqs.max():.4f}")
    print(f"cover_pct = {cover_pct(spans):.2f}")
    print(f"band_overlap_mhz = {smallest_overlap_mhz(spans):.1f}")
    gains = [(row[2] - row[0]) / 0.8 * 1000 for row in freqs]
    print(f"kvco_min_mhz_per_v = {min(gains):.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains):.1f}")


if __name__ == "__main__":
    main()
