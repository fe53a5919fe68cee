import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from leaf.crossings import read_config
from leaf.runs import FIGURE_LIST, RunError, read_figures, read_sim_log
from leaf.wave import WaveError, read_wave

RANGES = ["fast", "slow"]
BOLTZMANN = 1.380649e-23
HOLD_FARAD = 1.5e-12  # the hold capacitor
BITS = 10
FULL_SCALE = 3.3  # V peak to peak, the supply at tt
SUM_TOLERANCE = 0.01  # of the total's power
CONVERGED = 0.01  # of the total's power in the run's last decade

# group, instance path below the bench's top level (whole match)
GROUPS = [
    ("input pairs", r"xamp\.xin\.x(mn|mp)[12]"),
    ("steering pairs", r"xamp\.xin\.x(mn|mp)[34]"),
    ("REF divider and its switches", r"xamp\.xin\.x(r\d+|mr\w*)"),
    ("tails and their diodes", r"xamp\.xin\.x(mn|mp)[56]"),
    ("folding sources and bottom mirror", r"xamp\.xout\.xm(5|6|5d|11|12)"),
    ("cascodes and their gate diodes", r"xamp\.xout\.xm(7|8|9|10|cp|cn)"),
    ("class-AB control and output pair", r"xamp\.xout\.xm(19|2\d|30|po|no)"),
    ("Miller resistors", r"xamp\.xout\.xrc\d+"),
    ("slow-range Miller switches", r"xamp\.xout\.xms\d+"),
    ("power-down clamps and control inverters", r"xamp\.(xin\.xmc\d+|xout\.xmd\d+|xmi\d+)"),
    ("capacitors' series resistance", r"xamp\.xout\.xcm\d+|xload"),
    ("bias lines (leaf_bias)", r"xbias\..+"),
    ("bench reference current", r"xref\w*"),
]
OTHER = "not in a group"
TOP_DEVICES = 10


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False, break_long_words=False)


def read_raw(path):
    """(name, value) of every vector of an ASCII rawfile with one real point, in file order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise RunError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read ({error})") from None

    def field(name):
        found = [line for line in lines if line.startswith(name + ":")]
        if len(found) != 1:
            raise RunError(f"{path}: {len(found)} '{name}:' lines, 1 expected")
        return found[0][len(name) + 1:].strip()

    if field("Flags") != "real":
        raise RunError(f"{path}: not a real rawfile (flags {field('Flags')})")
    try:
        count = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError:
        raise RunError(f"{path}: garbled variable or point count") from None
    if points != 1:
        raise RunError(f"{path}: {points} points, 1 expected")
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise RunError(f"{path}: no Variables: or Values: section") from None

    names = []
    for number, line in enumerate(lines[start:values_at], start=start + 1):
        fields = line.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise RunError(f"{path}: line {number}: garbled variable")
        name = fields[2].strip()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values = []
    for number, line in enumerate(lines[values_at + 1:], start=values_at + 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) not in (1, 2) or (len(fields) == 2 and fields[0] != "0"):
            raise RunError(f"{path}: line {number}: garbled value")
        try:
            value = float(fields[-1])
        except ValueError:
            raise RunError(f"{path}: line {number}: '{fields[-1]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise RunError(f"{path}: line {number}: {value} is not a noise voltage")
        values.append(value)
    if len(names) != count or len(values) != count:
        raise RunError(f"{path}: {len(names)} names and {len(values)} values, {count} expected")
    return list(zip(names, values))


@dataclass
class Devices:
    total: float  # ngspice's onoise_total, V rms
    power: dict  # device name -> integrated output noise power of its generators, V^2
    reported: dict  # device name -> ngspice's own total for the device, V rms


def split_devices(entries):
    """Each device's noise power from its generators' integrals. A name that other names extend
    with '_' is a device's own total, which is kept apart and not summed."""
    outputs = [(name[len("onoise_total_"):], value) for name, value in entries if name.startswith("onoise_total_")]
    totals = [value for name, value in entries if name == "onoise_total"]
    if len(totals) != 1:
        raise RunError(f"{len(totals)} onoise_total values, 1 expected")
    if not outputs:
        raise RunError("no device contributions (onoise_total_<device>)")
    names = {name for name, _ in outputs}
    owners = {name for name in names if any(other.startswith(name + "_") for other in names)}

    power, reported = {}, {}
    for name, value in outputs:
        if name in owners:
            reported[name] = value
            continue
        device = max((owner for owner in owners if name.startswith(owner + "_")), key=len, default=name)
        power[device] = power.get(device, 0.0) + value ** 2
    return Devices(totals[0], power, reported)


