"""Write the stored table of the SystemVerilog model."""

import argparse
import pathlib

from drover.table import PLANES, TABLE, WORDS


def table_include():
    words = ", ".join(f"3'd{word}" for word in TABLE)
    return ("// Stored words of drover-rom, written by drover.model_table from drover/table.py; do not edit\n"
            f"localparam int WORDS = {WORDS};\n"
            f"localparam int PLANES = {PLANES};\n"
            f"localparam logic [PLANES-1:0] TABLE [WORDS] = '{{{words}}};\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(table_include())
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
