"""Reader for ngspice raw files, binary and ASCII."""

import difflib
from pathlib import Path

import numpy as np

from . import MeasureError

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
HEADER_KEYS = REQUIRED_KEYS + ("date", "command", "option", "variables", "binary", "values")
MAX_HEADER_LINE = 1 << 16


class RawPlot:
    """One plot of a raw file. Vector names are lower case, as in `v(xlane.mid)`."""

    def __init__(self, path, header, names, data):
        self.path = path
        self.title = header["title"]
        self.plotname = header["plotname"]
        self.complex = header["flags"] == "complex"
        self.points = data.shape[0]
        self.names = names
        self._index = {name: i for i, name in enumerate(names)}
        self._data = data

    def __contains__(self, name):
        return name.lower() in self._index

    def _column(self, name):
        key = name.lower()
        if key not in self._index:
            near = difflib.get_close_matches(key, self.names, n=5, cutoff=0.6)
            hint = f"; near names: {', '.join(near)}" if near else ""
            raise MeasureError(f"{self.path}: plot '{self.plotname}' has no vector '{name}'{hint}")
        return self._index[key]

    def _check_finite(self, name, values):
        bad = ~np.isfinite(values)
        if bad.any():
            raise MeasureError(
                f"{self.path}: vector '{name}' holds NaN or infinity at point {int(np.argmax(bad))}"
            )

    def vector(self, name):
        """Copy of one vector: float for real plots, complex for .ac plots."""
        values = np.array(self._data[:, self._column(name)])
        self._check_finite(name, values)
        return values

    def row(self, index):
        """Every vector's value at one point: {name: value}."""
        values = np.array(self._data[index])
        return {name: values[i] for i, name in enumerate(self.names)}

    def blocks(self, names, points=1 << 16):
        """Yield successive row blocks (points x len(names)) of a few vectors.

        Many columns of a large file are read in one pass this way, without
        holding all of them in memory.
        """
        columns = [self._column(name) for name in names]
        for start in range(0, self.points, points):
            block = np.array(self._data[start:start + points, columns])
            if not np.isfinite(block).all():
                row, column = np.argwhere(~np.isfinite(block))[0]
                raise MeasureError(
                    f"{self.path}: vector '{names[column]}' holds NaN or infinity "
                    f"at point {start + row}"
                )
            yield block

    @property
    def time(self):
        if self.complex or "time" not in self._index:
            raise MeasureError(f"{self.path}: plot '{self.plotname}' has no time vector")
        time = self.vector("time")
        if self.points < 2 or not (np.diff(time) > 0).all():
            raise MeasureError(f"{self.path}: time of plot '{self.plotname}' is not increasing")
        return time

    @property
    def frequency(self):
        if not self.complex or "frequency" not in self._index:
            raise MeasureError(f"{self.path}: plot '{self.plotname}' has no frequency vector")

        # ngspice leaves the imaginary part of the frequency uninitialised
        frequency = np.array(self._data[:, self._index["frequency"]].real)
        self._check_finite("frequency", frequency)
        return frequency


def read_raw(path, plotname=None):
    """Read the last plot of an ngspice raw file, or the last one of that name."""
    return read_plots(path, plotname)[-1]


def read_plots(path, plotname=None):
    """Every plot of an ngspice raw file in order, or every one of that name."""
    path = Path(path)
    try:
        size = path.stat().st_size
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    if size == 0:
        raise MeasureError(f"{path}: raw file is empty")

    plots = []
    with open(path, "rb") as stream:
        offset = 0
        while offset < size:
            header, names, data_format, data_offset = _read_header(stream, path, offset)
            if data_format == "binary":
                data, offset = _binary_data(path, header, names, data_offset, size)
                stream.seek(offset)
                if offset < size and stream.read(6) != b"Title:":
                    raise MeasureError(
                        f"{path}: plot '{header['plotname']}' holds more data "
                        f"than its {header['points']} points"
                    )
            else:
                data, offset = _ascii_data(stream, path, header, names, data_offset)
            plots.append((header, names, data))

    if plotname is not None:
        known = sorted({plot[0]["plotname"] for plot in plots})
        plots = [plot for plot in plots if plot[0]["plotname"].lower() == plotname.lower()]
        if not plots:
            raise MeasureError(f"{path}: no plot named '{plotname}' (plots: {', '.join(known)})")
    return [RawPlot(path, header, names, data) for header, names, data in plots]


