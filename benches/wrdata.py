"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""


class WrdataError(Exception):
    pass


def read(path, names=None):
    """The file's columns keyed by their header names, time first.

    With names given, the header must be exactly those names.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WrdataError(f"cannot read {path}: {error}")
    header = lines[0].split() if lines else []
    if not header or header[0] != "time":
        raise WrdataError(f"{path}: no header starting with time")
    if names is not None and header != list(names):
        raise WrdataError(f"{path}: header is not {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise WrdataError(f"{path}:{number}: {len(words)} values, {len(header)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise WrdataError(f"{path}: fewer than two time points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WrdataError(f"{path}: time does not increase")
    return dict(zip(header, columns))
