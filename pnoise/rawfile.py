from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import PnoiseError


@dataclass
class Plot:
    title: str
    name: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, key):
        name = key.lower()
        if name not in self.vectors:
            raise PnoiseError(f"vector {key} is missing from plot '{self.name}'")
        return self.vectors[name]

    def __contains__(self, key):
        return key.lower() in self.vectors

    @property
    def length(self):
        return len(next(iter(self.vectors.values())))


def _number(token, complex_values, path):
    try:
        if complex_values:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise PnoiseError(f"{path}: value '{token}' is not a number") from None


def _normal(name):
    """Vector names as 'save all' gives them: v(node) is node, i(dev) is dev#branch."""
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def read_raw(path):
    """Read every plot of an ngspice ASCII rawfile."""
    path = Path(path)
    if not path.is_file():
        raise PnoiseError(f"rawfile {path} is missing")
    text = path.read_text(errors="replace")
    if not text:
        raise PnoiseError(f"rawfile {path} is empty")
    if not text.endswith("\n"):
        raise PnoiseError(f"rawfile {path} is truncated, its last line is not complete")
    lines = text.splitlines()

    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue

        # HEADER
        header = {}
        names = []
        while position < len(lines) and not lines[position].startswith("Variables:"):
            key, _, value = lines[position].partition(":")
            header[key.strip().lower()] = value.strip()
            position += 1
        if position >= len(lines):
            raise PnoiseError(f"rawfile {path} has a header without variables")
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise PnoiseError(f"rawfile {path} has no valid variable or point count") from None
        if header.get("flags", "real") not in ("real", "complex"):
            raise PnoiseError(f"rawfile {path} is not ASCII real or complex data")
        complex_values = header.get("flags") == "complex"
        position += 1
        for _ in range(count):
            if position >= len(lines):
                raise PnoiseError(f"rawfile {path} is truncated in its variable list")
            fields = lines[position].strip("\n").split("\t")
            fields = [item for item in fields if item != ""]
            if len(fields) < 2:
                raise PnoiseError(f"rawfile {path} has a garbled variable line '{lines[position]}'")
            names.append(_normal(fields[1].strip().lower()))
            position += 1
        if position >= len(lines) or not lines[position].startswith("Values:"):
            raise PnoiseError(f"rawfile {path} has no values section")
        position += 1

        # VALUES
        data = np.empty((points, count), dtype=complex if complex_values else float)
        for point in range(points):
            for index in range(count):
                if position >= len(lines):
                    raise PnoiseError(
                        f"rawfile {path} is truncated at point {point} of {points}")
                while position < len(lines) and not lines[position].strip():
                    position += 1
                if position >= len(lines):
                    raise PnoiseError(
                        f"rawfile {path} is truncated at point {point} of {points}")
                fields = lines[position].split()
                position += 1
                if index == 0:
                    if len(fields) != 2 or fields[0] != str(point):
                        raise PnoiseError(
                            f"rawfile {path} is garbled at point {point}: '{lines[position - 1]}'")
                    token = fields[1]
                else:
                    if len(fields) != 1:
                        raise PnoiseError(
                            f"rawfile {path} is garbled at point {point}: '{lines[position - 1]}'")
                    token = fields[0]
                data[point, index] = _number(token, complex_values, path)
        if not np.all(np.isfinite(data)):
            raise PnoiseError(f"rawfile {path} holds values that are not finite")
        plot = Plot(header.get("title", ""), header.get("plotname", ""))
        for index, name in enumerate(names):
            plot.vectors.setdefault(name, data[:, index])
        plots.append(plot)
    if not plots:
        raise PnoiseError(f"rawfile {path} holds no plot")
    return plots


def read_single(path, plotname=None):
    plots = read_raw(path)
    if len(plots) != 1:
        raise PnoiseError(f"rawfile {path} holds {len(plots)} plots, expected one")
    plot = plots[0]
    if plotname and not plot.name.lower().startswith(plotname.lower()):
        raise PnoiseError(f"rawfile {path} holds plot '{plot.name}', expected '{plotname}'")
    if plot.length == 0:
        raise PnoiseError(f"rawfile {path} holds no points")
    return plot
