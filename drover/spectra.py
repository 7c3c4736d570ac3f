"""Output spectra of the synthesizer from the accumulator and the ROM model."""

import argparse
import math
import pathlib
import sys

import numpy as np

from drover import logic_reference
from drover.logic_bench import BenchError, build, run

WORDS = (1, 18, 37, 127)
SAMPLES = 4096
RATE = 4e9
PHASES = 256

# A spur below the carrier by more than this is taken as numerical noise.
FLOOR_DBC = -300.0


def carrier_bin(frequency, samples):
    """FFT bin of the carrier of word `frequency`, folded into the first Nyquist zone."""
    if frequency * samples % PHASES:
        raise ValueError(f"a record of {samples} samples holds no whole number of periods of word {frequency}")
    index = frequency * samples // PHASES % samples
    return min(index, samples - index)


def spectrum_dbc(values, carrier):
    """Power of every bin from DC to half the rate, in dB below the carrier bin."""
    power = np.abs(np.fft.rfft(np.asarray(values, dtype=float))) ** 2
    if power[carrier] == 0:
        raise ValueError(f"no power in the carrier bin {carrier}")
    relative = np.maximum(power / power[carrier], 10 ** (FLOOR_DBC / 10))
    return 10 * np.log10(relative)


def sfdr_dbc(values, carrier):
    """Carrier over the largest other bin, DC included, and that bin."""
    spectrum = spectrum_dbc(values, carrier)
    spectrum[carrier] = -math.inf
    spur = int(np.argmax(spectrum))
    return -float(spectrum[spur]), spur


def read_dump(path):
    """Signed outputs per word from the bench's dump, in table steps."""
    sequences = {}
    expected = {}
    current = None
    with open(path) as dump:
        for number, line in enumerate(dump, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "word":
                if len(fields) != 3:
                    raise ValueError(f"{path}:{number}: unreadable word line: {line.strip()}")
                current = int(fields[1])
                expected[current] = int(fields[2])
                sequences[current] = []
                continue
            if current is None or len(fields) != 1:
                raise ValueError(f"{path}:{number}: unreadable line: {line.strip()}")
            value = int(fields[0])
            if value % 2 == 0 or abs(value) > 15:
                raise ValueError(f"{path}:{number}: {value} is no signed table output")
            sequences[current].append(value / 2)
    if not sequences:
        raise ValueError(f"{path}: no word in the dump")
    for frequency, values in sequences.items():
        if len(values) != expected[frequency]:
            raise ValueError(f"{path}: word {frequency} has {len(values)} samples, expected {expected[frequency]}")
    return {frequency: np.array(values) for frequency, values in sequences.items()}


def model_sequences(folder, words, samples):
    """Run the logic bench with its dump and return the model's output per word."""
    folder.mkdir(parents=True, exist_ok=True)
    reference = logic_reference.write(folder / "reference.txt", words, samples // logic_reference.LANES)
    print(f"building the logic bench in {folder}", flush=True)
    executable = build(folder)
    print(f"running {len(words)} words of {samples} samples", flush=True)
    dump = folder / "output.txt"
    _, _, failures = run(executable, reference, dump=dump)
    print(f"logic bench failures: {failures}")
    return read_dump(dump)


def compare(words, samples, model):
    results = []
    for frequency in words:
        if frequency not in model:
            raise ValueError(f"word {frequency} is missing from the model's output")
        carrier = carrier_bin(frequency, samples)
        ideal = np.array(logic_reference.sequence(frequency, samples))
        sfdr, spur = sfdr_dbc(model[frequency], carrier)
        ideal_sfdr, ideal_spur = sfdr_dbc(ideal, carrier)
        results.append({
            "word": frequency,
            "carrier": carrier,
            "model": model[frequency],
            "ideal": ideal,
            "sfdr": sfdr,
            "spur": spur,
            "ideal_sfdr": ideal_sfdr,
            "ideal_spur": ideal_spur,
            "differing": int(np.count_nonzero(model[frequency] != ideal)),
        })
    return results


def report(results, samples):
    lines = []
    for result in results:
        word = result["word"]
        spur = result["spur"] * RATE / samples / 1e6
        carrier = result["carrier"] * RATE / samples / 1e6
        same = "equals" if result["differing"] == 0 else "differs from"
        lines += [
            f"# F{word}: carrier {carrier:.3f} MHz, largest spur {spur:.3f} MHz; "
            f"the model's sequence {same} the ideal one in {samples - result['differing']} of {samples} samples",
            f"sfdr_dbc_F{word} = {result['sfdr']:.3f}",
            f"ideal_sfdr_dbc_F{word} = {result['ideal_sfdr']:.3f}",
            f"differing_samples_F{word} = {result['differing']}",
        ]
    return lines


def figure(path, results, samples):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = 2
    rows = math.ceil(len(results) / columns)
    fig, axes = plt.subplots(rows, columns, figsize=(9, 3 * rows), dpi=100, sharex=True, sharey=True,
                             squeeze=False)
    bottom = -80.0
    for axis, result in zip(axes.flat, results):
        frequencies = np.arange(samples // 2 + 1) * RATE / samples / 1e9
        model = spectrum_dbc(result["model"], result["carrier"])
        ideal = spectrum_dbc(result["ideal"], result["carrier"])
        shown = model > bottom
        axis.vlines(frequencies[shown], bottom, model[shown], color="tab:blue", linewidth=1, label="model")
        shown = ideal > bottom
        axis.plot(frequencies[shown], ideal[shown], "o", markersize=4, markerfacecolor="none", color="tab:orange",
                  label="ideal table")
        axis.set_title(f"F = {result['word']}: SFDR {result['sfdr']:.1f} dBc (ideal {result['ideal_sfdr']:.1f})",
                       fontsize=9)
        axis.set_ylim(bottom, 5)
        axis.grid(True, alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("frequency (GHz)")
    for axis in axes[:, 0]:
        axis.set_ylabel("dBc")
    for axis in list(axes.flat)[len(results):]:
        axis.set_visible(False)
    axes[0][0].legend(fontsize=8, loc="upper right")
    fig.suptitle(f"Output spectra at {RATE / 1e9:.0f} GS/s, {samples} samples, from the ROM model", fontsize=10)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/spectra"), help="run folder")
    parser.add_argument("--figure", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--words", type=int, nargs="+", default=list(WORDS), help="frequency control words")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="record length, a multiple of 256 (65536 for a long record)")
    args = parser.parse_args()
    if not all(0 <= word < 256 for word in args.words):
        parser.error("frequency control words run from 0 to 255")
    if args.samples < PHASES or args.samples % PHASES:
        parser.error("--samples must be a positive multiple of 256")
    folder = args.out.resolve()

    try:
        model = model_sequences(folder / "bench", args.words, args.samples)
        results = compare(args.words, args.samples, model)
    except (BenchError, OSError, ValueError) as error:
        print(f"spectra failed: {error}")
        return 1

    lines = report(results, args.samples)
    for line in lines:
        print(line)
    text = folder / "spectra.txt"
    text.write_text(f"# output spectra from the ROM model, written by drover.spectra ({args.samples} samples)\n"
                    + "\n".join(lines) + "\n")
    print(f"wrote {text}")
    if args.figure:
        figure(args.figure, results, args.samples)
        print(f"wrote {args.figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
