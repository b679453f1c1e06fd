# ---------------------------------------------------------------------------
# waveform.py  ngspice wrdata reader and edge finder
# ---------------------------------------------------------------------------
import numpy as np


class WaveformError(ValueError):
    """A waveform file or trace that cannot be measured."""


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file into a dict of float arrays.

    The file must be written after `set wr_singlescale` and `set wr_vecnames`,
    so it holds one header line of names (time first) and one row of numbers
    for each time point. Anything else raises WaveformError.
    """
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream]
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot read: {error}") from error

    # header
    numbered = [(number, fields) for number, fields in enumerate(lines, start=1) if fields]
    if not numbered:
        raise WaveformError(f"{path}: empty file")
    _, names = numbered[0]
    if names[0].lower() != "time":
        raise WaveformError(
            f"{path}: first header field is {names[0]!r}, not time "
            "(was wr_vecnames set?)")
    if len(set(names)) != len(names):
        raise WaveformError(
            f"{path}: repeated vector names in header (was wr_singlescale set?)")

    # rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        for number, fields in rows:
            for field in fields:
                if not _is_finite_number(field):
                    raise WaveformError(f"{path}:{number}: bad number {field!r}")

    # time column
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        first = int(np.flatnonzero(step <= 0)[0]) + 1
        raise WaveformError(
            f"{path}:{rows[first][0]}: time does not increase "
            f"({data[first - 1, 0]!r} then {data[first, 0]!r})")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _is_finite_number(field):
    try:
        return bool(np.isfinite(float(field)))
    except ValueError:
        return False


# ---------------------------------------------------------------------------
# traces and edges
# ---------------------------------------------------------------------------

def check_trace(time, signal):
    """Return time and signal as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise WaveformError("time and signal must be 1-D arrays of one length")
    if time.size < 2:
        raise WaveformError("trace has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, signal


def check_edges(edges, name="edges"):
    """Return a list of edge times as an increasing float array."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise WaveformError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{name} do not increase")
    return edges


def in_window(edges, start=None, stop=None):
    """Mask of the edge times inside [start, stop]."""
    keep = np.ones(edges.shape, dtype=bool)
    if start is not None:
        keep &= edges >= start
    if stop is not None:
        keep &= edges <= stop
    return keep


def edge_times(time, signal, level, direction="rise", start=None, stop=None):
    """Times at which signal crosses level, interpolated between samples.

    direction is "rise" or "fall". A sample exactly at level counts as high,
    so rising and falling edges always alternate.
    """
    time, signal = check_trace(time, signal)
    high = signal >= level
    if direction == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif direction == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    time_0, time_1 = time[index], time[index + 1]
    value_0, value_1 = signal[index], signal[index + 1]
    crossing = time_0 + (level - value_0) * (time_1 - time_0) / (value_1 - value_0)
    return crossing[in_window(crossing, start, stop)]
