"""Sequencer reset test in Icarus."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def figure(text, name):
    """Return the integer printed as 'name = N', or None if the line is missing."""
    match = re.search(rf"(?m)^{name} = (\d+)\s*$", text)
    return int(match[1]) if match else None


def test_sequencer_reset():
    print("running the sequencer reset test in Icarus")
    run = subprocess.run(["make", "-s", "-C", "rtl", "reset"], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr

    unknown_outputs = figure(run.stdout, "unknown_outputs")
    failures = figure(run.stdout, "failures")
    print(f"unknown_outputs {unknown_outputs}, failures {failures}")
    assert unknown_outputs is not None, "no unknown_outputs line"
    assert failures is not None, "no failures line"
    assert unknown_outputs == 0
    assert failures == 0


def test_figure_reading():
    printed = "sequencer reset test\nunknown_outputs = 0\nfailures = 3\n"
    assert figure(printed, "unknown_outputs") == 0
    assert figure(printed, "failures") == 3
    assert figure("failures = \n", "failures") is None
    assert figure("", "unknown_outputs") is None
