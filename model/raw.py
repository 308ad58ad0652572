import os
from dataclasses import dataclass, field

import numpy as np

KEYS = ("Title", "Date", "Command", "Option", "Plotname", "Flags", "No. Variables", "No. Points",
        "Dimensions")


class RawError(ValueError):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")


@dataclass
class Plot:
    """One plot of a raw file. Vectors keep the file's order, the scale first; look-ups ignore case."""
    name: str
    title: str
    date: str
    is_complex: bool
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)
    dimensions: tuple = ()

    @property
    def scale_name(self):
        return next(iter(self.vectors))

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    @property
    def names(self):
        return list(self.vectors)

    def _key(self, name):
        for key in self.vectors:
            if key.lower() == name.lower():
                return key
        raise KeyError(f"plot '{self.name}' has no vector '{name}'; it has {', '.join(self.vectors)}")

    def __getitem__(self, name):
        return self.vectors[self._key(name)]

    def __contains__(self, name):
        return any(key.lower() == name.lower() for key in self.vectors)


def find_plot(plots, name) -> Plot:
    """The one plot whose Plotname is name, ignoring case."""
    found = [p for p in plots if p.name.lower() == name.lower()]
    if len(found) != 1:
        raise KeyError(f"{len(found)} plots named '{name}'; the file has "
                       f"{', '.join(p.name for p in plots)}")
    return found[0]


def read_raw(path) -> list[Plot]:
    """The plots of an ngspice raw file, binary or ascii, in file order."""
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise RawError(path, f"cannot be read ({error.strerror})") from None
    reader = _Reader(path, data)
    plots = []
    while reader.skip_blank():
        plots.append(reader.plot(len(plots) + 1))
    if not plots:
        raise RawError(path, "holds no plot")
    return plots


