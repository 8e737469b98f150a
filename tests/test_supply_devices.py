"""Device kinds on VIN."""

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
ON_VIN = ["bias", "error_amp", "buffer", "pass_device"]
ALLOWED = ("sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5",
           "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")


def devices(text):
    """Return (name, model) of every kit device in a netlist."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        if line.startswith("X"):
            words = line.split()
            models = [word for word in words if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise ValueError(f"cannot read the device line {line!r}")
            found.append((words[0], models[0]))
    return found


def low_voltage(text):
    """Return the devices whose kind is not allowed on VIN."""
    return [name for name, model in devices(text) if model not in ALLOWED]


def netlist(cell):
    path = ROOT / "build/netlist" / f"{cell}.spice"
    if not path.exists():
        subprocess.run(["make", "-s", str(path.relative_to(ROOT))], cwd=ROOT, check=True)
    return path.read_text()


def test_vin_devices_are_5v():
    for cell in ON_VIN:
        print(f"checking the devices of {cell}")
        text = netlist(cell)
        assert devices(text), f"{cell} has no devices"
        assert low_voltage(text) == [], f"{cell} has devices not rated for VIN"


def test_a_1v8_device_is_caught():
    print("checking that a 1.8 V device on VIN is reported")
    text = (ROOT / "tests/cases/vin_1v8_device.spice").read_text()
    assert low_voltage(text) == ["XM2"]


def test_a_garbled_line_fails():
    print("checking that an unreadable device line fails")
    with pytest.raises(ValueError):
        devices("XM1 a b c d\n")
