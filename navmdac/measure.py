"""Reading ngspice output and judging residues against 4(Vin - Vdac)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GAIN = 4.0
LEVELS = 8
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """The input can't be read, or holds nothing that can be judged."""


# ngspice raw files

@dataclass
class Raw:
    title: str
    names: list
    data: np.ndarray

    def __getitem__(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.data[:, index]
        raise MeasureError(f"the raw file has no vector {name} (only {', '.join(self.names[:12])})")

    @property
    def time(self):
        return self.data[:, 0]


def read_raw(path):
    """The first plot of an ngspice raw file, binary or ASCII. A short or garbled file raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: the header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", 0))
            if count <= 0:
                raise MeasureError(f"{path}: no variables are declared")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: the variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise MeasureError(f"{path}: a variable line is garbled")
                names.append(words[1])
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    variables, points = int(header.get("no. variables", 0)), int(header.get("no. points", -1))
    if points <= 0 or len(names) != variables:
        raise MeasureError(f"{path}: the header gives {points} points of {variables} variables")
    complex_values = "complex" in header.get("flags", "").lower()
    width = 2 if complex_values else 1
    if key == "binary":
        need = points * variables * width * 8
        body = blob[position:position + need]
        if len(body) < need:
            raise MeasureError(f"{path}: truncated, {len(body)} of {need} data bytes")
        values = np.frombuffer(body, dtype="<f8").reshape(points, variables * width)
    else:
        numbers = re.findall(NUMBER, blob[position:].decode("latin-1"))
        per_point = 1 + variables * width
        if len(numbers) < points * per_point:
            raise MeasureError(f"{path}: truncated, {len(numbers)} of {points * per_point} numbers")
        table = np.array(numbers[:points * per_point], dtype=float).reshape(points, per_point)
        values = table[:, 1:]
    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: the data holds a value that is not finite")
    return Raw(header.get("title", ""), names, values)


def sample(raw, name, at):
    """The vector's value at the given times, interpolated."""
    time = np.real(raw.time)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError(f"a sample time lies outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    return np.interp(at, time, np.real(raw[name]))


# printed figures

def read_printed(text):
    """{name: [values]} of the 'name = number' lines ngspice prints. A line that names a failed measure raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        if match[2].lower() == "failed":
            raise MeasureError(f"the measure {match[1]} failed")
        if re.fullmatch(NUMBER, match[2]):
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    if not found:
        raise MeasureError("no 'name = number' line was printed")
    return found


# residue

def dac_level(code, vrefp, vrefn):
    """Differential DAC level of code k: (2k - 7) steps of (vrefp - vrefn)/8."""
    code = np.asarray(code)
    if np.any((code < 0) | (code >= LEVELS)):
        raise MeasureError(f"a code lies outside 0 to {LEVELS - 1}")
    return (2 * code - (LEVELS - 1)) * (np.asarray(vrefp) - np.asarray(vrefn)) / LEVELS


def ideal_residue(vin, code, vrefp, vrefn):
    return GAIN * (np.asarray(vin) - dac_level(code, vrefp, vrefn))


def residue_errors(vin, code, vrefp, vrefn, residue):
    """Each conversion's error against 4(Vin - Vdac) with the offset common to all of them removed."""
    arrays = [np.atleast_1d(np.asarray(value, dtype=float)) for value in (vin, code, vrefp, vrefn, residue)]
    if len({len(array) for array in arrays}) != 1 or len(arrays[0]) < 2:
        raise MeasureError("residue errors need two or more conversions, each with vin, code, references and residue")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a conversion holds a value that is not finite")
    vin, code, vrefp, vrefn, residue = arrays
    error = residue - ideal_residue(vin, code.astype(int), vrefp, vrefn)
    return error - error.mean()


def worst(values, labels=None):
    """(value, label) of the largest magnitude; ties go to the first."""
    values = list(values)
    if not values:
        raise MeasureError("there is no value to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    labels = list(labels) if labels is not None else list(range(len(values)))
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return values[index], labels[index]


def code_from_bits(*bits, threshold):
    """Binary code from logic levels, most significant first."""
    code = 0
    for bit in bits:
        code = 2 * code + int(bit > threshold)
    return code
