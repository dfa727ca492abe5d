#!/usr/bin/env python3
"""Minutes of each bench and planted fault of whole signoff runs, summed over their run folders."""
import os
import sys


class RunError(Exception):
    pass


def age(path, later):
    """Seconds from path's last write to later's, which must exist and not be older."""
    if not os.path.isfile(later):
        raise RunError(f"{later} is missing")
    seconds = os.path.getmtime(later) - os.path.getmtime(path)
    if seconds < 0:
        raise RunError(f"{later} is older than {os.path.basename(path)}")
    return seconds


def union_length(intervals):
    """Length of the union of (start, end) intervals."""
    total, reach = 0.0, None
    for start, end in sorted(intervals):
        if reach is None or start > reach:
            total += end - start
            reach = end
        elif end > reach:
            total += end - reach
            reach = end
    return total


def run_seconds(folder):
    """Seconds of one thread that a run folder's simulations took.

    A deck that signoff runs itself: from the command line it writes before the run to the last
    line of run.log. A command bench (command.log.cmd): each deck it ran, NAME.sp to NAME.log,
    one thread each and perhaps side by side, plus the command's own time outside every deck."""
    if os.path.isfile(os.path.join(folder, "run.log.cmd")):
        return age(os.path.join(folder, "run.log.cmd"), os.path.join(folder, "run.log"))
    command = os.path.join(folder, "command.log.cmd")
    if not os.path.isfile(command):
        raise RunError(f"{folder}: neither run.log.cmd nor command.log.cmd")
    wall = age(command, os.path.join(folder, "command.log"))
    intervals = []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".sp"):
            deck = os.path.join(folder, name)
            seconds = age(deck, deck[:-3] + ".log")
            start = os.path.getmtime(deck)
            intervals.append((start, start + seconds))
    decks = sum(end - start for start, end in intervals)
    return decks + max(wall - union_length(intervals), 0.0)


def bench_runs(spec):
    """{bench: [seconds of each run]} for one spec folder."""
    if not os.path.isdir(spec):
        raise RunError(f"{spec} is missing")
    benches = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if os.path.isdir(folder):
                benches.setdefault(bench, []).append(run_seconds(folder))
    if not benches:
        raise RunError(f"{spec} holds no run folder")
    return benches


def collect(root):
    """Rows (name, runs, seconds) of one configuration's run: its benches, then its faults."""
    name = os.path.basename(os.path.normpath(root))
    rows = [(f"{name} {bench}", len(times), sum(times))
            for bench, times in bench_runs(os.path.join(root, "spec")).items()]
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            spec = os.path.join(faults, fault, "run", "spec")
            if not os.path.isdir(spec):
                continue
            times = [seconds for runs in bench_runs(spec).values() for seconds in runs]
            rows.append((f"{name} fault {fault}", len(times), sum(times)))
    return rows


def table(rows):
    width = max(len(name) for name, _, _ in rows + [("total", 0, 0)])
    lines = [f"{'runs of':<{width}}  count  minutes"]
    lines += [f"{name:<{width}}  {runs:5d}  {seconds / 60:7.1f}" for name, runs, seconds in rows]
    lines.append(f"{'total':<{width}}  {sum(runs for _, runs, _ in rows):5d}"
                 f"  {sum(seconds for _, _, seconds in rows) / 60:7.1f}")
    return "\n".join(lines)


def main(roots):
    if not roots:
        print("usage: ci_minutes.py SIGNOFF_FOLDER...", file=sys.stderr)
        return 2
    try:
        rows = [row for root in roots for row in collect(root)]
    except (RunError, OSError) as error:
        print(f"ci_minutes: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
