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
ESCAPE = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")
TIME = re.compile(r"^\s*time:\s*(\S+)\s*$")
TRACED = re.compile(r"^\s*(Execution trace|\S+:\s*\S+\s*$)")
QUANTITIES = ["Vgs", "Vgd", "Vgb", "Vds", "Vdb", "Vsb"]
GATE = ("Vgs", "Vgd", "Vgb")


class SoaError(Exception):
    pass


@dataclass
class Overstress:
    device: str
    model: str
    quantity: str
    limit_v: float
    worst_v: float
    worst_ns: float
    first_ns: float
    last_ns: float
    over_ns: float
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


def block_of(device):
    """xamp.xin.xmn1 -> xamp.xin"""
    return device.rsplit(".", 1)[0] if "." in device else device


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise SoaError(f"'{text}' is not a number in: {line}") from None


def reduce(lines, stop_ns):
    """Worst converged value, its time, and the time over the limit of each device and quantity.

    The model warns at every evaluation. Between two traced time points, the last warning of a
    device and quantity is taken as its value at the later point. Returns the overstress records,
    the run's length in ns, and the lines that were neither warnings nor trace (the log)."""
    found = {}
    pending = {}
    previous_ns = None
    log = []
    for line in lines:
        line = ESCAPE.sub("", line.rstrip("\n"))
        if line.startswith("OSDI(debug)"):
            match = WARNING.match(line)
            if not match:
                raise SoaError(f"unread warning: {line}")
            name, quantity, value, limit_name, limit = match.groups()
            if quantity not in QUANTITIES or limit_name.lower() != f"{quantity.lower()}_max":
                raise SoaError(f"unknown limit in: {line}")
            pending[device_name(name) + (quantity,)] = (number(value, line), number(limit, line))
            continue

        match = TIME.match(line)
        if match:
            now_ns = number(match.group(1), line) * 1e9
            if previous_ns is not None and now_ns < previous_ns:
                raise SoaError(f"time {now_ns} ns after {previous_ns} ns")
            step_ns = 0.0 if previous_ns is None else now_ns - previous_ns
            if previous_ns is None:
                # The operating point's last evaluations before the first point are not its
                # solution (some read hundreds of volts), so its warnings are dropped. The first
                # step starts from that solution and is judged with the transient.
                pending = {}
            for (device, model, quantity), (value, limit) in pending.items():
                entry = found.get((device, quantity))
                if entry is None:
                    found[(device, quantity)] = Overstress(device, model, quantity, limit, value, now_ns, now_ns,
                                                           now_ns, step_ns)
                    continue
                if entry.limit_v != limit:
                    raise SoaError(f"two limits for {device} {quantity}: {entry.limit_v} and {limit}")
                if abs(value) > abs(entry.worst_v):
                    entry.worst_v = value
                    entry.worst_ns = now_ns
                entry.last_ns = now_ns
                entry.over_ns += step_ns
            pending = {}
            previous_ns = now_ns
            continue
        if TRACED.match(line):
            continue
        log.append(line)

    if previous_ns is None:
        raise SoaError("no traced time point: the transient did not run")
    if previous_ns < stop_ns * (1 - 1e-9):
        raise SoaError(f"the run stopped at {previous_ns:.1f} ns, before {stop_ns:g} ns")
    return sorted(found.values(), key=lambda entry: (entry.device, QUANTITIES.index(entry.quantity))), \
        previous_ns, log


def state_at(wave, time, vdd):
    """Range, enable and clock phase at a time, from the run's own waveforms."""
    index = min(int(np.searchsorted(wave.time, time)), len(wave.time) - 1)
    if wave.column("v(en)")[index] < vdd / 2:
        return "power-down"
    rate = "fast" if wave.column("v(range)")[index] > vdd / 2 else "slow"
    phase = "track" if wave.column("v(clk)")[index] > vdd / 2 else "hold"
    return f"{rate} {phase}"


