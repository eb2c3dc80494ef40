# -----------------------------------------------------------------------------
# measure/rawfile.py  ngspice raw file reader, binary and ascii
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from measure import MeasureError


class RawFileError(MeasureError):
    pass


REQUIRED = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")

# ngspice writes a vector made with let as v(name) or i(name), after its type
_WRAPPED = re.compile(r"[vi]\((.+)\)")


def _bare(name):
    match = _WRAPPED.fullmatch(name)
    return match.group(1) if match else name


# =============================================================================
# Plot
# =============================================================================

class Plot:
    def __init__(self, path, header, names, types, data):
        self.path = path
        self.header = header
        self.title = header["Title"]
        self.name = header["Plotname"]
        self.is_complex = np.iscomplexobj(data)
        self.names = names
        self.types = types
        self._data = data

    def __len__(self):
        return self._data.shape[0]

    def __contains__(self, name):
        try:
            self._index(name)
        except RawFileError:
            return False
        return True

    def _index(self, name):
        key = name.lower()
        lowered = [entry.lower() for entry in self.names]

        found = [index for index, entry in enumerate(lowered) if entry == key]
        if not found:
            found = [index for index, entry in enumerate(lowered) if _bare(entry) == _bare(key)]

        if len(found) == 1:
            return found[0]
        if found:
            matches = ", ".join(self.names[index] for index in found)
            raise RawFileError(f"{self.path}: vector {name} is ambiguous ({matches})")
        raise RawFileError(
            f"{self.path}: no vector {name} in plot '{self.name}' "
            f"(has {', '.join(self.names)})")

    def vector(self, name):
        return self._data[:, self._index(name)].copy()

    def real(self, name):
        """Vector as float, refusing a nonzero imaginary part."""
        values = self.vector(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawFileError(f"{self.path}: vector {name} is not real")
            values = values.real.copy()
        return values

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.real(self.names[0])


# =============================================================================
# Parser
# =============================================================================

class _Reader:
    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.position = 0

    def fail(self, reason):
        raise RawFileError(f"{self.path}: {reason}")

    def at_end(self):
        return not self.content[self.position:].strip()

    def line(self):
        if self.position >= len(self.content):
            self.fail("file ends inside a header")
        # a cut ascii file can end in a number that still parses, so every line
        # must end in a newline
        end = self.content.find(b"\n", self.position)
        if end < 0:
            self.fail("truncated: the last line has no newline")
        raw = self.content[self.position:end]
        self.position = end + 1
        try:
            return raw.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            self.fail("header line is not text")

    def header(self):
        header = {}
        while True:
            text = self.line()
            if not text.strip():
                continue
            key, colon, value = text.partition(":")
            key = key.strip()
            if not colon:
                self.fail(f"header line without a key: {text[:60]!r}")
            if key == "Variables":
                break
            if key in ("Binary", "Values"):
                self.fail(f"{key}: comes before Variables:")
            header[key] = value.strip()

        for key in REQUIRED:
            if key not in header:
                self.fail(f"header has no {key}:")
        return header

    def count(self, header, key):
        try:
            value = int(header[key])
        except ValueError:
            self.fail(f"{key}: is not a whole number")
        if value < 1:
            self.fail(f"{key}: is {value}")
        return value

    def variables(self, count):
        names, types = [], []
        for index in range(count):
            fields = self.line().split()
            if len(fields) < 3 or fields[0] != str(index):
                self.fail(f"variable {index} is missing or malformed")
            names.append(fields[1])
            types.append(fields[2])
        return names, types

    def binary(self, variables, points, is_complex):
        width = 2 if is_complex else 1
        needed = variables * points * width
        available = (len(self.content) - self.position) // 8
        if available < needed:
            self.fail(f"truncated: {needed} values declared, {available} present")
        values = np.frombuffer(self.content, dtype="<f8", count=needed, offset=self.position)
        self.position += needed * 8
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        return values.reshape(points, variables)

    def ascii(self, variables, points, is_complex):
        data = np.empty((points, variables), dtype=complex if is_complex else float)
        for point in range(points):
            tokens = []
            while len(tokens) < variables + 1:
                if self.position >= len(self.content):
                    self.fail(f"truncated in point {point} of {points}")
                tokens.extend(self.line().split())
            if len(tokens) != variables + 1 or tokens[0] != str(point):
                self.fail(f"point {point} is malformed")
            for column, token in enumerate(tokens[1:]):
                data[point, column] = self.number(token, is_complex)
        return data

    def number(self, token, is_complex):
        try:
            if is_complex:
                real, imaginary = token.split(",")
                return complex(float(real), float(imaginary))
            return float(token)
        except ValueError:
            self.fail(f"value {token[:40]!r} is not a number")

    def plot(self):
        header = self.header()
        variables = self.count(header, "No. Variables")
        points = self.count(header, "No. Points")

        flags = header["Flags"].lower().split()
        if "complex" in flags:
            is_complex = True
        elif "real" in flags:
            is_complex = False
        else:
            self.fail(f"Flags: {header['Flags']} is neither real nor complex")
        if "unpadded" in flags:
            self.fail("unpadded plots are not supported")

        names, types = self.variables(variables)

        kind = self.line().strip()
        if kind == "Binary:":
            data = self.binary(variables, points, is_complex)
        elif kind == "Values:":
            data = self.ascii(variables, points, is_complex)
        else:
            self.fail(f"expected Binary: or Values:, found {kind[:40]!r}")

        bad = ~np.isfinite(data)
        if bad.any():
            column = int(np.nonzero(bad.any(axis=0))[0][0])
            self.fail(f"vector {names[column]} holds NaN or inf")

        return Plot(self.path, header, names, types, data)


def read(path):
    """Every plot in an ngspice raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    content = path.read_bytes()
    if not content.strip():
        raise RawFileError(f"{path}: file is empty")

    reader = _Reader(path, content)
    plots = []
    while not reader.at_end():
        plots.append(reader.plot())
    return plots


def read_plot(path, index=0):
    plots = read(path)
    if index >= len(plots):
        raise RawFileError(f"{path}: has {len(plots)} plots, plot {index} asked for")
    return plots[index]
