# ==============================================================================
# bench.py                     model parameters, agreement and noise estimate
# ==============================================================================
"""Model bench: block runs at one corner, the model, and its check.

The block runs give every parameter of the model at the corner, four short
runs of the whole pixel give the transistor spike period at 10 and 90% of
full scale in both ranges, and .noise of the integrator and the comparator
gives the noise per frame. Run by signoff with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. Any failed run or missing
measure ends it with a non-zero status.
"""

import os
import re
import subprocess
import sys

import numpy as np

from model import blocks, measure, noise, pixel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

# ngspice lines that make a run's results worthless
FAULT = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|no such variable|can't evaluate|is not a valid", re.I)
# an operating point found only by ngspice's transient fallback
FALLBACK = re.compile(r"transient op started", re.I)
VALUE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)\s*$", re.I)

LEVELS = 5
FRAME = 1e-3
SPIKES = 1000
SWING = 0.4
RECORD = 1.0
# The sensor current comes on once the OTA's fold-sink gate, a long diode
# on a small current with a time constant of about 2.7 us, is within about
# 1 mV of its level in a spike train at ss_cold. From 3 us the trains at 90%
# of full scale lengthened by 45% over their first ten periods there.
SENSOR_ON = 20e-6
SENSOR = 5e-12
THRESHOLD = 0.75
REFERENCE = 0.35
RESET_SHARE = 0.5

# Spike runs: range, share of full scale, first measured spike and periods.
# At 90% the sensor node starts the train at the summing node's level on a
# ramp and ends each period of the train about 2 mV lower in range L, which
# takes three periods. The second period holds to 0.05% in range H, and at
# 10% the first already holds to 0.01%.
SPIKE_RUNS = (("l", 0.1, 1, 1), ("l", 0.9, 4, 1), ("h", 0.1, 1, 1), ("h", 0.9, 2, 1))


class SimulationError(RuntimeError):
    """An ngspice run that failed or left out what it should have written."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def compose(body, header, netlist, numbers=None, words=None):
    """A whole deck: the body's title, the corner, the cells, then the body.

    numbers go in as .param lines after the body's own, and as vectors of
    the same name at the start of its control block; words as control
    variables.
    """
    lines = body.replace("$ROOT", ROOT).split("\n")
    if ".control" not in lines or ".endc" not in lines:
        raise SimulationError("a deck body needs one control block")
    numbers = {name: repr(float(value)) for name, value in (numbers or {}).items()}
    control = [f"let {name} = {value}" for name, value in numbers.items()]
    control += [f"set {name} = {value}" for name, value in (words or {}).items()]
    params = [f".param {name}={value}" for name, value in numbers.items()]
    start = lines.index(".control")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"']
                     + lines[1:start] + params + lines[start:start + 1] + control
                     + lines[start + 1:]) + "\n"


def run(name, folder, header, netlist, numbers=None, words=None, minutes=20):
    """Run benches/model/NAME.sp in folder and return its log."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        body = handle.read()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(compose(body, header, netlist, numbers, words))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    faults = [line.strip() for line in text.split("\n") if FAULT.search(line) or FALLBACK.search(line)]
    if done.returncode != 0 or faults:
        reason = faults[0] if faults else f"exit status {done.returncode}"
        raise SimulationError(f"{name}: {reason}; see {log}")
    return text


