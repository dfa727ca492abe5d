#!/usr/bin/env python3
"""The sine bench: a near-Nyquist full-scale tone on the whole macro and on the model at the same instants."""
import concurrent.futures
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_metrics  # noqa: E402
import model_bench  # noqa: E402

CONVERSIONS = 33                # the deck's counter stops after the 33rd code
JUDGED = 32                     # the last 32; the first after wake-up is dropped
TONE_BIN = 15                   # 468.75 kHz at 1 MS/s
PHASE_OFFSET = 1.0 / 32.0       # of the bin spacing, see tone_phase_rad
SAMPLE_NS = 1000.0
CLOCK_NS = 62.5
FIRST_EDGE_NS = 31.25           # first rising clock edge, deck and model alike
RELEASE_NS = 200.0              # pd starts to fall; its 0.5 ns edge is halfway at 200.25 ns
INSTANT_LIMIT_NS = 5.0
SPACING_LIMIT_NS = 2.0
TONE_HZ = TONE_BIN * 1e9 / (JUDGED * SAMPLE_NS)
QUANTISATION_LSB2 = 1.0 / 12.0

TRANSISTOR_FIGURES = ("bias_ready_ns", "ready_ns", "trim_code")
MODEL_FIGURES = ("ready_ns", "trim_code")
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")
STOP = re.compile(r"timestep too small.*?time\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# TONE
def tone_phase_rad(phase):
    """The tone's phase at the first clock edge, phase being a share of the record's bin spacing
    (2 pi / 32), so that phases 0, 0.25, 0.5 and 0.75 interleave four records. The clock edge of
    the first sample moves every sample by a whole sixteenth of the spacing, which can leave two
    records holding the same levels mirrored. A further thirty-second keeps the four sets apart."""
    if not (math.isfinite(phase) and 0.0 <= phase < 1.0):
        raise BenchError(f"phase {phase} is outside 0 to 1 of the bin spacing")
    return 2.0 * math.pi * (phase + PHASE_OFFSET) / JUDGED


def tone_level(time_ns, vref, phase):
    """The source voltage at time_ns, as the deck's source and the model's testbench drive it."""
    argument = 2.0 * math.pi * TONE_HZ * (numpy.asarray(time_ns, dtype=float) - FIRST_EDGE_NS) * 1e-9
    return vref / 2.0 + vref / 2.0 * numpy.sin(argument + tone_phase_rad(phase))


def ideal_codes(levels, vref):
    """A 10-bit quantiser with its transitions at whole multiples of vref / 1024."""
    levels = numpy.asarray(levels, dtype=float)
    if not numpy.all(numpy.isfinite(levels)):
        raise BenchError("an input level is not finite")
    codes = numpy.floor(levels / vref * adc_metrics.CODES)
    return numpy.clip(codes, 0, adc_metrics.CODES - 1).astype(int).tolist()


def deck_parameters(phase):
    return (f".param tone_hz={TONE_HZ:.6f} tone_start={FIRST_EDGE_NS}n "
            f"tone_phase={tone_phase_rad(phase):.12f} t_release={RELEASE_NS}n")


def model_arguments(phase, bias_ready_ns, shift_ns=0.0):
    """The model's tone, release and bias start, the last taken from the transistors' run. The
    tone starts shift_ns later than the deck's, so that a model sampling shift_ns from the
    transistors reads the input that they read."""
    release_ns = RELEASE_NS + 0.25
    if not bias_ready_ns > release_ns:
        raise BenchError(f"bias ready at {bias_ready_ns:.3f} ns, before the release at {release_ns} ns")
    if not (math.isfinite(shift_ns) and abs(shift_ns) <= INSTANT_LIMIT_NS):
        raise BenchError(f"an input shift of {shift_ns} ns, beyond {INSTANT_LIMIT_NS} ns")
    return [f"+tone_hz={TONE_HZ:.6f}", f"+tone_start_ns={FIRST_EDGE_NS + shift_ns:.4f}",
            f"+tone_phase_rad={tone_phase_rad(phase):.12f}",
            f"+release_ns={release_ns}", f"+conversions={CONVERSIONS}",
            f"+ready_delay_ns={bias_ready_ns - release_ns:.4f}"]


# RECORDS
def read_record(text, names, source):
    """The named figures, and each conversion's code and sampling instant in ns, from a deck's or
    the model's code file; a missing, repeated, garbled or out-of-order entry raises BenchError."""
    figures, conversions = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{source}, line {number}"
        if fields[0] == "conversion":
            if len(fields) != 5:
                raise BenchError(f"{where}: expected 'conversion INDEX CODE NS FRACTION'")
            try:
                index, code, whole, fraction = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
            except ValueError:
                raise BenchError(f"{where}: unreadable conversion: {line.strip()}")
            if not (code == int(code) and 0 <= code < adc_metrics.CODES):
                raise BenchError(f"{where}: {fields[2]} is not a 10-bit code")
            if not (whole == int(whole) and whole > 0 and 0.0 <= fraction < 1.0):
                raise BenchError(f"{where}: no sampling instant: {fields[3]} ns and {fields[4]}")
            if index in conversions:
                raise BenchError(f"{where}: conversion {index} written twice")
            conversions[index] = (int(code), whole + fraction)
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            raise BenchError(f"{where}: unexpected line: {line.strip()[:60]}")
        if match.group(1) in figures:
            raise BenchError(f"{where}: {match.group(1)} written twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: unreadable value: {line.strip()}")
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"{where}: {match.group(1)} is {match.group(2)}, so its measure found nothing")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    missing += [f"conversion {index}" for index in range(1, CONVERSIONS + 1) if index not in conversions]
    if missing:
        raise BenchError(f"{source}: missing {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    if max(conversions) != CONVERSIONS:
        raise BenchError(f"{source}: conversion {max(conversions)}, beyond {CONVERSIONS}")
    instants = [conversions[index][1] for index in range(1, CONVERSIONS + 1)]
    for index, (earlier, later) in enumerate(zip(instants, instants[1:]), start=2):
        if abs(later - earlier - SAMPLE_NS) > SPACING_LIMIT_NS:
            raise BenchError(f"{source}: conversion {index} sampled {later - earlier:.3f} ns after the one before")
    return {"figures": figures,
            "codes": [conversions[index][0] for index in range(1, CONVERSIONS + 1)],
            "instants_ns": instants}


def read_record_file(path, names):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"no code file: {error}")
    return read_record(text, names, os.path.basename(path))


