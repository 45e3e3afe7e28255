"""Reader of ngspice wrdata files"""

import numpy as np


def read(path, names=False):
    """Numbers of a wrdata file as an array, with its header line when names is set."""
    header = None
    rows = []
    with open(path) as handle:
        if names:
            header = handle.readline().split()
        for number, line in enumerate(handle, 2 if names else 1):
            fields = line.split()
            if not fields:
                continue
            width = len(header) if header else len(rows[0]) if rows else len(fields)
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: {len(fields)} fields where {width} are expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    return (header, data) if names else data
