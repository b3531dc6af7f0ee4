import numpy as np


class WrdataError(ValueError):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, scale="time"):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if is_number(names[0]):
        raise WrdataError(f"{path}: no header of vector names (write it with 'set wr_vecnames')")
    if names[0] != scale:
        raise WrdataError(f"{path}: first column is '{names[0]}', expected {scale}")

    width = len(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, header has {width} (truncated or garbled)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WrdataError(f"{path}:{number}: non-numeric field in '{line.strip()}'") from None
    if not rows:
        raise WrdataError(f"{path}: no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise WrdataError(f"{path}:{bad}: value is not finite")
    return names, data


def column(names, data, vector, path):
    vector = vector.lower()
    for candidate in (vector, f"v({vector})"):
        if candidate in names[1:]:
            return data[:, names.index(candidate)]
    raise WrdataError(f"{path}: {vector} not found among {' '.join(names[1:])}")
