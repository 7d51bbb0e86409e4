#!/usr/bin/env python3
"""Plot of the start-up under signal."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import ngdata  # noqa: E402

# supply ramp of the startup bench, s
RAMP = 10e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the startup bench's held ADC samples.")
    parser.add_argument("data", help="startup.dat from the startup bench")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="tahr-gain start-up", help="plot title")
    parser.add_argument("--end", type=float, default=120e-6, help="last time shown, s")
    arguments = parser.parse_args(argv)

    # read the held samples
    print(f"plot_startup: reading {arguments.data}")
    try:
        table = ngdata.read(arguments.data, ["outp", "outn", "ref"])
    except ngdata.DataError as error:
        print(f"plot_startup: error: {error}", file=sys.stderr)
        return 1
    shown = table.scale <= arguments.end
    time_us = table.scale[shown] * 1e6

    # both outputs and vcm against time, supply ramp shaded
    figure, axis = plot.subplots(figsize=(7, 3.2), dpi=100)
    axis.axvspan(0, RAMP * 1e6, color="0.9", zorder=0)
    axis.text(RAMP * 0.5e6, 0.97, "vdd ramp", transform=axis.get_xaxis_transform(), ha="center",
              va="top", fontsize=8)
    axis.plot(time_us, table.column("outp")[shown], color="tab:red", linewidth=0.8, label="outp")
    axis.plot(time_us, table.column("outn")[shown], color="tab:blue", linewidth=0.8, label="outn")
    axis.plot(time_us, table.column("ref")[shown], color="0.3", linewidth=0.8, linestyle="--",
              label="vcm")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("ADC sample (V)")
    axis.set_xlim(0, arguments.end * 1e6)
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()

    # write the picture
    figure.savefig(arguments.png)
    print(f"plot_startup: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
