"""Waveform files written by ngspice's wrdata, and level crossings."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not what a bench wrote."""


def read(path, scale="time"):
    """(scale, {name: values}) from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2 or names[0].lower() != scale:
        raise WaveError(f"{path}: the first line must name the columns, starting with {scale}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: values that are not finite, or a {scale} that runs backwards")
    return data[:, 0], {name.lower(): data[:, column] for column, name in enumerate(names) if column}


def crossings(time, values, level, edge):
    """Times where values cross level, rising (edge +1) or falling (edge -1), by linear interpolation."""
    if edge not in (1, -1):
        raise ValueError("edge is +1 (rising) or -1 (falling)")
    above = np.asarray(values) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == (edge > 0)]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_raw(path):
    """(time, {name: values}) from an ngspice raw file of a transient, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such raw file")
    blob = path.read_bytes()
    names, count, points, offset = [], 0, 0, 0
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise WaveError(f"{path}: the header never reaches its data")
        line = blob[offset:end].decode(errors="replace")
        offset = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "no. variables":
            count = int(rest)
        elif key == "no. points":
            points = int(rest)
        elif key == "variables":
            for _ in range(count):
                end = blob.find(b"\n", offset)
                name = blob[offset:end].decode().split()[1].lower()
                names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
                offset = end + 1
        elif key in ("binary", "values"):
            break
    if not count or not points or len(names) != count or names[0] != "time":
        raise WaveError(f"{path}: a header with {count} variables and {points} points is not a transient's")
    if key == "binary":
        if len(blob) - offset < 8 * count * points:
            raise WaveError(f"{path}: cut short")
        data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
    else:
        words = blob[offset:].decode(errors="replace").split()
        numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        if len(numbers) != count * points:
            raise WaveError(f"{path}: cut short")
        data = np.array(numbers).reshape(points, count)
    return data[:, 0].copy(), {name: data[:, column].copy() for column, name in enumerate(names) if column}
