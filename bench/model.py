# Model agreement bench

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FOLDER = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
VREF = float(os.environ["SIGNOFF_VREF"])
VOUT = 1.8
STEP = 20e-3
LIGHT = 0.2e-6
OUTPUT_CAPACITANCE = 1e-6
PROBE_FREQUENCY = 3e6

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|failed!|no such vector|simulation\(s\) aborted|"
                     r"unable to open|not a valid .* line|undefined parameter|too (few|many) parameters", re.I)

BIAS = """
* PB and NB from the bias cell itself, whose current follows its resistor at each corner
Xbias vin 0 pb nb bias
"""

BOOST = """
* Amplifier's boost diode MD with CB on BOOST
Xboost boost boost 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xboost_filter boost 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
"""

REGULATOR = """
* Supply and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
Vreference reference 0 {vref}
Rreference reference vref 1k

* Output capacitor, test circuits off, load step of the load step bench
Cout vout esr 1u
Resr esr 0 20m
Rtest_en test_en 0 10k
Rload_en load_en 0 10k
Iload vout 0 pwl(0 0 50u 0 51u 20m)

.control
tran 0.1u 200u 0 0.5u
meas tran vout_idle find v(vout) at=49u
meas tran vout_low min v(vout) from=50u to=200u
let undershoot_mv = (vout_idle - vout_low) * 1000
echo "undershoot_mv = $&undershoot_mv"
.endc
"""


def say(text):
    print(f"[model {CORNER}] {text}", flush=True)


def simulate(name, body, cells=True):
    """Run one deck in the bench's folder and return its printed values."""
    deck = FOLDER / f"{name}.sp"
    log = FOLDER / f"{name}.log"
    includes = f'.include "{HEADER}"\n' + (f'.include "{NETLIST}"\n' if cells else "")
    deck.write_text(f"Model bench {name}\n{includes}{body}\n.end\n")
    say(f"simulating {name}")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=FOLDER)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or problems:
        raise RuntimeError(f"{name} failed at {CORNER} ({problems[0] if problems else f'exit {done.returncode}'}), see {log}")
    found = {}
    for match in map(VALUE.match, text.splitlines()):
        if match:
            try:
                found[match[1].lower()] = float(match[2].rstrip(","))
            except ValueError:
                pass
    return found


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise RuntimeError(f"missing figure {', '.join(missing)} at {CORNER}")
    return [values[name] for name in names]


# Pass device

def ekv(v):
    soft = v if v > 40 else math.log1p(math.exp(v))
    return soft * soft


def pass_current(vsg, vsd, specific, threshold, slope, thermal):
    pinch = (vsg - threshold) / slope
    return specific * (ekv(pinch / (2 * thermal)) - ekv((pinch - vsd) / (2 * thermal)))


def fit_pass(points, thermal):
    """Fit the EKV threshold and slope on a grid, with the specific current in closed form."""
    best = None
    for i in range(201):
        threshold = 0.2 + i * 0.006
        for j in range(81):
            slope = 1.0 + j * 0.0125
            shapes = [math.log(pass_current(vsg, VDD - VOUT, 1.0, threshold, slope, thermal)) for vsg, _ in points]
            offset = sum(math.log(current) - shape for (_, current), shape in zip(points, shapes)) / len(points)
            error = sum((math.log(current) - shape - offset) ** 2 for (_, current), shape in zip(points, shapes))
            if best is None or error < best[0]:
                best = (error, math.exp(offset), threshold, slope, i in (0, 200) or j in (0, 80))
    if best[4]:
        raise RuntimeError(f"the pass device fit ends on the edge of its grid at {CORNER}")
    return best[1:4]


def gate_for(current, fit, thermal):
    """Find the gate voltage that gives a pass current, by bisection on Vsg."""
    low, high = 0.0, VDD
    for _ in range(60):
        middle = (low + high) / 2
        if pass_current(middle, VDD - VOUT, *fit, thermal) < current:
            low = middle
        else:
            high = middle
    return VDD - (low + high) / 2


