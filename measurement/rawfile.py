"""ngspice raw file reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    data: dict = field(default_factory=dict)
    columns: list = field(default_factory=list)

    def __getitem__(self, key):
        try:
            return self.data[key.lower()]
        except KeyError:
            raise RawFileError(f"{self.name}: no vector {key!r} (has {', '.join(self.variables)})") from None


def _header_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data")
    return blob[position:end].decode("ascii", "replace"), end + 1


def _read_plot(blob, position, path):
    fields = {}
    while True:
        line, position = _header_line(blob, position, path)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        fields[key] = value.strip()
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"{path}: header has no '{required}' line")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError as error:
        raise RawFileError(f"{path}: unreadable size in header ({error})") from None

    # split variable lines on tabs, since noise terms have spaces in their names
    names = []
    for _ in range(count):
        line, position = _header_line(blob, position, path)
        parts = [part.strip() for part in line.split("\t")] if "\t" in line else line.split()
        parts = [part for part in parts if part]
        if len(parts) < 3 or not parts[0].isdigit():
            raise RawFileError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1].lower())
    line, position = _header_line(blob, position, path)
    if line.strip().lower() != "binary:":
        raise RawFileError(f"{path}: expected 'Binary:' after the variables, found {line!r}")

    is_complex = "complex" in fields["flags"].lower()
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if position + size > len(blob):
        have = len(blob) - position
        raise RawFileError(
            f"{path}: truncated, plot '{fields['plotname']}' needs {size} bytes of data and has {have}")
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count * width)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: plot '{fields['plotname']}' holds NaN or infinite values")

    plot = Plot(fields.get("title", ""), fields["plotname"], is_complex, names)
    # keep repeated names as columns, the first one by name
    for index, name in enumerate(names):
        if is_complex:
            column = values[:, 2 * index] + 1j * values[:, 2 * index + 1]
        else:
            column = values[:, index].copy()
        plot.columns.append(column)
        plot.data.setdefault(name, column)
    return plot, position + size


def read(path):
    """Return the plots of an ngspice binary raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob:
        raise RawFileError(f"{path}: empty raw file")
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
    return plots


def read_one(path):
    """Return the only plot of a raw file."""
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]
