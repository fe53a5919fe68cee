"""The datasheet's plots: settling, spectrum and loop stability from the runs of make datasheet-runs,
offset from make offset300, held error and SFDR against frequency from the model's records."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402

from leaf.mismatch import read_samples  # noqa: E402
from leaf.runs import RunError, read_figures, read_sim_log  # noqa: E402
from leaf.sampling import find_samples, select  # noqa: E402
from leaf.spectrum import sfdr_db  # noqa: E402
from leaf.wave import WaveError, read_wave  # noqa: E402

NS = 1e-9
MV = 1e-3
MHZ = 1e6

CORNER = "tt"
SIZE = (6.4, 4.0)  # inches at DPI: 640 x 400 pixels
DPI = 100
MAX_BYTES = 100_000

# the benches of each run folder of make datasheet-runs
RUNS = {"extracted": ["settle_fast", "settle_slow", "sfdr", "stability"], "schematic": ["settle_fast", "settle_slow"]}
CORES = {"extracted": "extracted core", "schematic": "schematic"}
OFFSET_SAMPLES = 300
SFDR_SKIP, SFDR_COUNT = 3, 128  # as the sfdr bench's post takes them
STEP_MIN = 1.5  # V, a rising step at least this large is one of the benches' 2 V steps
LEAD = 15 * NS  # shown before the sampling edge, so that the step 10 ns before it is in view
SAME_LEVEL = 1e-4  # V, levels of stability.txt closer than this are the same
FIGURE_TOLERANCE = 0.01  # dB, deg or %, between a plot's own figure and the bench's printed one


# READING


def core_of(netlists):
    """'extracted' or 'schematic' for the amplifier core, from signoff's closing line."""
    prefix = "Schematic of "
    if not netlists.startswith(prefix):
        raise RunError(f"signoff's closing line says '{netlists}', not which blocks ran as schematics")
    names = [name.strip() for name in netlists[len(prefix):].split(",")]
    return "schematic" if "leaf_amp" in names else "extracted"


def read_run(runs, kind, bench):
    """The run folder of BENCH at tt in RUNS/KIND, once signoff's log RUNS/KIND.log shows that the
    bench printed figures and ran on the netlists that KIND names."""
    path = Path(runs) / f"{kind}.log"
    log = read_sim_log(path)
    failures = log.failures()
    if failures:
        raise RunError(f"{path}: " + "; ".join(failures))
    if (bench, CORNER) not in log.messages:
        raise RunError(f"{path}: no figures of {bench} at {CORNER}")
    if core_of(log.netlists) != kind:
        raise RunError(f"{path}: the core ran as {core_of(log.netlists)}, not {kind} ('{log.netlists}')")
    folder = Path(runs) / kind / "spec" / bench / CORNER
    read_figures(folder)
    return folder


def read_table(path, columns, text=(), comma=True):
    """Columns of a table with one header line, by name: floats, or strings for the text columns."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None

    def fields(line):
        return [field.strip() for field in (line.split(",") if comma else line.split())]

    if not lines or fields(lines[0]) != list(columns):
        found = fields(lines[0]) if lines else "nothing"
        raise RunError(f"{path}: header {found}, expected {list(columns)}")
    if len(lines) < 2:
        raise RunError(f"{path}: no data row")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        values = fields(line)
        if len(values) != len(columns):
            raise RunError(f"{path}: row {number} has {len(values)} fields, {len(columns)} expected")
        for name, value in zip(columns, values):
            if name in text:
                table[name].append(value)
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise RunError(f"{path}: row {number}: {name} '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise RunError(f"{path}: row {number}: {name} is {value}")
            table[name].append(number_value)
    return {name: (values if name in text else np.array(values)) for name, values in table.items()}


def read_limits(path):
    """{row: (min, max)} of a limits file's [[spec]] rows, None where a side has no bound."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None
    return {row["name"]: (row.get("min"), row.get("max")) for row in data.get("spec", [])}