def run_pass():
    drives = [v / 10 for v in range(5, 40) if v / 10 < VDD - 0.05]
    lines = "\n".join(f"meas dc pass{k} find i(Vout) at={drive:.3f}" for k, drive in enumerate(drives))
    values = simulate("pass_device", f"""
Vsupply vin 0 {{vdd}}
Vdrive drive 0 1
Egate g 0 vin drive 1
Vout vout 0 {VOUT}
Xdut vin g vout pass_device

* Divider on the regulated output
Vsense sense 0 {VOUT}
Xdivider sense fb 0 divider

.control
dc Vdrive 0.4 {VDD - 0.05:.3f} 0.01
{lines}
op
let divider_ratio = v(fb) / v(sense)
let divider_resistance = -v(sense) / i(Vsense)
echo "divider_ratio = $&divider_ratio"
echo "divider_resistance = $&divider_resistance"
.endc
""")
    points = [(drive, values[f"pass{k}"]) for k, drive in enumerate(drives) if f"pass{k}" in values]
    points = [(vsg, current) for vsg, current in points if 1e-8 < current < 40e-3]
    if len(points) < 5:
        raise RuntimeError(f"pass device gave {len(points)} usable points at {CORNER}")
    return points, need(values, "divider_ratio", "divider_resistance")


# Error amplifier

def amplifier_deck(boost, sense, output):
    """Return the error amplifier's netlist, loaded by the buffer and the pass device as in the regulator."""
    return f"""
Vsupply vin 0 {{vdd}}
{BIAS}
* Reference from the bench, FB from the divider on a driven SENSE
Vref vref_source 0 {{vref}}
Rref vref_source vref 1k
Vsense sense 0 dc {sense} ac 1
Xdivider sense fb 0 divider

* Output held at its regulated value
Vout vout_source 0 dc {VOUT} ac 0 {output}
Rout vout_source vout 1k

* Next stage, the buffer driving the pass device, with its own boost into a copy of MD
Xbuffer vin 0 e g pb nb buffer_boost buffer
Xpass vin g pass_drain pass_device
Vpass pass_drain 0 {VOUT}
Xbuffer_boost buffer_boost buffer_boost 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Boost current of the buffer at this load
Iboost vin boost dc {boost:.6g} ac 0

Xdut vin 0 vref fb e vout pb nb boost error_amp
"""


def run_amplifier(name, boost, e_point):
    values = simulate(name, amplifier_deck(boost, "{2*vref}", "") + f"""
.control
dc Vsense {2 * VREF - 0.2:.4f} {2 * VREF + 0.2:.4f} 400u
let e_low = v(e)[0]
let e_high = v(e)[length(v(e)) - 1]
echo "amp_floor = $&e_low"
echo "amp_top = $&e_high"
meas dc sense_at when v(e)={e_point:.4f}
alter vsense dc = $&sense_at
op
let amp_offset = v(fb) - {VREF}
let amp_rest = v(e)
echo "amp_offset = $&amp_offset"
echo "amp_rest = $&amp_rest"

* Gain and poles from SENSE to E, with the divider's pole
ac dec 40 0.1 1G
let gain = mag(v(e))
let phase = cph(v(e)) - cph(v(e))[0]
meas ac sense_gain find gain at=0.1
let corner = sense_gain / sqrt(2)
meas ac amp_pole1 when gain=$&corner fall=1
meas ac amp_pole2 when phase=-2.35619 fall=1

* Coupling from VOUT to E through Cc
alter vsense acmag = 0
alter vout acmag = 1
ac dec 40 1 100Meg
let coupling = mag(v(e) / v(vout))
wrdata {FOLDER}/{name}_coupling.txt coupling

* Impedance of BOOST, driven by a unit current above its own pole
alter vout acmag = 0
alter iboost acmag = 1
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let boost_real = real(v(boost))
let boost_imag = imag(v(boost))
echo "boost_real = $&boost_real"
echo "boost_imag = $&boost_imag"
.endc
""")
    names = ["sense_gain", "amp_pole1", "amp_pole2", "amp_offset", "amp_rest", "amp_floor", "amp_top", "sense_at",
             "boost_real", "boost_imag"]
    found = dict(zip(names, need(values, *names)))
    found["boost_capacitance"] = shunt_capacitance(found["boost_real"], found["boost_imag"], PROBE_FREQUENCY)

    # Fit Cc's band pass, between the first pole and the corner where M5's transconductance stops it
    curve = [[float(word) for word in line.split()] for line in (FOLDER / f"{name}_coupling.txt").read_text().splitlines() if line.strip()]
    found["amp_coupling"], found["amp_coupling_pole"] = fit_coupling(curve, found["amp_pole1"])
    return found


