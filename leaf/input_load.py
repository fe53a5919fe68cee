import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

from leaf.crossings import read_config
from leaf.runs import FIGURE_LIST, ROW, RunError, read_figures, read_sim_log
from leaf.spec_table import TableError, rows_of

SWEPT = re.compile(r"^(\w+) (\w+) (\w+)=(\S+): (.*)$")
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

STATES = ["track", "hold"]
RANGES = ["fast", "slow"]
PLACES = ["lo", "mid", "hi"]
PLACE_TEXT = {"lo": "0.1 V", "mid": "VDD/2", "hi": "VDD-0.1 V"}

# bench, figure, the row whose limit it is held to, range, what it is
SWEEPS = [
    ("function", "held_error_mv", "held", "fast", "held error"),
    ("settle_fast", "error_mv", "settle_fast", "fast", "settle_fast error"),
    ("function_slow", "held_error_mv", "held", "slow", "held error"),
]


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False, break_long_words=False)


def spice_number(text):
    """A SPICE value such as 100, 100.0, 2.2k or 1meg."""
    found = SPICE_NUMBER.match(text.strip())
    if not found:
        raise RunError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


@dataclass
class SweepLog:
    messages: dict  # (bench, corner, value in ohm) -> signoff's line of figures or its error
    texts: dict  # value in ohm -> the value as signoff printed it, which names the run folder
    netlists: str


def read_sweep_log(path, parameter):
    """The bench lines of one 'signoff sim ... --at PARAMETER=...'."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such log")
    messages, texts = {}, {}
    netlists = ""
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("Not a sign-off."):
            netlists = line[len("Not a sign-off."):].split(";")[0].strip()
            continue
        if ROW.match(line) or line.startswith("row "):
            continue
        found = SWEPT.match(line)
        if not found:
            continue
        if found[3] != parameter:
            raise RunError(f"{path}: '{line}' sweeps {found[3]}, not {parameter}")
        value = spice_number(found[4])
        texts[value] = found[4]
        messages[(found[1], found[2], value)] = found[5]
    if not netlists:
        raise RunError(f"{path}: signoff sim did not finish (no 'Not a sign-off.' line)")
    if not messages:
        raise RunError(f"{path}: no bench line with {parameter}=")
    return SweepLog(messages, texts, netlists)


def one_figure(folder, name):
    figures = read_figures(folder)
    values = figures.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RunError(f"{folder}: {len(values)} values of {name}, one finite value expected")
    return values[0]


def collect_sweep(folder, log, bench, figure, corners, values, parameter="rsrc"):
    """{corner: {ohm: figure}} of one bench over the swept source resistances."""
    found = {}
    for corner in corners:
        found[corner] = {}
        for value in values:
            message = log.messages.get((bench, corner, value))
            if message is None:
                raise RunError(f"{bench} {corner} {parameter}={value:g}: no line in the log")
            if not FIGURE_LIST.match(message):
                raise RunError(f"{bench} {corner} {parameter}={value:g}: {message}")
            run = Path(folder) / "spec" / bench / f"{corner}_{parameter}_{log.texts[value]}"
            found[corner][value] = one_figure(run, figure)
    return found


def collect_capacitance(folder, log_path, corners, known):
    """{corner: {(state, range, place): pF}}, each run checked to have held the switch as asked."""
    log = read_sim_log(log_path)
    found = {}
    for corner in corners:
        message = log.messages.get(("input_cap", corner))
        if message is None:
            raise RunError(f"{log_path}: no input_cap line at {corner}")
        if not FIGURE_LIST.match(message):
            raise RunError(f"input_cap {corner}: {message}")
        figures = read_figures(Path(folder) / "spec" / "input_cap" / corner)
        vdd = float(known[corner]["vdd"])
        found[corner] = {}
        for state in STATES:
            for speed in RANGES:
                for place in PLACES:
                    key = f"{state}_{speed}_{place}"
                    values = {kind: figures.get(f"{kind}_{key}_{unit}", [])
                              for kind, unit in (("cin", "pf"), ("phi", "v"))}
                    for kind, got in values.items():
                        if len(got) != 1 or not math.isfinite(got[0]):
                            raise RunError(f"input_cap {corner}: {len(got)} values of {kind}_{key}, one expected")
                    phi = values["phi"][0]
                    as_asked = phi > 0.9 * vdd if state == "track" else phi < 0.1 * vdd
                    if not as_asked:
                        raise RunError(f"input_cap {corner}: PHI at {phi:.3f} V in {state} ({key})")
                    capacitance = values["cin"][0]
                    if not 0 < capacitance < 100:
                        raise RunError(f"input_cap {corner}: {capacitance:g} pF at {key} is not a capacitance")
                    found[corner][(state, speed, place)] = capacitance
    return found, log.netlists


def largest_met(by_corner, limit):
    """The largest swept value up to which every corner meets the limit, and the first that misses
    (None where none misses), with the worst figure there."""
    values = sorted(next(iter(by_corner.values())))
    met = None
    for value in values:
        worst = max(by_corner[corner][value] for corner in by_corner)
        if worst > limit:
            return met, (value, worst)
        met = value
    return met, None


def ohm_text(value):
    if value >= 1e6:
        return f"{value / 1e6:g} Mohm"
    if value >= 1e3:
        return f"{value / 1e3:g} kohm"
    return f"{value:g} ohm"


def need_text(met, missed):
    if met is None:
        return f"below {ohm_text(missed[0])} ({ohm_text(missed[0])} gives {missed[1]:.3g} mV)"
    if missed is None:
        return f"{ohm_text(met)} or more (the largest value run)"
    return f"{ohm_text(met)} (next value run, {ohm_text(missed[0])}, gives {missed[1]:.3g} mV)"


def limits_of(config):
    try:
        rows = {row["name"]: row for row in rows_of(config)}
    except TableError as error:
        raise RunError(str(error)) from None
    limits = {}
    for _, _, row, _, _ in SWEEPS:
        if row not in rows or "max" not in rows[row]:
            raise RunError(f"{config}: no row {row} with a max")
        limits[row] = float(rows[row]["max"])
    return limits


HEADER = """\
Input load
==========

