import numpy as np

from faiquad.measure import MeasureError


def read_wrdata(path, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    if len(lines) < 1 + min_rows:
        raise MeasureError("%s has no data" % path)
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError("%s line %d has %d fields, not %d" % (path, number, len(fields), len(names)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError("%s line %d is not numeric" % (path, number)) from error
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    try:
        return data[name]
    except KeyError as error:
        raise MeasureError("no column %s" % name) from error
