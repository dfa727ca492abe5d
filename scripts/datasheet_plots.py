#!/usr/bin/env python3
"""Writes the datasheet's plots from the files that a signoff run's model bench and a macro run left."""
import argparse
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_metrics  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100


def footnote(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color="0.4")


def linearity(runs, corner, out, source):
    """DNL and INL of the draw that sets the 99.7th percentile."""
    with open(os.path.join(runs, "model", corner, "model_draws.txt")) as handle:
        draws = adc_metrics.read_draws(handle.read())
    worst = [abs(adc_metrics.worst_dnl(adc_metrics.transition_levels(caps))[0]) for caps in draws]
    target = adc_metrics.percentile(worst, 99.7)
    index = worst.index(target)
    levels = adc_metrics.transition_levels(draws[index])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(range(1, 1023), adc_metrics.dnl(levels), linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(range(1, 1024), adc_metrics.inl(levels), linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model at {corner}, extracted array, draw {index} of {len(draws)}: "
                  f"worst DNL {target:.2f} LSB (99.7th percentile)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    footnote(figure, f"scripts/datasheet_plots.py, model bench files of {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def spectrum(runs, corner, out, source):
    """Output spectrum of the draw with the lowest SNDR."""
    with open(os.path.join(runs, "model", corner, "model_tone.txt")) as handle:
        tones = adc_metrics.read_tones(handle.read())
    sndr = [adc_metrics.sndr_db(codes, tone_bin) for tone_bin, codes in tones]
    index = sndr.index(adc_metrics.lowest(sndr))
    tone_bin, codes = tones[index]
    bins, power = adc_metrics.spectrum(codes)
    frequency_khz = numpy.asarray(bins) * 1000.0 / len(codes)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency_khz, power, linewidth=0.6)
    axis.set_xlabel("frequency (kHz), 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Model at {corner}, {len(codes)} samples, tone at {tone_bin * 1000.0 / len(codes):.1f} kHz, "
                   f"draw {index} of {len(tones)}: SNDR {sndr[index]:.1f} dB", fontsize=9)
    footnote(figure, f"scripts/datasheet_plots.py, model bench files of {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def wake_file(folder):
    """The one wake.txt under a macro bench's run folder (signoff names its folder by corner and --at)."""
    found = sorted(glob.glob(os.path.join(folder, "*", "wake.txt")))
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} wake.txt files, where one macro run with wake_plot=1 writes one")
    return found[0]


def wake(path, corner, out, source):
    """Wake-up and trim search of the whole macro on transistors."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * 10:
        raise ValueError(f"{path}: expected 10 time and value column pairs")
    time_us = data[:, 0] * 1e6
    ready, valid, top, vcm = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    trim_bits = [data[:, 9 + 2 * index] for index in range(6)]
    supply = max(ready.max(), valid.max())
    trim = sum((bit > supply / 2) * 2 ** (5 - index) for index, bit in enumerate(trim_bits))

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(time_us, (top - vcm) * 1000, linewidth=0.6)
    upper.set_ylabel("top - vcm (mV)")
    upper.set_ylim(-60, 60)
    middle.step(time_us, trim, where="post", linewidth=0.8)
    middle.set_ylabel("trim code")
    lower.plot(time_us, ready, label="ready", linewidth=0.8)
    lower.plot(time_us, valid, label="valid", linewidth=0.8)
    lower.set_ylabel("V")
    lower.set_xlabel("time (us), pd released at 0.2 us")
    lower.legend(loc="upper left", fontsize=7)
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(0, 4)
    upper.set_title(f"Whole macro on transistors at {corner}, extracted array: wake-up, trim search, "
                    "first conversions", fontsize=9)
    footnote(figure, f"scripts/datasheet_plots.py, macro bench waveform of {source}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="a signoff run's spec folder, e.g. build/signoff/hurrywake/spec")
    parser.add_argument("--wake", required=True,
                        help="the macro bench's folder of a run with wake_plot=1, e.g. build/plots/spec/macro")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--source", default="a signoff run", help="the run of the model plots' footnotes")
    parser.add_argument("--wake-source", default="the macro run of make plots",
                        help="the run of the wake-up plot's footnote")
    args = parser.parse_args()
    try:
        linearity(args.runs, args.corner, os.path.join(args.out, "model_linearity.png"), args.source)
        spectrum(args.runs, args.corner, os.path.join(args.out, "model_spectrum.png"), args.source)
        wake(wake_file(args.wake), args.corner, os.path.join(args.out, "macro_wake.png"), args.wake_source)
    except (OSError, ValueError, IndexError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
