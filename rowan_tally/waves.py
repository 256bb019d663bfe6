# ------------------------------------------------------------------------------
# waves.py    reading ngspice wrdata files and sampling at edges
# ------------------------------------------------------------------------------
from bisect import bisect_left


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every name asked for must be in the header, and every row must be whole;
    anything else raises ValueError.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no wrdata header")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    missing = [name for name in ["time", *names] if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return columns


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def value_at(time, signal, at):
    """Linear interpolation of signal at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at:.4g} outside the record {time[0]:.4g}..{time[-1]:.4g}")
    index = bisect_left(time, at)
    if time[index] == at or index == 0:
        return signal[index]
    t0, t1 = time[index - 1], time[index]
    return signal[index - 1] + (signal[index] - signal[index - 1]) * (at - t0) / (t1 - t0)
