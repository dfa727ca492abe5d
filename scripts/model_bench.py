#!/usr/bin/env python3
"""The model's command bench: block runs at the corner, then the model's DNL draws and tone records."""
import cmath
import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_metrics  # noqa: E402
import cdac_weights  # noqa: E402
import logic_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATES = ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "b8", "b9", "bt"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^\s*sample\s+(\d+)\s+(\w+)\s*=\s*(\S+)\s*$")
PHASOR = re.compile(r"^\s*point\s+(\d+)\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
NGSPICE_FAILURES = ("simulation(s) aborted", "timestep too small", "error:", "fatal error", "cannot recover")

DNL_DRAWS = 1000
DNL_PERCENTILE = 99.7
TONE_DRAWS = 20
TONE_SAMPLES = 1024
TONE_BIN = 501                  # 489.3 kHz at 1 MS/s, coprime with 1024
SAMPLER_TONE_HZ = 490e3
SAMPLER_SINE_SAMPLES = 16
SAMPLER_FIRST_LEVEL = 0.98
SAMPLER_TRIM_READS_NS = (93.75, 440.0)  # the sampler deck's reads after the top plate opens
# Five held levels, since a nine-level copy of the held deck at ff (extracted array, outside CI)
# has shown a bow of 0.23 mV between 0.02 and 0.5 V, which five levels read to 0.04 mV.
HELD_LEVELS = (0.02, 0.2, 0.5, 0.8, 0.98)
LAG_POINTS = 41                 # the lag deck's dc levels, 25 mV apart
LAG_STEP_V = 0.025
# A moving input takes the small-signal lag of the level that it had 1.5 lags earlier, since the
# plates trail it by one lag and their lag answers a change of level about a lag late. With the
# lag deck at ss this reads a 32-phase copy of the sampler deck (extracted array, outside CI) to
# 0.008 mV rms beyond a sine fit, against 0.074 mV at one lag.
LAG_SHIFT = 1.5
KICK_WINDOW_MV = 4.0            # the kickback deck's search at code 32, either side of zero
KICK_UPPER_CODE = 40
KICK_UPPER_WINDOW_MV = (4.0, 12.0)  # its search there, above the code-32 threshold
KICK_STEPS = 8
CMIM_AREA_FF_UM2 = 1.5          # the kit's cap_cmim
CMIM_PERIMETER_FF_UM = 0.04


class BenchError(Exception):
    pass


# DECKS
def deck_text(source, preamble=""):
    """A run deck: the source's title, signoff's header and netlist, then the rest of the source."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", preamble, body]) + "\n"


def run_ngspice(name, text, folder):
    """Runs one deck in batch mode and returns its log; any failure raises BenchError."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    lowered = output.lower()
    for failure in NGSPICE_FAILURES:
        if failure in lowered:
            raise BenchError(f"{name}: ngspice reported '{failure}' (see {log})")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return output


def read_figures(text, names, source):
    """The named figures that a deck echoed; a missing, repeated or non-finite one raises BenchError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{source}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: unreadable value in: {line.strip()}")
        if not math.isfinite(value):
            raise BenchError(f"{source}: {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: missing {', '.join(missing)}")
    return found


def read_samples(text, count, source):
    """Every node's voltage at each sample's reading, as samples[index][node]."""
    samples = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match:
            continue
        index, node = int(match.group(1)), match.group(2)
        try:
            value = float(match.group(3))
        except ValueError:
            raise BenchError(f"{source}: unreadable value in: {line.strip()}")
        if not math.isfinite(value):
            raise BenchError(f"{source}: sample {index} {node} is {match.group(3)}")
        if node in samples.setdefault(index, {}):
            raise BenchError(f"{source}: sample {index} {node} printed twice")
        samples[index][node] = value
    for index in range(count):
        for node in ["top", "vcm"] + PLATES:
            if node not in samples.get(index, {}):
                raise BenchError(f"{source}: missing sample {index} {node}")
    return [samples[index] for index in range(count)]


def read_phasors(text, count, source):
    """Every node's ac phasor at each level of the lag deck, as points[index][node]."""
    points = {}
    for line in text.splitlines():
        match = PHASOR.match(line)
        if not match:
            continue
        index, node = int(match.group(1)), match.group(2)
        try:
            value = complex(float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise BenchError(f"{source}: unreadable value in: {line.strip()}")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise BenchError(f"{source}: point {index} {node} is {value}")
        if node in points.setdefault(index, {}):
            raise BenchError(f"{source}: point {index} {node} printed twice")
        points[index][node] = value
    for index in range(count):
        for node in ["top", "vcm"] + PLATES:
            if node not in points.get(index, {}):
                raise BenchError(f"{source}: missing point {index} {node}")
    return [points[index] for index in range(count)]


# ARRAY
def array_units(netlist_text):
    """Units of each plate and the unit's width and length in um, from the cdac subcircuit."""
    plates = cdac_weights.read_array(netlist_text)
    units = {plate: int(round(plates.get(plate, {"units": 0})["units"])) for plate in PLATES}
    sizes = set()
    for line in cdac_weights.cdac_lines(netlist_text):
        words = line.split()
        if "cap_cmim" in words and words[1] == "top" and words[2] in PLATES:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            sizes.add((cdac_weights.number(params["w"]) * 1e6, cdac_weights.number(params["l"]) * 1e6))
    if len(sizes) != 1:
        raise BenchError(f"the array's units are not of one size: {sorted(sizes)}")
    return units, sizes.pop()


def capacitances(folder, netlist_text):
    """Units, unit and plate capacitances at this corner, from the capacitance deck."""
    _, (width, length) = array_units(netlist_text)
    preamble = f".param unit_w={width:.4f}u unit_l={length:.4f}u"
    log = run_ngspice("capacitance", deck_text("model/capacitance.sp", preamble), folder)
    return array_parameters(log, netlist_text)


def array_parameters(log, netlist_text):
    """The array's terms from the capacitance deck's log and the netlist that it ran on."""
    units, (width, length) = array_units(netlist_text)
    names = ["unit_ff", "total_ff"] + [f"c_{plate}" for plate in PLATES]
    figures = read_figures(log, names, "capacitance")
    plate_ff = {plate: figures[f"c_{plate}"] for plate in PLATES}
    sum_ff = sum(plate_ff.values())
    return {
        "units": units,
        "unit_area_um2": width * length,
        "unit_size_um": (width, length),
        "unit_ff": figures["unit_ff"],
        "plate_ff": plate_ff,
        "sum_ff": sum_ff,
        "parasitic_ff": figures["total_ff"] - sum_ff,
    }


# COMPARATOR
def comparator(log):
    """Threshold at code 32, trim step, half step and noise, from the comparator's own bench."""
    figures = read_figures(log, ["offset_mv", "offset_code0_mv", "half_step_mv", "noise_uv_rms"], "comparator")
    return {
        "threshold_mv": figures["offset_mv"],
        "trim_step_mv": (figures["offset_mv"] - figures["offset_code0_mv"]) / 32.0,
        "half_step_mv": figures["half_step_mv"],
        "noise_mv": figures["noise_uv_rms"] / 1000.0,
    }


def top_plate_width_um(array):
    """Side of a square MIM whose capacitance at this corner equals the top plate's, taking the
    corner's MIM density from the measured unit."""
    width, length = array["unit_size_um"]
    nominal_unit_ff = CMIM_AREA_FF_UM2 * width * length + 2 * CMIM_PERIMETER_FF_UM * (width + length)
    target = (array["sum_ff"] + array["parasitic_ff"]) * nominal_unit_ff / array["unit_ff"]
    if not target > 0:
        raise BenchError(f"no top-plate capacitance: {target} fF")
    area, perimeter = CMIM_AREA_FF_UM2, 4 * CMIM_PERIMETER_FF_UM
    return (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * target)) / (2 * area)


def kick(log, threshold_mv):
    """Threshold shift of the comparator with its input floating on the top plate, against the
    comparator bench's threshold at code 32, and the trim step above code 32, from the floating
    thresholds at codes 32 and 40."""
    figures = read_figures(log, ["floating_offset_mv", "floating_offset_40_mv"], "kickback")
    floating_mv, upper_mv = figures["floating_offset_mv"], figures["floating_offset_40_mv"]
    step_mv = 2 * KICK_WINDOW_MV / 2 ** KICK_STEPS
    if not -KICK_WINDOW_MV + step_mv < floating_mv < KICK_WINDOW_MV - step_mv:
        raise BenchError(f"kickback: the search at code 32 ended at the edge of its window ({floating_mv:.3f} mV)")
    low, high = KICK_UPPER_WINDOW_MV
    rise_mv, step_mv = upper_mv - floating_mv, (high - low) / 2 ** KICK_STEPS
    if not low + step_mv < rise_mv < high - step_mv:
        raise BenchError(f"kickback: the search at code {KICK_UPPER_CODE} ended at the edge of its window "
                         f"({rise_mv:.3f} mV above code 32)")
    return {"kick_mv": floating_mv - threshold_mv, "trim_step_up_mv": rise_mv / (KICK_UPPER_CODE - 32)}


# SAMPLER
def sampled_inputs(samples, array):
    """The input each held charge stands for: plates weighted by their capacitance, less the top
    plate's excursion over the part of the top plate's capacitance that the plates make up."""
    total_ff = array["sum_ff"] + array["parasitic_ff"]
    held = []
    for sample in samples:
        bottom = sum(array["plate_ff"][plate] * sample[plate] for plate in PLATES) / array["sum_ff"]
        held.append(bottom - (sample["top"] - sample["vcm"]) * total_ff / array["sum_ff"])
    return held


def sine_references(vref, count):
    """Source voltage and slope in V/ns at each sine sample's instant, as the sampler deck drives them."""
    omega = 2.0 * math.pi * SAMPLER_TONE_HZ * 1e-9
    references = []
    for index in range(count):
        phase = 2.0 * math.pi * index / SAMPLER_SINE_SAMPLES
        references.append((vref / 2.0 + vref / 2.0 * math.sin(phase), vref / 2.0 * omega * math.cos(phase)))
    return references


def sine_curvature(level, vref):
    """Second derivative in V/ns^2 of the sampler deck's sine at a level."""
    omega = 2.0 * math.pi * SAMPLER_TONE_HZ * 1e-9
    return -omega ** 2 * (level - vref / 2.0)


def curvature_error_mv(lag_ns, curvature):
    """Tracking error of the input's curvature behind a first-order lag, lag^2 times v''."""
    return lag_ns ** 2 * curvature * 1000.0


def lag_table(log, array):
    """Small-signal lag of the tracking sampler at each dc level of the lag deck, as rising
    (level, lag ns), from the phase of the held charge's phasor at the sampler deck's tone."""
    held = sampled_inputs(read_phasors(log, LAG_POINTS, "lag"), array)
    table = []
    for index, phasor in enumerate(held):
        lag = -cmath.phase(phasor) / (2.0 * math.pi * SAMPLER_TONE_HZ) * 1e9
        if not 0.0 < lag < 1000.0:
            raise BenchError(f"lag: {lag:.3f} ns at {index * LAG_STEP_V:.3f} V")
        table.append((index * LAG_STEP_V, lag))
    return table


def moving_lag(lags, level, slope_mv_per_ns):
    """A moving input's lag, the small-signal lag at the level that the input had LAG_SHIFT lags earlier."""
    small = table_value(lags, level, 1)
    return table_value(lags, level - LAG_SHIFT * small * slope_mv_per_ns / 1000.0, 1)


def error_table(levels, slopes, curvatures, errors_mv, held, lags):
    """Terms of the sampled error against vin beyond the held pedestal and the moving input's
    small-signal lag, as rising (level, lag offset ns, even ns^2/mV), with error = pedestal -
    (lag + offset) * slope + even * slope^2 + (lag + offset)^2 * curvature (slope in mV/ns).
    Two samples of one level on slopes of both signs give both terms, and a lone sample at zero
    slope takes those of the nearest level."""
    if not (len(levels) == len(slopes) == len(curvatures) == len(errors_mv)) or not levels:
        raise BenchError("sampled errors and their references differ in number")
    if not held or not lags:
        raise BenchError("no held pedestal or small-signal lag")
    groups = {}
    for level, slope, curvature, error in zip(levels, slopes, curvatures, errors_mv):
        groups.setdefault(round(level, 9), []).append((slope * 1000.0, curvature, error - table_value(held, level, 1)))
    table = []
    for level in sorted(groups):
        points = groups[level]
        if len(points) == 2 and points[0][0] * points[1][0] < 0:
            # the curvature's term is a few tenths of a mV, so a few passes settle the offset
            (slope_a, curvature, rest_a), (slope_b, _, rest_b) = points
            lag_a, lag_b = moving_lag(lags, level, slope_a), moving_lag(lags, level, slope_b)
            offset = 0.0
            for _ in range(6):
                bent_a = rest_a - curvature_error_mv(lag_a + offset, curvature)
                bent_b = rest_b - curvature_error_mv(lag_b + offset, curvature)
                beyond_a, beyond_b = bent_a + lag_a * slope_a, bent_b + lag_b * slope_b
                offset = (beyond_a * slope_b ** 2 - beyond_b * slope_a ** 2) / (slope_a * slope_b * (slope_a - slope_b))
            even = (beyond_a + offset * slope_a) / slope_a ** 2
            if not min(lag_a, lag_b) + offset > 0:
                raise BenchError(f"the samples at {level:.4f} V lead the input by {-(lag_a + offset):.3f} ns")
            table.append([level, offset, even])
        elif len(points) == 1 and abs(points[0][0]) < 1e-9:
            table.append([level, None, None])
        else:
            raise BenchError(f"the samples at {level:.4f} V give no lag")
    known = [row for row in table if row[1] is not None]
    if not known:
        raise BenchError("no sample on a slope")
    for row in table:
        if row[1] is None:
            row[1:] = min(known, key=lambda item: abs(item[0] - row[0]))[1:]
    return [tuple(row) for row in table]


def end_residual_mv(levels, slopes, curvatures, errors_mv, held, lags, table):
    """Largest error of the zero-slope samples beyond the held pedestal and the curvature's term."""
    residuals = [error - table_value(held, level, 1)
                 - curvature_error_mv(table_value(lags, level, 1) + table_value(table, level, 1), curvature)
                 for level, slope, curvature, error in zip(levels, slopes, curvatures, errors_mv)
                 if abs(slope) < 1e-12]
    if not residuals:
        raise BenchError("no sample at zero slope")
    return max(residuals, key=abs)


def table_value(table, level, column):
    """Linear between the table's levels and its end values beyond them, as the model reads it."""
    if level <= table[0][0]:
        return table[0][column]
    for low, high in zip(table, table[1:]):
        if level <= high[0]:
            return low[column] + (level - low[0]) / (high[0] - low[0]) * (high[column] - low[column])
    return table[-1][column]


def held_table(log, array):
    """Sampled error of each DC input of the held deck, as rising (level, error mV)."""
    held = sampled_inputs(read_samples(log, len(HELD_LEVELS), "held"), array)
    return [(level, (value - level) * 1000.0) for level, value in zip(HELD_LEVELS, held)]


def sampler(log, array, vref, held, lags):
    """Top plate over grounded plates in the trim search as it opens and its drift while it
    floats, the terms of the sine's sampled error beyond the held pedestal and the small-signal
    lag, and the extra error of the first sample after wake-up beyond a held input's. With lags
    None the deck ran no sine (inputs held at DC), and the sine's terms and the lag are left
    empty: each is multiplied by the input's slope or curvature, which a held input lacks."""
    sine_samples = 0 if lags is None else SAMPLER_SINE_SAMPLES
    figures = read_figures(log, ["trim_first_mv", "trim_pedestal_mv"], "sampler")
    first_ns, last_ns = SAMPLER_TRIM_READS_NS
    drift_mv_per_ns = (figures["trim_pedestal_mv"] - figures["trim_first_mv"]) / (last_ns - first_ns)
    values = sampled_inputs(read_samples(log, sine_samples + 1, "sampler"), array)
    level = SAMPLER_FIRST_LEVEL
    first_error_mv = (values[0] - level) * 1000.0
    terms = {
        "trim_pedestal_mv": figures["trim_first_mv"] - drift_mv_per_ns * first_ns,
        "drift_mv_per_us": drift_mv_per_ns * 1000.0,
        "error_table": [],
        "lag_table": [],
        "held_table": held,
        "first_error_mv": first_error_mv,
        "first_extra_mv": first_error_mv - table_value(held, level, 1),
        "first_level": level,
    }
    if lags is None:
        return terms
    references = sine_references(vref, SAMPLER_SINE_SAMPLES)
    levels = [level for level, _ in references]
    slopes = [slope for _, slope in references]
    curvatures = [sine_curvature(level, vref) for level in levels]
    errors_mv = [(value - level) * 1000.0 for value, level in zip(values[1:], levels)]
    table = error_table(levels, slopes, curvatures, errors_mv, held, lags)
    terms.update({
        "error_table": table,
        "lag_table": lags,
        "end_residual_mv": end_residual_mv(levels, slopes, curvatures, errors_mv, held, lags, table),
    })
    return terms


# MODEL RUNS
def array_plusargs(array):
    """The model's plusargs of the array alone, which are all that its mismatch draws read."""
    args = [f"+unit_ff={array['unit_ff']:.6f}",
            f"+unit_area_um2={array['unit_area_um2']:.6f}",
            f"+parasitic_ff={array['parasitic_ff']:.6f}"]
    for plate in PLATES:
        wiring = array["plate_ff"][plate] - array["units"][plate] * array["unit_ff"]
        args += [f"+units_{plate}={array['units'][plate]}", f"+wiring_{plate}={wiring:.6f}"]
    return args


def plusargs(parameters):
    """The model's plusargs from the block runs."""
    comparator_terms, sampler_terms = parameters["comparator"], parameters["sampler"]
    args = [f"+vref={parameters['vref']:.6g}"] + array_plusargs(parameters["array"])
    for name in ("threshold_mv", "trim_step_mv", "trim_step_up_mv", "half_step_mv", "noise_mv", "kick_mv"):
        args.append(f"+{name}={comparator_terms[name]:.6f}")
    for name in ("trim_pedestal_mv", "drift_mv_per_us", "first_extra_mv", "first_level"):
        args.append(f"+{name}={sampler_terms[name]:.6f}")
    lags = sampler_terms["lag_table"]
    args += [f"+lag_shift={LAG_SHIFT:.6f}", f"+lag_points={len(lags)}"]
    for point, (level, lag) in enumerate(lags):
        args += [f"+lag_level{point}={level:.6f}", f"+lag{point}_ns={lag:.6f}"]
    table = sampler_terms["error_table"]
    args.append(f"+sine_points={len(table)}")
    for point, (level, offset, even) in enumerate(table):
        args += [f"+sine_level{point}={level:.6f}", f"+offset{point}_ns={offset:.6f}",
                 f"+even{point}_ns2_per_mv={even:.6f}"]
    held = sampler_terms["held_table"]
    args.append(f"+held_points={len(held)}")
    for point, (level, pedestal) in enumerate(held):
        args += [f"+held_level{point}={level:.6f}", f"+held_pedestal{point}_mv={pedestal:.6f}"]
    return args


def noiseless_plusargs(parameters):
    """The model's plusargs with its comparator noise at zero, for runs set beside transient ones."""
    args = [arg for arg in plusargs(parameters) if not arg.startswith("+noise_mv=")]
    return args + ["+noise_mv=0"]


def build_model(folder):
    sources = [os.path.join(ROOT, "model", "hurrywake_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
    try:
        sources += logic_bench.rtl_sources()
    except logic_bench.BenchError as error:
        raise BenchError(str(error))
    binary = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, mode, args):
    out = os.path.join(folder, f"model_{mode}.txt")
    log = os.path.join(folder, f"model_{mode}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary, f"+mode={mode}", f"+out={out}"] + args,
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"model run {mode} exited with {result.returncode} (see {log})")
    with open(out) as handle:
        return handle.read()


def block_parameters(folder, pool, moving=True):
    """Every parameter of the model from this corner's block runs, which run side by side in pool.
    With moving False, for inputs held at DC, the sampler deck stops after the first sample after
    wake-up and the lag deck is not run (see sampler)."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    comparator_log = pool.submit(run_ngspice, "comparator", deck_text("benches/comparator.sp"), folder)
    sine_samples = SAMPLER_SINE_SAMPLES if moving else 0
    sampler_deck = deck_text("model/sampler.sp", f".param sine_samples={sine_samples}")
    sampler_log = pool.submit(run_ngspice, "sampler", sampler_deck, folder)
    levels = " ".join(f"held_level{index}={level}" for index, level in enumerate(HELD_LEVELS))
    held_log = pool.submit(run_ngspice, "held", deck_text("model/held.sp", f".param {levels}"), folder)
    lag_log = pool.submit(run_ngspice, "lag", deck_text("model/lag.sp"), folder) if moving else None
    array = capacitances(folder, netlist_text)
    width = top_plate_width_um(array)
    kick_deck = deck_text("model/kickback.sp", f".param top_w={width:.3f}u")
    kick_log = pool.submit(run_ngspice, "kickback", kick_deck, folder)
    comparator_terms = comparator(comparator_log.result())
    comparator_terms.update(kick(kick_log.result(), comparator_terms["threshold_mv"]))
    lags = lag_table(lag_log.result(), array) if moving else None
    return {
        "vref": vref,
        "array": array,
        "comparator": comparator_terms,
        "sampler": sampler(sampler_log.result(), array, vref, held_table(held_log.result(), array), lags),
    }


def print_parameters(parameters):
    array, comparator_terms, sampler_terms = parameters["array"], parameters["comparator"], parameters["sampler"]
    print(f"unit_ff = {array['unit_ff']:.4f}")
    print(f"parasitic_ff = {array['parasitic_ff']:.1f}")
    lower_ff = sum(value for plate, value in array["plate_ff"].items() if plate != "b9")
    print(f"msb_excess_ff = {array['plate_ff']['b9'] - lower_ff:.3f}")
    print(f"threshold_mv = {comparator_terms['threshold_mv']:.3f}")
    print(f"trim_step_mv = {comparator_terms['trim_step_mv']:.3f}")
    print(f"noise_uv_rms = {comparator_terms['noise_mv'] * 1000.0:.1f}")
    print(f"trim_step_up_mv = {comparator_terms['trim_step_up_mv']:.3f}")
    print(f"kick_mv = {comparator_terms['kick_mv']:.3f}")
    print(f"trim_pedestal_mv = {sampler_terms['trim_pedestal_mv']:.3f}")
    print(f"drift_mv_per_us = {sampler_terms['drift_mv_per_us']:.4f}")
    print(f"first_error_mv = {sampler_terms['first_error_mv']:.3f}")
    held = [pedestal for _, pedestal in sampler_terms["held_table"]]
    print(f"held_pedestal_min_mv = {min(held):.3f}")
    print(f"held_pedestal_max_mv = {max(held):.3f}")
    if not sampler_terms["lag_table"]:
        print("moving-input terms: not simulated, the inputs are held at DC")
        return
    lags = [lag for _, lag in sampler_terms["lag_table"]]
    offsets = [offset for _, offset, _ in sampler_terms["error_table"]]
    evens = [even for _, _, even in sampler_terms["error_table"]]
    print(f"small_signal_lag_min_ns = {min(lags):.3f}")
    print(f"small_signal_lag_max_ns = {max(lags):.3f}")
    print(f"sampled_lag_offset_min_ns = {min(offsets):.3f}")
    print(f"sampled_lag_offset_max_ns = {max(offsets):.3f}")
    print(f"sampled_even_min_ns2_per_mv = {min(evens):.4f}")
    print(f"sampled_even_max_ns2_per_mv = {max(evens):.4f}")
    print(f"sampled_end_residual_mv = {sampler_terms['end_residual_mv']:.3f}")


def worst_dnl_of_draws(text, vref):
    """Worst-code |DNL| in LSB of each of the DNL_DRAWS draws that the model wrote."""
    draws = adc_metrics.read_draws(text)
    if len(draws) != DNL_DRAWS:
        raise BenchError(f"{len(draws)} draws, not {DNL_DRAWS}")
    return [abs(adc_metrics.worst_dnl(adc_metrics.transition_levels(caps, vref))[0]) for caps in draws]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            parameters = block_parameters(folder, pool)
        print_parameters(parameters)
        args = plusargs(parameters)
        binary = build_model(folder)

        draws_text = run_model(binary, folder, "draws", args + [f"+draws={DNL_DRAWS}"])
        worst = worst_dnl_of_draws(draws_text, parameters["vref"])

        tones = adc_metrics.read_tones(run_model(binary, folder, "tone", args + [
            f"+draws={TONE_DRAWS}", f"+samples={TONE_SAMPLES}", f"+bin={TONE_BIN}"]))
        if len(tones) != TONE_DRAWS:
            raise BenchError(f"{len(tones)} tone records, not {TONE_DRAWS}")
        sndr = [adc_metrics.sndr_db(codes, tone_bin) for tone_bin, codes in tones]
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"dnl_p997_lsb = {adc_metrics.percentile(worst, DNL_PERCENTILE):.4f}")
    print(f"dnl_worst_lsb = {max(worst):.4f}")
    print(f"sndr_min_db = {adc_metrics.lowest(sndr):.3f}")
    print(f"sndr_mean_db = {sum(sndr) / len(sndr):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
