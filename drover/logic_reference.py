"""Expected outputs of the phase accumulator and the ROM."""

import argparse
import pathlib

from drover.table import TABLE

LANES = 4
WORDS = (1, 2, 3, 37, 64, 85, 127, 128, 129, 254, 255)

# Every lane phase repeats after at most 64 word clocks, so 128 wrap every word at least twice.
CYCLES = 128

# The pipelined accumulator puts out a word's addresses and signs 16 word clocks after it samples the word's
# frequency and reset; logic/phase_accumulator.sv gives the same number.
LATENCY = 16

HEADER = ("# drover-rom logic reference, written by drover.logic_reference; do not edit\n"
          "# latency <word clocks from input to output>, then per word: word <frequency> <word clocks>, "
          "then per word clock: cycle, accumulator, and per lane: phase address sign magnitude\n")


def fold(phase):
    """Sign bit and ROM address of an 8-bit phase."""
    sign = phase >> 7 & 1
    address = ~phase & 63 if phase >> 6 & 1 else phase & 63
    return sign, address


def output(phase):
    """Signed synthesizer output of a phase, in table steps."""
    sign, address = fold(phase)
    value = TABLE[address] + 0.5
    return -value if sign else value


def lane_phases(frequency, cycle):
    """Phases of the four lanes for the word sampled `cycle` word clocks after reset, at the outputs LATENCY later."""
    return [(LANES * frequency * cycle + lane * frequency) % 256 for lane in range(LANES)]


def sequence(frequency, samples):
    """Signed output at the ROM clock, lane 0 of word clock 0 first."""
    return [output(frequency * index % 256) for index in range(samples)]


def word_block(frequency, cycles):
    lines = [f"word {frequency} {cycles}"]
    for cycle in range(cycles):
        accumulator = LANES * frequency * (cycle + 1) % 256
        fields = [cycle, accumulator]
        for phase in lane_phases(frequency, cycle):
            sign, address = fold(phase)
            fields += [phase, address, sign, TABLE[address]]
        lines.append(" ".join(str(field) for field in fields))
    return "\n".join(lines) + "\n"


def write(path, words=WORDS, cycles=CYCLES):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(HEADER + f"latency {LATENCY}\n" + "".join(word_block(frequency, cycles) for frequency in words))
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--words", type=int, nargs="+", default=list(WORDS))
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    write(args.output, args.words, args.cycles)
    print(f"wrote {args.output}: {len(args.words)} words, {args.cycles} word clocks each")


if __name__ == "__main__":
    main()
