# ============================================================================
# wrdata.py    reader for ngspice wrdata tables
# ============================================================================

import numpy as np


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty file")
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: a field is not a number") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}
