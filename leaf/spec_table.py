"""The datasheet's table of every row at every corner, with its limit and margin, from a signoff run.

    python3 -m leaf.spec_table --values build/signoff/leaf/spec/values.csv --config signoff/leaf.toml \
        --run "..." --output doc/datasheet_rows.rst
    python3 -m leaf.spec_table --worst sfdr --table doc/datasheet_rows.rst

The second prints the corner where a row of that table has its least margin.

The margin is how far the worst figure of a row lies inside its limit, in the row's unit; a
negative margin is a miss.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class TableError(Exception):
    pass


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(Path(include))
    return rows + data.get("spec", [])


def margin(row, value):
    """Distance inside the limit: positive where the value meets it."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    if not inside:
        raise TableError(f"row {row['name']} has no limit")
    return min(inside)


def read_values(path):
    values = defaultdict(list)
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for record in reader:
                if record["value"] == "":
                    continue
                try:
                    values[record["row"]].append((record["where"], float(record["value"])))
                except ValueError:
                    raise TableError(f"{path}: row {record['row']}: '{record['value']}' is not a number") from None
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    return values


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts) + f" {unit}"
    if row.get("samples"):
        text += f", {row.get('statistic', 'every sample')} of {row['samples']} samples"
    for name, value in row.get("at", {}).items():
        text += f", at {name} {value}"
    return text + (" (stretch)" if row.get("stretch") else "")


def cells(row, found):
    """The row's figure at each corner (or one cell for a mismatch row), its least margin, its status."""
    if not found:
        return None
    if row.get("samples"):
        numbers = [value for _, value in found]
        if row.get("statistic") == "3sigma":
            text = f"{min(numbers):.3g} to {max(numbers):.3g}"
        else:
            text = f"worst of {len(numbers)}: {min(numbers, key=lambda v: margin(row, v)):.3g}"
        least = min(margin(row, value) for value in numbers)
        return [text] + [""] * (len(CORNERS) - 1), least
    by_corner = {}
    for where, value in found:
        corner = where.split()[0]
        if corner not in CORNERS:
            raise TableError(f"row {row['name']}: unknown corner in '{where}'")
        by_corner[corner] = value
    least = min(margin(row, value) for value in by_corner.values())
    return [f"{by_corner[c]:.3g}" if c in by_corner else "" for c in CORNERS], least


def table(config, values_path, pending_path):
    values = read_values(values_path)
    pending = Path(pending_path).read_text() if Path(pending_path).is_file() else ""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", *[f"     - {c}" for c in CORNERS], "     - Least margin", "     - Status"]
    for row in rows_of(config):
        found = cells(row, values.get(row["name"], []))
        lines.append(f"   * - {row['name']}")
        lines.append(f"     - {limit_text(row)}")
        if found is None:
            lines += [f"     - " for _ in CORNERS] + ["     - ", "     - not measured"]
            continue
        texts, least = found
        status = "met" if least >= 0 else "missed"
        if row.get("stretch"):
            status += " (stretch, gates nothing)"
        elif least < 0 and f"spec:{row['name']} " in pending:
            status += ", pending"
        lines += [f"     - {text}" for text in texts] + [f"     - {least:+.3g}", f"     - {status}"]
    return "\n".join(lines) + "\n"


MODEL_FIGURES = [
    ("agree_mv", "agreement with the transistors on the ramp", "mV"),
    ("ugf_fast_mhz", "loop crossover, fast range, mid-supply", "MHz"),
    ("pm_fast_deg", "phase margin, fast range, mid-supply", "deg"),
    ("ugf_slow_mhz", "loop crossover, slow range, mid-supply", "MHz"),
    ("pm_slow_deg", "phase margin, slow range, mid-supply", "deg"),
    ("slew_up_fast_v_per_us", "slew rate up, fast range", "V/us"),
    ("slew_down_fast_v_per_us", "slew rate down, fast range", "V/us"),
    ("slew_up_slow_v_per_us", "slew rate up, slow range", "V/us"),
    ("slew_down_slow_v_per_us", "slew rate down, slow range", "V/us"),
    ("c_hold_pf", "hold-node capacitance, from its kT/C", "pF"),
    ("clk_to_switch_ns", "CLK falling edge to switch opening", "ns"),
    ("pedestal_max_mv", "largest pedestal, 0.1 V to VDD-0.1 V", "mV"),
    ("tau_wake_ns", "wake-up time constant of the supply current", "ns"),
    ("noise_hold_uv", "hold-node noise in track, kT/C (estimate from .noise)", "uV rms"),
    ("noise_fast_uv", "follower output noise, fast range (estimate from .noise)", "uV rms"),
    ("noise_slow_uv", "follower output noise, slow range (estimate from .noise)", "uV rms"),
    ("speed_ratio", "ngspice time over the model's on the same ramp", ""),
]