def stop_time_ns(log_text):
    """When ngspice gave up on the transient, or None if it did not."""
    match = STOP.search(log_text)
    return float(match.group(1)) * 1e9 if match else None


def where_stopped(stop_ns, codes_text):
    """The conversions that a stopped run completed and where in the next one it stopped. The
    deck's measures run on after a stop and repeat stale values, so only the conversions sampled
    one period apart before the stop count."""
    instants = []
    for line in codes_text.splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] != "conversion":
            continue
        try:
            instant = float(fields[3]) + float(fields[4])
        except ValueError:
            break
        if instant >= stop_ns or instants and abs(instant - instants[-1] - SAMPLE_NS) > SPACING_LIMIT_NS:
            break
        instants.append(instant)
    text = f"ngspice stopped with 'timestep too small' at {stop_ns / 1e3:.4f} us"
    if not instants:
        return text + " before the first code"
    since_ns = stop_ns - instants[-1] - SAMPLE_NS
    if since_ns < 0:
        return text + f", after {len(instants)} codes, {-since_ns:.1f} ns before the next sample"
    cycle = 4 + math.floor(since_ns / CLOCK_NS)
    level = "low" if since_ns / CLOCK_NS % 1.0 >= 0.5 else "high"
    return (text + f", after {len(instants)} codes, {since_ns:.1f} ns after conversion {len(instants) + 1} "
            f"sampled (cycle {cycle}, clk {level})")


# MODEL ALIGNMENT
def model_bias_ready_ns(bias_ready_ns):
    """A bias-ready time for the model, a quarter period ahead of the clock edge that first follows
    the transistors' own, so that the model's synchroniser takes it on that same edge."""
    if not (math.isfinite(bias_ready_ns) and bias_ready_ns > FIRST_EDGE_NS):
        raise BenchError(f"bias ready at {bias_ready_ns} ns")
    edge = FIRST_EDGE_NS + CLOCK_NS * math.ceil((bias_ready_ns - FIRST_EDGE_NS) / CLOCK_NS)
    return edge - CLOCK_NS / 4.0


def model_less_transistor(transistor_values, model_values):
    """The model's value less the transistors' at each conversion (sampling instants or codes)."""
    if len(transistor_values) != len(model_values) or not transistor_values:
        raise BenchError("the two records hold different numbers of conversions")
    return [model - transistor for transistor, model in zip(transistor_values, model_values)]


def largest_instant_difference(transistor_ns, model_ns):
    """The difference of largest magnitude, sign kept."""
    return adc_metrics.largest_magnitude(model_less_transistor(transistor_ns, model_ns))


