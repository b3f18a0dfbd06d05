import argparse
import io
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import detector_line  # noqa: E402
import tuning_cover  # noqa: E402
from model import tank  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DPI = 100
WIDTH_IN = 8.0

# PHASE NOISE
NEAR_HZ = 1e5
FAR_HZ = 1e6
OFFSET_LABELS = {FAR_HZ: "1mhz", NEAR_HZ: "100khz"}
PN_LIMITS_DBC = {FAR_HZ: -102.0, NEAR_HZ: -80.0}
PN_SPAN_HZ = (1e4, 1e7)
# The sources are printed to 0.1 dB, so their sum may miss the run's figure by a few hundredths.
PN_SUM_TOLERANCE_DB = 0.2
SOURCE_LINE = re.compile(r"^pnoise: source (\S+): (.*)$")
SOURCE_TERM = re.compile(r"^(?:(-?\d+(?:\.\d*)?) dBc/Hz|none) at (\w+)$")

# DETECTOR
DEAD_TANK_MV = 50.0
NOMINAL_BIAS_A = 10e-6

# START-UP
STARTUP_COLUMNS = ("time", "vd", "ct", "en")


def fail(message):
    raise SystemExit(f"plots: {message}")


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"missing input {path}")
    return path


def read_figures(path, names):
    """Values of the 'name = number' lines, each name asked for at least once."""
    figures = {}
    for line in need(path).read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"unparsed line in {path}: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"{path} holds no {', '.join(missing)}, so its run has failed or is incomplete")
    return figures


def save(figure, path):
    # A 256-colour palette cuts each PNG to about a third of its size, most of all the start-up waveform.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True)


# TUNING CURVES
def read_tuning(runs):
    points = {}
    for corner in CORNERS:
        points[corner] = tuning_cover.read_points(need(runs / "tuning" / corner / "tuning.log"))
    return points


def read_models(folder=ROOT / "model" / "params"):
    models, notes = {}, []
    for corner in CORNERS:
        path = folder / f"{corner}.toml"
        if path.is_file():
            models[corner] = tank.TankParameters.read(path)
        else:
            notes.append(f"no {corner}.toml in {shown(folder)}, so no model curve at {corner}")
    return models, notes


def plot_tuning(points, models, path):
    figure, grid = plt.subplots(2, len(CORNERS), figsize=(WIDTH_IN, 7.4), sharex=True,
                                sharey="row", gridspec_kw={"height_ratios": [3, 2]})
    colours = plt.cm.viridis(np.linspace(0, 0.9, tuning_cover.CODES))
    tunes = np.array(tuning_cover.TUNES)
    sweep = np.linspace(tunes.min(), tunes.max(), 81)
    middles = (tunes[1:] + tunes[:-1]) / 2
    for axis, gain_axis, corner in zip(grid[0], grid[1], CORNERS):
        axis.axhspan(tuning_cover.BAND_LOW_GHZ, tuning_cover.BAND_HIGH_GHZ, color="0.9", zorder=0)
        gain_axis.axhspan(350, 1050, color="0.9", zorder=0)
        for code in range(tuning_cover.CODES):
            freqs = np.array(points[corner][code])
            axis.plot(tunes, freqs, "o", color=colours[code], markersize=4, label=f"code {code}")
            gain_axis.plot(middles, np.diff(freqs) * 1000 / np.diff(tunes), "o", color=colours[code],
                           markersize=3)
            if corner in models:
                curve = tank.frequency(models[corner], code, sweep) / 1e9
                axis.plot(sweep, curve, "-", color=colours[code], linewidth=1)
                gain_axis.plot(sweep, np.gradient(curve, sweep) * 1000, "-", color=colours[code], linewidth=1)
        view = "extracted core and model" if corner in models else "extracted core"
        axis.set_title(f"{corner}: {view}", fontsize=10)
        gain_axis.set_xlabel("vtune (V)")
        axis.grid(True, linewidth=0.3)
        gain_axis.grid(True, linewidth=0.3)
    grid[0][0].set_ylabel("frequency (GHz)")
    grid[1][0].set_ylabel("tuning gain (MHz/V)")
    grid[0][-1].legend(fontsize=7, loc="lower right", ncol=2)
    figure.suptitle("Tuning curves and gain over band codes at tt, slow and fast\n"
                    "markers: transistor runs, extracted core (gain as secants); lines: Verilog-A model\n"
                    f"grey: {tuning_cover.BAND_LOW_GHZ} to {tuning_cover.BAND_HIGH_GHZ} GHz and 350 to 1050 MHz/V",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path)


