"""Reset test of the phase accumulator in Icarus Verilog."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

from drover.logic_reference import LATENCY

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["logic/tb/logic_reset.sv", "logic/phase_accumulator.sv"]
SUMMARY = re.compile(r"^logic_reset done: (\d+) clocks checked, (\d+) unknown output bits$")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = os.environ.get("SIGNOFF_DIR", "build/logic/reset")
    parser.add_argument("--dir", type=pathlib.Path, default=pathlib.Path(default), help="run folder")
    args = parser.parse_args()
    folder = args.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"reset test failed: {tool} is not on PATH")
            return 1

    # compile the test
    print(f"compiling the reset test in {folder}", flush=True)
    executable = folder / "logic_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), *[str(ROOT / source) for source in SOURCES]]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, end="")
        print(f"reset test failed: iverilog exited with code {result.returncode}")
        return 1

    # run and echo the test
    print(f"running the reset test with a pipeline latency of {LATENCY} word clocks", flush=True)
    result = subprocess.run(["vvp", "-n", str(executable), f"+latency={LATENCY}"], capture_output=True, text=True,
                            cwd=folder)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    summary = None
    for line in (result.stdout + result.stderr).splitlines():
        print(line)
        summary = SUMMARY.match(line) or summary
    if result.returncode != 0 or summary is None:
        print(f"reset test failed: vvp exited with code {result.returncode}"
              + ("" if summary else " and without its summary line"))
        return 1
    print(f"unknown_outputs = {summary[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