def fit_coupling(curve, pole1):
    """Fit |E / VOUT| = plateau * f * corner / sqrt((f^2 + pole1^2) (f^2 + corner^2)) for the plateau and the corner.

    The peak alone would read low where the first pole and the corner lie within a decade, as at ff_hot.
    """
    if len(curve) < 10 or any(len(row) != 2 or not all(map(math.isfinite, row)) or row[1] <= 0 for row in curve):
        raise RuntimeError(f"unreadable coupling curve at {CORNER} ({len(curve)} rows)")
    peak = max(range(len(curve)), key=lambda k: curve[k][1])

    # Take the band from a decade below the peak to where the coupling falls to a tenth of it
    top = next((k for k in range(peak, len(curve)) if curve[k][1] < curve[peak][1] / 10), None)
    if top is None:
        raise RuntimeError(f"the coupling does not fall a decade above its peak at {CORNER}")
    band = [(frequency, coupling) for frequency, coupling in curve[:top] if frequency > curve[peak][0] / 10]
    if len(band) < 10:
        raise RuntimeError(f"only {len(band)} points in the coupling band at {CORNER}")

    # Search the corner on a log grid, with the plateau in closed form
    best = None
    for step in range(401):
        corner = curve[peak][0] * 10 ** (step / 200)
        shapes = [frequency * corner / math.sqrt((frequency ** 2 + pole1 ** 2) * (frequency ** 2 + corner ** 2)) for frequency, _ in band]
        offset = sum(math.log(coupling / shape) for (_, coupling), shape in zip(band, shapes)) / len(band)
        error = sum((math.log(coupling / shape) - offset) ** 2 for (_, coupling), shape in zip(band, shapes))
        if best is None or error < best[0]:
            best = (error, math.exp(offset), corner, step in (0, 400))
    if best[3]:
        raise RuntimeError(f"the coupling fit ends on the edge of its grid at {CORNER}")
    return best[1], best[2]


def shunt_capacitance(real, imag, frequency):
    """Return the capacitance of a node from its impedance to a unit AC current."""
    if not (math.isfinite(real) and math.isfinite(imag)) or real == imag == 0:
        raise RuntimeError(f"unreadable impedance {real} + j{imag} at {CORNER}")
    admittance = 1 / complex(real, imag)
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise RuntimeError(f"the node is not capacitive at {frequency:g} Hz at {CORNER} ({admittance:.3g} S)")
    return capacitance


def coupling_swing(fall, slope, corner):
    """Solve slope = 2 pi corner * swing * (exp(fall / swing) - 1) for the swing of M5.

    fall is the steady drop of FOLD_E while VOUT falls at slope, and corner is Cc's corner gm(M5) / (2 pi Cc).
    """
    if not all(math.isfinite(value) for value in (fall, slope, corner)) or slope <= 0 or corner <= 0:
        raise RuntimeError(f"unreadable ramp of FOLD_E at {CORNER} (fall {fall}, slope {slope}, corner {corner})")
    if fall <= 0:
        raise RuntimeError(f"FOLD_E did not fall on the ramp at {CORNER} ({fall * 1e3:.3g} mV)")
    rate = 2 * math.pi * corner
    if rate * fall >= slope:
        raise RuntimeError(f"FOLD_E fell {fall * 1e3:.3g} mV at {CORNER}, as far as a linear M5 would or further")

    # Bisect in the log domain, since the drive falls monotonically with the swing
    low, high = 1e-5, 1e2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if rate * middle * math.expm1(fall / middle) > slope:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def run_coupling_ramp(sense, e_point, corner):
    """Hold E where the loop holds it and ramp VOUT at the slope of the load step, then read FOLD_E's drop."""
    slope = STEP / OUTPUT_CAPACITANCE
    start, stop = 5e-6, 15e-6
    ramp = f"pwl(0 {VOUT} {start:g} {VOUT} {stop:g} {VOUT - slope * (stop - start):.4f})"
    values = simulate("error_amp_ramp", amplifier_deck(0.0, f"{sense:.6f}", ramp) + f"""
* E held where the loop holds it, so that Cc's whole current flows through M5
Vhold e 0 {e_point:.4f}

.control
tran 10n {stop + 0.5e-6:g} 0 20n
meas tran fold_before find v(xdut.fold_e) at={start - 0.1e-6:g}
meas tran fold_late find v(xdut.fold_e) at={stop - 2e-6:g}
meas tran fold_end find v(xdut.fold_e) at={stop:g}
.endc
""")
    before, late, end = need(values, "fold_before", "fold_late", "fold_end")
    if abs(late - end) > 0.02 * abs(before - end):
        raise RuntimeError(f"FOLD_E had not settled on the ramp at {CORNER} ({late:.4f} V and {end:.4f} V)")
    return coupling_swing(before - end, slope, corner), before - end