def input_shift_ns(transistor_ns, model_ns):
    """The mean of the model's instants less the transistors'. The d_cosim bridges put the
    macro's top-plate opening about 2.1 ns after the model's clock edge, and a tone started that
    much earlier for the model gives it the transistors' input levels."""
    differences = model_less_transistor(transistor_ns, model_ns)
    if max(differences) - min(differences) > SPACING_LIMIT_NS:
        raise BenchError(f"the instants differ by {min(differences):.3f} to {max(differences):.3f} ns, not by one shift")
    return sum(differences) / len(differences)


# FIGURES
def error_power_lsb2(codes, tone_bin=TONE_BIN):
    """Mean square in LSB^2 of all that SNDR counts as noise and distortion: the record less its
    mean and its coherent tone."""
    record = numpy.asarray(codes, dtype=float)
    count = record.size
    if record.ndim != 1 or count < 4 or count & (count - 1) or not 0 < tone_bin < count // 2:
        raise BenchError(f"no coherent record of bin {tone_bin}: {record.shape}")
    centred = record - record.mean()
    signal = 2.0 * abs(numpy.fft.rfft(centred)[tone_bin]) ** 2 / count ** 2
    return float(numpy.mean(centred ** 2) - signal)


def beyond_quantisation_lsb(codes, tone_bin=TONE_BIN):
    """rms error beyond an ideal quantiser's 1/12 LSB^2, negative where 32 samples happen to carry
    less than that."""
    excess = error_power_lsb2(codes, tone_bin) - QUANTISATION_LSB2
    return math.copysign(math.sqrt(abs(excess)), excess)


def record_lag_ns(codes, levels, tone_bin=TONE_BIN):
    """How far a record's tone lags the input sampled at the same instants, from the phases of
    their tone bins; the instants must be one sampling period apart."""
    codes, levels = numpy.asarray(codes, dtype=float), numpy.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.size < 4 or not 0 < tone_bin < codes.size // 2:
        raise BenchError("the record and its input levels differ in length")
    turn = numpy.angle(numpy.fft.rfft(levels)[tone_bin]) - numpy.angle(numpy.fft.rfft(codes)[tone_bin])
    turn = (turn + math.pi) % (2.0 * math.pi) - math.pi
    return float(turn / (2.0 * math.pi * TONE_HZ) * 1e9)


def comparison(transistor_codes, model_codes, ideal_codes_judged, tone_bin=TONE_BIN):
    """SNDR and error beyond quantisation of each record, and the model's SNDR less the transistors'."""
    figures = {}
    for name, codes in (("transistor", transistor_codes), ("model", model_codes), ("ideal", ideal_codes_judged)):
        if len(codes) != JUDGED:
            raise BenchError(f"the {name} record holds {len(codes)} codes, not {JUDGED}")
        figures[f"sndr_{name}_db"] = adc_metrics.sndr_db(codes, tone_bin)
        figures[f"beyond_{name}_lsb"] = beyond_quantisation_lsb(codes, tone_bin)
    figures["sndr_model_less_transistor_db"] = figures["sndr_model_db"] - figures["sndr_transistor_db"]
    return figures


# RUNS
def run_macro(folder, phase):
    codes = os.path.join(folder, "sine_codes.txt")
    if os.path.exists(codes):
        os.remove(codes)
    try:
        model_bench.run_ngspice("sine", model_bench.deck_text("benches/sine.sp", deck_parameters(phase)), folder)
    except model_bench.BenchError as error:
        try:
            with open(os.path.join(folder, "sine.log")) as handle:
                stop_ns = stop_time_ns(handle.read())
            with open(codes) as handle:
                partial = handle.read()
        except OSError:
            stop_ns, partial = None, ""
        if stop_ns is not None:
            raise BenchError(f"sine: {where_stopped(stop_ns, partial)}")
        raise BenchError(str(error))
    return read_record_file(codes, TRANSISTOR_FIGURES)


