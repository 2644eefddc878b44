"""Ngspice rawfile reader"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lovage import MeasureError


class RawfileError(MeasureError):
    pass


@dataclass
class Plot:
    path: str
    title: str
    name: str
    complex: bool
    names: list
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def bare_names(self):
        """Vector names without the v() or i() that ngspice wraps them in."""
        return [name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name for name in self.vectors]

    def key(self, name):
        # Ngspice writes a voltage or current vector x as v(x) or i(x), even one made by let.
        for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
            if key in self.vectors:
                return key
        return None

    def vector(self, name):
        key = self.key(name)
        if key is None:
            raise RawfileError(f"{self.path}: plot '{self.name}' has no vector '{name}'")
        values = self.vectors[key]
        if not np.all(np.isfinite(values)):
            raise RawfileError(f"{self.path}: vector '{name}' holds NaN or infinite values")
        return values


def read(path):
    """Return every plot in an ngspice rawfile, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise RawfileError(f"{path}: no such rawfile")
    data = path.read_bytes()
    if not data.strip():
        raise RawfileError(f"{path}: empty rawfile")

    plots = []
    offset = 0
    while offset < len(data) and data[offset:].strip():
        plot, offset = _read_plot(str(path), data, offset)
        plots.append(plot)
    return plots


def read_plot(path, names):
    """Return the first plot that holds all the named vectors."""
    plots = read(path)
    for plot in plots:
        if all(plot.key(name) for name in names):
            return plot
    missing = [name for name in names if not plots[0].key(name)]
    raise RawfileError(f"{path}: plot '{plots[0].name}' lacks vector(s) {', '.join(missing)}")


def _read_plot(path, data, offset):
    header, offset, kind = _read_header(path, data, offset)
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header.get("flags", "real").lower().split()
        title = header.get("title", "")
        plotname = header["plotname"]
    except (KeyError, ValueError) as error:
        raise RawfileError(f"{path}: bad rawfile header ({error})") from None
    if "dimensions" in header:
        raise RawfileError(f"{path}: multi-dimensional plots are not supported")
    if count < 1 or points < 1:
        raise RawfileError(f"{path}: plot '{plotname}' has no data")
    names = _variable_names(path, header["variables"], count)
    is_complex = "complex" in flags

    # read the values, one row per point
    if kind == "binary":
        table, offset = _binary_values(path, data, offset, count, points, is_complex)
    else:
        table, offset = _ascii_values(path, data, offset, count, points, is_complex)

    plot = Plot(path, title, plotname, is_complex, names)
    for column, name in enumerate(names):
        plot.vectors.setdefault(name, table[:, column])
    return plot, offset


def _read_header(path, data, offset):
    header = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawfileError(f"{path}: truncated header (no Binary: or Values: line)")
        try:
            line = data[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawfileError(f"{path}: garbled header") from None
        offset = end + 1

        # stop at the data section
        marker = line.strip().lower()
        if marker in ("binary:", "values:"):
            header["variables"] = variables
            kind = "binary" if marker == "binary:" else "ascii"
            return header, offset, kind

        # collect the variable lines
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            variables.append(line.split())
            continue
        in_variables = False
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawfileError(f"{path}: garbled header line '{line[:40]}'")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
            if value.strip():
                variables.append(value.split())
        else:
            header[key] = value.strip()


def _variable_names(path, variables, count):
    if len(variables) != count:
        raise RawfileError(f"{path}: header lists {len(variables)} variables, expected {count}")
    names = []
    for index, fields in enumerate(variables):
        if len(fields) < 2 or fields[0] != str(index):
            raise RawfileError(f"{path}: garbled variable line {index}")
        names.append(fields[1].lower())
    return names


def _binary_values(path, data, offset, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - offset < size:
        found = (len(data) - offset) // (count * width * 8)
        raise RawfileError(f"{path}: truncated, {found} of {points} points present")
    flat = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=offset)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    table = flat.reshape(points, count).copy()
    return table, offset + size


def _ascii_values(path, data, offset, count, points, is_complex):
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed and offset < len(data):
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        tokens.extend(data[offset:end].split())
        offset = end + 1
    if len(tokens) < needed:
        raise RawfileError(f"{path}: truncated, {len(tokens) // (count + 1)} of {points} points present")
    if len(tokens) > needed:
        raise RawfileError(f"{path}: garbled values section")

    # check the point index, then convert the values (re,im when complex)
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        if any(int(index) != number for number, index in enumerate(rows[:, 0])):
            raise ValueError("point index out of sequence")
        if is_complex:
            table = np.array([[complex(*map(float, cell.split(b","))) for cell in row] for row in rows[:, 1:]])
        else:
            table = np.array(rows[:, 1:].astype(str), dtype=float)
    except (ValueError, TypeError) as error:
        raise RawfileError(f"{path}: garbled values ({error})") from None
    return table.reshape(points, count), offset


def write(path, plotname, vectors, binary=True, title="lovage"):
    """Write vectors (the scale first) as an ngspice rawfile."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    table = np.ascontiguousarray(np.array(columns, dtype=complex if is_complex else float).T)

    # write the header
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Binary:" if binary else "Values:")
    text = "\n".join(lines) + "\n"

    # write the values
    if binary:
        flat = table.view(float) if is_complex else table
        body = np.ascontiguousarray(flat, dtype="<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}" for value in row]
            rows.append(f" {index}\t" + "\n\t".join(cells) + "\n")
        body = "\n".join(rows).encode()
    Path(path).write_bytes(text.encode() + body)