def values(text, names):
    """The values printed as "name = number" for each of names."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise SimulationError("a printed value is not finite")
    return found


def table(folder, name, columns):
    return measure.read_table(os.path.join(folder, name), columns)


def open_cell(folder, cell, node):
    """cells/CELL.spice as CELL_open, with its inner node brought out as a port."""
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        text = handle.read()
    opened, count = re.subn(rf"(?m)^\.subckt {cell} (.*)$", rf".subckt {cell}_open \1 {node}", text)
    opened, ends = re.subn(rf"(?m)^\.ends {cell}\s*$", f".ends {cell}_open", opened)
    if count != 1 or ends != 1 or not re.search(rf"(?m)^\S+\s.*\s{node}(\s|$)", text):
        raise SimulationError(f"cells/{cell}.spice does not hold one {cell} subcircuit with a node {node}")
    with open(os.path.join(folder, f"{cell}_open.spice"), "w") as handle:
        handle.write(opened)


def first_stage(netlist):
    """The comparator's first-stage output, named as extracted or as drawn."""
    with open(netlist) as handle:
        text = handle.read()
    if "xcomparator_out1" in text:
        return "xcore.xcomparator_out1"
    if re.search(r"(?im)^\.subckt comparator\b", text):
        return "xcore.xcomparator.out1"
    raise SimulationError("the netlist holds no comparator first stage")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def integrator(folder, header, netlist, celsius):
    """Cint of each range, Cn, Cc/gm1, and the check of the noise references."""
    names = [f"cint_{index}_{level}" for index in (0, 1) for level in range(LEVELS)]
    names += [f"level_{level}" for level in range(LEVELS)]
    names += ["summing_total", "tracking", "resistor_ohm", "switch_ohm",
              "resistor_noise", "switch_noise"]
    found = values(run("integrator", folder, header, netlist), names)
    levels = [found[f"level_{level}"] for level in range(LEVELS)]
    cint = {name: blocks.mean_capacitance(levels, [found[f"cint_{index}_{level}"]
                                                    for level in range(LEVELS)])
            for index, name in enumerate(pixel.RANGES)}
    middle = found[f"cint_0_{LEVELS // 2}"]
    result = {
        "cint": cint,
        "summing_node": found["summing_total"] - middle,
        "cc_over_gm1": found["tracking"],
        "resistor_ratio": noise.thermal_ratio(found["resistor_noise"], found["resistor_ohm"], celsius),
        "switch_ratio": noise.thermal_ratio(found["switch_noise"], found["switch_ohm"], celsius),
    }
    # The kit's resistor must make its thermal noise, and a fully-on switch
    # must make noise near 4kT/Ron, or the .noise figures below mean nothing.
    if not 0.9 < result["resistor_ratio"] < 1.1:
        raise SimulationError(f"rppd noise is {result['resistor_ratio']:.3g} of 4kTR")
    if not 0.5 < result["switch_ratio"] < 2.0:
        raise SimulationError(f"a fully-on switch's noise is {result['switch_ratio']:.3g} of 4kTR")
    if result["summing_node"] <= 0 or result["cc_over_gm1"] <= 0:
        raise SimulationError("Cn or Cc/gm1 is not positive")
    return result


def comparator(folder, header, netlist, vdd):
    """Trip points and delays at two slopes, CMP to ISO, re-fire, ISO time."""
    text = run("comparator", folder, header, netlist)
    fast_table = table(folder, "comparator_fast.txt", 5)
    slow_table = table(folder, "comparator_slow.txt", 5)
    fast = blocks.comparator_ramp(fast_table, vdd)
    slow = blocks.comparator_ramp(slow_table, vdd)
    if not slow["slope"] <= 10.5e3 or not 0.3e6 < fast["slope"] < 0.5e6:
        raise SimulationError(f"ramps of {slow['slope']:.3g} and {fast['slope']:.3g} V/s")
    return {
        "fast": fast,
        "slow": slow,
        "refire": blocks.refire_period(fast_table, vdd),
        "isolation": blocks.isolation_time(fast_table, vdd),
        "timepoints": _points(text),
    }


def reset(folder, header, netlist, vdd, cint, summing_node):
    """Charge a reset returns to the integrator after a ramp, each range."""
    wait = 0.6e-6
    charges, points = {}, 0
    for name in pixel.RANGES:
        current = RESET_SHARE * pixel.FULL_SCALE[name]
        ramp = cint[name] * (THRESHOLD - REFERENCE) / current
        numbers = {
            "isense": current,
            "rangesel": pixel.RANGES.index(name),
            "sensor_on": SENSOR_ON,
            # the first ramp, from OUT's low rail, can take up to two
            "tstop": SENSOR_ON + 3.5 * ramp + wait + 0.3e-6,
            "tmax": ramp / 40,
        }
        text = run("reset", folder, header, netlist, numbers=numbers)
        os.replace(os.path.join(folder, "reset_wave.txt"), os.path.join(folder, f"reset_{name}.txt"))
        os.replace(os.path.join(folder, "reset.log"), os.path.join(folder, f"reset_{name}.log"))
        charges[name] = blocks.reset_charge(table(folder, f"reset_{name}.txt", 7), vdd, cint[name],
                                            summing_node, SENSOR, wait)
        charges[name]["slope"] = current / cint[name]
        points += _points(text)
    return charges, points


def clamp(folder, header, netlist):
    """Level at which the clamp holds IIN with the full-scale range-L current reversed."""
    text = run("clamp", folder, header, netlist, numbers={"reverse": pixel.FULL_SCALE["l"]})
    level = values(text, ["clamp_level"])["clamp_level"]
    if level <= 0:
        raise SimulationError(f"clamp: IIN at {level} V")
    return level


def comparator_noise(folder, header, netlist, trip):
    run("comparator_noise", folder, header, netlist, numbers={"trip": trip},
        words={"first_stage": first_stage(netlist)})
    return noise.read_spectrum(os.path.join(folder, "comparator_noise.txt"), 2)


