"""Read sequence and pin stimulus for the read benches."""

import argparse
import json
import pathlib

from drover.table import ROWS, WORDS

WARMUP = [62, 63]
ADDRESS_BITS = 6
SWING = 0.3
EDGE_FULL = 20e-12 / 0.6      # 20 ps from 20 % to 80 %
ADDRESS_DELAY = 30e-12        # after the rising clock edge
START = 0.5e-9                # first rising clock edge


def read_sequence():
    """Warm-up reads, the ascending sweep, then 8r+7, 8r, 8r+3, 8r+4 for every row."""
    reads = list(WARMUP) + list(range(WORDS))
    for row in range(ROWS):
        reads += [8 * row + 7, 8 * row, 8 * row + 3, 8 * row + 4]
    return reads


def timing(frequency, reads=None, warmup=len(WARMUP)):
    period = 1.0 / frequency
    reads = read_sequence() if reads is None else list(reads)
    edges = [START + k * period for k in range(len(reads) + 1)]
    return {
        "frequency": frequency,
        "period": period,
        "start": START,
        "edges": edges,
        "address_times": [edge + ADDRESS_DELAY for edge in edges[:len(reads)]],
        "stop": START + (len(reads) + 1) * period,
        "reads": reads,
        "warmup": warmup,
    }


def _pwl(times, levels):
    """Ramped PWL through the given 50 % points, levels 0 or 1 scaled to the swing."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if before != after:
            points.append((time - EDGE_FULL / 2, before))
            points.append((time + EDGE_FULL / 2, after))
    return " ".join(f"{t * 1e12:.3f}p {SWING * level:.2f}" for t, level in points)


def stimulus_netlist(plan):
    period = plan["period"]
    reads = plan["reads"]
    lines = [f"* read stimulus at {plan['frequency'] / 1e9:g} GHz, written by drover.stimulus; do not edit",
             "vlow pin_low 0 {vdd-0.3}"]

    # clock through 100 ohm
    delay = plan["start"] - EDGE_FULL / 2
    width = period / 2 - EDGE_FULL
    pulse = f"{delay * 1e12:.3f}p {EDGE_FULL * 1e12:.3f}p {EDGE_FULL * 1e12:.3f}p {width * 1e12:.3f}p {period * 1e12:.3f}p"
    lines.append(f"vclk clk_source pin_low PULSE(0 {SWING} {pulse})")
    lines.append(f"vclk_n clk_n_source pin_low PULSE({SWING} 0 {pulse})")
    lines.append("rclk clk_source clk 100")
    lines.append("rclk_n clk_n_source clk_n 100")

    # address bits through 100 ohm
    times = plan["address_times"]
    for index in range(ADDRESS_BITS):
        levels = [(address >> index) & 1 for address in reads]
        inverse = [1 - level for level in levels]
        lines.append(f"va{index} a{index}_source pin_low PWL({_pwl(times, levels)})")
        lines.append(f"va{index}_n a{index}_n_source pin_low PWL({_pwl(times, inverse)})")
        lines.append(f"ra{index} a{index}_source a{index} 100")
        lines.append(f"ra{index}_n a{index}_n_source a{index}_n 100")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outdir", type=pathlib.Path)
    parser.add_argument("--ghz", type=float, nargs="+", default=[4.0, 5.0, 6.0])
    args = parser.parse_args()
    args.outdir.mkdir(parents=True, exist_ok=True)
    for ghz in args.ghz:
        plan = timing(ghz * 1e9)
        name = f"read{ghz:g}g"
        (args.outdir / f"{name}.spice").write_text(stimulus_netlist(plan))
        (args.outdir / f"{name}.json").write_text(json.dumps(plan, indent=1) + "\n")
        print(f"wrote {name}: {len(plan['reads'])} reads, stop {plan['stop'] * 1e9:.3f} ns")


if __name__ == "__main__":
    main()