def model_error_mhz(params, freqs):
    tunes = np.array(tuning_cover.TUNES)
    model = np.array([tank.frequency(params, code, tunes) / 1e9 for code in range(len(freqs))])
    return float(np.max(np.abs(model - freqs)) * 1000)


# PHASE NOISE
def read_pnoise(log_path):
    """Per source the linear density at 1 MHz and 100 kHz, and the run's figures."""
    sources = {}
    for line in need(log_path).read_text(errors="replace").splitlines():
        match = SOURCE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        values = {}
        for term in rest.split(","):
            part = SOURCE_TERM.match(term.strip())
            if not part:
                fail(f"unparsed line in {log_path}: {line!r}")
            level, label = part.groups()
            values[label] = 0.0 if level is None else 10 ** (float(level) / 10)
        if set(values) != set(OFFSET_LABELS.values()) or name in sources:
            fail(f"unparsed line in {log_path}: {line!r}")
        sources[name] = (values[OFFSET_LABELS[FAR_HZ]], values[OFFSET_LABELS[NEAR_HZ]])
    if not sources:
        fail(f"{log_path} holds no source lines, so its run has failed or is incomplete")
    figures = read_figures(log_path, ("pn_1mhz_dbc", "pn_100khz_dbc", "freq_ghz"))
    return sources, figures


def split_noise(far, near, far_hz=FAR_HZ, near_hz=NEAR_HZ):
    """Split two densities into a 1/f^2 and a 1/f^3 part, each given at far_hz.

    Returns (part2, part3, clamped). A negative part is set to zero, and the other part is
    then the larger of the two that pass through one point each, so the curve never falls
    below either given value.
    """
    ratio = far_hz / near_hz
    part3 = (near - ratio ** 2 * far) / (ratio ** 3 - ratio ** 2)
    part2 = far - part3
    if part3 < 0:
        return max(far, near / ratio ** 2), 0.0, True
    if part2 < 0:
        return 0.0, max(far, near / ratio ** 3), True
    return part2, part3, False


def noise_curve(part2, part3, offsets, far_hz=FAR_HZ):
    scale = far_hz / np.asarray(offsets, dtype=float)
    return part2 * scale ** 2 + part3 * scale ** 3


def to_dbc(values):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(values)


def check_pnoise_sum(sources, figures, log_path):
    for offset, index in ((FAR_HZ, 0), (NEAR_HZ, 1)):
        total = to_dbc(sum(values[index] for values in sources.values()))
        figure = figures[f"pn_{OFFSET_LABELS[offset]}_dbc"]
        if abs(total - figure) > PN_SUM_TOLERANCE_DB:
            fail(f"the sources in {log_path} add up to {total:.2f} dBc/Hz at "
                 f"{OFFSET_LABELS[offset]}, but the run reads {figure:.2f}")