def _points(text):
    counts = [int(match) for match in re.findall(r"(?m)^\s*Transient timepoints\s*=\s*(\d+)\s*$", text)]
    if not counts:
        raise SimulationError("no transient timepoints reported")
    return sum(counts)


# ------------------------------------------------------------------------------
# Spike runs
# ------------------------------------------------------------------------------

def spike_run(folder, header, netlist, vdd, parameters, range_name, share, first, count):
    """Transistor spike period at one current, and the timepoints it took."""
    current = share * pixel.FULL_SCALE[range_name]
    expected = pixel.period(current, parameters, range_name)
    numbers = {
        "isense": current,
        "rangesel": pixel.RANGES.index(range_name),
        "sensor_on": SENSOR_ON,
        # the first ramp, from OUT's low rail in range H, takes up to two periods
        "tstop": SENSOR_ON + (first + count + 1.5) * expected,
        "tmax": expected / 40,
    }
    name = f"spike_{range_name}{round(share * 100)}"
    text = run("spike", folder, header, netlist, numbers=numbers)
    os.replace(os.path.join(folder, "spike_wave.txt"), os.path.join(folder, f"{name}.txt"))
    os.replace(os.path.join(folder, "spike.log"), os.path.join(folder, f"{name}.log"))
    period = blocks.spike_period(table(folder, f"{name}.txt", 1), vdd, first, count)
    return name, current, period, _points(text)


# ------------------------------------------------------------------------------
# Noise per frame
# ------------------------------------------------------------------------------

