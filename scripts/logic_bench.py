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


def read_reset_summary(text):
    """Unknown output bits of the reset test, from one line a point and the total that closes them."""
    points = {}
    total = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("point"):
            match = POINT.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable point line: {line}")
            name, unknown, bits = match.group(1), int(match.group(2)), int(match.group(3))
            if total is not None:
                raise BenchError(f"reset test: point {name} after the total")
            if name in points:
                raise BenchError(f"reset test: point {name} printed twice")
            if bits != OUTPUT_BITS:
                raise BenchError(f"reset test: point {name} read {bits} output bits, not {OUTPUT_BITS}")
            if unknown > bits:
                raise BenchError(f"reset test: point {name} has {unknown} unknown of {bits} bits")
            points[name] = unknown
        elif line.startswith("unknown output bits"):
            match = UNKNOWN.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable total: {line}")
            if total is not None:
                raise BenchError("reset test: total printed twice")
            total = int(match.group(1))
    if total is None:
        raise BenchError("reset test: no total of unknown bits, so the test did not finish")
    if not points:
        raise BenchError("reset test: no point was checked")
    if total != sum(points.values()):
        raise BenchError(f"reset test: total {total} is not the sum {sum(points.values())} of its points")
    return total


def read_reset_levels(text):
    """Output bits that are not 0 at the reset test's points in reset, with the total that closes them."""
    points = {}
    total = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("reset point"):
            match = RESET_POINT.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable reset point line: {line}")
            name, raised, bits = match.group(1), int(match.group(2)), int(match.group(3))
            if total is not None:
                raise BenchError(f"reset test: reset point {name} after the total")
            if name in points:
                raise BenchError(f"reset test: reset point {name} printed twice")
            if bits != OUTPUT_BITS:
                raise BenchError(f"reset test: reset point {name} read {bits} output bits, not {OUTPUT_BITS}")
            if raised > bits:
                raise BenchError(f"reset test: reset point {name} has {raised} of {bits} bits not 0")
            points[name] = raised
        elif line.startswith("output bits not 0"):
            match = RAISED.match(line)
            if not match:
                raise BenchError(f"reset test: unreadable total: {line}")
            if total is not None:
                raise BenchError("reset test: total of bits not 0 printed twice")
            total = int(match.group(1))
    if total is None:
        raise BenchError("reset test: no total of bits not 0 in reset, so the test did not finish")
    if not points:
        raise BenchError("reset test: no point was taken in reset")
    if total != sum(points.values()):
        raise BenchError(f"reset test: total {total} is not the sum {sum(points.values())} of its reset points")
    return total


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
