# ------------------------------------------------------------------------------
# plot_typ.py  VOUT of the typical regulate run as a PNG
# ------------------------------------------------------------------------------
"""Plots VOUT of the regulate bench's waveform table."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="regulate.txt written by the regulate bench")
    parser.add_argument("png", help="picture to write")
    arguments = parser.parse_args(argv)
    try:
        table = measure.read_table(arguments.table)
        time, vout = measure.column(table, "time"), measure.column(table, "v(vout)")
    except measure.MeasureError as error:
        print(f"plot_typ: error: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot([1e6 * t for t in time], vout, linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("regulate bench at tt: enable, 0.1/10/1 mA load steps, line step")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
