#!/usr/bin/env python3
"""Further streams of the model's DNL draws, on the array that one model bench run measured."""
import argparse
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402

# $dist_normal walks one generator, x -> 69069 x + 1 mod 2^32, from its seed. Stream k starts
# k * STREAM_STEPS steps past the model bench's own seed, and 1000 draws of the array take about
# 2.6 million steps, so no stream overlaps another. Seeds that differ only in their high bits
# would give streams whose low bits agree at every step, hence a step that is not a power of two.
BENCH_SEED = 1000
STREAM_STEPS = 100_000_007
SEEDS = [
    1422149691, 1030659258, 1400662421, -1224636996, -1157371425,
    88149870, 26946457, -1225574832, 936275267, -2013347102,
]
LCG_MULTIPLIER = 69069
LCG_INCREMENT = 1
LCG_MODULUS = 1 << 32


def lcg_jump(seed, steps):
    """The generator's state the given number of steps past seed, as a signed 32-bit integer."""
    multiplier, increment = LCG_MULTIPLIER, LCG_INCREMENT
    total_multiplier, total_increment = 1, 0
    while steps:
        if steps & 1:
            total_multiplier = total_multiplier * multiplier % LCG_MODULUS
            total_increment = (total_increment * multiplier + increment) % LCG_MODULUS
        increment = increment * (multiplier + 1) % LCG_MODULUS
        multiplier = multiplier * multiplier % LCG_MODULUS
        steps >>= 1
    state = (total_multiplier * (seed % LCG_MODULUS) + total_increment) % LCG_MODULUS
    return state - LCG_MODULUS if state >= LCG_MODULUS // 2 else state


def spread(figures):
    """Lowest, highest and mean of the streams' figures."""
    if not figures:
        raise ValueError("no stream figures")
    return min(figures), max(figures), statistics.fmean(figures)


def report(corner, bench_figure, figures):
    """The text file's lines: the model bench's own stream, each further stream, their spread."""
    lowest, highest, mean = spread([figure for _, figure in figures])
    lines = [f"corner = {corner}",
             f"draws_per_stream = {model_bench.DNL_DRAWS}",
             f"bench_seed = {BENCH_SEED}",
             f"bench_dnl_p997_lsb = {bench_figure:.4f}"]
    lines += [f"stream {index} seed {seed} dnl_p997_lsb = {figure:.4f}"
              for index, (seed, figure) in enumerate(figures, start=1)]
    lines += [f"streams = {len(figures)}",
              f"streams_min_lsb = {lowest:.4f}",
              f"streams_max_lsb = {highest:.4f}",
              f"streams_mean_lsb = {mean:.4f}"]
    return "\n".join(lines) + "\n"


def stream_figure(binary, folder, args, seed, vref):
    os.makedirs(folder, exist_ok=True)
    text = model_bench.run_model(binary, folder, "draws",
                                 args + [f"+draws={model_bench.DNL_DRAWS}", f"+mismatch_seed={seed}"])
    worst = model_bench.worst_dnl_of_draws(text, vref)
    return model_bench.adc_metrics.percentile(worst, model_bench.DNL_PERCENTILE)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a model bench's run folder at one corner, e.g. build/dnl_streams/tt/spec/model/tt")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, help="the text file of the figures")
    args = parser.parse_args()
    folder = os.path.join(os.path.dirname(os.path.abspath(args.out)), "streams")
    try:
        for index, seed in enumerate(SEEDS, start=1):
            if lcg_jump(BENCH_SEED, index * STREAM_STEPS) != seed:
                raise model_bench.BenchError(f"seed {seed} is not {index} stream steps past {BENCH_SEED}")
        with open(os.path.join(args.run, "cells.spice")) as handle:
            netlist_text = handle.read()
        with open(os.path.join(args.run, "capacitance.log")) as handle:
            array = model_bench.array_parameters(handle.read(), netlist_text)
        vref = 1.0              # DNL in LSB does not depend on it
        model_args = model_bench.array_plusargs(array)
        os.makedirs(folder, exist_ok=True)
        binary = model_bench.build_model(folder)

        # The bench's seed, redrawn here, must give the bench's figure, or the array read back is not its own.
        with open(os.path.join(args.run, "model_draws.txt")) as handle:
            bench_figure = model_bench.adc_metrics.percentile(
                model_bench.worst_dnl_of_draws(handle.read(), vref), model_bench.DNL_PERCENTILE)
        again = stream_figure(binary, os.path.join(folder, f"seed_{BENCH_SEED}"), model_args, BENCH_SEED, vref)
        if abs(again - bench_figure) > 1e-3:
            raise model_bench.BenchError(
                f"the bench's seed gives {again:.4f} LSB here and {bench_figure:.4f} LSB in its run")

        figures = []
        for seed in SEEDS:
            figure = stream_figure(binary, os.path.join(folder, f"seed_{seed}"), model_args, seed, vref)
            figures.append((seed, figure))
        text = report(args.corner, bench_figure, figures)
    except (model_bench.BenchError, ValueError, OSError, KeyError) as error:
        print(f"dnl_streams: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
