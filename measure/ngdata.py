#!/usr/bin/env python3
"""Reader for ngspice wrdata files."""
import argparse
import math
import re
import sys

import numpy


# File layout, written with wr_singlescale and wr_vecnames:
#   line 1: column names, the first being the scale
#   lines 2..: one number a column
# A complex vector (from .ac) is two columns of the same name, real then
# imaginary. After .op, the scale column is a dummy named after the first
# node of the circuit; it holds that node's voltage.


class DataError(Exception):
    """Unusable input: missing, malformed or incomplete."""


class Table:
    """Named columns of one wrdata file."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    @property
    def points(self):
        return len(self.scale)

    @property
    def names(self):
        return list(self.columns)

    def column(self, name):
        if name not in self.columns:
            raise DataError(
                f"{self.path}: no column {name!r}; "
                f"columns are {', '.join(self.columns) or '(none)'}"
            )
        return self.columns[name]

    def describe(self):
        parts = []
        for name, values in self.columns.items():
            kind = "complex" if numpy.iscomplexobj(values) else "real"
            parts.append(f"{name} ({kind})")
        return (
            f"{self.path}: {self.points} points, scale {self.scale_name}, "
            f"columns {', '.join(parts)}"
        )


def group_names(header, path):
    # runs of equal names: 1 = real, 2 = complex
    groups = []
    index = 1
    while index < len(header):
        name = header[index]
        width = 1
        while index + width < len(header) and header[index + width] == name:
            width += 1
        if width > 2:
            raise DataError(f"{path}: column {name!r} appears {width} times in a row")
        groups.append((name, index, width))
        index += width
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            raise DataError(f"{path}: column {name!r} appears twice")
        seen.add(name)
    return groups


# plain decimal only: float() alone also takes "1_0", "infinity" and "nan"
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def parse_number(text, path, line_number):
    if not NUMBER.fullmatch(text):
        raise DataError(f"{path}:{line_number}: not a number: {text!r}")
    value = float(text)
    if math.isinf(value):
        raise DataError(f"{path}:{line_number}: infinite value {text!r}")
    return value


def read(path, names=None):
    """Read a wrdata file; names, if given, must all be present."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")
    header = lines[0].split()
    if len(header) < 2:
        raise DataError(f"{path}:1: header has {len(header)} names; need a scale and a vector")
    for text in header:
        try:
            float(text)
        except ValueError:
            continue
        raise DataError(f"{path}:1: header holds a number ({text!r}); was wr_vecnames set?")
    if len(lines) < 2:
        raise DataError(f"{path}: header but no data")

    # rows
    width = len(header)
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise DataError(
                f"{path}:{line_number}: {len(fields)} fields, header has {width}"
            )
        rows.append([parse_number(text, path, line_number) for text in fields])
    data = numpy.array(rows, dtype=float)

    # columns
    scale_name = header[0]
    groups = group_names(header, path)
    columns = {}
    for name, index, count in groups:
        if count == 2:
            if scale_name != "frequency":
                raise DataError(
                    f"{path}: column {name!r} repeats but the scale is "
                    f"{scale_name!r}; complex columns come from .ac only"
                )
            columns[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            columns[name] = data[:, index]
    table = Table(path, scale_name, data[:, 0], columns)
    for name in names or []:
        table.column(name)
    return table


def require_scale(table, scale_name):
    """Check the scale name and that it rises strictly."""
    if table.scale_name != scale_name:
        raise DataError(
            f"{table.path}: scale is {table.scale_name!r}, expected {scale_name!r}"
        )
    if numpy.any(numpy.diff(table.scale) <= 0):
        raise DataError(f"{table.path}: {scale_name} does not rise strictly")


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures]


def run(tool, compute, argv, parser):
    """Parse, compute, print figures; return the exit code."""
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code if isinstance(stop.code, int) else 2
    try:
        figures = compute(arguments, lambda text: progress(tool, text))
    except DataError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(figures):
        print(line)
    sys.stdout.flush()
    return 0


def progress(tool, text):
    print(f"{tool}: {text}", file=sys.stderr)


def compute_summary(arguments, report):
    table = read(arguments.file, arguments.name)
    report(table.describe())
    return [("points", table.points), ("columns", len(table.columns))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check and summarise a wrdata file.")
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--name", action="append", default=[], help="column that must be present")
    return run("ngdata", compute_summary, argv, parser)


if __name__ == "__main__":
    sys.exit(main())
