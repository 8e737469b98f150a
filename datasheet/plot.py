"""Datasheet plots."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "datasheet"
FIGURES = ROOT / "doc" / "datasheet"
RECORD = ROOT / "doc" / "datasheet_record.md"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = {"tt_cold": "0 C", "tt": "27 C", "tt_hot": "70 C"}
DROPOUT_LOADS = ["1m", "5m", "10m", "15m", "20m"]

record = []
failures = []


def note(text):
    print(text)
    record.append(text)


def fail(text):
    print("failed: " + text)
    failures.append(text)


def run_folder(bench, corner):
    return SWEEPS / f"{bench}_{corner}" / "spec" / bench / corner


def figure(columns=1):
    width = 4.2 * columns
    fig, axes = plt.subplots(1, columns, figsize=(width, 3.0), dpi=100, squeeze=False)
    return fig, axes[0]


def save(fig, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(FIGURES / f"{name}.png")
    plt.close(fig)
    print(f"wrote doc/datasheet/{name}.png")


def command(status, bench, corner):
    return status.get((bench, corner), (None, "not run"))[1]


def read_status():
    status = {}
    path = SWEEPS / "status.txt"
    if not path.exists():
        raise SystemExit("no build/datasheet/status.txt: run datasheet/sweep.sh first")
    for line in path.read_text().splitlines():
        bench, corner, code, command = line.split(" ", 3)
        status[(bench, corner)] = (int(code), command.strip())
    return status


# Regulation
def plot_regulation(status):
    fig, (load_axis, line_axis) = figure(columns=2)
    for corner in CORNERS:
        folder = run_folder("regulation", corner)
        try:
            load = measure.read_table(folder / "load_regulation.txt")
            line = measure.read_table(folder / "line_regulation.txt")
            current = load["i-sweep"]
            load_mv_per_ma = measure.load_regulation(current, load["v(vout)"])
            line_mv_per_v = measure.line_regulation(line["v(vin)"], line["v(vout)"])
        except (OSError, KeyError, ValueError) as error:
            fail(f"regulation at {corner}: {error}")
            continue
        load_axis.plot(current * 1e3, load["v(vout)"], label=corner)
        line_axis.plot(line["v(vin)"], line["v(vout)"], label=corner)
        note(f"| Load regulation, 0 to 20 mA | {corner} | {load_mv_per_ma:.3f} mV/mA | {command(status, 'regulation', corner)} |")
        note(f"| Line regulation, 2.1 to 5.0 V at 10 mA | {corner} | {line_mv_per_v:.3f} mV/V | {command(status, 'regulation', corner)} |")
    load_axis.set(xlabel="Load (mA)", ylabel="VOUT (V)", title="Load regulation")
    line_axis.set(xlabel="VIN (V)", ylabel="VOUT (V)", title="Line regulation, 10 mA")
    load_axis.legend(fontsize=7)
    save(fig, "regulation")


# Ground current
def plot_ground(status):
    fig, (axis,) = figure()
    for corner, label in TEMPERATURES.items():
        supplies, currents = [], []
        for folder in sorted((SWEEPS / f"ground_{corner}" / "spec" / "ground").glob(f"{corner}_vdd_*")):
            log = (folder / "run.log").read_text()
            found = re.search(r"ground_ua = ([-+0-9.eE]+)", log)
            if not found:
                fail(f"ground current at {corner}, {folder.name}: no ground_ua in its log")
                continue
            supplies.append(float(folder.name.split("_vdd_")[1]))
            currents.append(float(found.group(1)))
        if not supplies:
            fail(f"ground current at {corner}: no run")
            continue
        order = np.argsort(supplies)
        supplies, currents = np.array(supplies)[order], np.array(currents)[order]
        axis.plot(supplies, currents, marker="o", label=label)
        highest, where = measure.worst_case(currents, supplies)
        note(f"| Ground current at no load, tt, {label} | 2.1 to 5.0 V | {currents.min():.3f} to {highest:.3f} uA (highest at {where} V) | {command(status, 'ground', corner)} |")
    axis.set(xlabel="VIN (V)", ylabel="Ground current (uA)", title="Ground current at no load, tt")
    axis.legend(fontsize=7)
    save(fig, "ground_current")


# Dropout
def plot_dropout(status):
    fig, (axis,) = figure()
    for corner in CORNERS:
        loads, dropouts = [], []
        for load in DROPOUT_LOADS:
            try:
                table = measure.read_table(run_folder("dropout_curve", corner) / f"dropout_at_{load}")
                dropouts.append(measure.dropout_voltage(table["v(vin)"], table["v(vout)"]) * 1e3)
                loads.append(float(load[:-1]))
            except (OSError, KeyError, ValueError) as error:
                fail(f"dropout at {corner}, {load}A: {error}")
        if loads:
            axis.plot(loads, dropouts, marker="o", label=corner)
            for load, dropout in zip(loads, dropouts):
                note(f"| Dropout at {load:g} mA, nominal at 3.3 V | {corner} | {dropout:.1f} mV | {command(status, 'dropout_curve', corner)} |")
    axis.axhline(250, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Load (mA)", ylabel="Dropout (mV)", title="Dropout against load")
    axis.legend(fontsize=7)
    save(fig, "dropout")


# Phase margin, from the loop bench's own figures
def plot_phase_margin(status):
    fig, (axis,) = figure()
    for corner in CORNERS:
        path = run_folder("loop", corner) / "run.log"
        try:
            log = path.read_text()
        except OSError as error:
            fail(f"phase margin at {corner}: {error}")
            continue
        loads, margins = [], []
        for block in re.split(r"\nload ", log)[1:]:
            load = block.split(" ", 1)[0]
            values = [float(v) for v in re.findall(r"phase_margin_deg = ([-+0-9.eE]+)", block)]
            if len(values) != 2:
                fail(f"phase margin at {corner}, load {load}: {len(values)} margins in the log")
                continue
            loads.append(float(load.replace("u", "e-6").replace("m", "e-3")))
            margins.append(min(values))
        if not loads:
            fail(f"phase margin at {corner}: no load in the log")
            continue
        shown = np.maximum(np.array(loads), 1e-7)
        axis.semilogx(shown, margins, marker="o", label=corner)
        lowest, where = measure.worst_case(margins, loads, highest=False)
        note(f"| Lowest phase margin, 0 to 20 mA | {corner} | {lowest:.1f} deg at {where * 1e3:g} mA | {command(status, 'loop', corner)} |")
    axis.axhline(45, color="grey", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Load (A), no load drawn at 0.1 uA", ylabel="Phase margin (deg)", title="Phase margin against load")
    axis.legend(fontsize=7)
    save(fig, "phase_margin")


# Supply rejection
def plot_psrr(status):
    fig, (axis,) = figure()
    for corner in CORNERS:
        try:
            table = measure.read_table(run_folder("psrr_curve", corner) / "psrr.txt")
            frequency = table["frequency"].real
            gain = table["gain"]
            rejection = measure.supply_rejection(frequency, np.ones_like(gain), gain, 10e3)
        except (OSError, KeyError, ValueError) as error:
            fail(f"supply rejection at {corner}: {error}")
            continue
        axis.semilogx(frequency, -20 * np.log10(np.abs(gain)), label=corner)
        note(f"| Supply rejection at 10 kHz, 20 mA | {corner} | {rejection:.1f} dB | {command(status, 'psrr_curve', corner)} |")
    axis.set(xlabel="Frequency (Hz)", ylabel="Rejection (dB)", title="Supply rejection at 20 mA")
    axis.legend(fontsize=7)
    save(fig, "psrr")


# Load step
def plot_load_step(status):
    fig, (axis,) = figure()
    for corner in CORNERS:
        try:
            table = measure.read_table(run_folder("load_step_wave", corner) / "load_step.txt")
            time, vout = table["time"], table["v(vout)"]
            low = measure.undershoot(time, vout, 100e-6, 400e-6)
            high = measure.overshoot(time, vout, 400e-6, 700e-6)
        except (OSError, KeyError, ValueError) as error:
            fail(f"load step at {corner}: {error}")
            continue
        axis.plot(time * 1e6, vout, label=corner)
        note(f"| Undershoot and overshoot, 0 to 20 mA and back, 1 us edges | {corner} | {low * 1e3:.1f} mV, {high * 1e3:.1f} mV | {command(status, 'load_step_wave', corner)} |")
    axis.set(xlabel="Time (us), load steps at 100 and 400 us", ylabel="VOUT (V)", title="Load step 0 to 20 mA")
    axis.legend(fontsize=7)
    save(fig, "load_step")


# Start-up
def plot_startup(status):
    fig, (axis,) = figure()
    for corner in CORNERS:
        try:
            table = measure.read_table(run_folder("startup_wave", corner) / "startup.txt")
            time, vout = table["time"], table["v(vout)"]
            settle = measure.settling_time(time, vout)
        except (OSError, KeyError, ValueError) as error:
            fail(f"start-up at {corner}: {error}")
            continue
        axis.plot(time * 1e3, vout, label=corner)
        note(f"| Start-up settling to 4 %, 1 ms supply ramp | {corner} | {settle * 1e6:.0f} us | {command(status, 'startup_wave', corner)} |")
    axis.set(xlabel="Time (ms)", ylabel="VOUT (V)", title="Start-up, supply ramp of 1 ms")
    axis.legend(fontsize=7)
    save(fig, "startup")


def main():
    status = read_status()

    # Report the sweeps that failed
    for (bench, corner), (code, line) in sorted(status.items()):
        if code != 0:
            fail(f"{bench} at {corner} exited {code}: {line}")

    # Draw each plot
    for step in (plot_regulation, plot_ground, plot_dropout, plot_phase_margin,
                 plot_psrr, plot_load_step, plot_startup):
        step(status)

    # Write the record
    lines = [
        "# Datasheet record",
        "",
        "Generated by `datasheet/plot.py` from the sweeps of `make datasheet`",
        "(datasheet/sweep.sh). Every figure names the command that made it. The",
        "error amplifier, buffer and overshoot network are extracted, the other",
        "blocks are schematic.",
        "",
        "| Figure | Corner | Value | Command |",
        "|---|---|---|---|",
        *record,
        "",
        "## Failures",
        "",
        *(f"- {text}" for text in failures),
    ]
    if not failures:
        lines.append("None.")
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote doc/datasheet_record.md, {len(failures)} failures")

    # Fail the make target when a sweep or a measurement failed
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
