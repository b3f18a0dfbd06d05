import pathlib
import sys

import numpy as np

CODES = 8
TUNES = (0.2, 0.6, 1.0)
BAND_LOW_GHZ = 9.6
BAND_HIGH_GHZ = 10.4
SWING_MIN = 0.15
SLOW_NODES = ("tgate", "vgf", "vgfl", "dtail", "ct")
START_TOLERANCE_V = 1e-3
FREQ_SETTLE_GHZ = 1e-3
SWING_SETTLE = 0.01
# Read windows of each vtune level, as timed by the PWL source in tuning.sp.
WINDOWS = {1.0: (5e-9, 7e-9), 0.2: (14e-9, 16e-9), 0.6: (26e-9, 28e-9)}


def fail(message):
    raise SystemExit(f"tuning_cover: {message}")


def parse(log_path):
    if not log_path.is_file():
        fail(f"no run log at {log_path}")
    dc, start, points = {}, {}, {}
    for line in log_path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("dcpoint", "startpoint", "tunepoint"):
            continue
        try:
            if fields[0] == "tunepoint":
                if len(fields) != 8:
                    raise ValueError
                code, tune = int(fields[1]), round(float(fields[2]), 3)
                points[(code, tune)] = tuple(float(value) for value in fields[3:])
            else:
                if len(fields) != 4:
                    raise ValueError
                table = dc if fields[0] == "dcpoint" else start
                table[(int(fields[1]), fields[2])] = float(fields[3])
        except ValueError:
            fail(f"unparsed line: {line!r}")
    return dc, start, points


def check_start(dc, start):
    # Every code must begin its transient at its own operating point.
    for code in range(CODES):
        for node in SLOW_NODES:
            if (code, node) not in dc or (code, node) not in start:
                fail(f"code {code} has no start check of {node}")
            offset = start[(code, node)] - dc[(code, node)]
            if abs(offset) > START_TOLERANCE_V:
                fail(f"code {code} starts with {node} {1000 * offset:+.2f} mV off its DC value")


def check_settled(label, freq_early, freq_late, swing_early, swing_late, stop=fail):
    """Stops through `stop` unless the tank swings and a point's two windows agree."""
    if min(swing_early, swing_late) < SWING_MIN:
        stop(f"{label} swings {min(swing_early, swing_late):.3f} V, under {SWING_MIN} V")
    if abs(freq_late - freq_early) > FREQ_SETTLE_GHZ:
        stop(f"{label} has not settled: {freq_early:.5f} then {freq_late:.5f} GHz")
    if abs(swing_late - swing_early) > SWING_SETTLE * swing_late:
        stop(f"{label} has not settled: swing {swing_early:.4f} then {swing_late:.4f} V")


def settled_frequency(code, tune, point):
    freq_early, freq_late, swing_early, swing_late, end = point
    low, high = WINDOWS[tune]
    if not low < end <= high:
        fail(f"code {code} at vtune {tune} was read at {end * 1e9:.2f} ns, outside its window")
    check_settled(f"code {code} at vtune {tune}", freq_early, freq_late, swing_early, swing_late)
    return freq_late


def read_points(log_path):
    dc, start, points = parse(log_path)
    missing = [(c, t) for c in range(CODES) for t in TUNES if (c, t) not in points]
    if missing:
        fail(f"missing points {missing}")
    check_start(dc, start)
    return np.array([[settled_frequency(c, t, points[(c, t)]) for t in TUNES] for c in range(CODES)])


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
    covered = 0.0
    reach = BAND_LOW_GHZ
    for low, high in sorted(spans):
        low, high = max(low, reach), min(high, BAND_HIGH_GHZ)
        if high > low:
            covered += high - low
            reach = high
    return 100 * covered / (BAND_HIGH_GHZ - BAND_LOW_GHZ)


def smallest_overlap_mhz(spans):
    # Code 0 is the highest band, so band k+1 must reach above the bottom of band k.
    return min(1000 * (spans[code + 1][1] - spans[code][0]) for code in range(CODES - 1))


def report(log_path):
    freqs = read_points(log_path)
    spans = [monotonic_span(row) for row in freqs]
    for code, row in enumerate(freqs):
        print(f"code {code} at vtune 0.2, 0.6 and 1.0 V: " + ", ".join(f"{freq:.4f}" for freq in row) + " GHz")
    print(f"f_low_ghz = {freqs.min():.4f}")
    print(f"f_high_ghz = {freqs.max():.4f}")
    print(f"cover_pct = {cover_pct(spans):.2f}")
    print(f"band_overlap_mhz = {smallest_overlap_mhz(spans):.1f}")
    gains = [(row[2] - row[0]) / 0.8 * 1000 for row in freqs]
    print(f"kvco_min_mhz_per_v = {min(gains):.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains):.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: tuning_cover.py TUNING_LOG")
    report(pathlib.Path(sys.argv[1]))
