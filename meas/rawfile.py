# ==============================================================================
# rawfile.py   ngspice raw file reader
# ==============================================================================

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def is_complex(self):
        return "complex" in self.flags

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawFileError(f"vector {name} not in plot '{self.name}' "
                               f"(has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    @property
    def scale(self):
        return self.data[:, 0]


def _read_header(blob, pos):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawFileError("header ends before its data section")
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawFileError("variable list is cut short")
                parts = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 2:
                    raise RawFileError("unreadable variable line")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], pos
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()


def _read_ascii(blob, pos, points, count, complex_data):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for var in range(count):
            end = blob.find(b"\n", pos)
            if end < 0:
                end = len(blob)
            line = blob[pos:end].decode("latin-1").split()
            if pos >= len(blob):
                raise RawFileError(f"ASCII data stops at point {point} of {points}")
            pos = end + 1
            while not line:
                end = blob.find(b"\n", pos)
                if end < 0:
                    end = len(blob)
                if pos >= len(blob):
                    raise RawFileError(f"ASCII data stops at point {point} of {points}")
                line = blob[pos:end].decode("latin-1").split()
                pos = end + 1
            token = line[-1]
            try:
                if complex_data:
                    real, imag = token.split(",")
                    values[point, var] = complex(float(real), float(imag))
                else:
                    values[point, var] = float(token)
            except ValueError as error:
                raise RawFileError(f"unreadable ASCII value '{token}'") from error
    return values, pos


def read(path):
    """Every plot in an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from error
    if not blob:
        raise RawFileError(f"raw file {path} is empty")

    plots = []
    pos = 0
    while pos < len(blob) and blob[pos:].strip():
        fields, names, kind, pos = _read_header(blob, pos)
        try:
            points = int(fields["no. points"])
            count = int(fields["no. variables"])
        except (KeyError, ValueError) as error:
            raise RawFileError(f"{path}: header lacks point or variable count") from error
        if count == 0 or len(names) != count:
            raise RawFileError(f"{path}: variable list does not match its count")
        complex_data = "complex" in fields.get("flags", "")

        if kind == "Binary":
            width = 16 if complex_data else 8
            size = points * count * width
            if pos + size > len(blob):
                raise RawFileError(f"{path}: binary data is truncated "
                                   f"({len(blob) - pos} of {size} bytes)")
            raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=pos)
            if complex_data:
                raw = raw[0::2] + 1j * raw[1::2]
            values = raw.reshape(points, count).copy()
            pos += size
        else:
            values, pos = _read_ascii(blob, pos, points, count, complex_data)

        if points == 0:
            raise RawFileError(f"{path}: plot '{fields.get('plotname', '')}' has no points")
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""),
                          fields.get("flags", ""), names, values))
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def read_one(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]
