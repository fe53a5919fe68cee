import warnings
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


class Wave:
    def __init__(self, names, data):
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.column("time")

    def column(self, name):
        wanted = name.strip().lower()

        # ngspice names a node either v(x) or x, depending on how it was written
        if wanted.startswith("v(") and wanted.endswith(")"):
            choices = [wanted, wanted[2:-1]]
        else:
            choices = [wanted, f"v({wanted})"]

        for choice in choices:
            if choice in self.names:
                return self.data[:, self.names.index(choice)]
        raise WaveError(f"no column {name} (columns: {' '.join(self.names)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_rows(body, first_line, width):
    rows = 0
    for number, line in enumerate(body, start=first_line):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise WaveError(f"line {number}: {len(fields)} values under {width} column names")
        for field in fields:
            if not _is_number(field):
                raise WaveError(f"line {number}: '{field}' is not a number")
        rows += 1
    if rows < 2:
        raise WaveError(f"{rows} data rows, at least 2 needed")


def read_wave(path, timed=True):
    """timed=False reads a .dc sweep, whose scale column is named after the swept source."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveError("no such file") from None
    except UnicodeDecodeError:
        raise WaveError("not a text file") from None
    except OSError as error:
        raise WaveError(f"cannot read ({error.strerror})") from None

    lines = text.splitlines()
    header = next((index for index, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise WaveError("empty file")

    # HEADER
    names = lines[header].lower().split()
    if any(_is_number(name) for name in names):
        raise WaveError(f"line {header + 1}: column names expected (wrdata needs wr_vecnames)")
    if timed and "time" not in names:
        raise WaveError(f"no time column (columns: {' '.join(names)})")

    # ROWS
    body = lines[header + 1 :]
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # loadtxt warns on an empty body
            data = np.loadtxt(body, comments=None, ndmin=2)
        if data.shape[0] < 2 or data.shape[1] != len(names):
            raise ValueError
    except ValueError:
        _check_rows(body, header + 2, len(names))
        raise WaveError("rows do not parse") from None

    def line_of(row):
        numbers = [number for number, line in enumerate(body, start=header + 2) if line.strip()]
        return numbers[row]

    # CHECKS
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, col = bad[0]
        raise WaveError(f"line {line_of(row)}: {names[col]} is {data[row, col]}")

    if not timed:
        return Wave(names, data)

    time = data[:, names.index("time")]
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if len(backwards):
        raise WaveError(f"line {line_of(backwards[0] + 1)}: time goes backwards")
    if time[-1] <= time[0]:
        raise WaveError("time does not advance")

    return Wave(names, data)