def instance_path(device):
    """xamp.xin.xmn1 from n.xamp.xin.xmn1.nsg13_hv_nmos: the kit's inner element and the
    device letter dropped."""
    parts = device.split(".")
    if len(parts) < 3:
        raise RunError(f"device {device}: no instance path")
    return ".".join(parts[1:-1])


def group_of(device):
    path = instance_path(device)
    for name, pattern in GROUPS:
        if re.fullmatch(pattern, path):
            return name
    return OTHER


def groups(devices):
    """{group: (power, [instance paths])}, in the order of GROUPS, then the ungrouped."""
    found = {name: [0.0, []] for name, _ in GROUPS + [(OTHER, None)]}
    for device, power in devices.power.items():
        entry = found[group_of(device)]
        entry[0] += power
        entry[1].append(instance_path(device))
    return {name: (power, sorted(paths)) for name, (power, paths) in found.items() if paths}


def integrate(frequency, density):
    """Integral of density^2 over frequency, each segment taken as a power law (as ngspice does)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RunError("the frequencies must be positive and rising")
    parts = np.zeros(len(frequency) - 1)
    for index in range(len(parts)):
        f1, f2, p1, p2 = frequency[index], frequency[index + 1], power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0 or math.isclose(p1, p2, rel_tol=1e-12):
            parts[index] = (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if math.isclose(exponent, -1.0, abs_tol=1e-9):
            parts[index] = p1 * f1 * math.log(f2 / f1)
        else:
            parts[index] = p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return np.concatenate(([0.0], np.cumsum(parts)))


@dataclass
class Band:
    start: float  # Hz
    stop: float  # Hz
    total: float  # V rms, own integral over the whole run
    plateau: float  # V/sqrt(Hz), the density's least value from 100 kHz to 10 MHz
    fallen: float  # Hz, where the density stays 40 dB below the plateau from then on
    below_fallen: float  # share of the power below fallen
    first_decade: float  # share of the power in the run's first decade
    last_decade: float  # share of the power in the run's last decade


def band(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    cumulative = integrate(frequency, density)
    whole = cumulative[-1]
    if not whole > 0:
        raise RunError("the spectrum holds no power")
    # between the flicker noise and the loop's peaking
    middle = (frequency >= 1e5) & (frequency <= 1e7)
    if not np.any(middle):
        raise RunError("the spectrum does not cover 100 kHz to 10 MHz")
    plateau = float(np.min(density[middle]))
    low = density < plateau / 100
    fallen_at = None
    for index in range(len(frequency) - 1, -1, -1):
        if not low[index]:
            break
        fallen_at = index
    if fallen_at is None:
        raise RunError(f"the spectrum is not 40 dB below its plateau at {frequency[-1]:.3g} Hz")
    first = np.interp(frequency[0] * 10, frequency, cumulative)
    last = np.interp(frequency[-1] / 10, frequency, cumulative)
    return Band(frequency[0], frequency[-1], math.sqrt(whole), plateau, frequency[fallen_at],
                cumulative[fallen_at] / whole, first / whole, (whole - last) / whole)


@dataclass
class RangeNoise:
    total: float  # ngspice's, V rms
    groups: dict
    band: Band
    printed: float  # the deck's own figure, uV
    mismatched: int  # devices whose own total differs from their generators' sum
    devices: dict  # device name -> power, V^2


def read_range(folder, speed, printed):
    entries = read_raw(Path(folder) / f"devices_{speed}.raw")
    devices = split_devices(entries)
    try:
        spectrum = read_wave(Path(folder) / f"spectrum_{speed}.txt", timed=False)
        found = band(spectrum.column("frequency"), spectrum.column("onoise_spectrum"))
    except WaveError as error:
        raise RunError(f"{folder}/spectrum_{speed}.txt: {error}") from None

    power = sum(devices.power.values())
    if abs(power - devices.total ** 2) > SUM_TOLERANCE * devices.total ** 2:
        raise RunError(f"{folder} {speed}: the devices sum to {math.sqrt(power) * 1e6:.2f} uV, "
                       f"ngspice's total is {devices.total * 1e6:.2f} uV")
    if abs(found.total ** 2 - devices.total ** 2) > SUM_TOLERANCE * devices.total ** 2:
        raise RunError(f"{folder} {speed}: the spectrum integrates to {found.total * 1e6:.2f} uV, "
                       f"ngspice's total is {devices.total * 1e6:.2f} uV")
    if not math.isclose(printed * 1e-6, devices.total, rel_tol=1e-3):
        raise RunError(f"{folder} {speed}: the deck printed {printed} uV, its rawfile says "
                       f"{devices.total * 1e6:.3f} uV")
    if found.last_decade > CONVERGED:
        raise RunError(f"{folder} {speed}: {found.last_decade:.2%} of the power lies in the last decade")
    mismatched = sum(1 for device, value in devices.reported.items()
                     if not math.isclose(value ** 2, devices.power.get(device, 0.0), rel_tol=0.01))
    return RangeNoise(devices.total, groups(devices), found, printed, mismatched, devices.power)


def collect(folder, log_path, corners, known):
    log = read_sim_log(log_path)
    found = {}
    for corner in corners:
        if corner not in known:
            raise RunError(f"{corner} is not a corner of the configuration")
        message = log.messages.get(("noise", corner))
        if message is None:
            raise RunError(f"{log_path}: no noise line at {corner}")
        if not FIGURE_LIST.match(message):
            raise RunError(f"noise {corner}: {message}")
        run = Path(folder) / "spec" / "noise" / corner
        figures = read_figures(run)
        found[corner] = {}
        for speed in RANGES:
            printed = figures.get(f"noise_{speed}_uv", [])
            if len(printed) != 1:
                raise RunError(f"{run}: {len(printed)} values of noise_{speed}_uv, 1 expected")
            found[corner][speed] = read_range(run, speed, printed[0])
    return found, log.netlists


def ktc(temp):
    return math.sqrt(BOLTZMANN * (temp + 273.15) / HOLD_FARAD)


def quantisation():
    return FULL_SCALE / 2 ** BITS / math.sqrt(12)


def snr_db(*noises):
    signal = FULL_SCALE / (2 * math.sqrt(2))
    return 20 * math.log10(signal / math.sqrt(sum(noise ** 2 for noise in noises)))


HEADER = """\
Follower noise
==============

