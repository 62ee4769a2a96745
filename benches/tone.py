"""One-bin DFT of simulated waveforms, shared by the slice benches."""

import math
import os

import numpy as np

WHOLE_PERIOD_TOLERANCE = 1e-3


class MeasurementError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return {name: columns[name.lower()] for name in names}


def check_window(start, stop, frequencies):
    """The window must hold whole periods of every listed frequency."""
    if not stop > start:
        raise MeasurementError(f"empty window {start} to {stop}")
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE or round(periods) < 1:
            raise MeasurementError(
                f"window of {stop - start:.6g} s holds {periods:.6g} periods of {frequency:.6g} Hz")


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"waveform spans {time[0]:.6g} to {time[-1]:.6g} s, window {start:.6g} to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values.real)], values.real[inside],
                              [np.interp(stop, time, values.real)]))
    if np.iscomplexobj(values):
        samples = samples + 1j * np.concatenate(([np.interp(start, time, values.imag)], values.imag[inside],
                                                 [np.interp(stop, time, values.imag)]))
    if len(points) < 8:
        raise MeasurementError("fewer than 8 samples in the window")
    return points, samples


def tone(time, values, frequency, start, stop, others=()):
    """Complex peak amplitude a of values = Re(a exp(j 2 pi f t)) + ... over [start, stop].

    The window must hold whole periods of the frequency and of every frequency in others
    (the other tones, the LO and the clock), so that they leave no leakage in this bin.
    """
    check_window(start, stop, [frequency, *others])
    points, samples = _window(time, values, start, stop)
    kernel = np.exp(-2j * math.pi * frequency * points)
    products = samples * kernel
    integral = np.sum((products[1:] + products[:-1]) * np.diff(points)) / 2
    return 2 * integral / (stop - start)


def mean(time, values, start, stop, others=()):
    """Mean over a window of whole periods of the listed frequencies."""
    if others:
        check_window(start, stop, others)
    points, samples = _window(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def running_mean(time, values, width, step, start=None, stop=None):
    """Means over [a, a + width] for a on a grid of the given step, from the running integral."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and values differ in shape, or time does not increase")
    start = time[0] if start is None else start
    stop = time[-1] - width if stop is None else stop
    if stop < start or start < time[0] or stop + width > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"no whole window of {width:.6g} s between {start:.6g} and {stop:.6g} s")
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    points = np.arange(start, stop + step / 2, step)
    means = (np.interp(points + width, time, integral) - np.interp(points, time, integral)) / width
    return points, means


def gate_duty(time, gate, level, start, period, periods):
    """Share of whole LO periods from start for which the gate is above level."""
    stop = start + periods * period
    slack = 1e-3 * period
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasurementError(f"gate waveform covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 4000 * periods, endpoint=False)
    return float(np.mean(np.interp(grid, time, gate) > level))


def db20(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasurementError(f"ratio {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def dbm_to_available_peak(dbm, resistance=50.0):
    """Peak voltage across a matched load for a source of this available power."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))