def model_table(folder):
    """The model bench's figures at each corner, from each run's command.log."""
    from leaf.runs import FIGURE

    figures = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        try:
            lines = log.read_text(errors="replace").splitlines()
        except OSError as error:
            raise TableError(f"{log}: cannot read ({error.strerror})") from None
        found = {m[1]: float(m[2]) for m in map(FIGURE.match, lines) if m}
        missing = [name for name, _, _ in MODEL_FIGURES if name not in found]
        if missing:
            raise TableError(f"{log}: no {', '.join(missing)}")
        figures[corner] = found
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit", *[f"     - {c}" for c in CORNERS]]
    for name, words, unit in MODEL_FIGURES:
        lines += [f"   * - {words}", f"     - {unit}"]
        lines += [f"     - {figures[c][name]:.3g}" for c in CORNERS]
    return "\n".join(lines) + "\n"


def read_table(path):
    """{row: {corner: cell}} of a table that table() wrote, the corners' cells that are not empty."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})") from None
    records, record = [], None
    for line in lines:
        if line.startswith("   * - "):
            record = [line[len("   * - "):].strip()]
            records.append(record)
        elif line.startswith("     - ") or line.rstrip() == "     -":
            if record is None:
                raise TableError(f"{path}: a cell before the first row")
            record.append(line[len("     - "):].strip())
    header = ["Row", "Limit", *CORNERS, "Least margin", "Status"]
    if not records or records[0] != header:
        raise TableError(f"{path}: header {records[0] if records else 'nothing'}, expected {header}")
    rows = {}
    for record in records[1:]:
        if len(record) != len(header):
            raise TableError(f"{path}: row {record[0]} has {len(record)} cells, {len(header)} expected")
        rows[record[0]] = {corner: text for corner, text in zip(CORNERS, record[2:2 + len(CORNERS)]) if text}
    return rows


def worst_corner(table_path, config, name):
    """The corner where row NAME of a generated table lies least inside its limit."""
    limits = {row["name"]: row for row in rows_of(config)}
    if name not in limits:
        raise TableError(f"{config}: no row {name}")
    cells = read_table(table_path).get(name)
    if not cells:
        raise TableError(f"{table_path}: no figure of row {name} at any corner")
    values = {}
    for corner, text in cells.items():
        try:
            values[corner] = float(text)
        except ValueError:
            raise TableError(f"{table_path}: row {name} at {corner}: '{text}' is not a number") from None
    return min(values, key=lambda corner: margin(limits[name], values[corner]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.spec_table", description=__doc__.splitlines()[0])
    parser.add_argument("--values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/leaf.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", help="the run that made the values, for the file's header")
    parser.add_argument("--output")
    parser.add_argument("--model-runs", help="the model bench's run folders (spec/model); with --model-output")
    parser.add_argument("--model-output")
    parser.add_argument("--worst", metavar="ROW", help="print the corner of ROW's least margin in --table")
    parser.add_argument("--table", help="a table that this script wrote, for --worst")
    args = parser.parse_args(argv)
    if args.worst:
        if not args.table:
            parser.error("--worst needs --table")
        try:
            print(worst_corner(args.table, args.config, args.worst))
        except TableError as error:
            print(f"leaf.spec_table: {error}", file=sys.stderr)
            return 1
        return 0
    if not (args.values and args.run and args.output):
        parser.error("--values, --run and --output are needed to write a table")
    if bool(args.model_runs) != bool(args.model_output):
        parser.error("--model-runs and --model-output go together")
    try:
        body = table(args.config, args.values, args.pending)
        model = model_table(args.model_runs) if args.model_runs else None
    except TableError as error:
        print(f"leaf.spec_table: {error}", file=sys.stderr)
        return 1
    header = (f".. This file is generated by ``python3 -m leaf.spec_table`` (make datasheet-table) from\n"
              f".. {args.values} of {args.run}. Do not edit it.\n\nFigures from {args.run}.\n\n")
    Path(args.output).write_text(header + body)
    if model is not None:
        Path(args.model_output).write_text(
            f".. This file is generated by ``python3 -m leaf.spec_table`` (make datasheet-table) from the\n"
            f".. model bench's command.log at each corner in {args.model_runs}, of {args.run}. Do not edit it.\n\n"
            f"Figures of the model bench at each corner, from {args.run}.\n\n" + model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