def _read_header(stream, path, offset):
    stream.seek(offset)
    where = f"{path}: header at byte {offset}"
    header = {}
    names = []
    while True:
        line = stream.readline(MAX_HEADER_LINE)
        if not line:
            raise MeasureError(f"{where} ends before its data")
        text = line.decode("latin-1").rstrip("\r\n")
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not line.endswith(b"\n") or not colon or key not in HEADER_KEYS:
            raise MeasureError(f"{where} does not parse: {text[:40]!r}")
        if not header and key != "title":
            raise MeasureError(f"{where} does not begin with a title")

        if key in ("binary", "values"):
            break
        if key == "variables":
            names = _read_variables(stream, header, where)
        else:
            header[key] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing or not names:
        raise MeasureError(f"{where} lacks {', '.join(missing) or 'variables'}")
    if header["flags"] not in ("real", "complex"):
        raise MeasureError(f"{where} has unknown flags '{header['flags']}'")
    header["points"] = _count(header, "no. points", where)
    if header["points"] == 0:
        raise MeasureError(
            f"{where}: plot '{header['plotname']}' announces no points (a killed run leaves 0)"
        )
    return header, names, key, stream.tell()


def _read_variables(stream, header, where):
    count = _count(header, "no. variables", where)
    names = []
    for index in range(count):
        fields = stream.readline(MAX_HEADER_LINE).decode("latin-1").split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasureError(f"{where}: variable {index} of {count} does not parse")
        if any(field.startswith("dims=") for field in fields[3:]):
            raise MeasureError(f"{where}: multi-dimensional vector '{fields[1]}' is not supported")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{where}: vector names repeat")
    return names


def _count(header, key, where):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{where}: '{key}' is missing or not a number") from None
    if value < 0 or (key == "no. variables" and value == 0):
        raise MeasureError(f"{where}: '{key}' is {value}")
    return value


def _binary_data(path, header, names, offset, size):
    dtype = np.dtype("<c16" if header["flags"] == "complex" else "<f8")
    points = header["points"]
    end = offset + points * len(names) * dtype.itemsize
    if end > size:
        held = (size - offset) / (len(names) * dtype.itemsize)
        raise MeasureError(
            f"{path}: plot '{header['plotname']}' announces {points} points "
            f"but holds {held:.1f} (truncated data)"
        )
    data = np.memmap(path, dtype=dtype, mode="r", offset=offset, shape=(points, len(names)))
    return data, end


def _ascii_data(stream, path, header, names, offset):
    stream.seek(offset)
    lines = []
    while True:
        start = stream.tell()
        line = stream.readline()
        if not line or line.startswith(b"Title:"):
            end = start
            break
        lines.append(line)
    tokens = b" ".join(lines).replace(b",", b" ").split()

    points = header["points"]
    complex_data = header["flags"] == "complex"
    width = 1 + len(names) * (2 if complex_data else 1)
    if len(tokens) != points * width:
        raise MeasureError(
            f"{path}: plot '{header['plotname']}' announces {points} points "
            f"but holds {len(tokens) / width:.1f} (truncated or garbled data)"
        )
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, width)
    except ValueError as error:
        raise MeasureError(f"{path}: plot '{header['plotname']}' has a garbled value ({error})") from None
    if not (table[:, 0] == np.arange(points)).all():
        raise MeasureError(f"{path}: plot '{header['plotname']}' has points out of sequence")

    values = table[:, 1:]
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, end