def bound(limits, row, side):
    value = limits.get(row, (None, None))[0 if side == "min" else 1]
    if value is None:
        raise RunError(f"the limits have no {side} on row {row}")
    return value


def check_figure(folder, name, value):
    """A plot's own figure against the one the bench printed, so that a plot cannot show other samples."""
    printed = read_figures(folder).get(name)
    if not printed or len(printed) != 1:
        raise RunError(f"{folder}: {len(printed or [])} values of {name}, 1 expected")
    if abs(printed[0] - value) > FIGURE_TOLERANCE:
        raise RunError(f"{folder}: {name} printed {printed[0]:.4g}, drawn from the run {value:.4g}")


# SIGNALS


@dataclass
class Trace:
    time_ns: np.ndarray  # from the sampling edge
    error_mv: np.ndarray  # output minus its held value
    start: float  # V
    level: float  # V
    after_mv: float  # error at the mark
    held_mv: float  # held value minus the input


def step_trace(folder, after):
    path = folder / "wave.txt"
    try:
        wave = read_wave(path)
        return trace(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"), after)
    except WaveError as error:
        raise RunError(f"{path}: {error}") from None


def trace(time, clock, generator, node, after):
    """The output around the rising 2 V step nearest mid-range, against its held value."""
    samples = find_samples(time, clock, generator, node)
    rise = np.nan_to_num(samples.input - samples.start, nan=0.0)
    steps = np.nonzero(rise > STEP_MIN)[0]
    if not len(steps):
        raise WaveError(f"no rising step of {STEP_MIN} V or more")
    middle = (np.min(generator) + np.max(generator)) / 2
    index = steps[np.argmin(np.abs((samples.input[steps] + samples.start[steps]) / 2 - middle))]

    edge, release, held = samples.edge[index], samples.release[index], samples.held[index]
    if edge + after >= release:
        raise WaveError(f"the mark {after / NS:g} ns after the edge is past the hold")
    shown = (time >= edge - LEAD) & (time <= release)
    after_mv = (np.interp(edge + after, time, node) - held) / MV
    return Trace((time[shown] - edge) / NS, (node[shown] - held) / MV, samples.start[index],
                 samples.input[index], after_mv, (held - samples.input[index]) / MV)


def held_spectrum(folder):
    path = folder / "wave.txt"
    try:
        wave = read_wave(path)
        samples = find_samples(wave.time, wave.column("v(clk)"), wave.column("v(gen)"), wave.column("v(vout)"))
        return spectrum(select(samples, SFDR_SKIP, SFDR_COUNT))
    except WaveError as error:
        raise RunError(f"{path}: {error}") from None


def spectrum(samples):
    """Frequencies (Hz) and dBc of the held samples' spectrum, DC left out, and their SFDR (dB)."""
    sfdr = sfdr_db(samples.held)
    magnitude = np.abs(np.fft.rfft(samples.held - np.mean(samples.held)))[1:]
    rate = 1 / np.median(np.diff(samples.edge))
    frequency = np.arange(1, len(magnitude) + 1) * rate / len(samples)
    floor = np.max(magnitude) * 1e-15
    return frequency, 20 * np.log10(np.maximum(magnitude, floor) / np.max(magnitude)), sfdr


# PLOTS


def figure(title, run):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(True, alpha=0.3)
    return fig, axes


def settle_plot(args, limits, bench, row, after_ns):
    traces = {kind: step_trace(read_run(args.runs, kind, bench), after_ns * NS) for kind in ("schematic", "extracted")}
    band = bound(limits, row, "max")
    first = traces["extracted"]
    fig, axes = figure(f"{bench}: 2 V step {first.start:.2f} V to {first.level:.2f} V, 10 ns before the sampling edge",
                       f"signoff sim {bench} --corner {CORNER}, extracted core and --schematic")
    axes.axhspan(-band, band, color="tab:green", alpha=0.15)
    axes.axvline(after_ns, color="black", linestyle="--", linewidth=1)
    for kind, trace in traces.items():
        axes.plot(trace.time_ns, trace.error_mv, linewidth=1.2,
                  label=f"{CORES[kind]}: {trace.after_mv:+.3f} mV at {after_ns:g} ns, held {trace.held_mv:+.2f} mV")
    axes.set_ylim(-5 * band, 5 * band)
    axes.set_xlim(-LEAD / NS, max(trace.time_ns[-1] for trace in traces.values()))
    axes.set_xlabel(f"time from the sampling edge (ns); mark at {after_ns:g} ns, band +-{band:g} mV")
    axes.set_ylabel("VOUT - held value (mV)")
    axes.legend(fontsize=7, loc="lower right", title="held: held value - input", title_fontsize=7)
    return fig


def settle_fast(args, limits):
    return settle_plot(args, limits, "settle_fast", "settle_fast", 40.0)


def settle_slow(args, limits):
    return settle_plot(args, limits, "settle_slow", "settle_slow", 400.0)


def sfdr_spectrum(args, limits):
    folder = read_run(args.runs, "extracted", "sfdr")
    frequency, dbc, sfdr = held_spectrum(folder)
    check_figure(folder, "sfdr_db", sfdr)
    limit = bound(limits, "sfdr", "min")
    fig, axes = figure(f"Held samples' spectrum, 2.8 Vpp tone at 10 MS/s: SFDR {sfdr:.1f} dB (limit {limit:g} dB)",
                       f"signoff sim sfdr --corner {CORNER}, extracted core, samples {SFDR_SKIP + 1} to"
                       f" {SFDR_SKIP + SFDR_COUNT}")
    bottom = min(-120.0, np.floor(np.min(dbc[dbc > -300]) / 20) * 20)
    axes.vlines(frequency / MHZ, bottom, dbc, linewidth=1)
    axes.plot(frequency / MHZ, dbc, ".", markersize=3)
    axes.axhline(-limit, color="tab:red", linestyle="--", linewidth=1, label=f"-{limit:g} dBc")
    axes.set_ylim(bottom, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("magnitude (dBc)")
    axes.legend(fontsize=7, loc="upper right")
    return fig


def stability(args, limits):
    folder = read_run(args.runs, "extracted", "stability")
    table = read_table(folder / "stability.txt", ["range", "level_v", "ugf_hz", "pm_deg"], comma=False)
    ranges = {"fast": table["range"] == 1, "slow": table["range"] == 0}
    if not all(np.any(rows) for rows in ranges.values()) or np.any(~(ranges["fast"] | ranges["slow"])):
        raise RunError(f"{folder / 'stability.txt'}: range must be 1 or 0, with rows of both")
    fast_levels = table["level_v"][ranges["fast"]]
    middle = (np.min(fast_levels) + np.max(fast_levels)) / 2
    at_middle = np.nonzero(ranges["fast"] & (np.abs(table["level_v"] - middle) < SAME_LEVEL))[0]
    if len(at_middle) != 1:
        raise RunError(f"{folder / 'stability.txt'}: {len(at_middle)} fast rows at mid-supply {middle:.3f} V, 1 expected")
    ugf_mid = table["ugf_hz"][at_middle[0]]
    for name, rows in (("pm_fast_deg", ranges["fast"]), ("pm_slow_deg", ranges["slow"])):
        check_figure(folder, name, np.min(table["pm_deg"][rows]))
    check_figure(folder, "ugf_spread_pct", 100 * np.max(np.abs(table["ugf_hz"][ranges["fast"]] / ugf_mid - 1)))

    margin = bound(limits, "pm_fast", "min")
    spread = bound(limits, "ugf_spread", "max")
    fig, (phase, ugf) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    phase.set_title(f"Loop phase margin and unity-gain frequency against the input level\n"
                    f"signoff sim stability --corner {CORNER}, extracted core", fontsize=9)
    ugf.axhspan(ugf_mid * (1 - spread / 100) / MHZ, ugf_mid * (1 + spread / 100) / MHZ, color="tab:green",
                alpha=0.15, label=f"+-{spread:g} % of fast at mid-supply")
    phase.axhline(margin, color="tab:red", linestyle="--", linewidth=1, label=f"{margin:g} deg")
    for name, rows in ranges.items():
        phase.plot(table["level_v"][rows], table["pm_deg"][rows], ".-", markersize=3, linewidth=1, label=name)
        ugf.plot(table["level_v"][rows], table["ugf_hz"][rows] / MHZ, ".-", markersize=3, linewidth=1, label=name)
    phase.set_ylabel("phase margin (deg)")
    phase.set_ylim(margin - 5, 90)
    phase.legend(fontsize=7, loc="lower right", ncol=3)
    ugf.set_ylabel("unity-gain freq. (MHz)")
    ugf.set_xlabel("input level (V)")
    ugf.set_ylim(0, 1.3 * np.max(table["ugf_hz"]) / MHZ)
    ugf.legend(fontsize=7, loc="upper center", ncol=3)
    for axes in (phase, ugf):
        axes.grid(True, alpha=0.3)
    return fig


def offset_hist(args, limits):
    log = read_sim_log(Path(f"{args.offset300}.log"))
    failures = log.failures()
    if failures:
        raise RunError(f"{args.offset300}.log: " + "; ".join(failures))
    samples = read_samples(args.offset300, OFFSET_SAMPLES)
    low, high = bound(limits, "offset_high", "min"), bound(limits, "offset_high", "max")
    figures = {name: np.array([values[name] for values in samples.values()]) for name in ("vos_max_mv", "vos_min_mv")}
    edges = np.linspace(min(map(np.min, figures.values())), max(map(np.max, figures.values())), 31)
    fig, axes = figure(f"Highest and lowest offset over 0.1 V to VDD-0.1 V, {OFFSET_SAMPLES} mismatch samples",
                       f"signoff sim offset --samples {OFFSET_SAMPLES}, {CORNER},"
                       f" {CORES[core_of(log.netlists)]} (make offset300)")
    for name, values in figures.items():
        axes.hist(values, bins=edges, histtype="step", linewidth=1.2,
                  label=f"{name}: mean {np.mean(values):+.2f}, 3 sigma {3 * np.std(values, ddof=1):.2f} mV")
    for limit in (low, high):
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlim(low - 1, high + 1)
    axes.set_xlabel(f"offset (mV); limits {low:g} and {high:g} mV on mean +- 3 sigma")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, loc="upper left")
    return fig


def records_run(args):
    """The command and commit of the model's records, from the line that leaf.records wrote."""
    path = args.records / "run.txt"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise RunError(f"{path}: no such file") from None
    if len(lines) != 1 or " at commit " not in lines[0]:
        raise RunError(f"{path}: not one line naming the command and its commit")
    return lines[0]


def held_error(args, limits):
    model = read_table(args.records / "held_error.csv", ["vin_v", "held_error_mv"])
    check = read_table(args.records / "held_error_check.csv", ["vin_v", "model_mv", "transistor_mv"])
    fig, axes = figure("Held error against the input, fast range",
                       f"model's record (line), check points (markers); {records_run(args)}")
    axes.plot(model["vin_v"], model["held_error_mv"], linewidth=1, label="model, 1 mV steps")
    axes.plot(check["vin_v"], check["model_mv"], "o", markerfacecolor="none", label="model, check points")
    axes.plot(check["vin_v"], check["transistor_mv"], "x", color="black", label="transistor runs")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("held output - input (mV)")
    axes.legend(fontsize=7, loc="best")
    return fig


MARKERS = {CORNER: ("x", "o")}  # transistor run, model on the same samples; other corners below
OTHER_MARKERS = [("^", "s"), ("v", "D")]


def sfdr_freq(args, limits):
    columns = ["range", "freq_hz", "sfdr_db"]
    model = read_table(args.records / "sfdr_freq.csv", columns, text=["range"])
    check = read_table(args.records / "sfdr_check.csv", ["corner", "range", "freq_hz", "model_db", "transistor_db"],
                       text=["corner", "range"])
    for name, table in (("sfdr_freq.csv", model), ("sfdr_check.csv", check)):
        unknown = sorted(set(table["range"]) - {"fast", "slow"})
        if unknown:
            raise RunError(f"{args.records / name}: range {unknown[0]}, expected fast or slow")
    corners = sorted(set(check["corner"]), key=lambda corner: (corner != CORNER, corner))
    if len(corners) > 1 + len(OTHER_MARKERS):
        raise RunError(f"{args.records / 'sfdr_check.csv'}: checks at {len(corners)} corners, at most"
                       f" {1 + len(OTHER_MARKERS)} drawn")
    markers = dict(MARKERS)
    markers.update(zip([corner for corner in corners if corner != CORNER], OTHER_MARKERS))
    limit = bound(limits, "sfdr", "min")
    fig, axes = figure("SFDR against the tone frequency, 2.8 Vpp; model: 4096 samples, noise from .noise",
                       f"model at {CORNER} (lines), checks (markers); {records_run(args)}")
    for name in ("fast", "slow"):
        rows = np.array(model["range"]) == name
        line, = axes.semilogx(model["freq_hz"][rows] / MHZ, model["sfdr_db"][rows], linewidth=1, label=f"{name}, model")
        for corner in corners:
            rows = (np.array(check["range"]) == name) & (np.array(check["corner"]) == corner)
            if not np.any(rows):
                continue
            transistor, same = markers[corner]
            axes.semilogx(check["freq_hz"][rows] / MHZ, check["transistor_db"][rows], transistor,
                          color=line.get_color(), label=f"{name}, transistor runs, {corner}")
            axes.semilogx(check["freq_hz"][rows] / MHZ, check["model_db"][rows], same, markerfacecolor="none",
                          color=line.get_color(), label=f"{name}, model on the same 128 samples, {corner}")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=f"{limit:g} dB")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.legend(fontsize=6, loc="lower left")
    return fig