def noise_estimate(folder, comparator_spectrum, cint, summing_node):
    """Per-spike white and frame-averaged parts in LSB, with their rms in V.

    White, per spike: OUT of the integrating CTIA with the sensor's 5 pF,
    where the OTA's noise carries the gain 1 + Cs/Cint, and the comparator's
    own input noise, each above the frame rate. This counts the OTA's share
    as new at every spike, which overstates it, since the sensor node hands
    it on from one packet to the next. Frame-averaged: the summing node
    with the gain 1 + Cn/Cint, by which a slow offset moves every packet,
    and the comparator's input noise, from a record of one second.
    """
    frequency, comparator_out, comparator_in = comparator_spectrum.T
    rate = 1 / FRAME
    reference = np.searchsorted(frequency, rate)
    gain = comparator_out[reference] / comparator_in[reference]
    if not gain > 1:
        raise SimulationError(f"the comparator's first stage has a gain of {gain:.3g} at its trip point")
    out = noise.read_spectrum(os.path.join(folder, "noise_out.txt"))
    summing = noise.read_spectrum(os.path.join(folder, "noise_summing.txt"))

    parts = {
        "out_white": noise.band_rms(out[:, 0], out[:, 1], rate),
        "comparator_white": noise.band_rms(frequency, comparator_out, rate) / gain,
        "summing_frame": (1 + summing_node / cint) * noise.frame_rms(
            summing[:, 0], summing[:, 1], FRAME, 1 / RECORD),
        "comparator_frame": noise.frame_rms(frequency, comparator_in, FRAME, 1 / RECORD),
    }
    white = np.hypot(parts["out_white"], parts["comparator_white"])
    flicker = np.hypot(parts["summing_frame"], parts["comparator_frame"])
    white_lsb, flicker_lsb, total = noise.per_frame_lsb(white, flicker, SPIKES, SWING)
    return parts | {"white": white, "flicker": flicker, "gain": gain,
                    "white_lsb": white_lsb, "flicker_lsb": flicker_lsb, "total": total}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench(folder, header, netlist, corner, vdd, celsius):
    figures = {}
    open_cell(folder, "ctia", "inn")
    open_cell(folder, "pixel", "out")
    counter = os.path.join(folder, "counter.vvp")
    if os.path.lexists(counter):
        os.remove(counter)
    os.symlink(os.path.join(ROOT, "build", "rtl", "counter.vvp"), counter)

    capacitances = integrator(folder, header, netlist, celsius)
    timing = comparator(folder, header, netlist, vdd)
    cint = capacitances["cint"]
    summing_node = capacitances["summing_node"]
    resets, reset_points = reset(folder, header, netlist, vdd, cint, summing_node)
    spectrum = comparator_noise(folder, header, netlist, timing["slow"]["trip"])
    clamp_level = clamp(folder, header, netlist)

    # The reset run's charge holds the comparator's trip at its own slope and
    # the summing node's lag behind the ramp. Both are taken out here, since
    # the model adds them at each current.
    packets = {}
    for name in pixel.RANGES:
        lag = (cint[name] + summing_node) * resets[name]["slope"] * capacitances["cc_over_gm1"]
        trip = cint[name] * (resets[name]["trip_level"] - THRESHOLD)
        packets[name] = resets[name]["charge"] - trip - lag
    swing = {name: THRESHOLD - resets[name]["start"] for name in pixel.RANGES}

    parameters = pixel.Parameters(
        corner=corner,
        cint=cint,
        swing=swing,
        injection={name: packets[name] - cint[name] * swing[name] for name in pixel.RANGES},
        summing_node=summing_node,
        cc_over_gm1=capacitances["cc_over_gm1"],
        ramp_slopes=[timing["slow"]["slope"], timing["fast"]["slope"]],
        trip_shift=[timing["slow"]["trip"], timing["fast"]["trip"]],
        oneshot_to_iso=timing["fast"]["cmp_to_iso"],
        refire_period=timing["refire"],
        extra={
            "start_level": {name: resets[name]["start"] for name in pixel.RANGES},
            "after_level": {name: THRESHOLD - packets[name] / cint[name] for name in pixel.RANGES},
            "reset_charge": {name: resets[name]["charge"] for name in pixel.RANGES},
            "reset_charge_spread": {name: resets[name]["charge_spread"] for name in pixel.RANGES},
            "reset_trip_level": {name: resets[name]["trip_level"] for name in pixel.RANGES},
            "threshold": THRESHOLD,
            "reference": REFERENCE,
            "sensor_capacitance": SENSOR,
            "clamp_level": clamp_level,
            "comparator_delay": [timing["slow"]["delay"], timing["fast"]["delay"]],
        },
    )

    figures |= {
        "cint_l_ff": cint["l"] * 1e15,
        "cint_h_ff": cint["h"] * 1e15,
        "swing_l_mv": parameters.swing["l"] * 1e3,
        "swing_h_mv": parameters.swing["h"] * 1e3,
        "injection_l_fc": parameters.injection["l"] * 1e15,
        "injection_h_fc": parameters.injection["h"] * 1e15,
        "after_l_mv": parameters.extra["after_level"]["l"] * 1e3,
        "after_h_mv": parameters.extra["after_level"]["h"] * 1e3,
        "reset_charge_l_fc": resets["l"]["charge"] * 1e15,
        "reset_charge_h_fc": resets["h"]["charge"] * 1e15,
        "summing_node_ff": parameters.summing_node * 1e15,
        "cc_over_gm1_ns": parameters.cc_over_gm1 * 1e9,
        "slow_slope_v_per_us": timing["slow"]["slope"] * 1e-6,
        "fast_slope_v_per_us": timing["fast"]["slope"] * 1e-6,
        "trip_slow_mv": timing["slow"]["trip"] * 1e3,
        "trip_fast_mv": timing["fast"]["trip"] * 1e3,
        "delay_slow_ns": timing["slow"]["delay"] * 1e9,
        "delay_fast_ns": timing["fast"]["delay"] * 1e9,
        "oneshot_to_iso_ns": parameters.oneshot_to_iso * 1e9,
        "refire_ns": parameters.refire_period * 1e9,
        "clamp_mv": (clamp_level - vdd) * 1e3,
        "resistor_noise_ratio": capacitances["resistor_ratio"],
        "switch_noise_ratio": capacitances["switch_ratio"],
    }

    points = timing["timepoints"] + reset_points
    errors = []
    for range_name, share, first, count in SPIKE_RUNS:
        name, current, measured, used = spike_run(folder, header, netlist, vdd, parameters,
                                                  range_name, share, first, count)
        modelled = pixel.period(current, parameters, range_name)
        error = 100 * (modelled - measured) / measured
        errors.append(abs(error))
        points += used
        label = name.replace("spike_", "")
        figures |= {f"period_{label}_ns": measured * 1e9,
                    f"model_period_{label}_ns": modelled * 1e9,
                    f"period_error_{label}_pct": error,
                    f"timepoints_{label}": used}
    figures["period_error_pct"] = max(errors)

    estimate = noise_estimate(folder, spectrum, cint["l"], parameters.summing_node)
    parameters.extra["noise"] = estimate
    figures |= {
        "noise_out_white_mv": estimate["out_white"] * 1e3,
        "noise_comparator_white_mv": estimate["comparator_white"] * 1e3,
        "noise_summing_frame_uv": estimate["summing_frame"] * 1e6,
        "noise_comparator_frame_uv": estimate["comparator_frame"] * 1e6,
        "noise_comparator_gain": estimate["gain"],
        "noise_white_lsb": estimate["white_lsb"],
        "noise_flicker_lsb": estimate["flicker_lsb"],
        "noise_lsb": estimate["total"],
        "timepoints": points,
    }
    parameters.save(os.path.join(folder, "parameters.json"))
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: missing or garbled setting {error}", file=sys.stderr)
        return 2
    try:
        figures = bench(folder, header, netlist, corner, vdd, celsius)
    except (SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