This file is generated by ``make noise`` (``python3 -m leaf.noise``). Do not edit it.

ngspice has no periodic noise analysis, so these figures are an estimate from ``.noise`` of the
follower in track: the amplifier leaf_amp as a unity-gain follower with its bias leaf_bias, the
bench's reference current into IREF and 2 pF of cap_cmim on VOUT, its input at mid-supply, every
block from its schematic. The held sample carries this noise as VOUT settles, and on top of it the
hold capacitor's kT/C, frozen when the switch opens, which is not part of these figures.

``make noise`` ran ``{command}`` at commit {commit} (signoff named the netlists "{netlists}"). The bench
``noise`` runs ``.noise`` from {start} to {stop} at 20 points a decade with the sparse solver (KLU
gives wrong .noise results). Each device's share is the sum of its noise generators' integrals
from ngspice's integrated-noise plot. ngspice's own total per device of the kit's compact-model
devices does not agree with its generators' sum ({mismatched}), so it is not used. The
groups' sum is checked against ngspice's total output noise (within {tolerance:.0%} of the power),
and the spectrum, integrated again here, against the same total.
"""


def show_hz(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:g} Hz"


def group_table(corner, speed, result):
    total_power = result.total ** 2
    lines = [f".. list-table:: {corner}, {speed} range: {result.total * 1e6:.1f} uV rms", "   :header-rows: 1",
             "   :widths: 40 15 15 30", "",
             "   * - Group", "     - uV rms", "     - Share of the power", "     - Devices"]
    summed = 0.0
    for name, (power, paths) in sorted(result.groups.items(), key=lambda item: -item[1][0]):
        summed += power
        lines += [f"   * - {name}", f"     - {math.sqrt(power) * 1e6:.1f}", f"     - {power / total_power:.1%}",
                  f"     - {len(paths)}" + (f" ({', '.join(paths)})" if name == OTHER else "")]
    lines += ["   * - sum of the groups", f"     - {math.sqrt(summed) * 1e6:.1f}",
              f"     - {summed / total_power:.1%}", "     - ",
              "   * - ngspice's total", f"     - {result.total * 1e6:.1f}", "     - 100.0%", "     - ", ""]
    return lines


def device_table(corner, speed, result, count=TOP_DEVICES):
    total_power = result.total ** 2
    lines = [f".. list-table:: {corner}, {speed} range: the {count} largest devices", "   :header-rows: 1", "",
             "   * - Device", "     - Group", "     - uV rms", "     - Share of the power"]
    for device, power in sorted(result.devices.items(), key=lambda item: (-item[1], item[0]))[:count]:
        lines += [f"   * - {instance_path(device)}", f"     - {group_of(device)}", f"     - {math.sqrt(power) * 1e6:.1f}",
                  f"     - {power / total_power:.1%}"]
    lines.append("")
    return lines


def write(results, temps, commit, command, netlists):
    first = next(iter(next(iter(results.values())).values()))
    mismatched = sum(result.mismatched for by_range in results.values() for result in by_range.values())
    header = HEADER.format(command=command, commit=commit, netlists=netlists, start=show_hz(first.band.start),
                           stop=show_hz(first.band.stop), tolerance=SUM_TOLERANCE,
                           mismatched=f"{mismatched} device totals over the runs differ by more than 1 %")
    title, body = header.split("\n\n", 1)
    lines = [title, "", "\n\n".join(paragraph(" ".join(part.split())) for part in body.split("\n\n")), ""]

    lines += ["Band", "----", "",
              paragraph("The plateau is the density's least value from 100 kHz to 10 MHz, between the flicker "
                        "noise and the loop's peaking. Above the loop's bandwidth the density falls, and the "
                        "table gives where it has fallen 40 dB below the plateau for good and the share of the "
                        "power below that frequency. The shares in the run's first and last decades show what "
                        "the band's ends leave out; the last must stay below "
                        f"{CONVERGED:.0%} for the integral to count as converged."),
              "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Range", "     - Plateau, nV/sqrt(Hz)", "     - 40 dB below at",
              "     - Power below it", "     - Power in the first decade", "     - Power in the last decade",
              "     - Own integral, uV rms"]
    for corner, by_range in results.items():
        for speed, result in by_range.items():
            found = result.band
            lines += [f"   * - {corner}", f"     - {speed}", f"     - {found.plateau * 1e9:.1f}",
                      f"     - {show_hz(found.fallen)}", f"     - {found.below_fallen:.2%}",
                      f"     - {found.first_decade:.2%}", f"     - {found.last_decade:.2%}",
                      f"     - {found.total * 1e6:.1f}"]
    lines.append("")

    lines += ["Breakdown by device group", "-------------------------", ""]
    for corner, by_range in results.items():
        for speed, result in by_range.items():
            lines += group_table(corner, speed, result)

    lines += ["Largest devices", "---------------", ""]
    for corner, by_range in results.items():
        for speed, result in by_range.items():
            lines += device_table(corner, speed, result)

    quant = quantisation()
    lines += ["Against the 10-bit quantisation noise", "-------------------------------------", "",
              paragraph(f"We take a full scale of {FULL_SCALE:g} V peak to peak (the supply at tt), so the LSB "
                        f"is {FULL_SCALE / 2 ** BITS * 1e3:.3f} mV and the quantisation noise LSB/sqrt(12) is "
                        f"{quant * 1e6:.0f} uV rms, which alone gives {snr_db(quant):.2f} dB of SNR for a "
                        f"full-scale sine. kT/C is that of the {HOLD_FARAD * 1e12:g} pF hold capacitor at the "
                        "corner's temperature."), "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Range", "     - Follower, uV rms", "     - Of the quantisation power",
              "     - kT/C, uV rms", "     - SNR, quantisation and follower", "     - SNR, with kT/C too"]
    for corner, by_range in results.items():
        for speed, result in by_range.items():
            thermal = ktc(temps[corner])
            lines += [f"   * - {corner}", f"     - {speed}", f"     - {result.total * 1e6:.0f}",
                      f"     - {(result.total / quant) ** 2:.0%}", f"     - {thermal * 1e6:.0f}",
                      f"     - {snr_db(quant, result.total):.2f} dB", f"     - {snr_db(quant, result.total, thermal):.2f} dB"]
    lines.append("")
    return "\n".join(lines)


def write_datasheet(results, temps, commit):
    quant = quantisation()
    lines = [".. generated by make noise (python3 -m leaf.noise); do not edit", "",
             f"From ``make noise`` at commit {commit}, every block from its schematic.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Range", "     - Follower noise", "     - Largest group",
             "     - SNR at 10 bits, 3.3 V full scale"]
    for corner, by_range in results.items():
        for speed, result in by_range.items():
            name, (power, _) = max(result.groups.items(), key=lambda item: item[1][0])
            lines += [f"   * - {corner}", f"     - {speed}", f"     - {result.total * 1e6:.0f} uV rms",
                      f"     - {name}, {power / result.total ** 2:.0%} of the power",
                      f"     - {snr_db(quant):.2f} dB ideal, {snr_db(quant, result.total, ktc(temps[corner])):.2f} dB "
                      "with the follower and kT/C"]
    lines.append("")
    return "\n".join(lines)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m leaf.noise")
    parser.add_argument("--folder", required=True, help="--out folder of the signoff sim of the noise bench")
    parser.add_argument("--log", required=True, help="its printed output")
    parser.add_argument("--corners", required=True, help="corners, with commas")
    parser.add_argument("--config", default="signoff/outside/leaf_outside.toml")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--datasheet-output", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        _, known = read_config(args.config)
        corners = [corner for corner in args.corners.split(",") if corner]
        results, netlists = collect(args.folder, args.log, corners, known)
        temps = {corner: float(known[corner]["temp"]) for corner in corners}
        text = write(results, temps, args.commit, args.command, netlists)
        datasheet = write_datasheet(results, temps, args.commit)
    except RunError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    Path(args.datasheet_output).write_text(datasheet)
    return 0


if __name__ == "__main__":
    sys.exit(main())
