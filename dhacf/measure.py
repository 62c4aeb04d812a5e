from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: waveform file is empty")

    header = None
    if not _is_number(lines[0][0]):
        header = [name.lower() for name in lines[0]]
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: waveform file has a header but no data")

    width = len(lines[0])
    for number, fields in enumerate(lines, start=2 if header else 1):
        if len(fields) != width:
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} columns, expected {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        bad = next(fields for fields in lines if not all(_is_number(f) for f in fields))
        raise MeasurementError(f"{path}: non-numeric text in the data: {' '.join(bad)}") from None
    if header is not None and len(header) != width:
        raise MeasurementError(
            f"{path}: header names {len(header)} columns but the data has {width}")

    # single time column (wr_singlescale) or time/value pairs
    if header is not None and header.count("time") == 1 and header[0] == "time":
        vectors = header[1:]
        columns = {name: table[:, i + 1] for i, name in enumerate(vectors)}
    else:
        if width % 2:
            raise MeasurementError(
                f"{path}: {width} columns cannot be time/value pairs")
        if header is not None:
            if any(name != "time" for name in header[0::2]):
                raise MeasurementError(f"{path}: header is not time/value pairs: {header}")
            vectors = header[1::2]
        elif names is not None:
            vectors = [name.lower() for name in names]
        else:
            vectors = [f"v{i}" for i in range(width // 2)]
        if len(vectors) != width // 2:
            raise MeasurementError(
                f"{path}: {width // 2} vectors in the file, {len(vectors)} expected")
        for i in range(1, width // 2):
            if not np.array_equal(table[:, 0], table[:, 2 * i]):
                raise MeasurementError(f"{path}: time columns differ")
        columns = {name: table[:, 2 * i + 1] for i, name in enumerate(vectors)}

    if names is not None:
        missing = [name for name in names if name.lower() not in columns]
        if missing or len(columns) != len(names):
            raise MeasurementError(
                f"{path}: vectors {sorted(columns)} found, {list(names)} expected")
    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def edges(time, value, level, band):
    # An edge is confirmed only when the signal has gone from below level - band
    # to above level + band (or back), and is placed at the last crossing of level
    # before that, so noise around the level gives exactly one edge.
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be 1-d arrays of one length")
    if band <= 0:
        raise MeasurementError("hysteresis band must be positive")

    times = []
    directions = []
    state = 0
    last_rise = None
    last_fall = None
    for i in range(len(value)):
        if i > 0:
            v0, v1 = value[i - 1], value[i]
            if v0 < level <= v1 or v0 > level >= v1:
                t = time[i - 1] + (level - v0) * (time[i] - time[i - 1]) / (v1 - v0)
                if v1 > v0:
                    last_rise = t
                else:
                    last_fall = t
        if value[i] >= level + band and state != 1:
            if state == -1:
                times.append(last_rise)
                directions.append(1)
            state = 1
        elif value[i] <= level - band and state != -1:
            if state == 1:
                times.append(last_fall)
                directions.append(-1)
            state = -1
    return np.array(times), np.array(directions, dtype=int)


def crossings(time, value, level, direction, band=None):
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if band is None:
        band = 0.1 * (np.max(value) - np.min(value))
        if band <= 0:
            return np.array([])
    times, directions = edges(time, value, level, band)
    return times[directions == (1 if direction == "rise" else -1)]


def frequency(edge_times, skip=0.0):
    edge_times = np.asarray(edge_times, dtype=float)
    kept = edge_times[edge_times >= skip]
    if len(kept) < 3:
        raise MeasurementError(
            f"{len(kept)} edges after {skip:g} s, at least 3 are needed for a frequency")
    span = kept[-1] - kept[0]
    if span <= 0:
        raise MeasurementError("edges do not advance in time")
    return (len(kept) - 1) / span


def beat_error_pct(f_beat, f_ref, f_s):
    if f_ref <= f_s:
        raise MeasurementError(
            f"reference {f_ref:g} Hz is not above the sensing ring {f_s:g} Hz")
    expected = f_ref - f_s
    return 100 * abs(f_beat - expected) / expected


def edges_per_beat(output_edges, beat_period, start, stop):
    times, directions = (np.asarray(a) for a in output_edges)
    if beat_period <= 0:
        raise MeasurementError("beat period must be positive")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("edge times are not sorted")
    if np.any(directions[1:] == directions[:-1]):
        raise MeasurementError("output edges do not alternate between rise and fall")
    periods = int(np.floor((stop - start) / beat_period + 1e-9))
    if periods < 1:
        raise MeasurementError("no whole beat period between start and stop")

    counts = []
    for k in range(periods):
        low = start + k * beat_period
        high = low + beat_period
        counts.append(int(np.count_nonzero((times >= low) & (times < high))))
    return max(counts, key=lambda count: (abs(count - 2), count))


def worst(figures, larger_is_worse):
    figures = [float(f) for f in figures]
    if not figures:
        raise MeasurementError("no figures to pick the worst from")
    if any(np.isnan(f) for f in figures):
        raise MeasurementError("a figure is not a number")
    return max(figures) if larger_is_worse else min(figures)


def level_crossings(time, value, level, direction):
    # level is a number or a waveform on the same time points, such as a supply
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be 1-d arrays of one length")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    level = np.broadcast_to(np.asarray(level, dtype=float), value.shape) \
        if np.ndim(level) == 0 else np.asarray(level, dtype=float)
    if level.shape != value.shape:
        raise MeasurementError("a level waveform must have the signal's length")
    above = value - level
    before, after = above[:-1], above[1:]
    if direction == "rise":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    d0, d1 = before[found], after[found]
    return time[found] + -d0 * (time[found + 1] - time[found]) / (d1 - d0)


def start_time(time, value, supply, swings=3):
    # started once the swing-th rise past 90% and the swing-th fall past 10% of
    # the supply are both seen; supply is a number or the ring's own supply waveform,
    # whose edges count only while it stands above half its peak
    supply = np.asarray(supply, dtype=float)
    if np.max(supply) <= 0 or not np.all(np.isfinite(supply)):
        raise MeasurementError("supply must be positive")
    rises = level_crossings(time, value, 0.9 * supply, "rise")
    falls = level_crossings(time, value, 0.1 * supply, "fall")
    if supply.ndim:
        time = np.asarray(time, dtype=float)
        powered = time[supply >= 0.5 * np.max(supply)]
        if len(powered) == 0:
            return None
        rises, falls = rises[rises >= powered[0]], falls[falls >= powered[0]]
    if len(rises) < swings or len(falls) < swings:
        return None
    return max(rises[swings - 1], falls[swings - 1])


def moving_average(time, value, window):
    # mean over the window that ends at each time point, from the window's end on
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be 1-d arrays of one length, two points or more")
    if window <= 0:
        raise MeasurementError("averaging window must be positive")
    if time[-1] - time[0] < window:
        raise MeasurementError(f"record of {time[-1] - time[0]:.4g} s is shorter than the "
                               f"{window:.4g} s window")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    kept = time >= time[0] + window
    earlier = np.interp(time[kept] - window, time, integral)
    return time[kept], (integral[kept] - earlier) / window


def settle_time(time, value, window, tolerance, final_window=None, final=None):
    # The final value is the mean over the record's last final_window unless it is
    # given, and the signal is averaged over window first so that a ripple faster
    # than that does not count. The settle time is where the average last leaves
    # the band.
    final_window = final_window or window
    if not 0 < tolerance < 1:
        raise MeasurementError("tolerance is a fraction between 0 and 1")
    times, averages = moving_average(time, value, window)
    if final is None:
        final = moving_average(time, value, final_window)[1][-1]
    if final == 0:
        raise MeasurementError("final value is zero, so no relative band can be set")
    outside = np.nonzero(np.abs(averages - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return times[0], final
    last = outside[-1]
    if last + 1 >= len(times):
        raise MeasurementError("the average is outside the band at the record's end")
    return times[last + 1], final


def rail_figures(time, value, start):
    # mean, and peak to peak about the straight-line trend, from start on
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be 1-d arrays of one length")
    kept = time >= start
    if np.count_nonzero(kept) < 3 or time[-1] <= start:
        raise MeasurementError(f"fewer than three points after {start:.4g} s")
    time, value = time[kept], value[kept]
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the supply waveform holds a value that is not a number")
    span = time[-1] - time[0]
    mean = np.trapezoid(value, time) / span
    slope, offset = np.polyfit(time - time[0], value, 1)
    residue = value - (offset + slope * (time - time[0]))
    return mean, float(np.max(residue) - np.min(residue))


def period_slope(f_before, f_after, step):
    # period added per unit of load between two runs
    if f_before <= 0 or f_after <= 0:
        raise MeasurementError("frequencies must be positive")
    if step == 0:
        raise MeasurementError("load step must not be zero")
    return (1 / f_after - 1 / f_before) / step
