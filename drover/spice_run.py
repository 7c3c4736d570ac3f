"""One ngspice run of a deck in a run folder, failing on any error that ngspice prints."""

import argparse
import os
import pathlib
import re
import subprocess

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small")


class SpiceError(RuntimeError):
    pass


def run_deck(folder, name, deck):
    """Write deck as folder/name.sp, run it in batch mode, keep its log as folder/name.log and return the log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise SpiceError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    return log


def bench_setup(label, description):
    """The header, cell netlist and run folder that signoff gives a command bench, or None after saying why."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print(f"{label}: SIGNOFF_HEADER or SIGNOFF_NETLIST is not set; run this bench through signoff")
        return None
    if args.dir is None:
        print(f"{label}: no run folder (SIGNOFF_DIR or --dir)")
        return None
    folder = args.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder
