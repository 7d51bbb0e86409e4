#!/usr/bin/env python3
"""Plot of THD against amplitude on transistors."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import ngdata  # noqa: E402
import thd  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot THD against output amplitude from thdamp runs.")
    parser.add_argument("runs", help="folder holding one thdamp run folder per amplitude")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="tahr-gain THD against amplitude", help="plot title")
    arguments = parser.parse_args(argv)

    # measure every run's held samples as the thdamp bench does
    points = []
    folders = sorted(pathlib.Path(arguments.runs).glob("*/thdamp.dat"))
    if not folders:
        print(f"plot_thdamp: error: no thdamp.dat under {arguments.runs}", file=sys.stderr)
        return 1
    for path in folders:
        settings = argparse.Namespace(tran=str(path), freq=10e3, fs=1e6, first=80e-6, count=500, out="out")
        try:
            figures = dict(thd.compute(settings, lambda line: None))
        except ngdata.DataError as error:
            print(f"plot_thdamp: error: {error}", file=sys.stderr)
            return 1
        print(f"plot_thdamp: {path.parent.name}: {figures['fund_vpp']:.3f} Vpp, {figures['thd_dbc']:.1f} dBc")
        points.append((figures["fund_vpp"], figures["thd_dbc"]))
    points.sort()

    # THD against the differential output swing, limits marked
    figure, axis = plot.subplots(figsize=(6.8, 3.2), dpi=100)
    axis.plot([p[0] for p in points], [p[1] for p in points], "o-", color="tab:red", markersize=4)
    axis.axhline(-60, color="0.4", linestyle="--", linewidth=0.8)
    axis.axhline(-70, color="0.4", linestyle=":", linewidth=0.8)
    axis.axvline(1.2, color="0.6", linewidth=0.8)
    axis.text(1.21, 0.95, "full scale", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
    axis.set_xscale("log")
    axis.set_xticks([p[0] for p in points])
    axis.set_xticklabels([f"{p[0]:.2g}" for p in points])
    axis.minorticks_off()
    axis.set_xlabel("differential output (Vpp)")
    axis.set_ylabel("THD (dBc)")
    axis.set_title(arguments.title, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()

    # write the picture
    figure.savefig(arguments.png)
    print(f"plot_thdamp: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
