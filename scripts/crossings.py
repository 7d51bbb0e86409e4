#!/usr/bin/env python3
"""Corner crossings of each block's shortest bench."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
CORNERS = ["ss_1v32_cold", "ff_1v08_hot", "sf_1v2", "fs_1v2", "tt_wcs", "tt_bcs"]

# block, bench, row parameter
BENCHES = [
    ("ota", "loop0", None),
    ("cmfb", "loopcm", None),
    ("capbank, gain_decode", "gain", "code=0"),
    ("capbank, gain_decode", "gain", "code=3"),
    ("ota, capbank", "bw18", None),
    ("qfg_leak, leak_bias", "qfgdc", None),
    ("qfg_leak, leak_bias", "hp", None),
    ("bias", "power", None),
    ("reset", "trip", None),
    ("reset, whole circuit", "startup", None),
]

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)(?: on the schematic)?: (.*)$")


def run(corner, block, bench, at, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        match = ROW.match(line.strip())
        if match:
            rows.append((match.group(1), match.group(2), match.group(3)))
    figures = ""
    heading = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}( [^:]*)?: ")
    for line in result.stdout.splitlines():
        if heading.match(line):
            figures = line.split(": ", 1)[1].strip()
    status = "ran" if result.returncode == 0 and figures else "stopped"
    return corner, block, bench, at, status, figures, rows, result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default="build/crossings", help="run folder")
    parser.add_argument("--record", default="build/crossings/crossings.md", help="table to write")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # every bench at every crossing
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for corner in CORNERS:
            for block, bench, at in BENCHES:
                folder = out / f"{corner}_{bench}{'_' + at.replace('=', '') if at else ''}"
                jobs.append(pool.submit(run, corner, block, bench, at, folder))
        results = []
        for done, job in enumerate(concurrent.futures.as_completed(jobs), start=1):
            corner, block, bench, at, status, figures, rows, _ = job.result()
            verdicts = "; ".join(f"{name} {verdict}" for name, verdict, _ in rows) or "no row"
            print(f"crossings: [{done}/{len(jobs)}] {corner} {bench} {at or ''}: {status}, {verdicts}", flush=True)
            results.append(job.result())

    # table
    order = {corner: index for index, corner in enumerate(CORNERS)}
    results.sort(key=lambda item: (order[item[0]], item[2], item[3] or ""))
    lines = ["| corner | block | bench | status | rows | figures |", "|---|---|---|---|---|---|"]
    stopped = missed = 0
    for corner, block, bench, at, status, figures, rows, _ in results:
        stopped += status != "ran"
        missed += sum(verdict in ("missed", "not measured") for _, verdict, _ in rows)
        row_text = "; ".join(f"{name}: {verdict}, {text}" for name, verdict, text in rows) or "none"
        lines.append(f"| {corner} | {block} | {bench} {at or ''} | {status} | {row_text} | {figures} |")
    record = ROOT / arguments.record
    record.write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(results)} runs, {stopped} stopped, {missed} rows missed; table in {arguments.record}")
    return 1 if stopped or missed else 0


if __name__ == "__main__":
    sys.exit(main())
