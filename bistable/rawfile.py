"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error})") from error

    # parse the text header up to the data marker
    header = {}
    names = []
    offset = 0
    marker = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data marker")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            marker = line
            break
        if line.startswith("Variables:"):
            try:
                count = int(header.get("No. Variables", "0"))
            except ValueError as error:
                raise RawFileError(f"{path}: garbled variable count") from error
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields!r}")
                names.append(fields[1].lower())
            continue
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        header[key.strip()] = value.strip()

    # check the declared shape
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks variable or point count") from error
    if variables != len(names) or variables < 1:
        raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
    flags = header.get("Flags", "real").lower()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not expected")
    if marker != "Binary:":
        raise RawFileError(f"{path}: ASCII raw files are not read, write binary")

    # map the binary block
    expected = variables * points * 8
    block = data[offset:]
    if points < 2 or len(block) < expected:
        raise RawFileError(
            f"{path}: data block holds {len(block)} bytes, {expected} expected for {points} points"
        )
    values = np.frombuffer(block[:expected], dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data block holds non-finite values")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time axis is not monotonic")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