def plot_pnoise(sources, figures, bench, corner, path):
    offsets = np.geomspace(*PN_SPAN_HZ, 121)
    parts = {name: split_noise(*values) for name, values in sources.items()}
    curves = {name: noise_curve(part2, part3, offsets) for name, (part2, part3, _) in parts.items()}
    total = to_dbc(sum(curves.values()))
    bottom = math.floor((total.min() - 40) / 10) * 10
    top = math.ceil((total.max() + 5) / 10) * 10

    figure, axis = plt.subplots(figsize=(WIDTH_IN, 5.6))
    ranked = sorted(sources, key=lambda name: -sources[name][0])
    colours = plt.cm.tab10.colors
    styles = ("-", "--", ":")
    for index, name in enumerate(ranked):
        level = to_dbc(sources[name][0])
        label = f"{name} ({level:.1f} at 1 MHz)" if np.isfinite(level) else f"{name} (none)"
        axis.semilogx(offsets, to_dbc(curves[name]), color=colours[index % len(colours)],
                      linestyle=styles[index // len(colours) % len(styles)], linewidth=1, label=label)
    axis.semilogx(offsets, total, color="black", linewidth=2.2, label="total")
    axis.plot([FAR_HZ, NEAR_HZ], [figures["pn_1mhz_dbc"], figures["pn_100khz_dbc"]], "ko",
              markersize=5, label="run's figures")
    for offset, limit in PN_LIMITS_DBC.items():
        axis.plot([offset / 1.6, offset * 1.6], [limit, limit], color="red", linewidth=2.5)
        axis.annotate(f"limit {limit:.0f} dBc/Hz", (offset * 1.7, limit), color="red", fontsize=8,
                      va="center")
    axis.set_xlim(*PN_SPAN_HZ)
    axis.set_ylim(bottom, top)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("single-sideband phase noise (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    axis.set_title(f"Phase noise estimate with each source's share, {bench} at {corner}, "
                   f"{figures['freq_ghz']:.2f} GHz, extracted core\n"
                   "estimate from impulse sensitivity and .noise, not a periodic noise analysis",
                   fontsize=10)
    figure.tight_layout()
    save(figure, path)

    notes = ["sources fitted as 1/f^2 plus 1/f^3 through their 1 MHz and 100 kHz values"]
    clamped = sorted(name for name, (_, _, flag) in parts.items() if flag)
    if clamped:
        drawn = [to_dbc(sum(noise_curve(part2, part3, offset) for part2, part3, _ in parts.values()))
                 for offset in (FAR_HZ, NEAR_HZ)]
        notes.append("a negative part was clamped to zero for " + ", ".join(clamped)
                     + ", whose curve passes through one value and above the other")
        notes.append(f"so the drawn total reads {drawn[0]:.1f} dBc/Hz at 1 MHz and "
                     f"{drawn[1]:.1f} dBc/Hz at 100 kHz")
    hidden = sorted(name for name, curve in curves.items() if np.all(to_dbc(curve) < bottom))
    if hidden:
        notes.append(f"below {bottom} dBc/Hz over the whole span: " + ", ".join(hidden))
    return notes


# START-UP
def read_startup(run_dir):
    table_path = need(run_dir / "startup.txt")
    figures = read_figures(run_dir / "run.log", ("startup_ns", "swing_vpk"))
    lines = table_path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != STARTUP_COLUMNS:
        fail(f"{table_path} does not start with the columns {' '.join(STARTUP_COLUMNS)}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"unparsed number in {table_path}")
    if table.ndim != 2 or table.shape[1] != len(STARTUP_COLUMNS) or len(table) < 100:
        fail(f"{table_path} holds no usable waveform")
    return dict(zip(STARTUP_COLUMNS, table.T)), figures


def enable_time(waves):
    half = 0.5 * waves["en"].max()
    above = np.nonzero(waves["en"] >= half)[0]
    if len(above) == 0 or above[0] == 0:
        fail("en does not rise after t = 0 in the start-up run")
    index = above[0]
    t0, t1 = waves["time"][index - 1], waves["time"][index]
    v0, v1 = waves["en"][index - 1], waves["en"][index]
    return t0 + (half - v0) / (v1 - v0) * (t1 - t0)


def plot_startup(waves, figures, corner, path):
    t_en = enable_time(waves)
    time_ns = (waves["time"] - t_en) * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.4), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_ns, waves["vd"], color="tab:blue", linewidth=0.5)
    threshold = 0.9 * figures["swing_vpk"]
    upper.axhline(threshold, color="0.4", linestyle="--", linewidth=0.8,
                  label=f"90% of the final {figures['swing_vpk']:.3f} V peak")
    upper.axhline(-threshold, color="0.4", linestyle="--", linewidth=0.8)
    upper.axvline(figures["startup_ns"], color="tab:red", linewidth=1,
                  label=f"start-up {figures['startup_ns']:.2f} ns")
    upper.legend(fontsize=8, loc="lower left", framealpha=1)
    upper.set_ylabel("tank, tkp - tkn (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(time_ns, waves["ct"], color="tab:green", linewidth=1)
    lower.axvline(0, color="0.4", linewidth=0.8)
    lower.set_ylabel("centre tap (V)")
    lower.set_xlabel("time from en rising (ns)")
    lower.grid(True, linewidth=0.3)
    upper.set_xlim(time_ns[0], time_ns[-1])
    upper.set_title(f"Start-up from en rising, band 4 at vtune 0.6 V, {corner}, extracted core",
                    fontsize=10)
    figure.tight_layout()
    save(figure, path)


# DETECTOR TRANSFER
def read_detector(runs):
    points, figures = {}, {}
    for corner in CORNERS:
        folder = runs / "detector" / corner
        points[corner] = detector_line.read_points(need(folder / "run.log"))
        figures[corner] = read_figures(folder / "post.log", ("line_err_pct", "zero_swing_mv", "low_swing_mv"))
    return points, figures


def plot_detector(points, figures, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 5.0))
    colours = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
    for corner in CORNERS:
        rows = points[corner]
        nominal = np.isclose(rows[:, 0], NOMINAL_BIAS_A, rtol=1e-3)
        axis.plot(rows[:, 2], rows[:, 3] * 1e3, ".", color=colours[corner], markersize=4)
        order = np.argsort(rows[nominal, 2])
        axis.plot(rows[nominal, 2][order], rows[nominal, 3][order] * 1e3, "-", color=colours[corner],
                  linewidth=1, label=f"{corner}: line error {figures[corner]['line_err_pct']:.2f}%")
    swings = np.linspace(detector_line.SWING_MIN, detector_line.SWING_MAX, 2)
    axis.plot(swings, (detector_line.SLOPE * swings + detector_line.OFFSET) * 1e3, "k--", linewidth=1,
              label=f"line fitted at tt: {detector_line.SLOPE:.4f} x swing {detector_line.OFFSET * 1e3:+.2f} mV")
    axis.axhline(DEAD_TANK_MV, color="0.3", linestyle=":", linewidth=1.2)
    axis.annotate(f"dead-tank threshold {DEAD_TANK_MV:.0f} mV", (0.82, DEAD_TANK_MV), xytext=(0, 3),
                  textcoords="offset points", fontsize=8, ha="right", va="bottom")
    axis.set_xlim(-0.02, 0.84)
    axis.set_ylim(0, None)
    axis.set_xlabel("tank swing (V peak differential)")
    axis.set_ylabel("det_out - det_ref (mV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("Peak detector transfer at tt, slow and fast, schematic with a 10 GHz tank stand-in\n"
                   "lines at 10 uA bias, dots at 9, 10 and 11 uA, read after 50 ns", fontsize=10)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the signoff runs.")
    parser.add_argument("--runs", default="build/signoff/oditankvco/spec",
                        help="folder that holds every bench's run folders")
    parser.add_argument("--startup", default="build/signoff/plot.sim.plot_startup/spec/plot_startup/slow",
                        help="run folder of the plot_startup bench")
    parser.add_argument("--startup-corner", default="slow")
    parser.add_argument("--pnoise", default="pnoise_mid", help="phase-noise bench to draw")
    parser.add_argument("--pnoise-corner", default="fast")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)
    runs = pathlib.Path(arguments.runs)
    startup_dir = pathlib.Path(arguments.startup)
    pnoise_dir = runs / arguments.pnoise / arguments.pnoise_corner
    out = pathlib.Path(arguments.out)

    # EVERY INPUT BEFORE ANY PLOT
    tuning_points = read_tuning(runs)
    models, model_notes = read_models()
    sources, pn_figures = read_pnoise(pnoise_dir / "command.log")
    check_pnoise_sum(sources, pn_figures, pnoise_dir / "command.log")
    waves, startup_figures = read_startup(startup_dir)
    detector_points, detector_figures = read_detector(runs)

    # PLOTS AND CAPTIONS
    captions = []

    path = out / "tuning.png"
    plot_tuning(tuning_points, models, path)
    notes = [f"model/params/{corner}.toml within {model_error_mhz(models[corner], tuning_points[corner]):.0f} "
             f"MHz of the points at {corner}" for corner in models] + model_notes
    captions.append((path, [f"points from {runs / 'tuning'}/{{{','.join(CORNERS)}}}/tuning.log"] + notes))

    path = out / "phase_noise.png"
    notes = plot_pnoise(sources, pn_figures, arguments.pnoise, arguments.pnoise_corner, path)
    captions.append((path, [f"from {pnoise_dir / 'command.log'}, "
                            f"{pn_figures['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz and "
                            f"{pn_figures['pn_100khz_dbc']:.1f} dBc/Hz at 100 kHz"] + notes))

    path = out / "startup.png"
    plot_startup(waves, startup_figures, arguments.startup_corner, path)
    captions.append((path, [f"from {startup_dir / 'startup.txt'}, start-up {startup_figures['startup_ns']:.2f} ns "
                            f"to 90% of {startup_figures['swing_vpk']:.3f} V peak differential"]))

    path = out / "detector.png"
    plot_detector(detector_points, detector_figures, path)
    captions.append((path, [f"from {runs / 'detector'}/{{{','.join(CORNERS)}}}/run.log and post.log"]
                     + [f"{corner}: dead tank {detector_figures[corner]['zero_swing_mv']:.1f} mV, "
                        f"0.15 V peak {detector_figures[corner]['low_swing_mv']:.1f} mV"
                        for corner in CORNERS]))

    for path, notes in captions:
        print(f"{path} ({path.stat().st_size / 1024:.0f} kB)")
        for note in notes:
            print(f"  {note}")


if __name__ == "__main__":
    main()
