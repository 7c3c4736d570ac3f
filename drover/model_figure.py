"""Datasheet figure of the model against the transistors."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt

from drover.figures import COLORS, DPI, SIZE, parse_run, save

COLUMNS = ["before", "after", "plane", "transistors_ps", "model_ps"]


def read_transitions(folder):
    """Rows of one corner's model_transitions.csv, as written by the model bench."""
    path = folder / "model_transitions.csv"
    try:
        with path.open() as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not rows or list(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: expected the columns {', '.join(COLUMNS)}")
    try:
        return [(int(row["before"]), int(row["after"]), int(row["plane"]), float(row["transistors_ps"]),
                 float(row["model_ps"])) for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable row: {error}") from error


def draw(runs, path, sources):
    figure, axes = plt.subplots(figsize=SIZE)
    labels = None
    for corner, rows in runs:
        names = [f"{before}>{after}\nplane {plane}" for before, after, plane, _, _ in rows]
        if labels is None:
            labels = names
        elif names != labels:
            raise ValueError(f"{corner}: its transitions differ from the first corner's")
        positions = range(len(rows))
        color = COLORS.get(corner, "black")
        axes.plot(positions, [row[3] for row in rows], "o", color=color, label=f"{corner}, transistors")
        axes.plot(positions, [row[4] for row in rows], "x--", color=color, lw=0.8, label=f"{corner}, model")
    axes.set_xticks(range(len(labels)), labels, fontsize=7)
    axes.set_ylabel("access (ps)")
    axes.set_title("Model against the whole ROM with plane 0 extracted, 4 GHz")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    save(figure, path, "model", sources, "drover.model_figure")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=parse_run, action="append", required=True, metavar="CORNER=FOLDER",
                        help="a corner's model bench folder; give one --run per corner")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/figures/model_access.png"))
    args = parser.parse_args()
    try:
        runs = []
        for corner, folder in args.run:
            print(f"reading {corner}: {folder}")
            runs.append((corner, read_transitions(folder)))
        args.out.parent.mkdir(parents=True, exist_ok=True)
        draw(runs, args.out, [str(folder / "model_transitions.csv") for _, folder in args.run])
    except (OSError, ValueError) as error:
        print(f"model figure failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
