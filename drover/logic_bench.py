"""Logic bench: the phase accumulator and the ROM model in Verilator."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from drover import logic_reference
from drover.model_table import table_include

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["logic/tb/logic_bench.sv", "logic/phase_accumulator.sv", "model/drover_rom.sv"]
SUMMARY = re.compile(r"^logic_bench done: (\d+) words, (\d+) checks, (\d+) failures$")
BUILD_JOBS = 2


class BenchError(Exception):
    pass


def expected_checks(words, cycles):
    """Accumulator, four lane outputs and four ROM outputs per word clock."""
    return len(words) * cycles * (1 + 2 * logic_reference.LANES)


def build(folder):
    """Write the table include and build the bench in `folder`, which returns the executable."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    (folder / "drover_rom_table.svh").write_text(table_include())
    command = ["verilator", "--binary", "--timing", "-j", str(BUILD_JOBS), "--timescale", "1ps/1fs",
               "--top-module", "logic_bench", f"-I{folder}", "--Mdir", str(folder / "obj"), "-o", "logic_bench",
               *[str(ROOT / source) for source in SOURCES]]
    log = folder / "build.log"
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BenchError(f"verilator failed with exit code {result.returncode}, see {log}:\n{tail}")
    return folder / "obj" / "logic_bench"


def run(executable, reference, dump=None, echo=True):
    """Run the bench and return (words, checks, failures) from its last line."""
    command = [str(executable), f"+reference={reference}"]
    if dump is not None:
        command.append(f"+dump={dump}")
    summary = None
    log = executable.parent.parent / "run.log"
    with log.open("w") as kept, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True, cwd=executable.parent) as process:
        for line in process.stdout:
            kept.write(line)
            line = line.rstrip("\n")
            # keep Verilator's closing report in the log only
            if echo and not line.startswith("- "):
                print(line, flush=True)
            match = SUMMARY.match(line)
            if match:
                summary = tuple(int(value) for value in match.groups())
    if process.returncode != 0:
        raise BenchError(f"bench exited with code {process.returncode}, see {log}")
    if summary is None:
        raise BenchError("bench ended without its summary line")
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", "build/logic/bench")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(default), help="run folder")
    parser.add_argument("--words", type=int, nargs="+", default=list(logic_reference.WORDS),
                        help="frequency control words")
    parser.add_argument("--cycles", type=int, default=logic_reference.CYCLES, help="word clocks per word")
    args = parser.parse_args()
    if not all(0 <= word < 256 for word in args.words):
        parser.error("frequency control words run from 0 to 255")
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")
    folder = args.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        reference = logic_reference.write(folder / "reference.txt", args.words, args.cycles)
        print(f"reference: {len(args.words)} words, {args.cycles} word clocks each, in {reference}", flush=True)

        print(f"building the logic bench in {folder}", flush=True)
        executable = build(folder)

        print("running the logic bench", flush=True)
        words, checks, failures = run(executable, reference)
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}")
        return 1

    # Compare the bench's own counts with the reference, because a bench that stops early would report no failure.
    expected = expected_checks(args.words, args.cycles)
    if words != len(args.words) or checks != expected:
        print(f"logic bench failed: ran {words} words and {checks} checks, expected {len(args.words)} and {expected}")
        return 1
    print(f"{checks} checks over {words} words")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
