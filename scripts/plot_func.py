#!/usr/bin/env python3
"""Plot of the whole-circuit run through the four gain codes."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import ngdata  # noqa: E402

# code held in each stretch of the func bench, s
CODES = ((0.0, 191e-6, 0), (191e-6, 341e-6, 1), (341e-6, 491e-6, 2), (491e-6, 640e-6, 3))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the func bench's held ADC samples.")
    parser.add_argument("data", help="func.dat from the func bench")
    parser.add_argument("png", help="picture to write")
    arguments = parser.parse_args(argv)

    # read the held samples
    print(f"plot_func: reading {arguments.data}")
    try:
        table = ngdata.read(arguments.data, ["in", "out"])
    except ngdata.DataError as error:
        print(f"plot_func: error: {error}", file=sys.stderr)
        return 1
    time_us = table.scale * 1e6

    # input and output against time, codes shaded
    figure, (top, bottom) = plot.subplots(2, 1, sharex=True, figsize=(7, 4.2), dpi=100)
    top.plot(time_us, table.column("in") * 1e3, color="tab:blue", linewidth=0.8)
    top.set_ylabel("input (mV diff)")
    bottom.plot(time_us, table.column("out"), color="tab:red", linewidth=0.8)
    bottom.set_ylabel("output (V diff)")
    bottom.set_xlabel("time (us)")
    for start, end, code in CODES:
        for axis in (top, bottom):
            axis.axvspan(start * 1e6, end * 1e6, color="0.9" if code % 2 else "0.97", zorder=0)
        top.text((start + end) / 2 * 1e6, 0.9, f"code {code}", transform=top.get_xaxis_transform(),
                 ha="center", fontsize=8)
    top.set_title("tahr-gain, whole circuit at tt: gain codes 0 to 3 with rst at each change", fontsize=9)
    figure.tight_layout()

    # write the picture
    figure.savefig(arguments.png)
    print(f"plot_func: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
