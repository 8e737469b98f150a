"""Sequencer sign-off bench."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build/rtl/sequencer_cosim.so"
MODEL = ROOT / "build/model/invarail.osdi"
RESET_TEST = ROOT / "build/rtl/sequencer_reset.vvp"

THRESHOLD = 0.9
SIGNALS = ["clk", "test_en", "load_en", "test_done", "test_pass", "win_ok", "vout"]

# Sequencer timing in tester clock periods
# TEST_EN rises half a period before a clock edge, the flops leave reset on
# the second edge, and LOAD_EN rises 256 edges later.
LOAD_PERIODS = 257.5
READ_EDGE = 16
DECIDE_EDGE = 18
TOLERANCE = 0.25

# Slow part
# The pass gate carries 1 uF instead of about 3 pF, so the buffer slews it
# about 300,000 times slower and VOUT is still outside the window 16 us after
# the step. A cut sink current does not slow the model, which holds its sink
# limit at no less than twice the source current, itself about 12 uA with the
# 11 mA of the test.
SLOW_PART = "gate_capacitance=1e-6"

DECK = """\
Sequencer around the regulator model, {name}

.option reltol=1e-4
.control
pre_osdi {model}
.endc

{sequencer}

* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 0.9
Rreference reference vref 1k

* Regulator model with its output capacitor
.model regulator invarail {parameters}
Nregulator vin vout vout 0 vref test_en load_en win_ok regulator
Cout vout esr 1u
Resr esr 0 20m

* Tester clock and TEST_EN with 20 ns edges through 1 kOhm
Vclock clock_source 0 pulse(0 1.8 {half_period} 20n 20n {high_time} {period})
Rclock clock_source clk 1k
Vtest test_source 0 pwl({test_points})
Rtest test_source test_en 1k

* Gates of the test load and the window comparator on TEST_EN and LOAD_EN
* Taken from an AC run of test_load and window_comparator at tt (1.73 pF and 0.88 pF at 1 kHz).
Ctest_en_gates test_en 0 1.73p
Cload_en_gates load_en 0 0.88p