class _Reader:
    def __init__(self, path, data):
        self.path = os.fspath(path)
        self.data = data
        self.at = 0
        self.plot_number = 0
        self.line_number = 0

    def fail(self, problem):
        raise RawError(self.path, f"plot {self.plot_number}: {problem}" if self.plot_number else problem)

    def line(self, what):
        self.line_number += 1
        end = self.data.find(b"\n", self.at)
        # ngspice ends every line, so a last line without its end was cut, maybe inside a number
        if end < 0:
            self.fail(f"{what} truncated at line {self.line_number}")
        raw = self.data[self.at:end]
        self.at = end + 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            self.fail(f"line {self.line_number} of the {what} is not text")

    def skip_blank(self):
        while self.at < len(self.data):
            end = self.data.find(b"\n", self.at)
            end = len(self.data) if end < 0 else end
            if self.data[self.at:end].strip():
                return True
            self.at = end + 1
            self.line_number += 1
        return False

    def plot(self, number):
        self.plot_number, self.line_number = number, 0
        header = {}
        while True:
            line = self.line("header")
            if line in ("Variables:", "Variables: "):
                break
            key, colon, value = line.partition(":")
            if not colon or key not in KEYS:
                self.fail(f"line {self.line_number} is not a header line: '{line}'")
            if key in header and key != "Option":
                self.fail(f"line {self.line_number} repeats '{key}'")
            header[key] = value.strip()
        for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
            if key not in header:
                self.fail(f"header lacks '{key}'")
        count = self.count(header, "No. Variables")
        points = self.count(header, "No. Points")
        complex_ = self.flags(header["Flags"])
        names, types = self.variables(count)
        plot = Plot(header["Plotname"], header.get("Title", ""), header.get("Date", ""), complex_,
                    dimensions=self.dimensions(header.get("Dimensions")))
        section = self.line("header")
        if section == "Binary:":
            values = self.binary(points, count, complex_)
        elif section == "Values:":
            values = self.ascii(points, count, complex_)
        else:
            self.fail(f"line {self.line_number} should open the values: '{section}'")
        for column, (name, kind) in enumerate(zip(names, types)):
            self.store(plot, name, kind, values[:, column])
        scale = plot.vectors[plot.scale_name]
        if complex_ and not np.any(scale.imag):
            plot.vectors[plot.scale_name] = scale.real.copy()
        return plot

    def count(self, header, key):
        try:
            number = int(header[key])
        except ValueError:
            self.fail(f"'{key}' is not a whole number: '{header[key]}'")
        if number < 1:
            self.fail(f"'{key}' is {number}")
        return number

    def flags(self, text):
        words = text.lower().split()
        for word in words:
            if word == "unpadded":
                self.fail("flag 'unpadded' (vectors of unequal length) is not read")
            if word not in ("real", "complex", "padded"):
                self.fail(f"unknown flag '{word}'")
        if ("real" in words) == ("complex" in words):
            self.fail(f"flags '{text}' name neither or both of real and complex")
        return "complex" in words

    def dimensions(self, text):
        if text is None:
            return ()
        try:
            return tuple(int(d) for d in text.split(","))
        except ValueError:
            self.fail(f"'Dimensions' is not a list of whole numbers: '{text}'")

    def variables(self, count):
        names, types = [], []
        for index in range(count):
            fields = self.line("variable list").split()
            if len(fields) < 3 or fields[0] != str(index) or \
                    any("=" not in option for option in fields[3:]):
                self.fail(f"line {self.line_number} is not variable {index}: '{' '.join(fields)}'")
            names.append(fields[1])
            types.append(fields[2])
        return names, types

    def store(self, plot, name, kind, vector):
        if name in plot:
            # ngspice writes an op plot's scale again when the write command names it
            if not np.array_equal(plot[name], vector):
                self.fail(f"two different vectors are named '{name}'")
            return
        plot.vectors[name] = vector
        plot.types[name] = kind

    def binary(self, points, count, complex_):
        width = 2 if complex_ else 1
        need = points * count * width * 8
        block = self.data[self.at:self.at + need]
        if len(block) < need:
            self.fail(f"binary values truncated: {len(block)} of {need} bytes "
                      f"({points} points x {count} variables)")
        self.at += need
        # ngspice writes doubles in its host's byte order; every host of the project is little-endian
        values = np.frombuffer(block, dtype="<f8").reshape(points, count, width)
        bad = np.argwhere(~np.isfinite(values))
        if len(bad):
            self.fail(f"variable {bad[0][1]} of point {bad[0][0]} is not a finite number")
        return values[..., 0] + 1j * values[..., 1] if complex_ else values[..., 0].copy()

    def ascii(self, points, count, complex_):
        values = np.empty((points, count), dtype=complex if complex_ else float)
        for point in range(points):
            for column in range(count):
                if not self.skip_blank():
                    self.fail(f"ascii values truncated at point {point} of {points}, "
                              f"variable {column} of {count}")
                line = self.line(f"ascii values of point {point}")
                fields = line.split()
                if column == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        if line.startswith("Title:"):
                            self.fail(f"ascii values truncated at point {point} of {points}: "
                                      f"line {self.line_number} opens the next plot")
                        self.fail(f"line {self.line_number} should open point {point}: '{line}'")
                    fields = fields[1:]
                if len(fields) != 1:
                    self.fail(f"line {self.line_number} is not one value: '{line}'")
                values[point, column] = self.number(fields[0], complex_)
        return values

    def number(self, text, complex_):
        parts = text.split(",")
        try:
            if len(parts) != (2 if complex_ else 1):
                raise ValueError
            numbers = [float(part) for part in parts]
        except ValueError:
            self.fail(f"line {self.line_number}: '{text}' is not a "
                      f"{'complex' if complex_ else 'real'} number")
        if not all(np.isfinite(numbers)):
            self.fail(f"line {self.line_number}: '{text}' is not a finite number")
        return complex(*numbers) if complex_ else numbers[0]
