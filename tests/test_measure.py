"""Datasheet measurement tests."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from datasheet import measure  # noqa: E402


def two_pole_answer(dc_gain, first_pole_hz, second_pole_hz):
    """Return the crossover in Hz and the phase margin of a two-pole loop, in closed form."""
    a = (2 * math.pi * first_pole_hz) ** 2
    b = (2 * math.pi * second_pole_hz) ** 2
    quadratic = 1 / (a * b)
    linear = 1 / a + 1 / b
    constant = 1 - dc_gain**2
    omega_squared = (-linear + math.sqrt(linear**2 - 4 * quadratic * constant)) / (2 * quadratic)
    omega = math.sqrt(omega_squared)
    margin = 180 - math.degrees(math.atan(omega / (2 * math.pi * first_pole_hz)))
    margin -= math.degrees(math.atan(omega / (2 * math.pi * second_pole_hz)))
    return omega / (2 * math.pi), margin


def two_pole_loop(frequency, dc_gain, first_pole_hz, second_pole_hz):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first_pole_hz)) * (1 + s / (2 * math.pi * second_pole_hz)))


# Tables


@pytest.fixture(scope="module")
def loop_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    print("running the two-pole loop deck in ngspice")
    run = subprocess.run(["ngspice", "-b", str(CASES / "two_pole_loop.sp")], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "loop_single.txt", folder / "loop_pairs.txt"


def test_read_table_from_ngspice(loop_tables):
    single_path, pairs_path = loop_tables
    print(f"reading {single_path.name} and {pairs_path.name}")
    single = measure.read_table(single_path)
    pairs = measure.read_table(pairs_path)

    assert sorted(single) == ["frequency", "v(drive)", "v(loop)"]
    assert sorted(pairs) == sorted(single)
    for name in single:
        np.testing.assert_array_equal(single[name], pairs[name])

    # Compare the complex vectors with the circuit's own transfer
    frequency = single["frequency"]
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e8)
    assert np.iscomplexobj(single["v(loop)"])
    expected = two_pole_loop(frequency, 1000.0, 100.0, 1e5)
    np.testing.assert_allclose(single["v(loop)"], expected, rtol=1e-3)
    np.testing.assert_allclose(single["v(drive)"], 1.0)


@pytest.mark.parametrize("name", [
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_short_row.txt",
    "wrdata_text_value.txt",
    "wrdata_nan.txt",
    "wrdata_repeated_vector.txt",
    "wrdata_scale_mismatch.txt",
])
def test_read_table_refuses_garbled(name):
    print(f"reading the garbled table {name}")
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)


def test_read_table_refuses_missing(tmp_path):
    print("reading a table that does not exist")
    with pytest.raises(FileNotFoundError):
        measure.read_table(tmp_path / "absent.txt")


# Regulation


def test_line_regulation():
    print("line regulation on three supplies")
    vin = [2.1, 3.3, 5.0]
    assert measure.line_regulation(vin, [1.795, 1.797, 1.800]) == pytest.approx(5 / 2.9, rel=1e-9)
    assert measure.line_regulation(vin, [1.800, 1.797, 1.795]) == pytest.approx(5 / 2.9, rel=1e-9)
    assert measure.line_regulation(vin, [1.797, 1.801, 1.795]) == pytest.approx(6 / 2.9, rel=1e-9)
    assert measure.line_regulation(vin[::-1], [1.795, 1.797, 1.800]) == pytest.approx(5 / 2.9, rel=1e-9)


def test_load_regulation():
    print("load regulation from 0 to 20 mA")
    load = [0.0, 10e-3, 20e-3]
    assert measure.load_regulation(load, [1.800, 1.796, 1.790]) == pytest.approx(0.5, rel=1e-9)
    assert measure.load_regulation(load, [1.790, 1.796, 1.800]) == pytest.approx(0.5, rel=1e-9)
    assert measure.load_regulation(load[::-1], [1.800, 1.796, 1.790]) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("function", [measure.line_regulation, measure.load_regulation])
def test_regulation_refuses_bad_input(function):
    print(f"{function.__name__} on missing and garbled input")
    with pytest.raises(ValueError):
        function([2.1, 3.3, 5.0], None)
    with pytest.raises(ValueError):
        function([2.1, 3.3, 5.0], [1.8, 1.8])
    with pytest.raises(ValueError):
        function([2.1], [1.8])
    with pytest.raises(ValueError):
        function([2.1, 3.3, 5.0], [1.8, float("nan"), 1.8])
    with pytest.raises(ValueError):
        function([3.3, 3.3, 3.3], [1.8, 1.79, 1.8])
    with pytest.raises(ValueError):
        function([2.1, 3.3, 5.0], ["1.8", "high", "1.8"])


# Ground current


def test_ground_current():
    print("ground current at no load and at 21 mA")
    ground = measure.ground_current([-1.2e-6, -21.0012e-3], [0.0, 21e-3])
    np.testing.assert_allclose(ground, [1.2e-6, 1.2e-6], rtol=1e-6)
    assert measure.ground_current([-0.9e-6], 0.0)[0] == pytest.approx(0.9e-6)


def test_ground_current_refuses_bad_input():
    print("ground current with a swapped sign, a load too large and a missing vector")
    with pytest.raises(ValueError):
        measure.ground_current([0.9e-6, 1.0e-6])
    with pytest.raises(ValueError):
        measure.ground_current([-20e-3], 21e-3)
    with pytest.raises(ValueError):
        measure.ground_current(None)
    with pytest.raises(ValueError):
        measure.ground_current([-1e-6, float("nan")])
    with pytest.raises(ValueError):
        measure.ground_current([-1e-6, -2e-6], [0.0, 0.0, 0.0])


def test_worst_ground_current_over_supply_and_temperature():
    print("worst ground current over supply and temperature, in both orders")
    points = [(2.1, 0.0), (3.3, 27.0), (5.0, 70.0)]
    supply_current = [-0.80e-6, -0.91e-6, -1.35e-6]
    ground = measure.ground_current(supply_current)
    assert measure.worst_case(ground, points) == (pytest.approx(1.35e-6), (5.0, 70.0))
    assert measure.worst_case(ground[::-1], points[::-1]) == (pytest.approx(1.35e-6), (5.0, 70.0))
    assert measure.worst_case(ground, points, highest=False) == (pytest.approx(0.80e-6), (2.1, 0.0))
    assert measure.worst_case(ground[::-1], points[::-1], highest=False) == (pytest.approx(0.80e-6), (2.1, 0.0))


def test_worst_case_refuses_bad_input():
    print("worst case with no values, unequal labels and a value that is not finite")
    with pytest.raises(ValueError):
        measure.worst_case([], [])
    with pytest.raises(ValueError):
        measure.worst_case([1.0, 2.0], ["a"])
    with pytest.raises(ValueError):
        measure.worst_case([1.0, float("inf")], ["a", "b"])


# Dropout


def falling_supply(knee, step=0.005):
    """Return a sweep in which VOUT holds 1.8 V down to knee and then falls twice as fast as VIN.

    VOUT reaches 1.782 V, 1 % low, 9 mV below the knee, so the dropout is
    knee - 1.791 V.
    """
    vin = np.round(np.arange(1.5, 3.3 + step / 2, step), 9)
    return vin, np.where(vin >= knee, 1.8, 1.8 - 2 * (knee - vin))


def test_dropout_voltage():
    print("dropout with the knee at 2.0 V, in both sweep directions")
    vin, vout = falling_supply(2.0)
    assert measure.dropout_voltage(vin, vout) == pytest.approx(0.209, abs=1e-9)
    assert measure.dropout_voltage(vin[::-1], vout[::-1]) == pytest.approx(0.209, abs=1e-9)

    # Count the 1 % fall from the given nominal
    vout_high = vout + 0.1
    assert measure.dropout_voltage(vin, vout_high, nominal=1.8) == pytest.approx(2.0 - 0.059 - 1.782, abs=1e-9)
    assert measure.dropout_voltage(vin, vout_high) == pytest.approx(2.0 - 0.0095 - 1.881, abs=1e-9)


def test_dropout_takes_the_first_crossing_from_the_top():
    print("dropout with a second crossing lower in the sweep")
    vin, vout = falling_supply(2.0)
    vout = np.where(vin < 1.9, np.minimum(1.8, 1.8 - 3 * (1.8 - vin)), vout)
    assert measure.dropout_voltage(vin, vout) == pytest.approx(0.209, abs=1e-9)


def test_dropout_against_load():
    print("worst dropout over three loads, in both orders")
    loads = [1e-3, 10e-3, 20e-3]
    dropouts = [measure.dropout_voltage(*falling_supply(1.8 + 10.0 * load)) for load in loads]
    np.testing.assert_allclose(dropouts, [0.019, 0.109, 0.209], atol=1e-9)
    assert measure.worst_case(dropouts, loads) == (pytest.approx(0.209), 20e-3)
    assert measure.worst_case(dropouts[::-1], loads[::-1]) == (pytest.approx(0.209), 20e-3)


def test_dropout_refuses_bad_input():
    print("dropout that never falls, starts low or has garbled points")
    vin, vout = falling_supply(2.0)
    with pytest.raises(ValueError):
        measure.dropout_voltage(vin, np.full_like(vin, 1.8))
    with pytest.raises(ValueError):
        measure.dropout_voltage(vin, vout, nominal=2.0)
    with pytest.raises(ValueError):
        measure.dropout_voltage([3.3, 3.3, 2.0], [1.8, 1.8, 1.7])
    with pytest.raises(ValueError):
        measure.dropout_voltage(vin, vout[:-1])
    with pytest.raises(ValueError):
        measure.dropout_voltage(None, vout)


# Phase margin


def test_phase_margin_of_two_poles():
    print("phase margin of a two-pole loop against its closed form")
    frequency = np.logspace(0, 8, 801)
    crossover, margin = two_pole_answer(1000.0, 100.0, 1e5)
    measured_margin, measured_crossover = measure.phase_margin(frequency, two_pole_loop(frequency, 1000.0, 100.0, 1e5))
    print(f"margin {measured_margin:.3f} deg at {measured_crossover:.1f} Hz, closed form {margin:.3f} deg at {crossover:.1f} Hz")
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert measured_crossover == pytest.approx(crossover, rel=0.005)


def test_phase_margin_from_ngspice(loop_tables):
    single_path, _ = loop_tables
    print(f"phase margin from {single_path.name}")
    table = measure.read_table(single_path)
    crossover, margin = two_pole_answer(1000.0, 100.0, 1e5)
    measured_margin, measured_crossover = measure.phase_margin(table["frequency"], table["v(loop)"] / table["v(drive)"])
    assert measured_margin == pytest.approx(margin, abs=0.2)
    assert measured_crossover == pytest.approx(crossover, rel=0.005)


def two_crossing_loop(first_margin, second_margin):
    """Return a loop gain that crosses unity down at 1 kHz, up near 22 kHz and down at 100 kHz."""
    frequency = np.logspace(1, 7, 601)
    decade = np.log10(frequency)
    gain_db = np.where(decade < 4,
                       np.interp(decade, [1, 3, 4], [40, 0, -20]),
                       np.interp(decade, [4, 4.5, 5, 7], [-20, 10, 0, -40]))
    phase = np.interp(decade, [1, 3, 5, 7], [-10, first_margin - 180, second_margin - 180, -260])
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_lowest_crossing():
    print("phase margin with three unity crossings, the lower margin first and then last")
    frequency, loop_gain = two_crossing_loop(40.0, 70.0)
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(40.0, abs=0.1)
    assert crossover == pytest.approx(1e3, rel=0.01)

    frequency, loop_gain = two_crossing_loop(70.0, 40.0)
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(40.0, abs=0.1)
    assert crossover == pytest.approx(1e5, rel=0.01)


def test_phase_margin_refuses_bad_input():
    print("phase margin with a swapped sign, no crossing and garbled sweeps")
    frequency = np.logspace(0, 8, 801)
    loop_gain = two_pole_loop(frequency, 1000.0, 100.0, 1e5)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, -loop_gain)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency[:200], loop_gain[:200])
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, loop_gain / 1e4)
    with pytest.raises(ValueError):
        measure.phase_margin(frequency[::-1], loop_gain[::-1])
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, loop_gain[:-1])
    with pytest.raises(ValueError):
        measure.phase_margin(frequency, None)


# Supply rejection


def test_supply_rejection():
    print("supply rejection of a transfer with a zero at 1 kHz")
    frequency = np.logspace(1, 6, 501)
    vin = np.ones_like(frequency, dtype=complex)
    vout = 0.01 * (1 + 1j * frequency / 1e3)
    assert measure.supply_rejection(frequency, vin, vout, 10e3) == pytest.approx(40 - 10 * math.log10(101), abs=0.01)
    assert measure.supply_rejection(frequency, vin, vout, 100) == pytest.approx(40 - 10 * math.log10(1.01), abs=0.01)
    assert measure.supply_rejection(frequency, vout, vin, 10e3) == pytest.approx(-(40 - 10 * math.log10(101)), abs=0.01)


def test_supply_rejection_refuses_bad_input():
    print("supply rejection outside the sweep and on garbled vectors")
    frequency = np.logspace(1, 6, 501)
    vin = np.ones_like(frequency)
    vout = 0.01 * vin
    with pytest.raises(ValueError):
        measure.supply_rejection(frequency, vin, vout, 5.0)
    with pytest.raises(ValueError):
        measure.supply_rejection(frequency, vin, np.zeros_like(vout), 1e3)
    with pytest.raises(ValueError):
        measure.supply_rejection(frequency, vin, vout[:-1], 1e3)
    with pytest.raises(ValueError):
        measure.supply_rejection(frequency, None, vout, 1e3)


# Load step


def load_step_waveform(dips=(0.08,), peak=0.03):
    """Return a trace with one 80 us load pulse every 150 us from 50 us.

    Each pulse dips by its value, settles 10 mV low, and on release rises to
    peak above the unloaded 1.8 V, so the overshoot from the loaded level is
    peak plus 10 mV.
    """
    time = np.arange(0, 400e-6 + 0.05e-6, 0.1e-6)
    vout = np.full_like(time, 1.8)
    rising_edges = []
    falling_edges = []
    for number, dip in enumerate(dips):
        start = 50e-6 + number * 150e-6
        release = start + 80e-6
        vout -= np.interp(time, [start, start + 3e-6, start + 20e-6, release], [0, dip, 0.01, 0.01], right=0)
        vout += np.interp(time, [release, release + 4e-6, release + 30e-6], [0, peak, 0], left=0)
        rising_edges.append((start, release))
        falling_edges.append((release, release + 60e-6))
    return time, vout, rising_edges, falling_edges


def test_undershoot_and_overshoot():
    print("undershoot of 80 mV and overshoot of 40 mV")
    time, vout, rising_edges, falling_edges = load_step_waveform()
    assert measure.undershoot(time, vout, *rising_edges[0]) == pytest.approx(0.08, abs=1e-6)
    assert measure.overshoot(time, vout, *falling_edges[0]) == pytest.approx(0.04, abs=1e-6)

    # Measure on the other edge to show the edges are not interchangeable
    assert measure.undershoot(time, vout, *falling_edges[0]) == pytest.approx(0.0, abs=1e-9)
    assert measure.overshoot(time, vout, *rising_edges[0]) == pytest.approx(0.0, abs=1e-9)


def test_worst_load_step_in_both_orders():
    print("worst undershoot over two rising edges, the larger dip first and then last")
    time, vout, rising_edges, falling_edges = load_step_waveform(dips=(0.08, 0.05))
    assert measure.worst_load_step(time, vout, rising_edges, falling_edges) == (pytest.approx(0.08, abs=1e-6),
                                                                                pytest.approx(0.04, abs=1e-6))
    time, vout, rising_edges, falling_edges = load_step_waveform(dips=(0.05, 0.08))
    assert measure.worst_load_step(time, vout, rising_edges, falling_edges) == (pytest.approx(0.08, abs=1e-6),
                                                                                pytest.approx(0.04, abs=1e-6))


def test_load_step_refuses_bad_input():
    print("load step with windows outside the run and garbled traces")
    time, vout, rising_edges, falling_edges = load_step_waveform()
    with pytest.raises(ValueError):
        measure.undershoot(time, vout, 450e-6, 500e-6)
    with pytest.raises(ValueError):
        measure.undershoot(time, vout, 100e-6, 50e-6)
    with pytest.raises(ValueError):
        measure.overshoot(time[::-1], vout[::-1], *falling_edges[0])
    with pytest.raises(ValueError):
        measure.overshoot(time, vout[:-1], *falling_edges[0])
    with pytest.raises(ValueError):
        measure.worst_load_step(time, vout, [], falling_edges)
    bad = vout.copy()
    bad[10] = float("nan")
    with pytest.raises(ValueError):
        measure.undershoot(time, bad, *rising_edges[0])


# Start-up


def startup_waveform(top):
    """Return a ramp from 0 V to top at 100 us, held to 150 us, then settling to 1.8 V at 200 us."""
    time = np.arange(0, 400e-6 + 0.05e-6, 0.1e-6)
    vout = np.interp(time, [0, 100e-6, 150e-6, 200e-6], [0, top, top, 1.8])
    return time, vout


def test_settling_time():
    print("start-up settling with and without overshoot")
    time, vout = startup_waveform(1.8)
    assert measure.settling_time(time, vout) == pytest.approx(1.728 / 1.8 * 100e-6, rel=1e-6)
    assert measure.settling_time(time, vout, start=10e-6) == pytest.approx(1.728 / 1.8 * 100e-6 - 10e-6, rel=1e-6)

    # Count the last exit from above when the output overshoots
    time, vout = startup_waveform(1.9)
    assert measure.settling_time(time, vout) == pytest.approx(150e-6 + (1.9 - 1.872) / 0.1 * 50e-6, rel=1e-6)


def test_settling_time_refuses_bad_input():
    print("settling that never ends and garbled traces")
    time, vout = startup_waveform(1.8)
    with pytest.raises(ValueError):
        measure.settling_time(time, vout * 0.9)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], vout[::-1])
    with pytest.raises(ValueError):
        measure.settling_time(time, vout[:-1])
    with pytest.raises(ValueError):
        measure.settling_time(None, vout)