def write_csv(path, entries, run_ns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([field.name for field in fields(Overstress)] + ["run_ns"])
        for entry in entries:
            writer.writerow([getattr(entry, field.name) for field in fields(Overstress)] + [run_ns])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SoaError(f"{path}: no such file")
    names = [field.name for field in fields(Overstress)] + ["run_ns"]
    entries = []
    run_ns = None
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != names:
            raise SoaError(f"{path}: header {header} is not {names}")
        for number_, row in enumerate(reader, start=2):
            if len(row) != len(names):
                raise SoaError(f"{path}: line {number_} has {len(row)} fields")
            try:
                entry = Overstress(row[0], row[1], row[2], *(float(field) for field in row[3:9]), row[9])
                run_ns = float(row[10])
            except ValueError as error:
                raise SoaError(f"{path}: line {number_}: {error}") from None
            if entry.quantity not in QUANTITIES or abs(entry.worst_v) < entry.limit_v:
                raise SoaError(f"{path}: line {number_} is not an overstress")
            entries.append(entry)
    if run_ns is None or run_ns <= 0:
        raise SoaError(f"{path}: no run length")
    return entries, run_ns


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
    # ngspice's notes go to stderr unbuffered and would split the buffered warning lines of stdout
    with open(folder / "run.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=errors, text=True, errors="replace")
        try:
            entries, run_ns, log = reduce(process.stdout, args.stop_ns)
        finally:
            process.stdout.close()
            code = process.wait()
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if code != 0:
        raise SoaError(f"ngspice exited with {code}; see run.log and run.err in {folder}")

    try:
        wave = read_wave(folder / "soa_wave.txt")
        for entry in entries:
            entry.state = state_at(wave, entry.worst_ns * 1e-9, float(vdd))
    except WaveError as error:
        raise SoaError(f"soa_wave.txt: {error}") from None
    write_csv(folder / "soa.csv", entries, run_ns)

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

The kit's hv models (PSP 103.6) set VGS_MAX, VGD_MAX, VGB_MAX and VDS_MAX to 3.0 V and VDB_MAX
and VSB_MAX to 1.6 V, and switch the check off (SWSOA = 0). The bench sets SWSOA = 1 and
``.option warn=1``. The model then prints a warning at every evaluation over a limit, Newton
iterations included, and without the time. A trace prints each accepted time point after its
evaluations, so the last warning of a device before a time point is taken as its converged value
there. The warnings of the operating point are dropped, because its last evaluations are not its
solution (some read hundreds of volts). The first time step starts from that solution.

The worst value below is the largest of those converged values, at the time given, in the model's
own polarity (a PMOS reads positive where its gate is below its source). The state (range, CLK
phase, or power-down) is read from the run's own CLK, RANGE and EN at that time. The share is the
part of the {run_us:.2f} us run in which the limit was exceeded.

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
    entries, run_ns = read_csv(args.file)
    lines = [REPORT.format(run_us=run_ns / 1000)]
    for quantity in QUANTITIES:
        mine = [entry for entry in entries if entry.quantity == quantity]
        if not mine:
            continue
        worst = max(mine, key=lambda entry: abs(entry.worst_v))
        lines += [f"   * - {quantity}", f"     - {worst.limit_v:.1f} V", f"     - {len(mine)}",
                  f"     - {abs(worst.worst_v):.3f} V", f"     - {worst.device}"]
    lines.append("")
    if not entries:
        lines.append("No device went over a limit of the kit's models in this run.\n")

    devices = sorted({entry.device for entry in entries if not entry.device.startswith("bench")})
    lines.append(f"{len(devices)} of LEAF's devices went over at least one limit. Devices of the bench itself are "
                 "listed under 'bench' and are not part of LEAF.\n")

    lines += ["Gate oxide by block", "-------------------", "",
              "Devices whose gate went over a gate limit (Vgs, Vgd or Vgb), for the datasheet.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Block", "     - Devices", "     - Worst value",
              "     - Device"]
    gates = [entry for entry in entries if entry.quantity in GATE and not entry.device.startswith("bench")]
    for block in sorted({block_of(entry.device) for entry in gates}):
        mine = [entry for entry in gates if block_of(entry.device) == block]
        worst = max(mine, key=lambda entry: abs(entry.worst_v))
        lines += [f"   * - {block}", f"     - {len({entry.device for entry in mine})}",
                  f"     - {abs(worst.worst_v):.3f} V", f"     - {worst.device}"]
    lines.append("")

    lines += ["Devices", "-------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Device", "     - Model", "     - Limit", "     - Worst value", "     - When",
              "     - State", "     - Share of the run"]
    for entry in entries:
        share = 100.0 * entry.over_ns / run_ns
        lines += [f"   * - {entry.device}", f"     - {entry.model}",
                  f"     - {entry.quantity} over {entry.limit_v:.1f} V", f"     - {entry.worst_v:.3f} V",
                  f"     - {entry.worst_ns:.1f} ns",
                  f"     - {entry.state}", f"     - {share:.0f} %"]
    lines.append("")
    Path(args.output).write_text("\n".join(lines))
    return 0


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.soa")
    kinds = parser.add_subparsers(dest="kind", required=True)
    run_kind = kinds.add_parser("run", help="run the SOA deck under signoff and reduce its warnings")
    run_kind.add_argument("--deck", required=True)
    run_kind.add_argument("--stop-ns", type=float, required=True, help="end of the deck's transient")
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