def run_model(binary, folder, parameters, phase, transistor):
    """The model on the transistors' clock edges and input levels, and the shift of its tone.
    Should the transistors' bias-ready time sit within a ns of an edge, their synchroniser may
    take it one edge later than the first guess, and the model runs once more, shifted by whole
    periods to the transistors' ready. The model then runs again with its tone shifted by the
    instants' difference (input_shift_ns), and must sample at the same instants as before."""
    args = model_bench.noiseless_plusargs(parameters)
    bias_ns = model_bias_ready_ns(transistor["figures"]["bias_ready_ns"])
    for _ in range(2):
        text = model_bench.run_model(binary, folder, "sine", args + model_arguments(phase, bias_ns))
        model = read_record(text, MODEL_FIGURES, "model_sine.txt")
        periods = round((transistor["figures"]["ready_ns"] - model["figures"]["ready_ns"]) / CLOCK_NS)
        if periods == 0:
            break
        bias_ns += periods * CLOCK_NS
    else:
        raise BenchError("the model's ready does not follow its bias start onto the transistors' clock edge")
    shift_ns = input_shift_ns(transistor["instants_ns"], model["instants_ns"])
    text = model_bench.run_model(binary, folder, "sine", args + model_arguments(phase, bias_ns, shift_ns))
    aligned = read_record(text, MODEL_FIGURES, "model_sine.txt")
    moved = largest_instant_difference(model["instants_ns"], aligned["instants_ns"])
    if abs(moved) > 0.01:
        raise BenchError(f"the shifted tone moved the model's sampling instants by {moved:.3f} ns")
    return aligned, shift_ns


def write_table(path, transistor, model, levels, ideal):
    with open(path, "w") as handle:
        handle.write("conversion transistor_ns model_ns level_v ideal transistor model\n")
        for index in range(CONVERSIONS):
            handle.write(f"{index + 1} {transistor['instants_ns'][index]:.4f} {model['instants_ns'][index]:.4f} "
                         f"{levels[index]:.6f} {ideal[index]} {transistor['codes'][index]} {model['codes'][index]}\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        phase = float(os.environ.get("SIGNOFF_PHASE", "0"))
        vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
        tone_phase_rad(phase)

        # The model is built before the hour of the macro's run, so that it is the same version
        # as the plusargs that model_bench gives it.
        binary = model_bench.build_model(folder)

        # The macro runs beside the block decks, which run one at a time.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as macro_pool, \
                concurrent.futures.ThreadPoolExecutor(max_workers=1) as block_pool:
            macro = macro_pool.submit(run_macro, folder, phase)
            parameters = model_bench.block_parameters(folder, block_pool)
            transistor = macro.result()
        model_bench.print_parameters(parameters)
        model, shift_ns = run_model(binary, folder, parameters, phase, transistor)

        levels = tone_level(transistor["instants_ns"], vref, phase)
        ideal = ideal_codes(levels, vref)
        write_table(os.path.join(folder, "sine_record.txt"), transistor, model, levels, ideal)
        instant_ns = largest_instant_difference(transistor["instants_ns"], model["instants_ns"])
        figures = comparison(transistor["codes"][1:], model["codes"][1:], ideal[1:])
        lags_ns = [record_lag_ns(record["codes"][1:], levels[1:]) for record in (transistor, model)]
        code_diffs = model_less_transistor(transistor["codes"][1:], model["codes"][1:])
    except (BenchError, model_bench.BenchError, ValueError, OSError, KeyError) as error:
        print(f"sine_bench: {error}", file=sys.stderr)
        return 1

    print(f"tone_khz = {TONE_HZ / 1e3:.3f}")
    print(f"phase_of_bin_spacing = {phase:g}")
    print(f"trim_code = {transistor['figures']['trim_code']:.0f}")
    print(f"model_trim_code = {model['figures']['trim_code']:.0f}")
    print(f"ready_us = {transistor['figures']['ready_ns'] / 1e3:.4f}")
    print(f"instant_diff_max_ns = {instant_ns:.3f}")
    print(f"input_shift_ns = {shift_ns:.3f}")
    if abs(instant_ns) > INSTANT_LIMIT_NS:
        print(f"sine_bench: the model samples {instant_ns:.3f} ns from the transistors, beyond {INSTANT_LIMIT_NS} ns",
              file=sys.stderr)
        return 1
    for name in ("transistor", "model", "ideal"):
        print(f"sndr_{name}_db = {figures[f'sndr_{name}_db']:.3f}")
    for name in ("transistor", "model", "ideal"):
        print(f"beyond_{name}_lsb = {figures[f'beyond_{name}_lsb']:.3f}")
    print(f"sndr_model_less_transistor_db = {figures['sndr_model_less_transistor_db']:.3f}")
    print(f"code_diff_max_lsb = {adc_metrics.largest_magnitude(code_diffs):.0f}")
    print(f"code_diff_mean_lsb = {sum(code_diffs) / len(code_diffs):.3f}")
    print(f"codes_differing = {sum(1 for difference in code_diffs if difference)}")
    print(f"lag_transistor_ns = {lags_ns[0]:.2f}")
    print(f"lag_model_ns = {lags_ns[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
