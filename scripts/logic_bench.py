#!/usr/bin/env python3
"""The logic's command bench: the self-checking bench around the model, then the Icarus reset test."""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COSIM_WRAPPER = "sar_ctrl_cosim.sv"
LOGIC_GROUPS = ("ramp_codes", "trim_search", "pd_reset", "bias_reset", "valid_pulse", "top_plate_switch",
                "cycle_budget")
OUTPUT_BITS = 32

GROUP = re.compile(r"^group (\w+): (\d+) checks, (\d+) failed$")
FAILED = re.compile(r"^failed checks: (\d+)$")
POINT = re.compile(r"^point (\w+): (\d+) unknown of (\d+) bits$")
UNKNOWN = re.compile(r"^unknown output bits: (\d+)$")
RESET_POINT = re.compile(r"^reset point (\w+): (\d+) not 0 of (\d+) bits$")
RAISED = re.compile(r"^output bits not 0 in reset: (\d+)$")


class BenchError(Exception):
    pass


# SUMMARIES
def read_logic_summary(text, groups=LOGIC_GROUPS):
    """Failed checks of the logic bench, from one line a group and the total that closes them."""
    failed = {}
    total = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("group"):
            match = GROUP.match(line)
            if not match:
                raise BenchError(f"logic bench: unreadable group line: {line}")
            name, count, failures = match.group(1), int(match.group(2)), int(match.group(3))
            if total is not None:
                raise BenchError(f"logic bench: group {name} after the total")
            if name not in groups:
                raise BenchError(f"logic bench: unknown group {name}")
            if name in failed:
                raise BenchError(f"logic bench: group {name} printed twice")
            if count == 0:
                raise BenchError(f"logic bench: group {name} made no checks")
            if failures > count:
                raise BenchError(f"logic bench: group {name} failed {failures} of {count} checks")
            failed[name] = failures
        elif line.startswith("failed checks"):
            match = FAILED.match(line)
            if not match:
                raise BenchError(f"logic bench: unreadable total: {line}")
            if total is not None:
                raise BenchError("logic bench: total printed twice")
            total = int(match.group(1))
    if total is None:
        raise BenchError("logic bench: no total of failed checks, so the bench did not finish")
    missing = [name for name in groups if name not in failed]
    if missing:
        raise BenchError(f"logic bench: missing groups {', '.join(missing)}")
    if total != sum(failed.values()):
        raise BenchError(f"logic bench: total {total} is not the sum {sum(failed.values())} of its groups")
    return total


def read_bit_counts(text, point_start, point, total_start, total, what):
    """Bits counted at each of the reset test's points (lines starting point_start, read by the
    regex point), checked against the total that closes them (total_start, total)."""
    points = {}
    found = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith(point_start):
            match = point.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable {point_start} line: {line}")
            name, count, bits = match.group(1), int(match.group(2)), int(match.group(3))
            if found is not None:
                raise BenchError(f"reset test: {point_start} {name} after the total")
            if name in points:
                raise BenchError(f"reset test: {point_start} {name} printed twice")
            if bits != OUTPUT_BITS:
                raise BenchError(f"reset test: {point_start} {name} read {bits} output bits, not {OUTPUT_BITS}")
            if count > bits:
                raise BenchError(f"reset test: {point_start} {name} has {count} {what} of {bits} bits")
            points[name] = count
        elif line.startswith(total_start):
            match = total.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable total: {line}")
            if found is not None:
                raise BenchError(f"reset test: total of {what} bits printed twice")
            found = int(match.group(1))
    if found is None:
        raise BenchError(f"reset test: no total of {what} bits, so the test did not finish")
    if not points:
        raise BenchError(f"reset test: no {point_start} was taken")
    if found != sum(points.values()):
        raise BenchError(f"reset test: total {found} is not the sum {sum(points.values())} of its points")
    return found


def read_reset_summary(text):
    """Unknown output bits of the reset test."""
    return read_bit_counts(text, "point", POINT, "unknown output bits", UNKNOWN, "unknown")


def read_reset_levels(text):
    """Output bits that are not 0 at the reset test's points in reset."""
    return read_bit_counts(text, "reset point", RESET_POINT, "output bits not 0", RAISED, "not 0")


# SIMULATION
def rtl_sources(root=ROOT):
    sources = sorted(path for path in glob.glob(os.path.join(root, "rtl", "*.sv"))
                     if os.path.basename(path) != COSIM_WRAPPER)
    if not sources:
        raise BenchError(f"no RTL under {os.path.join(root, 'rtl')}")
    return sources


def simulate(name, top, sources, folder):
    """Compiles and runs one bench under Icarus and returns its output; any failure raises BenchError."""
    image = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{name}: missing source {source}")
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources],
                               capture_output=True, text=True)
        with open(log, "w") as handle:
            handle.write(built.stdout + built.stderr)
        if built.returncode != 0:
            raise BenchError(f"{name}: iverilog exited with {built.returncode} (see {log})")
        if built.stderr.strip():
            print(built.stderr.strip(), file=sys.stderr)
        ran = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: {error}")
    with open(log, "a") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {ran.returncode} (see {log})")
    return ran.stdout


def worrying_point(line):
    match = POINT.match(line.strip()) or RESET_POINT.match(line.strip())
    return bool(match) and int(match.group(2)) > 0


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    benches = [
        ("logic_tb", [os.path.join(ROOT, "model", "hurrywake_model.sv"), os.path.join(ROOT, "verif", "logic_tb.sv")],
         [(read_logic_summary, "bench_failures")]),
        ("reset_tb", [os.path.join(ROOT, "verif", "reset_tb.sv")],
         [(read_reset_summary, "reset_unknown_outputs"), (read_reset_levels, "reset_raised_outputs")]),
    ]
    failed = False
    for top, sources, figures in benches:
        try:
            output = simulate(top, top, sources + rtl_sources(), folder)
            values = [(figure, reader(output)) for reader, figure in figures]
        except BenchError as error:
            print(f"logic_bench: {error}", file=sys.stderr)
            failed = True
            continue
        for line in output.splitlines():
            if line.startswith(("FAIL", "group", "failed checks")) or worrying_point(line):
                print(line)
        for figure, value in values:
            print(f"{figure} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