PLOTS = {
    "settle_fast": settle_fast,
    "settle_slow": settle_slow,
    "sfdr_spectrum": sfdr_spectrum,
    "stability": stability,
    "offset_hist": offset_hist,
    "held_error": held_error,
    "sfdr_freq": sfdr_freq,
}


# MAIN


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        raise RunError(f"{path}: {size} bytes, a datasheet plot is kept under {MAX_BYTES}")
    return size


def check_runs(runs):
    for kind, benches in RUNS.items():
        for bench in benches:
            read_run(runs, kind, bench)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.datasheet")
    parser.add_argument("--runs", type=Path, required=True, help="folder of make datasheet-runs")
    parser.add_argument("--check", action="store_true", help="only check that every run printed its figures")
    parser.add_argument("--offset300", type=Path, default=Path("build/offset300"),
                        help="--out folder of the 300-sample offset run, its printed output beside it as FOLDER.log")
    parser.add_argument("--records", type=Path, help="folder of the model's records")
    parser.add_argument("--limits", type=Path, default=Path("signoff/leaf.limits.toml"))
    parser.add_argument("--output", type=Path, help="folder for the PNG files")
    parser.add_argument("--plots", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    args = parser.parse_args(argv)
    if not args.check and (args.records is None or args.output is None):
        parser.error("--records and --output are needed unless --check")
    return args


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        if args.check:
            check_runs(args.runs)
            print(f"datasheet runs in {args.runs}: every bench printed its figures")
            return 0
        limits = read_limits(args.limits)
        for name in args.plots:
            path = args.output / f"{name}.png"
            size = save(PLOTS[name](args, limits), path)
            print(f"{path}: {size} bytes")
    except RunError as error:
        plt.close("all")
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
