# ------------------------------------------------------------------------------
# waveform.py   reader for ngspice wrdata tables
# ------------------------------------------------------------------------------
import numpy as np


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name: data[:, index] for index, name in enumerate(header)}