def diode_swing(voltage_light, current_light, voltage_heavy, current_heavy):
    """Return the voltage per e-fold of current of an exponential diode through two of its points."""
    values = (voltage_light, current_light, voltage_heavy, current_heavy)
    if not all(math.isfinite(value) for value in values) or current_light <= 0 or current_heavy <= 0:
        raise RuntimeError(f"unreadable diode points at {CORNER} ({values})")
    if current_heavy <= current_light or voltage_heavy <= voltage_light:
        raise RuntimeError(f"the diode's voltage does not rise with its current at {CORNER} ({values})")
    return (voltage_heavy - voltage_light) / math.log(current_heavy / current_light)


# Buffer

def run_buffer_map(g_light, g_heavy):
    static = simulate("buffer_static", f"""
Vsupply vin 0 {{vdd}}
{BIAS}{BOOST}
Vinput e 0 1
Xpass vin g vout pass_device
Vout vout 0 {VOUT}
Xdut vin 0 e g pb nb boost buffer

.control
dc Vinput 0 {VDD - 0.2:.3f} 0.005
meas dc e_light when v(g)={g_light:.4f} cross=last
meas dc e_heavy when v(g)={g_heavy:.4f} cross=last
let buffer_floor = v(g)[0]
echo "buffer_floor = $&buffer_floor"
.endc
""")
    return need(static, "e_light", "e_heavy", "buffer_floor")


