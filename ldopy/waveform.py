import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or garbled, or a vector that is not in it."""


class Waveform:
    """The scale and the named vectors of one wrdata file."""

    def __init__(self, path, scale, vectors):
        self.path = Path(path)
        self.scale = scale
        self._vectors = dict(vectors)

    @property
    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})") from None

    def __len__(self):
        return len(self.scale)


def _layout(columns, count, is_complex):
    """Column indices (scale, [value columns per vector]) for count vectors, or None."""
    width = 2 if is_complex else 1
    if columns == 1 + count * width:
        return 0, [list(range(1 + k * width, 1 + (k + 1) * width)) for k in range(count)], []
    if columns == count * (1 + width):
        step = 1 + width
        starts = [k * step for k in range(count)]
        return 0, [list(range(start + 1, start + step)) for start in starts], starts[1:]
    return None


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, is_complex=False):
    """Read a wrdata file into a Waveform whose vectors are named by names, or by its header line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, tokens) for number, tokens in enumerate(lines, 1) if tokens]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # HEADER
    # Written under 'set wr_vecnames'. A header line holds no number at all, and a line that
    # mixes words and numbers is garbled data, not a header.
    header = None
    first = lines[0][1]
    if not any(map(_is_number, first)):
        header = [token.lower() for token in first]
        lines = lines[1:]
        if not lines:
            raise WaveformError(f"{path}: header but no data")
    if names is None:
        if header is None:
            raise WaveformError(f"{path}: no header line, so the vector names must be given")
        names = _names_from_header(path, header, is_complex)
    names = [name.lower() for name in names]

    # DATA
    columns = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != columns:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, the first data line has {columns}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise WaveformError(f"{path}:{number}: non-numeric field {bad!r}") from None
        if not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: field that is not a finite number")
        rows.append(row)
    data = np.array(rows)

    # COLUMNS
    layout = _layout(columns, len(names), is_complex)
    kind = "complex" if is_complex else "real"
    if layout is None:
        raise WaveformError(f"{path}: {columns} columns do not hold {len(names)} {kind} vectors "
                            f"({', '.join(names)})")
    scale_column, value_columns, repeated_scales = layout
    if header is not None and len(header) != columns:
        raise WaveformError(f"{path}: header has {len(header)} names for {columns} columns")
    scale = data[:, scale_column]
    for column in repeated_scales:
        if not np.allclose(data[:, column], scale, rtol=1e-6, atol=0.0):
            raise WaveformError(f"{path}: column {column + 1} should repeat the scale and does not")
    vectors = {}
    for name, (real, *imaginary) in zip(names, value_columns):
        vectors[name] = data[:, real] + 1j * data[:, imaginary[0]] if imaginary else data[:, real]
    return Waveform(path, scale, vectors)


def _names_from_header(path, header, is_complex):
    scale_name = header[0]
    names = []
    position = 1
    while position < len(header):
        name = header[position]
        if name == scale_name:
            position += 1
            continue
        names.append(name)
        position += 2 if is_complex else 1
    if not names:
        raise WaveformError(f"{path}: header names no vector")
    return names


def read_raw(path):
    """Read the first plot of an ngspice binary raw file, vectors named without v()."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    data = path.read_bytes()
    end = data.find(b"Binary:\n")
    if end < 0:
        raise WaveformError(f"{path}: not a binary raw file")
    header = data[:end].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
            break
        fields[key.strip()] = value.strip()
    if "real" not in fields.get("Flags", "") or not names:
        raise WaveformError(f"{path}: only real plots with variables are read")
    points = int(fields.get("No. Points", "0"))
    if int(fields.get("No. Variables", "0")) != len(names):
        raise WaveformError(f"{path}: {len(names)} variables listed against {fields.get('No. Variables')}")
    if len(data) < end + len("Binary:\n") + 8 * points * len(names):
        raise WaveformError(f"{path}: shorter than its {points} points")
    values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=end + len("Binary:\n"))
    values = values.reshape(points, len(names))
    vectors = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, column]
    wave = Waveform(path, vectors.pop(names[0]), vectors)
    wave.scale_name = names[0]
    return wave
