#!/usr/bin/env python3
"""The agreement bench: the whole macro on transistors and the model at the six DC inputs of one corner."""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_figures  # noqa: E402
import model_bench  # noqa: E402

LIMIT_LSB = 1                   # the model_agreement row


def differences(transistor_pairs, model_pairs):
    """The model's code less the transistors' at each conversion; both lists must hold the same ideal codes."""
    if len(transistor_pairs) != len(model_pairs) or not transistor_pairs:
        raise ValueError("the two runs hold different numbers of conversions")
    for (ideal_transistor, _), (ideal_model, _) in zip(transistor_pairs, model_pairs):
        if ideal_transistor != ideal_model:
            raise ValueError(f"ideal codes differ: {ideal_transistor} and {ideal_model}")
    return [code_model - code_transistor
            for (_, code_transistor), (_, code_model) in zip(transistor_pairs, model_pairs)]


def largest_difference(transistor_pairs, model_pairs):
    """Largest code difference over the conversions, either sign."""
    return max(abs(difference) for difference in differences(transistor_pairs, model_pairs))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        # The block decks and the whole macro run side by side, one thread each. The six inputs
        # are held at DC, so the sampler deck stops after its first sample and the lag deck is
        # left out (model_bench.sampler).
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            macro_log = pool.submit(model_bench.run_ngspice, "macro", model_bench.deck_text("benches/macro.sp"), folder)
            parameters = model_bench.block_parameters(folder, pool, moving=False)
            log = macro_log.result()
        model_bench.print_parameters(parameters)

        # The transistors are silent in transient, so the model's DC run is noiseless too.
        args = model_bench.noiseless_plusargs(parameters)
        binary = model_bench.build_model(folder)
        model_pairs = macro_figures.read_codes(model_bench.run_model(binary, folder, "dc", args))

        transistor_pairs = macro_figures.read_codes(log)
        signed = differences(transistor_pairs, model_pairs)
    except (model_bench.BenchError, ValueError, OSError, KeyError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    for index, ((_, transistor), (_, model), difference) in enumerate(
            zip(transistor_pairs, model_pairs, signed), start=1):
        print(f"transistor_code_{index} = {transistor}")
        print(f"model_code_{index} = {model}")
        print(f"code_diff_{index} = {difference}")
    largest = largest_difference(transistor_pairs, model_pairs)
    print(f"code_diff_lsb = {largest}")
    print(f"margin_lsb = {LIMIT_LSB - largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