def run_buffer_drive(g_light, g_heavy, e_light, e_heavy, e_low, e_high):
    values = simulate("buffer_drive", f"""
Vsupply vin 0 {{vdd}}
{BIAS}{BOOST}
Vboost boost_out boost 0
Vinput e 0 dc {e_high:.4f} ac 0
Vhold g 0 dc {g_light:.4f} ac 1
Xpass vin g vout pass_device
Vout vout 0 {VOUT}
Xdut vin 0 e g pb nb boost_out buffer

.control
* Source and sink limits at light and heavy load
op
let source_light = i(Vhold)
let boost_light = i(Vboost)
let boost_voltage_light = v(boost)
echo "source_light = $&source_light"
echo "boost_light = $&boost_light"
echo "boost_voltage_light = $&boost_voltage_light"
alter vhold dc = {g_heavy:.4f}
op
let source_heavy = i(Vhold)
echo "source_heavy = $&source_heavy"
alter vinput dc = {e_low:.4f}
op
let sink_heavy = -i(Vhold)
echo "sink_heavy = $&sink_heavy"
alter vhold dc = {g_light:.4f}
op
let sink_light = -i(Vhold)
echo "sink_light = $&sink_light"

* Transconductance, its corner and the gate capacitance at the light-load point.
* The capacitance is read at 3 MHz, above the buffer's own loop, whose phase lag would add to it.
alter vinput dc = {e_light - 0.005:.4f}
op
let current_low = i(Vhold)
echo "current_low = $&current_low"
alter vinput dc = {e_light + 0.005:.4f}
op
let current_high = i(Vhold)
echo "current_high = $&current_high"
alter vinput dc = {e_light:.4f}
ac lin 1 3Meg 3Meg
let capacitance_light = abs(imag(i(Vhold))) / (2 * pi * 3Meg)
echo "capacitance_light = $&capacitance_light"
alter vhold acmag = 0
alter vinput acmag = 1
ac dec 20 10 100Meg
let transadmittance = mag(i(Vhold))
wrdata {FOLDER}/buffer_transconductance.txt transadmittance
alter vinput acmag = 0
alter vhold acmag = 1
alter vhold dc = {g_heavy:.4f}
alter vinput dc = {e_heavy:.4f}
op
let boost_heavy = i(Vboost)
let boost_voltage_heavy = v(boost)
echo "boost_heavy = $&boost_heavy"
echo "boost_voltage_heavy = $&boost_voltage_heavy"
ac lin 1 3Meg 3Meg
let capacitance_heavy = abs(imag(i(Vhold))) / (2 * pi * 3Meg)
echo "capacitance_heavy = $&capacitance_heavy"
.endc
""")
    names = ["source_light", "source_heavy", "sink_light", "sink_heavy", "current_low", "current_high", "capacitance_light",
             "capacitance_heavy", "boost_light", "boost_heavy", "boost_voltage_light", "boost_voltage_heavy"]
    found = dict(zip(names, need(values, *names)))
    found["transconductance"] = abs(found["current_high"] - found["current_low"]) / 0.01

    # Take the corner of the pull-down's transconductance, set by the buffer's inner nodes
    curve = [[float(word) for word in line.split()] for line in (FOLDER / "buffer_transconductance.txt").read_text().splitlines() if line.strip()]
    below = [frequency for frequency, admittance in curve if admittance < curve[0][1] / math.sqrt(2)]
    if not below:
        raise RuntimeError(f"no corner in the buffer's transconductance at {CORNER}")
    found["buffer_pole"] = below[0]
    return found


# Overshoot network

def run_overshoot():
    values = simulate("overshoot", """
.param g_low={vdd-1.3}
Vout vout 0 1.8
Vsupply supply 0 {vdd}
Xbias supply 0 pb nb bias

* Pass gate rising 0.3 V in 1 us, as on a 20 mA release
Vgate gate_drive 0 PWL(0 {g_low} 200u {g_low} 201u {g_low+0.3})
Rgate gate_drive g 10k
Xdut 0 g vout nb overshoot

.control
tran 0.05u 300u 0 0.2u
let drawn = -i(Vout)
meas tran standing avg drawn from=150u to=200u
meas tran peak max drawn from=200u to=300u
meas tran gate_before find v(xdut.sense_gate) at=200u
meas tran gate_top max v(xdut.sense_gate) from=200u to=300u
let kick = gate_top - gate_before
let decayed = gate_before + kick / exp(1)
meas tran decay_at when v(xdut.sense_gate)=$&decayed fall=1 from=201u
let m17_recovery = decay_at - 201u
echo "m17_standing = $&standing"
echo "m17_peak = $&peak"
echo "m17_kick = $&kick"
echo "m17_recovery = $&m17_recovery"
.endc
""")
    return dict(zip(["m17_standing", "m17_peak", "m17_kick", "m17_recovery"],
                    need(values, "m17_standing", "m17_peak", "m17_kick", "m17_recovery")))


# Window comparator and test load