* Tester channels on test_done and test_pass
Ctest_done_tester test_done 0 20p
Ctest_pass_tester test_pass 0 20p

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop}
wrdata {data} {saved}
.endc
.end
"""


def crossings(times, values, level, rising):
    """Return the interpolated times at which values cross level in one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, moment):
    """Return values interpolated at moment, which must lie inside the run."""
    if not times or moment < times[0] or moment > times[-1]:
        raise ValueError(f"time {moment:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = (moment - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def window(times, values, start, stop):
    """Return the lowest and highest value between start and stop."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    inside += [value_at(times, values, start), value_at(times, values, stop)]
    return min(inside), max(inside)


def read_data(path, names):
    """Read a wrdata file with a single time column, failing on anything garbled."""
    lines = pathlib.Path(path).read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: too few points")
    if len(rows[0]) != len(names) + 1:
        raise ValueError(f"{path}: header has {len(rows[0])} columns, expected {len(names) + 1}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names) + 1:
            raise ValueError(f"{path}: line {number} has {len(row)} columns")
        for column, word in zip(columns, row):
            column.append(float(word))
    data = {"time": columns[0]}
    data.update(zip(names, columns[1:]))
    return data


def figure(text, name):
    """Return the integer printed as 'name = N', or None if the line is missing."""
    match = re.search(rf"(?m)^{name} = (\d+)\s*$", text)
    return int(match[1]) if match else None


def sequencer_include():
    """Return the sequencer's d_cosim netlist with the project's root filled in."""
    # Fill in $ROOT here, since only signoff's own decks get it replaced.
    text = (ROOT / "bench/sequencer.inc").read_text()
    return text.replace("$ROOT", str(ROOT))


class Case:
    """One tester session on one part at one clock."""

    def __init__(self, name, period, parameters, tests, stop_periods):
        self.name = name
        self.period = period
        self.parameters = parameters
        self.tests = tests
        self.stop = stop_periods * period

    def test_points(self):
        """Return the PWL of TEST_EN, each edge 20 ns long."""
        points = ["0 0"]
        for start, end, _ in self.tests:
            points.append(f"{start * self.period:.9g} 0")
            points.append(f"{start * self.period + 20e-9:.9g} 1.8")
            if end is not None:
                points.append(f"{end * self.period:.9g} 1.8")
                points.append(f"{end * self.period + 20e-9:.9g} 0")
        return " ".join(points)

    def deck(self, data):
        """Return the ngspice deck of this case, writing its signals to data."""
        return DECK.format(
            name=self.name, model=MODEL, sequencer=sequencer_include(), vdd=os.environ.get("SIGNOFF_VDD", "3.3"),
            parameters=self.parameters, half_period=f"{self.period / 2:.9g}",
            high_time=f"{self.period / 2 - 20e-9:.9g}", period=f"{self.period:.9g}",
            test_points=self.test_points(), saved=" ".join(f"v({name})" for name in SIGNALS),
            step=f"{self.period / 100:.9g}", stop=f"{self.stop:.9g}", data=data)


def check_test(data, period, start, end, expect, stop):
    """Return (description, held) for one test from its TEST_EN rise to its fall."""
    times = data["time"]
    start_time = start * period
    end_time = end * period if end is not None else stop
    checks = []

    def within(time):
        return start_time < time < end_time

    # Find the sequencer's edges inside this test
    load_rises = [t for t in crossings(times, data["load_en"], THRESHOLD, True) if within(t)]
    load_falls = [t for t in crossings(times, data["load_en"], THRESHOLD, False) if within(t)]
    done_rises = [t for t in crossings(times, data["test_done"], THRESHOLD, True) if within(t)]
    pass_rises = [t for t in crossings(times, data["test_pass"], THRESHOLD, True) if within(t)]
    checks.append(("LOAD_EN rises once", len(load_rises) == 1))
    if not load_rises:
        return checks
    load_time = load_rises[0]
    load_periods = (load_time - start_time) / period
    checks.append((f"LOAD_EN rises {LOAD_PERIODS} periods after TEST_EN ({load_periods:.2f})",
                   abs(load_periods - LOAD_PERIODS) < TOLERANCE))

    # Check that the 10 mA load reached the regulator
    before = value_at(times, data["vout"], load_time)
    lowest, _ = window(times, data["vout"], load_time, min(load_time + READ_EDGE * period, end_time))
    checks.append((f"VOUT falls under the load ({(before - lowest) * 1e3:.1f} mV)", before - lowest > 1e-3))

    # Check a TEST_EN drop before the decision
    if expect is None:
        _, done_high = window(times, data["test_done"], start_time, end_time)
        _, pass_high = window(times, data["test_pass"], start_time, end_time)
        checks.append(("no decision before TEST_EN falls", done_high < THRESHOLD and pass_high < THRESHOLD))
        checks.append(("LOAD_EN high when TEST_EN falls",
                       value_at(times, data["load_en"], end_time) > THRESHOLD))
        return checks

    # Check the decision
    checks.append(("test_done rises once", len(done_rises) == 1))
    if not done_rises:
        return checks
    done_time = done_rises[0]
    decide_periods = (done_time - load_time) / period
    checks.append((f"test_done rises {DECIDE_EDGE} periods after LOAD_EN ({decide_periods:.2f})",
                   abs(decide_periods - DECIDE_EDGE) < TOLERANCE))
    checks.append(("LOAD_EN falls with test_done",
                   len(load_falls) == 1 and abs(load_falls[0] - done_time) < TOLERANCE * period))
    checks.append(("test_pass does not rise before test_done",
                   all(t > done_time - TOLERANCE * period for t in pass_rises)))

    # Compare with WIN_OK at the read edge
    read_edges = [t for t in crossings(times, data["clk"], THRESHOLD, True) if t > load_time + period / 2]
    if len(read_edges) < READ_EDGE:
        checks.append(("clock reaches the read edge", False))
        return checks
    window_ok = value_at(times, data["win_ok"], read_edges[READ_EDGE - 1]) > THRESHOLD
    checks.append((f"WIN_OK at the read edge is {int(expect)} (part as intended)", window_ok == expect))

    # Check that the result holds until TEST_EN falls
    done_low, _ = window(times, data["test_done"], done_time + period, end_time)
    pass_low, pass_high = window(times, data["test_pass"], done_time + period, end_time)
    _, load_high = window(times, data["load_en"], done_time + period, end_time)
    checks.append(("test_done holds high", done_low > THRESHOLD))
    checks.append((f"test_pass holds {int(expect)}",
                   pass_low > THRESHOLD if expect else pass_high < THRESHOLD))
    checks.append(("LOAD_EN stays low after the decision", load_high < THRESHOLD))
    return checks


def check_clear(data, period, end, next_start, stop):
    """Return (description, held) for the clear after TEST_EN falls."""
    times = data["time"]
    fall = end * period
    settled = fall + period / 4
    until = next_start * period if next_start is not None else stop
    checks = []
    for name in ("load_en", "test_done", "test_pass"):
        _, highest = window(times, data[name], settled, until)
        checks.append((f"{name} low within a quarter period of TEST_EN falling", highest < THRESHOLD))
    return checks


def run_case(case, work):
    """Simulate one case and return its checks."""
    folder = work / case.name
    folder.mkdir(parents=True, exist_ok=True)
    data_path = folder / "signals.txt"
    data_path.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(case.deck(data_path.name))

    # Run ngspice
    print(f"case {case.name}: ngspice, {case.period * 1e6:g} us clock, {case.stop * 1e6:g} us", flush=True)
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "run.log").read_text()
    if run.returncode != 0 or not data_path.exists():
        print(log_text[-3000:])
        raise RuntimeError(f"case {case.name}: ngspice failed with exit {run.returncode}")

    # Stop on errors that ngspice survives
    # ngspice exits 0 when d_cosim cannot load the sequencer, and only warns
    # about an unknown name on a .model line, which would turn the slow part
    # into a good one.
    trouble = re.findall(r"(?im)^.*(?:error|cannot open|failed to load|unrecognized parameter).*$", log_text)
    if trouble:
        raise RuntimeError(f"case {case.name}: {trouble[0].strip()}")

    # Read the signals
    data = read_data(data_path, SIGNALS)
    if data["time"][-1] < case.stop * 0.999:
        raise RuntimeError(f"case {case.name}: run stopped at {data['time'][-1]:g} s")

    # Judge each test and each clear up to the last point
    stop = data["time"][-1]
    checks = []
    for index, (start, end, expect) in enumerate(case.tests):
        label = "pass" if expect else "fail" if expect is not None else "drop"
        for description, held in check_test(data, case.period, start, end, expect, stop):
            checks.append((f"test {index + 1} ({label}): {description}", held))
        if end is not None:
            next_start = case.tests[index + 1][0] if index + 1 < len(case.tests) else None
            for description, held in check_clear(data, case.period, end, next_start, stop):
                checks.append((f"test {index + 1} clear: {description}", held))
    return checks


def run_reset_test():
    """Run the Icarus reset test and return its failures and unknown outputs."""
    print("reset test: Icarus", flush=True)
    if not RESET_TEST.exists():
        raise RuntimeError(f"{RESET_TEST} is missing, run make rtl")
    run = subprocess.run(["vvp", "-n", str(RESET_TEST)], capture_output=True, text=True)

    # Echo the test without its figures
    # signoff reads every 'name = N' that a command prints, so only the sums
    # below may carry the names of the rows.
    for line in run.stdout.splitlines():
        print(f"  {line.replace(' = ', ' is ')}")
    failures = figure(run.stdout, "failures")
    unknown_outputs = figure(run.stdout, "unknown_outputs")
    if run.returncode != 0 or failures is None or unknown_outputs is None:
        print(run.stderr)
        raise RuntimeError("reset test did not finish with its figures")
    return failures, unknown_outputs


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/sequencer"))
    for path in (LIBRARY, MODEL):
        if not path.exists():
            print(f"{path} is missing, run make rtl model")
            return 1

    # Tests as (TEST_EN rise, TEST_EN fall, expected test_pass) in clock periods
    # None as the result drops TEST_EN while LOAD_EN is high, 8.5 periods after it rose.
    cases = [
        Case("good_1mhz", 1e-6, "", [(20, 316, True)], 332),
        Case("good_100khz", 10e-6, "", [(20, 316, True)], 332),
        Case("slow_1mhz", 1e-6, SLOW_PART, [(20, 316, False)], 332),
        Case("drop_1mhz", 1e-6, "", [(20, 286, None), (342, 638, True)], 654),
    ]

    # Run the sequencer around the model
    bench_failures = 0
    checks = 0
    try:
        for case in cases:
            for description, held in run_case(case, work):
                checks += 1
                if not held:
                    bench_failures += 1
                print(f"  {'ok  ' if held else 'FAIL'} {description}", flush=True)
        reset_failures, unknown_outputs = run_reset_test()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"sequencer bench stopped: {error}")
        return 1

    # Report the figures
    print(f"checks = {checks}")
    print(f"bench_failures = {bench_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {bench_failures + reset_failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
