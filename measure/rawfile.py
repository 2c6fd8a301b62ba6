"""Reader for ngspice binary raw files (real data, one plot)."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Raw:
    title: str
    plotname: str
    names: list
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise KeyError(f"vector {name!r} is not in the raw file") from None


def _header_line(data, offset):
    end = data.find(b"\n", offset)
    if end < 0:
        raise ValueError("raw file ends inside its header")
    return data[offset:end].decode("ascii", "replace"), end + 1


def _read_plot(data, offset):
    fields = {}
    names = []
    while True:
        line, offset = _header_line(data, offset)
        key, _, value = line.partition(":")
        key = key.strip()
        if key == "Variables":
            count = int(fields["No. Variables"])
            for _ in range(count):
                line, offset = _header_line(data, offset)
                parts = line.split()
                if len(parts) < 3:
                    raise ValueError(f"garbled variable line {line!r}")
                names.append(parts[1].lower())
        elif key == "Binary":
            break
        elif key == "Values":
            raise ValueError("ASCII raw files are not read; write with filetype=binary")
        elif not key:
            raise ValueError("garbled raw header")
        else:
            fields[key] = value.strip()

    if "complex" in fields.get("Flags", "").lower():
        raise ValueError("complex raw data is not read")
    if len(names) != int(fields["No. Variables"]):
        raise ValueError("raw header lists the wrong number of variables")

    points = int(fields["No. Points"])
    size = points * len(names) * 8
    if points < 1 or offset + size > len(data):
        raise ValueError(f"raw file is truncated: {points} points declared, "
                         f"{(len(data) - offset) // (8 * len(names))} present")
    values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=offset)
    values = values.reshape(points, len(names))
    if not np.all(np.isfinite(values)):
        raise ValueError("raw file holds non-finite values")

    vectors = {name: values[:, i].copy() for i, name in enumerate(names)}
    raw = Raw(fields.get("Title", ""), fields.get("Plotname", ""), names, vectors)
    return raw, offset + size


def read(path):
    with open(path, "rb") as stream:
        data = stream.read()
    if not data.startswith(b"Title:"):
        raise ValueError(f"{path} is not an ngspice raw file")

    raw, offset = _read_plot(data, 0)
    if data[offset:].strip():
        raise ValueError(f"{path} holds more than one plot or trailing data")
    if "time" in raw.vectors and np.any(np.diff(raw.vectors["time"]) < 0):
        raise ValueError(f"{path} has time running backwards")
    return raw