def run_window():
    values = simulate("window", """
.param settled=1.8
Vrail rail 0 PWL(0 {settled} 300u {settled} 2.3m {settled-0.1} 2.35m {settled-0.1} 2.55m {settled} 2.8m {settled} 4.8m {settled+0.1})
Rrail rail vout 1
Cout vout 0 1u
Xstrip vdd_node nb 0 sky130_fd_pr__res_high_po W=0.35 L=50000
Vdd vdd_node 0 {vdd}
Xdiode nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Vtest test_drive 0 PWL(0 0 10u 0 10.02u 1.8)
Rtest test_drive test_en 3k
Vload load_drive 0 PWL(0 0 200u 0 200.02u 1.8)
Rload load_drive load_en 3k
Xwindow vout 0 test_en load_en win_ok nb window_comparator
Xload vout 0 test_en load_en test_load

.control
tran 1u 4.85m 0 2u
meas tran bleed avg i(Vrail) from=150u to=195u
meas tran loaded avg i(Vrail) from=250u to=295u
meas tran held find v(vout) at=199u
meas tran vout_lower find v(vout) when v(win_ok)=0.9 fall=1 td=300u
meas tran vout_upper find v(vout) when v(win_ok)=0.9 fall=1 td=2.8m
let window_low = vout_lower / held
let window_high = vout_upper / held
let test_bleed = -bleed
let test_load = bleed - loaded
echo "window_low = $&window_low"
echo "window_high = $&window_high"
echo "test_bleed = $&test_bleed"
echo "test_load = $&test_load"
.endc
""")
    return dict(zip(["window_low", "window_high", "test_bleed", "test_load"],
                    need(values, "window_low", "window_high", "test_bleed", "test_load")))


# Fit

def fit(corner_temp):
    thermal = 1.380649e-23 * (corner_temp + 273.15) / 1.602176634e-19
    say("fitting the pass device")
    points, (divider_ratio, divider_resistance) = run_pass()
    specific, threshold, slope = fit_pass(points, thermal)
    pass_fit = (specific, threshold, slope)
    worst = max(abs(math.log(pass_current(vsg, VDD - VOUT, *pass_fit, thermal) / current)) for vsg, current in points)
    say(f"pass device fit within {100 * (math.exp(worst) - 1):.0f} % over {len(points)} points")
    g_light = gate_for(LIGHT, pass_fit, thermal)
    g_heavy = gate_for(STEP, pass_fit, thermal)

    say("measuring the buffer's static map")
    e_light, e_heavy, buffer_floor = run_buffer_map(g_light, g_heavy)

    # Take the amplifier where the loop holds E, at no load and at 20 mA
    say("measuring the error amplifier at no load")
    amp = run_amplifier("error_amp_light", 0.0, e_light)
    say("measuring the buffer's drive")
    buffer = run_buffer_drive(g_light, g_heavy, e_light, e_heavy, amp["amp_floor"], amp["amp_top"])
    say(f"measuring the error amplifier with the boost of {STEP * 1e3:g} mA")
    heavy = run_amplifier("error_amp_heavy", buffer["boost_heavy"], e_heavy)
    say("ramping VOUT with E held at no load")
    cascode_swing, fall = run_coupling_ramp(amp["sense_at"], e_light, amp["amp_coupling_pole"])
    say(f"FOLD_E fell {fall * 1e3:.1f} mV on the ramp")
    say("measuring the overshoot network")
    overshoot = run_overshoot()
    say("measuring the window comparator and the test load")
    window = run_window()

    # Slew limits as straight lines in the load
    source_slope = max((buffer["source_heavy"] - buffer["source_light"]) / (STEP - LIGHT), 0.0)
    sink_slope = max((buffer["sink_heavy"] - buffer["sink_light"]) / (STEP - LIGHT), 0.0)
    source = max(buffer["source_light"] - source_slope * LIGHT, 1e-12)
    sink = max(buffer["sink_light"] - sink_slope * LIGHT, 1e-12)
    buffer_gain = (g_light - g_heavy) / (e_light - e_heavy)

    # Boost into MD as a straight line in the load, with MD's swing between the no-load and 20 mA points
    boost_slope = (buffer["boost_heavy"] - buffer["boost_light"]) / (STEP - LIGHT)
    boost_standing = buffer["boost_light"] - boost_slope * LIGHT
    if boost_slope <= 0 or boost_standing <= 0:
        raise RuntimeError(f"the boost is not a rising line in the load at {CORNER} "
                           f"({buffer['boost_light']:.3g} A and {buffer['boost_heavy']:.3g} A)")
    boost_swing = diode_swing(buffer["boost_voltage_light"], buffer["boost_light"],
                              buffer["boost_voltage_heavy"], buffer["boost_heavy"])
    linear = buffer_gain * buffer["source_light"] * (1 - buffer["source_light"] / buffer["sink_light"]) / buffer["transconductance"]

    # M17's gate follows a first-order high pass, so undo its decay during the 1 us edge
    edge = 1e-6
    recovery = overshoot["m17_recovery"]
    coupling = overshoot["m17_kick"] * edge / (0.3 * recovery * (1 - math.exp(-edge / recovery)))
    swing = overshoot["m17_kick"] / math.log(overshoot["m17_peak"] / overshoot["m17_standing"])

    return {
        "divider_ratio": divider_ratio,
        "divider_resistance": divider_resistance,
        "boost_standing": boost_standing,
        "boost_slope": boost_slope,
        "boost_swing": boost_swing,
        "boost_capacitance": (amp["boost_capacitance"] + heavy["boost_capacitance"]) / 2,
        "amp_gain": amp["sense_gain"] / divider_ratio,
        "amp_gain_heavy": heavy["sense_gain"] / divider_ratio,
        "amp_pole1": amp["amp_pole1"],
        "amp_pole1_heavy": heavy["amp_pole1"],
        "amp_pole2": amp["amp_pole2"],
        "amp_coupling": amp["amp_coupling"],
        "amp_coupling_heavy": heavy["amp_coupling"],
        "amp_coupling_pole": amp["amp_coupling_pole"],
        "amp_coupling_pole_heavy": heavy["amp_coupling_pole"],
        "amp_coupling_swing": cascode_swing,
        "amp_offset": amp["amp_offset"],
        "amp_offset_heavy": heavy["amp_offset"],
        "amp_rest": amp["amp_rest"],
        "amp_rest_heavy": heavy["amp_rest"],
        "amp_floor": amp["amp_floor"],
        "amp_headroom": VDD - amp["amp_top"],
        "buffer_input": e_light,
        "buffer_rest": g_light,
        "buffer_gain": buffer_gain,
        "buffer_floor": buffer_floor,
        "buffer_source": source,
        "buffer_source_slope": source_slope,
        "buffer_sink": sink,
        "buffer_sink_slope": sink_slope,
        "buffer_linear": linear,
        "buffer_pole": buffer["buffer_pole"],
        "gate_capacitance": (buffer["capacitance_light"] + buffer["capacitance_heavy"]) / 2,
        "pass_specific": specific,
        "pass_threshold": threshold,
        "pass_slope": slope,
        "m17_standing": overshoot["m17_standing"],
        "m17_swing": swing,
        "m17_coupling": min(coupling, 1.0),
        "m17_recovery": recovery,
        "window_low": window["window_low"],
        "window_high": window["window_high"],
        "test_bleed": window["test_bleed"],
        "test_load": window["test_load"],
    }


