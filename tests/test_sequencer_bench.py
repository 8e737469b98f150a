"""Sequencer bench measurements."""

import bisect
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "bench/sequencer.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STEP = 0.01


def square(times, edges):
    """Return 1.8 V between each (rise, fall) pair and 0 V elsewhere, for ordered pairs."""
    starts = [rise for rise, _ in edges]
    levels = []
    for time in times:
        index = bisect.bisect_right(starts, time) - 1
        levels.append(1.8 if index >= 0 and time < edges[index][1] else 0.0)
    return levels


def session(load=277.5, done=295.5, passed=True, window_ok=True, stop=332.0):
    """Return ideal waveforms of one test with a 1 s clock, TEST_EN from 20 to 316."""
    clear = 316.05
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    clock = [(k + 0.5, k + 1.0) for k in range(int(stop) + 1)]
    return {
        "time": times,
        "clk": square(times, clock),
        "test_en": square(times, [(20.0, 316.0)]),
        "load_en": square(times, [(load, done)]),
        "test_done": square(times, [(done, clear)]),
        "test_pass": square(times, [(done, clear)] if passed else []),
        "win_ok": square(times, [(0.0, stop + 1)] if window_ok else []),
        "vout": [1.79 if load <= time < load + 5 else 1.8 for time in times],
    }


def failed(checks):
    return [description for description, held in checks if not held]


def test_crossings_known_ramp():
    print("crossings of a triangle")
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.8, 0.0, 1.8]
    assert bench.crossings(times, values, 0.9, True) == pytest.approx([0.5, 2.5])
    assert bench.crossings(times, values, 0.9, False) == pytest.approx([1.5])
    assert bench.crossings(times, values, 2.0, True) == []


def test_value_at_and_window():
    print("interpolation and extremes")
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 1.0]
    assert bench.value_at(times, values, 0.25) == pytest.approx(0.5)
    assert bench.value_at(times, values, 1.5) == pytest.approx(1.5)
    assert bench.window(times, values, 0.5, 2.0) == pytest.approx((1.0, 2.0))
    assert bench.window(times, values, 1.5, 0.5 + 1.5) == pytest.approx((1.0, 1.5))
    with pytest.raises(ValueError):
        bench.value_at(times, values, 2.5)


def test_read_data(tmp_path):
    print("wrdata files, good and garbled")
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n 2 5 6\n")
    data = bench.read_data(good, ["a", "b"])
    assert data["time"] == [0.0, 1.0, 2.0]
    assert data["b"] == [2.0, 4.0, 6.0]
    for text in ["", " time v(a)\n 0 1\n 1 2\n", " time v(a) v(b)\n 0 1 2\n 1 3\n 2 5 6\n",
                 " time v(a) v(b)\n 0 1 2\n 1 x 4\n 2 5 6\n"]:
        garbled = tmp_path / "garbled.txt"
        garbled.write_text(text)
        with pytest.raises(ValueError):
            bench.read_data(garbled, ["a", "b"])
    with pytest.raises(OSError):
        bench.read_data(tmp_path / "missing.txt", ["a", "b"])


def test_figure():
    assert bench.figure("x\nfailures = 3\n", "failures") == 3
    assert bench.figure("failures = \n", "failures") is None
    assert bench.figure("", "unknown_outputs") is None


def test_test_points():
    case = bench.Case("drop", 1e-6, "", [(20, 94, None), (150, None, True)], 200)
    points = [float(word) for word in case.test_points().split()]
    assert points[0::2] == pytest.approx([0, 20e-6, 20.02e-6, 94e-6, 94.02e-6, 150e-6, 150.02e-6])
    assert points[1::2] == [0, 0, 1.8, 1.8, 0, 0, 1.8]


def test_ideal_pass_and_fail():
    print("ideal sessions")
    assert failed(bench.check_test(session(), 1.0, 20, 316, True, 332.0)) == []
    assert failed(bench.check_clear(session(), 1.0, 316, None, 332.0)) == []
    ideal_fail = session(passed=False, window_ok=False)
    assert failed(bench.check_test(ideal_fail, 1.0, 20, 316, False, 332.0)) == []


def test_wrong_sessions_fail():
    print("sessions with one slip each")
    early = failed(bench.check_test(session(done=294.5), 1.0, 20, 316, True, 332.0))
    assert early == ["test_done rises 18 periods after LOAD_EN (17.00)"]
    late_load = failed(bench.check_test(session(load=278.5, done=296.5), 1.0, 20, 316, True, 332.0))
    assert late_load == ["LOAD_EN rises 257.5 periods after TEST_EN (258.50)"]
    old_count = failed(bench.check_test(session(load=85.5, done=103.5), 1.0, 20, 316, True, 332.0))
    assert old_count == ["LOAD_EN rises 257.5 periods after TEST_EN (65.50)"]
    inverted = failed(bench.check_test(session(passed=False), 1.0, 20, 316, True, 332.0))
    assert inverted == ["test_pass holds 1"]
    wrong_part = failed(bench.check_test(session(), 1.0, 20, 316, False, 332.0))
    assert "WIN_OK at the read edge is 0 (part as intended)" in wrong_part
    assert "test_pass holds 0" in wrong_part


def test_drop_and_clear():
    print("TEST_EN dropped while LOAD_EN is high")
    dropped = session(done=286.05, passed=False)
    dropped["test_done"] = [0.0] * len(dropped["time"])
    assert failed(bench.check_test(dropped, 1.0, 20, 286, None, 332.0)) == []
    assert failed(bench.check_test(session(), 1.0, 20, 286, None, 332.0)) == []
    decided = failed(bench.check_test(session(), 1.0, 20, 302, None, 332.0))
    assert decided == ["no decision before TEST_EN falls", "LOAD_EN high when TEST_EN falls"]
    stuck = session()
    stuck["test_done"] = square(stuck["time"], [(295.5, 400.0)])
    assert failed(bench.check_clear(stuck, 1.0, 316, None, 332.0)) == [
        "test_done low within a quarter period of TEST_EN falling"]
