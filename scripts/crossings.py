#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the supply, temperature and passive ranges."""
import concurrent.futures
import os
import subprocess
import sys

# CROSSINGS
# process, supply, temperature, passives (res, cap and hbt)
CROSSINGS = {
    "ss_hot": ("ss", 1.08, 95, "wcs"),
    "ff_low_hot": ("ff", 1.08, 95, "bcs"),
    "ss_bcs": ("ss", 1.08, -40, "bcs"),
    "ff_wcs": ("ff", 1.32, 95, "wcs"),
}

# BENCHES
# one short bench for each block, with the configuration that holds it
BENCHES = [
    ("bias", "signoff/hurrywake.toml", "startup"),
    ("sampler", "signoff/hurrywake.toml", "sampler"),
    ("comparator", "signoff/hurrywake.toml", "comparator"),
    ("cdac", "signoff/cdac.toml", "cdac"),
]


def corner_block(name, process, vdd, temp, passives):
    return (f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\n'
            'params = {vref = 1.0, vcm = 0.5}\n')


def crossing_config(source, folder):
    """Copies a configuration with the crossings added to its corners."""
    with open(source) as handle:
        text = handle.read()
    corners = "\n".join(corner_block(name, *values) for name, values in CROSSINGS.items())
    path = os.path.join(folder, os.path.basename(source))
    with open(path, "w") as handle:
        handle.write(text.rstrip("\n") + "\n\n# CROSSINGS\n" + corners)
    return path


def run_one(config, bench, crossing, out):
    folder = os.path.join(out, f"{bench}_{crossing}")
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0",
               "--out", folder, "-j", "1"]
    run = subprocess.run(command, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(folder + ".log", "w") as handle:
        handle.write(log)
    return run.returncode, log.strip().splitlines()


def crossing_configs(out):
    """Writes each configuration of BENCHES with the crossings added; returns their paths by source."""
    os.makedirs(out, exist_ok=True)
    sources = dict.fromkeys(source for _, source, _ in BENCHES)
    return {source: crossing_config(source, out) for source in sources}


def main(out, workers=4):
    configs = crossing_configs(out)
    jobs = [(block, bench, crossing, configs[source])
            for block, source, bench in BENCHES for crossing in CROSSINGS]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_one, config, bench, crossing, out)
                   for _, bench, crossing, config in jobs]
        results = [future.result() for future in futures]

    failed = 0
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        for (block, bench, crossing, _), (code, lines) in zip(jobs, results):
            status = "ran" if code == 0 else f"failed ({code})"
            failed += code != 0
            print(f"{block:<11} {bench:<11} {crossing:<11} {status}")
            handle.write(f"== {block} {bench} {crossing} {status}\n" + "\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--config-only"]:
        print("\n".join(crossing_configs(sys.argv[2]).values()))
        sys.exit(0)
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
