#!/usr/bin/env python3
"""Lower -3 dB frequency."""
import sys

import bandwidth
import ngdata
from ngdata import DataError


def compute(arguments, report):
    table, response = bandwidth.read_response(arguments, report)
    # first crossing going down from 1 kHz = last one below it
    frequency = bandwidth.crossing(table.scale, response, arguments.at, False, table.path)
    if frequency is None:
        raise DataError(
            f"{table.path}: gain stays within 3 dB of its {arguments.at:g} Hz value "
            f"down to {table.scale[0]:g} Hz; extend the sweep"
        )
    report(f"lower -3 dB frequency {frequency:.6g} Hz")
    return [("corner_hz", frequency)]


def main(argv=None):
    return ngdata.run(
        "corner", compute, argv,
        bandwidth.parser("Lower -3 dB (high-pass) frequency against the gain at 1 kHz."),
    )


if __name__ == "__main__":
    sys.exit(main())
