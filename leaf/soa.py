import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from leaf.wave import WaveError, read_wave

WARNING = re.compile(r"^OSDI\(debug\) (\S+): PSP103VA: (\w+)=(\S+) has exceeded (\w+)=(\S+)\s*$")
MARK = re.compile(r"^soa mark (\d+)\s*$")
END = "soa mark end"
WINDOW_NS = 10
QUANTITIES = ["Vgs", "Vgd", "Vgb", "Vds", "Vdb", "Vsb"]


class SoaError(Exception):
    pass


@dataclass
class Overstress:
    device: str
    model: str
    quantity: str
    limit_v: float
    worst_v: float
    worst_from_ns: int
    first_from_ns: int
    last_from_ns: int
    windows: int
    state: str = ""


def device_name(name):
    """n.xdut.xamp.xout.xms5.nsg13_hv_pmos -> (xamp.xout.xms5, hv_pmos); devices of the bench keep xdut's absence."""
    parts = name.split(".")
    if len(parts) < 3 or parts[0] != "n" or not parts[-1].startswith("nsg13_"):
        raise SoaError(f"unexpected device name {name}")
    model = parts[-1][len("nsg13_"):]
    path = parts[1:-1]
    if path[0] == "xdut":
        return ".".join(path[1:]), model
    return "bench " + ".".join(path), model


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise SoaError(f"'{text}' is not a number in: {line}") from None


def reduce(lines):
    """Worst value, its 10 ns window, and the windows over the limit of each device and quantity.

    Returns the overstress records, the number of windows, and the lines that were not warnings
    or marks (the log)."""
    found = {}
    window = 0
    ended = False
    log = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("OSDI(debug)"):
            match = WARNING.match(line)
            if not match:
                raise SoaError(f"unread warning: {line}")
            name, quantity, value, limit_name, limit = match.groups()
            if quantity not in QUANTITIES or limit_name.lower() != f"{quantity.lower()}_max":
                raise SoaError(f"unknown limit in: {line}")
            value = number(value, line)
            limit = number(limit, line)
            device, model = device_name(name)
            key = (device, quantity)
            entry = found.get(key)
            if entry is None:
                found[key] = Overstress(device, model, quantity, limit, value, window, window, window, 1)
                continue
            if entry.limit_v != limit:
                raise SoaError(f"two limits for {device} {quantity}: {entry.limit_v} and {limit}")
            if abs(value) > abs(entry.worst_v):
                entry.worst_v = value
                entry.worst_from_ns = window
            if entry.last_from_ns != window:
                entry.windows += 1
                entry.last_from_ns = window
            continue

        if line.strip() == END:
            ended = True
            continue
        match = MARK.match(line)
        if match:
            mark = int(match.group(1))
            if mark != window + WINDOW_NS:
                raise SoaError(f"mark {mark} ns after {window} ns")
            window = mark
            continue
        log.append(line)

    if not ended:
        raise SoaError(f"no '{END}' line: the run stopped after {window} ns")
    return sorted(found.values(), key=lambda entry: (entry.device, QUANTITIES.index(entry.quantity))), \
        window // WINDOW_NS + 1, log


def state_at(wave, time, vdd):
    """Range, enable and clock phase at a time, from the run's own waveforms."""
    index = min(int(np.searchsorted(wave.time, time)), len(wave.time) - 1)
    if wave.column("v(en)")[index] < vdd / 2:
        return "power-down"
    rate = "fast" if wave.column("v(range)")[index] > vdd / 2 else "slow"
    phase = "track" if wave.column("v(clk)")[index] > vdd / 2 else "hold"
    return f"{rate} {phase}"


def window_state(wave, start_ns, vdd):
    first = state_at(wave, start_ns * 1e-9, vdd)
    last = state_at(wave, (start_ns + WINDOW_NS) * 1e-9, vdd)
    return first if first == last else f"{first}, then {last}"


