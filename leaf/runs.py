import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ROW = re.compile(r"^row (\w+), (met|missed) on the (\w+): (.*)$")
ANY_ROW = re.compile(r"^row (\w+), (.*)$")
BENCH = re.compile(r"^(\w+) (\w+)(?: mismatch)?: (.*)$")
FIGURE_LIST = re.compile(r"^\w+=\S")


class RunError(Exception):
    pass


@dataclass
class Row:
    name: str
    status: str  # met, missed, or the first words of whatever else signoff printed
    text: str


@dataclass
class SimLog:
    messages: dict  # (bench, corner) -> signoff's line of figures or its error
    rows: list
    netlists: str = ""  # what signoff's closing line says was simulated, e.g. 'Extracted netlists'

    def failures(self):
        """Bench runs that printed an error in place of figures, and rows neither met nor missed."""
        failed = [f"{bench} {corner}: {message}" for (bench, corner), message in self.messages.items()
                  if not FIGURE_LIST.match(message)]
        failed += [f"row {row.name}: {row.text}" for row in self.rows if row.status not in ("met", "missed")]
        return failed


def read_figures(folder):
    """Every 'name = number' line of a run folder's run.log and post.log, in order, by name."""
    folder = Path(folder)
    run_log = folder / "run.log"
    if not run_log.is_file():
        raise RunError(f"{folder}: no run.log")

    figures = {}
    for log in (run_log, folder / "post.log"):
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            found = FIGURE.match(line)
            if found:
                figures.setdefault(found.group(1), []).append(float(found.group(2)))
    if not figures:
        raise RunError(f"{folder}: no 'name = number' line in run.log or post.log")
    return figures


def read_sim_log(path):
    """The bench lines and row verdicts of the output of one 'signoff sim'."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such log")

    messages = {}
    rows = []
    ended = False
    netlists = ""
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("Not a sign-off."):
            ended = True
            netlists = line[len("Not a sign-off."):].split(";")[0].strip()
            continue
        found = ROW.match(line)
        if found:
            rows.append(Row(found.group(1), found.group(2), found.group(4)))
            continue
        found = ANY_ROW.match(line)
        if found:
            rows.append(Row(found.group(1), found.group(2).split(":")[0], found.group(2)))
            continue
        found = BENCH.match(line)
        if found:
            messages[(found.group(1), found.group(2))] = found.group(3)
    if not ended:
        raise RunError(f"{path}: signoff sim did not finish (no 'Not a sign-off.' line)")
    if not messages:
        raise RunError(f"{path}: no bench line")
    if not netlists:
        raise RunError(f"{path}: signoff's closing line does not say which netlists ran")
    return SimLog(messages, rows, netlists)


def show(value):
    return f"{value:.4g}"


def show_figure(values):
    if len(values) == 1:
        return show(values[0])
    return f"{show(min(values))} to {show(max(values))} ({len(values)} values)"
