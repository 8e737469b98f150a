"""Datasheet measurements."""

import math
from pathlib import Path

import numpy as np

NOMINAL_OUTPUT_V = 1.8


def read_table(path):
    """Read an ngspice wrdata table written with wr_vecnames set.

    Returns a dict from vector name to array. A name on two neighbouring
    columns is a complex vector (real and imaginary part). The scale that
    wrdata repeats before each vector without wr_singlescale is kept once.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    # Header
    header = lines[0]
    if _is_number(header[0]):
        raise ValueError(f"{path} has no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path} has no data rows")

    # Data rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")

    # Pair columns into vectors
    table = {}
    scale = header[0]
    column = 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            values = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            values = data[:, column]
            column += 1
        if name in table:
            if name != scale or not np.array_equal(table[name], values):
                raise ValueError(f"{path} has the vector {name} twice")
            continue
        table[name] = values
    return table


def line_regulation(vin, vout):
    """Return the output's full excursion over the supply range, in mV/V."""
    vin, vout = _arrays(vin=vin, vout=vout)
    span = vin.max() - vin.min()
    if span <= 0:
        raise ValueError("the supply sweep has no range")
    return (vout.max() - vout.min()) / span * 1e3


def load_regulation(load_current, vout):
    """Return the output's full excursion over the load range, in mV/mA."""
    load_current, vout = _arrays(load_current=load_current, vout=vout)
    span = load_current.max() - load_current.min()
    if span <= 0:
        raise ValueError("the load sweep has no range")
    return (vout.max() - vout.min()) / (span * 1e3) * 1e3


def ground_current(supply_current, load_current=0.0):
    """Return the ground current in A from the supply source's branch current.

    The supply current is as ngspice reports it for the VIN source, negative
    while the source delivers current. The load current is positive out of
    VOUT, a scalar or one value for each point.
    """
    (supply_current,) = _arrays(minimum=1, supply_current=supply_current)
    load_current = np.broadcast_to(np.asarray(load_current, dtype=float), supply_current.shape)
    if not np.all(np.isfinite(load_current)):
        raise ValueError("load_current holds a value that is not finite")
    if np.any(supply_current > 0):
        raise ValueError("the supply current is positive, so its sign is not ngspice's")
    ground = -supply_current - load_current
    if np.any(ground < 0):
        raise ValueError("the load current exceeds the supply current")
    return ground