# Load steps

def transistor_step():
    return simulate("transistor_step", f"""
.include "{ROOT}/netlist/invarail.spice"
Xdut vin vout vout 0 vref test_en load_en win_ok invarail
.save v(vout) v(xdut.g) v(xdut.e)
{REGULATOR}""")


def model_step(parameters):
    card = "\n".join(f"+ {name}={value:.6g}" for name, value in parameters.items())
    return simulate("model_step", f"""
.model invarail_fitted invarail
{card}
Nmodel vin vout vout 0 vref test_en load_en win_ok invarail_fitted
.save v(vout) v(nmodel#g) v(nmodel#e) v(nmodel#boost)
{REGULATOR}""", cells=False)


def main():
    say(f"corner {CORNER}, {VDD} V, {os.environ['SIGNOFF_TEMP']} C")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        whole = pool.submit(transistor_step)
        parameters = fit(float(os.environ["SIGNOFF_TEMP"]))
        for name, value in parameters.items():
            print(f"{name} = {value:.6g}", flush=True)
        say("running the load step on the model")
        model = need(model_step(parameters), "undershoot_mv")[0]
        say("waiting for the load step on the transistors")
        transistors = need(whole.result(), "undershoot_mv")[0]

    print(f"model_undershoot_mv = {model:.4g}", flush=True)
    print(f"transistor_undershoot_mv = {transistors:.4g}", flush=True)
    print(f"undershoot_error_pct = {abs(model - transistors) / transistors * 100:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, ZeroDivisionError) as error:
        print(f"model bench failed: {error}", flush=True)
        sys.exit(1)
