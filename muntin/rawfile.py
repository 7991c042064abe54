"""Reader for ngspice binary raw files of real (transient) data."""

import numpy as np


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return a dict of numpy arrays, keyed by lower-case vector name."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section, not an ngspice raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    data = blob[marker + len(b"Binary:\n"):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise RawFileError(f"{path}: complex data, expected a transient run")
    if len(names) != count:
        raise RawFileError(f"{path}: header names {len(names)} of {count} variables")

    width = 8 * count
    if points < 2 or len(data) < points * width:
        raise RawFileError(f"{path}: {len(data) // width} of {points} points present")
    values = np.frombuffer(data[: points * width], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds non-finite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