This file is generated by ``make input-load`` (``python3 -m leaf.input_load``). Do not edit it.
"""

INTRODUCTION = (
    "The source that drives VIN sees the switch's input-side capacitor (1.35 pF, there for an even "
    "charge split, see Sampling switch, Choice), and in track also the hold capacitor and the amplifier's "
    "input through the closed switch. The benches drive VIN from 100 ohm, which hides that load, so here "
    "the input capacitance is measured directly and the held error and the fast settling error are run "
    "against the source resistance.")

RUNS = ("Every figure is from the whole circuit with every block from its schematic (``--schematic``, so "
        "the drawn core's extraction is not used), from commit {commit}, by these commands:")


def capacitance_table(capacitance):
    lines = ["Input capacitance", "-----------------", "",
             paragraph("The bench ``input_cap`` holds CLK high (track) or low (hold) and RANGE high (fast) "
                       "or low (slow), and reads VIN's admittance at 1 MHz (``.ac``, Im(Y)/(2 pi f)) at three "
                       "input levels. In hold the hold node is left wherever the open switch's leakage puts "
                       "it, and the source sees it only through the switch's off capacitance. The record "
                       "checks that PHI was high in track and low in hold."), "",
             ".. list-table:: Input capacitance, pF", "   :header-rows: 1", "",
             "   * - Corner", "     - State", "     - Range"]
    lines += [f"     - {PLACE_TEXT[place]}" for place in PLACES]
    for corner, found in capacitance.items():
        for state in STATES:
            for speed in RANGES:
                lines += [f"   * - {corner}", f"     - {state}", f"     - {speed}"]
                lines += [f"     - {found[(state, speed, place)]:.3f}" for place in PLACES]
    lines.append("")
    return lines


def sweep_table(title, by_corner, limit, unit="mV", mark="misses"):
    values = sorted(next(iter(by_corner.values())))
    lines = [f".. list-table:: {title}, {unit} (limit {limit:g} {unit})", "   :header-rows: 1", "",
             "   * - Source"]
    lines += [f"     - {corner}" for corner in by_corner]
    for value in values:
        lines.append(f"   * - {ohm_text(value)}")
        for corner in by_corner:
            figure = by_corner[corner][value]
            lines.append(f"     - {figure:.3f}" + ("" if figure <= limit else f" ({mark})"))
    lines.append("")
    return lines


def capacitance_span(capacitance, state):
    values = [value for found in capacitance.values() for (got, _, _), value in found.items() if got == state]
    return min(values), max(values)


def needs(sweeps, limits):
    """Per range, the largest source resistance that keeps each figure inside its limit."""
    found = []
    for (bench, _, row, speed, what), by_corner in zip(SWEEPS, sweeps):
        met, missed = largest_met(by_corner, limits[row])
        found.append((speed, what, bench, limits[row], met, missed, list(by_corner)))
    return found


def write(capacitance, sweeps, step_held, limits, commit, commands, netlists):
    lines = [HEADER, paragraph(INTRODUCTION), "", paragraph(RUNS.format(commit=commit)), ""]
    lines += [f"- ``{command}``" for command in commands]
    lines += ["", paragraph(f"signoff's closing lines named the netlists as \"{'; '.join(sorted(set(netlists)))}\"."),
              ""]
    lines += capacitance_table(capacitance)

    lines += ["Source resistance", "-----------------", "",
              paragraph("The function bench (five levels from 0.1 V to VDD-0.1 V, each tracked for 50 ns), "
                        "its slow-range twin ``function_slow`` (the same levels at 1 MS/s, 500 ns of track) and "
                        "``settle_fast`` (2 V steps 10 ns before the sampling edge, error 40 ns after it) were "
                        "run with the generator's resistance set by ``--at rsrc=...``. The held error is taken "
                        "against the generator behind the resistance, so it holds the tracking error through "
                        "the source. A settle_fast error above 10 mV is the held error itself (the settling "
                        "measurement's rule)."),
              ""]
    for (bench, _, row, speed, what), by_corner in zip(SWEEPS, sweeps):
        title = f"{what.capitalize()}, {speed} range ({bench})"
        lines += [title, "^" * len(title), ""]
        lines += sweep_table(title, by_corner, limits[row])
        if bench == "settle_fast":
            lines += [paragraph("The largest held error after a step (settle_fast's held_mv) shows where "
                                "the 10 mV rule takes over:"), ""]
            lines += sweep_table("Held error after a 2 V step, fast range (settle_fast)", step_held,
                                 limits["held"], mark="over")

    lines += ["Source resistance each range needs", "----------------------------------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Range", "     - Figure", "     - Limit", "     - Largest source run within it",
              "     - Corners"]
    for speed, what, bench, limit, met, missed, corners in needs(sweeps, limits):
        lines += [f"   * - {speed}", f"     - {what} ({bench})", f"     - {limit:g} mV",
                  f"     - {need_text(met, missed)}", f"     - {', '.join(corners)}"]
    lines.append("")
    lines.append(paragraph("Between the values run the figure was not simulated, so the limit lies somewhere "
                           "between the last value met and the first missed."))
    lines.append("")
    return "\n".join(lines)


def write_datasheet(capacitance, sweeps, limits, commit):
    track = capacitance_span(capacitance, "track")
    hold = capacitance_span(capacitance, "hold")
    corners = ", ".join(capacitance)
    lines = [".. generated by make input-load (python3 -m leaf.input_load); do not edit", "",
             f"From ``make input-load`` at commit {commit}, every block from its schematic.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Value", "     - Conditions",
             "   * - Input capacitance in track", f"     - {track[0]:.2f} to {track[1]:.2f} pF",
             f"     - 0.1 V to VDD-0.1 V, both ranges, {corners}",
             "   * - Input capacitance in hold", f"     - {hold[0]:.2f} to {hold[1]:.2f} pF",
             f"     - 0.1 V to VDD-0.1 V, both ranges, {corners}"]
    for speed, what, bench, limit, met, missed, corners in needs(sweeps, limits):
        lines += [f"   * - Source resistance for the {what}, {speed} range", f"     - {need_text(met, missed)}",
                  f"     - within {limit:g} mV, {', '.join(corners)}"]
    lines.append("")
    return "\n".join(lines)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.input_load")
    parser.add_argument("--cap", nargs=2, required=True, metavar=("FOLDER", "LOG"),
                        help="--out folder and printed output of the input_cap run")
    parser.add_argument("--fast", nargs=2, required=True, metavar=("FOLDER", "LOG"),
                        help="the same of the function and settle_fast sweep")
    parser.add_argument("--slow", nargs=2, required=True, metavar=("FOLDER", "LOG"),
                        help="the same of the function_slow sweep")
    parser.add_argument("--cap-corners", required=True, help="corners, with commas")
    parser.add_argument("--corners", required=True, help="corners of the sweeps, with commas")
    parser.add_argument("--fast-values", required=True, help="swept source resistances, fast range")
    parser.add_argument("--slow-values", required=True, help="swept source resistances, slow range")
    parser.add_argument("--config", default="signoff/outside/leaf_outside.toml")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", action="append", default=[], help="a command that made the runs")
    parser.add_argument("--output", required=True)
    parser.add_argument("--datasheet-output", required=True)
    return parser.parse_args(argv)


def split(text):
    return [part for part in text.split(",") if part]


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        _, known = read_config(args.config)
        limits = limits_of(args.config)
        corners = split(args.corners)
        cap_corners = split(args.cap_corners)
        for corner in corners + cap_corners:
            if corner not in known:
                raise RunError(f"{corner} is not a corner of {args.config}")
        capacitance, cap_netlists = collect_capacitance(args.cap[0], args.cap[1], cap_corners, known)

        fast_values = [spice_number(value) for value in split(args.fast_values)]
        slow_values = [spice_number(value) for value in split(args.slow_values)]
        fast_log = read_sweep_log(args.fast[1], "rsrc")
        slow_log = read_sweep_log(args.slow[1], "rsrc")
        sweeps = []
        for bench, figure, _, speed, _ in SWEEPS:
            folder, log, values = ((args.fast[0], fast_log, fast_values) if speed == "fast"
                                   else (args.slow[0], slow_log, slow_values))
            sweeps.append(collect_sweep(folder, log, bench, figure, corners, values))
        step_held = collect_sweep(args.fast[0], fast_log, "settle_fast", "held_mv", corners, fast_values)
        netlists = [cap_netlists, fast_log.netlists, slow_log.netlists]
        text = write(capacitance, sweeps, step_held, limits, args.commit, args.command, netlists)
        datasheet = write_datasheet(capacitance, sweeps, limits, args.commit)
    except RunError as error:
        print(f"input_load: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    Path(args.datasheet_output).write_text(datasheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