def write_csv(path, entries, windows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([field.name for field in fields(Overstress)] + ["run_windows"])
        for entry in entries:
            writer.writerow([getattr(entry, field.name) for field in fields(Overstress)] + [windows])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no such file")
    names = [field.name for field in fields(Overstress)] + ["run_windows"]
    entries = []
    windows = None
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != names:
            raise SoaError(f"{path}: header {header} is not {names}")
        for number_, row in enumerate(reader, start=2):
            if len(row) != len(names):
                raise SoaError(f"{path}: line {number_} has {len(row)} fields")
            try:
                entry = Overstress(row[0], row[1], row[2], float(row[3]), float(row[4]), int(row[5]),
                                   int(row[6]), int(row[7]), int(row[8]), row[9])
                windows = int(row[10])
            except ValueError as error:
                raise SoaError(f"{path}: line {number_}: {error}") from None
            if entry.quantity not in QUANTITIES or abs(entry.worst_v) < entry.limit_v:
                raise SoaError(f"{path}: line {number_} is not an overstress")
            entries.append(entry)
    return entries, windows


def run(args):
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder.is_dir() or not header or not netlist or not vdd:
        raise SoaError("run needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD")
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        raise SoaError(f"{deck}: no such deck")

    corner = os.environ.get("SIGNOFF_CORNER", "")
    (folder / "run.sp").write_text(
        f"LEAF safe operating area at {corner}\n.include {header}\n.include {netlist}\n.include {deck}\n.end\n")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    try:
        entries, windows, log = reduce(process.stdout)
    finally:
        process.stdout.close()
        code = process.wait()
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if code != 0:
        raise SoaError(f"ngspice exited with {code}; see {folder / 'run.log'}")

    try:
        wave = read_wave(folder / "soa_wave.txt")
        for entry in entries:
            entry.state = window_state(wave, entry.worst_from_ns, float(vdd))
    except WaveError as error:
        raise SoaError(f"soa_wave.txt: {error}") from None
    write_csv(folder / "soa.csv", entries, windows)

    print(f"overstressed_devices = {len({entry.device for entry in entries if not entry.device.startswith('bench')})}")
    print(f"overstress_entries = {len(entries)}")
    for quantity in QUANTITIES:
        mine = [abs(entry.worst_v) for entry in entries if entry.quantity == quantity]
        print(f"devices_over_{quantity.lower()} = {len(mine)}")
        if mine:
            print(f"worst_{quantity.lower()}_v = {max(mine):.4g}")
    return 0


REPORT = """\
Safe operating area at ff_cold
==============================

This file is generated by ``make swsoa``. Do not edit it.

The run is ``signoff sim signoff/outside/leaf_outside.toml swsoa --corner ff_cold`` (ff devices, 3.6 V,
-40 C, bcs passives) on the schematic of the whole of LEAF, with the 2 pF DAC load, the 100 ohm source
and the bench's reference current. It tracks and holds a full-swing square wave (0.1 V to VDD-0.1 V,
270 ns period) for 12 fast periods, 3 slow periods after RANGE falls at 1.2 us, 1 us of power-down from
4 us, and 10 fast periods after EN rises at 5 us.

The kit's hv models (PSP 103.6) set VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX to 3.0 V and VDB_MAX and
VSB_MAX to 1.6 V, and switch the check off (SWSOA = 0). The bench sets SWSOA = 1 and
``.option warn=1``. The model then prints a warning at every evaluation over a limit, Newton
iterations included, so a worst value can be an iterate a little beyond the converged waveform. The
warnings carry no time, so the run stops every 10 ns to print a mark, and each time below is the
10 ns window of the worst value. The state is read from the run's own CLK, RANGE and EN at the ends
of that window. The share is the part of the run's {windows} windows in which the limit was exceeded.

Summary
-------

.. list-table::
   :header-rows: 1

   * - Limit
     - Rating
     - Devices over it
     - Worst value
     - Device
"""


def report(args):
    entries, windows = read_csv(args.file)
    lines = [REPORT.format(windows=windows or 0)]
    for quantity in QUANTITIES:
        mine = [entry for entry in entries if entry.quantity == quantity]
        if not mine:
            continue
        worst = max(mine, key=lambda entry: abs(entry.worst_v))
        lines += [f"   * - {quantity}", f"     - {worst.limit_v:g} V", f"     - {len(mine)}",
                  f"     - {abs(worst.worst_v):.3f} V", f"     - {worst.device}"]
    lines.append("")
    if not entries:
        lines.append("No device went over a limit of the kit's models in this run.\n")

    devices = sorted({entry.device for entry in entries if not entry.device.startswith("bench")})
    lines.append(f"{len(devices)} of LEAF's devices went over at least one limit. Devices of the bench itself are "
                 "listed under 'bench' and are not part of LEAF.\n")

    lines += ["Devices", "-------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Device", "     - Model", "     - Limit", "     - Worst value", "     - When",
              "     - State", "     - Share of the run"]
    for entry in entries:
        share = 100.0 * entry.windows / windows if windows else 0.0
        lines += [f"   * - {entry.device}", f"     - {entry.model}",
                  f"     - {entry.quantity} over {entry.limit_v:g} V", f"     - {entry.worst_v:.3f} V",
                  f"     - {entry.worst_from_ns} to {entry.worst_from_ns + WINDOW_NS} ns",
                  f"     - {entry.state}", f"     - {share:.0f} %"]
    lines.append("")
    Path(args.output).write_text("\n".join(lines))
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.soa")
    kinds = parser.add_subparsers(dest="kind", required=True)
    run_kind = kinds.add_parser("run", help="run the SOA deck under signoff and reduce its warnings")
    run_kind.add_argument("--deck", required=True)
    report_kind = kinds.add_parser("report", help="write the SOA table from soa.csv")
    report_kind.add_argument("--file", required=True)
    report_kind.add_argument("--output", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        return run(args) if args.kind == "run" else report(args)
    except SoaError as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
