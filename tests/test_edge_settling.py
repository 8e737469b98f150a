"""Settling and second dip of the first load edge."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MEASUREMENT = ROOT / "bench" / "edge_settling.inc"

# Start-up lines of the sign-off runs that bear on the control language
SPICEINIT = "set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\n"

DECK = """\
First edge settling on a synthetic waveform

.include "{case}"

.control
run
.endc

.include "{measurement}"
.end
"""


def measure(case, folder):
    """Run the measurement on one case file and return ngspice's output and its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(DECK.format(case=CASES / case, measurement=MEASUREMENT))
    print(f"running {case} in ngspice", flush=True)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    figures = {}
    for name in ("settle_us", "second_dip_mv"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        assert len(found) <= 1, f"{name} printed {len(found)} times"
        if found:
            figures[name] = float(found[0])
    print(f"  {figures}")
    return output, figures


# Waveforms with known answers
# Each answer comes from the straight segments of the case's PWL.
KNOWN = [
    ("first_edge_monotonic.sp", 16.05, 0.0),
    ("first_edge_ringing.sp", 37.84, 40.0),
    ("first_edge_references.sp", 38.88, 35.0),
    ("first_edge_below_final.sp", 34.0333, 30.0),
    ("first_edge_inside_band.sp", 0.0, 0.0),
]


@pytest.mark.parametrize("case, settle_us, second_dip_mv", KNOWN)
def test_known_waveforms(case, settle_us, second_dip_mv, tmp_path):
    output, figures = measure(case, tmp_path)
    assert "Error" not in output, output
    assert figures["settle_us"] == pytest.approx(settle_us, abs=0.01)
    assert figures["second_dip_mv"] == pytest.approx(second_dip_mv, abs=0.01)


def test_references_tell_mistakes_apart(tmp_path):
    print("figures that a swapped band, sign or reference would give instead")
    _, figures = measure("first_edge_references.sp", tmp_path)

    # Check the settling against the lower band edge alone and a 10 % band
    for wrong_settle in (28.87, 0.0):
        assert figures["settle_us"] != pytest.approx(wrong_settle, abs=1.0)

    # Check the dip against the start, the first maximum, the first minimum and the peak after it
    for wrong_dip in (55.0, 85.0, 90.0, 25.0, -35.0):
        assert figures["second_dip_mv"] != pytest.approx(wrong_dip, abs=1.0)


# Inputs that cannot be measured
@pytest.mark.parametrize("case", ["first_edge_short_run.sp", "first_edge_no_vout.sp",
                                  "first_edge_garbled.sp"])
def test_unmeasurable_input_prints_no_figure(case, tmp_path):
    output, figures = measure(case, tmp_path)
    assert figures == {}, f"{case} printed {figures}"

    # Check that the run says why
    # A deck that ngspice cannot read stops before any control block runs.
    assert "No settling figures" in output or "Error" in output, output