def worst_case(values, labels, highest=True):
    """Return the highest (or lowest) value and its label."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    labels = list(labels)
    if len(labels) != values.size:
        raise ValueError(f"{values.size} values but {len(labels)} labels")
    index = int(np.argmax(values) if highest else np.argmin(values))
    return float(values[index]), labels[index]


def dropout_voltage(vin, vout, nominal=None, fall=0.01):
    """Return the dropout in V, VIN less VOUT where VOUT has fallen 1 % below nominal.

    The nominal output defaults to VOUT at the highest VIN of the sweep, and
    the crossing is the first one met coming down from there.
    """
    vin, vout = _arrays(vin=vin, vout=vout)
    order = np.argsort(vin)[::-1]
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) == 0):
        raise ValueError("the supply sweep repeats a point")
    if nominal is None:
        nominal = vout[0]
    limit = nominal * (1 - fall)
    if vout[0] <= limit:
        raise ValueError("VOUT is already below the limit at the highest VIN")

    # Find the first point below the limit and interpolate back
    below = np.nonzero(vout <= limit)[0]
    if below.size == 0:
        raise ValueError("VOUT never falls 1 % below its nominal value")
    k = below[0]
    share = (vout[k - 1] - limit) / (vout[k - 1] - vout[k])
    vin_at_limit = vin[k - 1] + share * (vin[k] - vin[k - 1])
    return vin_at_limit - limit


def phase_margin(frequency, loop_gain):
    """Return the lowest phase margin in degrees and its crossover in Hz.

    The loop gain is complex and positive at low frequency for negative
    feedback. Every crossing of unity gain counts, and the lowest margin wins.
    """
    frequency, loop_gain = _arrays(frequency=frequency, loop_gain=loop_gain, complex_values=True)
    _increasing(frequency, "frequency")
    if np.any(frequency <= 0):
        raise ValueError("a frequency is not positive")

    # Unwrap the phase from its low-frequency value
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise ValueError("the loop gain starts inverted, so its sign is wrong or the loop is unstable")
    gain_db = 20 * np.log10(np.abs(loop_gain))
    if gain_db[0] <= 0:
        raise ValueError("the loop gain starts below unity")

    # Interpolate each unity crossing in log frequency
    log_frequency = np.log10(frequency)
    margins = []
    crossovers = []
    for k in np.nonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:]))[0]:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossovers.append(10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k])))
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    if not margins:
        raise ValueError("the loop gain never falls to unity")
    margin, crossover = worst_case(margins, crossovers, highest=False)
    return margin, crossover


def supply_rejection(frequency, vin, vout, at):
    """Return the rejection in dB from VIN to VOUT at one frequency, positive when VOUT is smaller."""
    frequency, vin, vout = _arrays(frequency=frequency, vin=vin, vout=vout, complex_values=True)
    _increasing(frequency, "frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz lies outside the sweep")
    if np.any(np.abs(vout) == 0) or np.any(np.abs(vin) == 0):
        raise ValueError("a vector is zero, so the rejection has no value")
    rejection = 20 * np.log10(np.abs(vin) / np.abs(vout))
    return float(np.interp(math.log10(at), np.log10(frequency), rejection))


def undershoot(time, vout, start, stop):
    """Return the undershoot in V after a rising load edge at start, up to stop."""
    reference, window = _step_window(time, vout, start, stop)
    return reference - window.min()


def overshoot(time, vout, start, stop):
    """Return the overshoot in V after a falling load edge at start, up to stop."""
    reference, window = _step_window(time, vout, start, stop)
    return window.max() - reference


def worst_load_step(time, vout, rising_edges, falling_edges):
    """Return the worst undershoot and the worst overshoot in V over several edges.

    Each edge is a pair (start, stop) in seconds.
    """
    if not rising_edges or not falling_edges:
        raise ValueError("a load step needs rising and falling edges")
    undershoots = [undershoot(time, vout, start, stop) for start, stop in rising_edges]
    overshoots = [overshoot(time, vout, start, stop) for start, stop in falling_edges]
    return worst_case(undershoots, rising_edges)[0], worst_case(overshoots, falling_edges)[0]


def settling_time(time, vout, target=NOMINAL_OUTPUT_V, tolerance=0.04, start=0.0):
    """Return the time in s from start until VOUT stays within the tolerance of target."""
    time, vout = _arrays(time=time, vout=vout)
    _increasing(time, "time")
    low = target * (1 - tolerance)
    high = target * (1 + tolerance)
    outside = np.nonzero((vout < low) | (vout > high))[0]
    if outside.size and outside[-1] == vout.size - 1:
        raise ValueError("VOUT is outside the band at the end of the run")
    if outside.size == 0:
        return 0.0

    # Interpolate the last entry into the band
    k = outside[-1]
    bound = low if vout[k] < low else high
    share = (vout[k] - bound) / (vout[k] - vout[k + 1])
    entry = time[k] + share * (time[k + 1] - time[k])
    return max(entry - start, 0.0)


def _step_window(time, vout, start, stop):
    time, vout = _arrays(time=time, vout=vout)
    _increasing(time, "time")
    if not time[0] < start < stop <= time[-1]:
        raise ValueError(f"the edge window {start} to {stop} s does not lie inside the run")
    reference = float(np.interp(start, time, vout))
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([reference], vout[inside]))
    return reference, window


def _arrays(minimum=2, complex_values=False, **named):
    arrays = []
    length = None
    for name, values in named.items():
        if values is None:
            raise ValueError(f"{name} is missing")
        dtype = complex if complex_values and name not in ("frequency",) else float
        try:
            array = np.asarray(values, dtype=dtype)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not numeric") from None
        if array.ndim != 1:
            raise ValueError(f"{name} is not one vector")
        if array.size < minimum:
            raise ValueError(f"{name} has {array.size} points, fewer than {minimum}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not finite")
        if length is not None and array.size != length:
            raise ValueError(f"{name} has {array.size} points, the others {length}")
        length = array.size
        arrays.append(array)
    return arrays


def _increasing(values, name):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} does not increase")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
