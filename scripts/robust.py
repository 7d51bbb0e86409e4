#!/usr/bin/env python3
"""Reset edge population: counts the runs that stop in ngspice and the runs that finish.

Runs, through signoff sim, the robust bench (six perturbed power-ups) at every corner and the
mc18 mismatch samples at slow_cold and slow_hot, and prints the counts as it goes and at the end.
A run stopped when its ngspice log holds an error or "timestep too small"; a finished run
passes when it prints its figures (the reset released and the outputs ended near vcm).
Exit status 1 when any run stopped or failed.
"""

import argparse
import concurrent.futures
import glob
import os
import shutil
import subprocess
import sys
import threading
import time

CONFIG = "scripts/robust.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
CASES = {
    1: "10 us supply ramp",
    2: "1 ms supply ramp",
    3: "ibias 100 us late",
    4: "vcm 100 us late",
    5: "supply dip to 58 % for 150 us",
    6: "4x overload during the ramp",
}
STOP_WORDS = ("timestep too small", "simulation(s) aborted", "simulation interrupted",
              "unknown subckt", "fatal")


def classify(log_path):
    """Return 'stopped', 'passed' or 'failed' for one run's ngspice log, or None if unfinished."""
    try:
        text = open(log_path, errors="replace").read()
    except OSError:
        return None
    low = text.lower()
    if any(w in low for w in STOP_WORDS):
        return "stopped"
    if "no. of data rows" not in low:
        return None
    return text


def stop_reason(log_path):
    for line in open(log_path, errors="replace"):
        low = line.lower()
        if any(w in low for w in STOP_WORDS):
            return line.strip()[:160]
    return ""


def run(cmd, log):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT).returncode


def robust_case(out, corner, case):
    folder = os.path.join(out, f"robust_{corner}_{case}")
    cmd = ["signoff", "sim", CONFIG, "robust", "--corner", corner, "--at", f"case={case}",
           "-j", "1", "--out", folder]
    run(cmd, folder + ".log")
    logs = glob.glob(os.path.join(folder, "spec", "robust", "*", "run.log"))
    if not logs:
        return "stopped", "no run log"
    text = classify(logs[0])
    if text is None:
        return "stopped", "log ends before the run finished"
    if text == "stopped":
        return "stopped", stop_reason(logs[0])
    if _figure(text, "released") == 1:
        return "passed", f"release {_figure(text, 'release_us'):.1f} us, final {_figure(text, 'final_mv'):.2f} mV"
    return "failed", "reset did not release or outputs away from vcm"


def _figure(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except ValueError:
                pass
    return float("nan")


def mc_count(folder, corner):
    counts = {"stopped": 0, "passed": 0, "failed": 0}
    stops = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", "mc18", f"{corner}_sample_*", "run.log"))):
        text = classify(log)
        if text is None:
            continue
        if text == "stopped":
            counts["stopped"] += 1
            stops.append(os.path.basename(os.path.dirname(log)))
        elif os.path.exists(os.path.join(os.path.dirname(log), "mc18.dat")):
            counts["passed"] += 1
        else:
            counts["failed"] += 1
    return counts, stops


def mc18(out, corner, samples, jobs):
    folder = os.path.join(out, f"mc18_{corner}")
    cmd = ["signoff", "sim", CONFIG, "mc18", "--corner", corner, "--samples", str(samples),
           "-j", str(jobs), "--out", folder]
    done = threading.Event()
    result = {}

    def target():
        result["rc"] = run(cmd, folder + ".log")
        done.set()

    threading.Thread(target=target, daemon=True).start()
    last = None
    while not done.wait(30):
        counts, _ = mc_count(folder, corner)
        now = (counts["stopped"], counts["passed"] + counts["failed"])
        if now != last:
            print(f"mc18 {corner}: {now[1] + now[0]} of {samples} done, {now[0]} stopped", flush=True)
            last = now
    counts, stops = mc_count(folder, corner)
    return counts, stops


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/robust", help="run folder, emptied first")
    ap.add_argument("-j", type=int, default=2, help="ngspice processes at a time")
    ap.add_argument("--samples", type=int, default=100, help="mc18 samples per corner")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--cases", default=",".join(str(c) for c in CASES))
    ap.add_argument("--mc-corners", default="slow_cold,slow_hot", help="mc18 corners; empty leaves them out")
    args = ap.parse_args()

    corners = args.corners.split(",")
    cases = [int(c) for c in args.cases.split(",")]
    shutil.rmtree(args.out, ignore_errors=True)
    os.makedirs(args.out)
    start = time.time()

    table = {}
    print(f"robust: {len(cases)} cases at {len(corners)} corners, {args.j} at a time", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        jobs = {pool.submit(robust_case, args.out, c, k): (c, k) for c in corners for k in cases}
        for fut in concurrent.futures.as_completed(jobs):
            c, k = jobs[fut]
            verdict, words = fut.result()
            table[(c, k)] = verdict
            print(f"robust {c:9s} case {k} ({CASES[k]}): {verdict}, {words}", flush=True)

    mc = {}
    for c in [c for c in args.mc_corners.split(",") if c]:
        print(f"mc18 {c}: {args.samples} samples", flush=True)
        counts, stops = mc18(args.out, c, args.samples, args.j)
        mc[c] = counts
        print(f"mc18 {c}: {counts['stopped']} stopped, "
              f"{counts['passed'] + counts['failed']} finished "
              f"({counts['failed']} without the reset open)"
              + (f"; stopped: {', '.join(stops)}" if stops else ""), flush=True)

    print("\nsummary (stopped / finished; a finished run that fails its checks is counted in brackets)")
    print(f"{'case':34s}" + "".join(f"{c:>12s}" for c in corners))
    total_stop = total_fin = total_fail = 0
    for k in cases:
        row = f"{k} {CASES[k]:32s}"
        for c in corners:
            v = table[(c, k)]
            s, f, b = int(v == "stopped"), int(v != "stopped"), int(v == "failed")
            total_stop += s
            total_fin += f
            total_fail += b
            row += f"{s:>6d} / {f:d}" + ("(1)" if b else "   ")
        print(row)
    for c, counts in mc.items():
        fin = counts["passed"] + counts["failed"]
        total_stop += counts["stopped"]
        total_fin += fin
        total_fail += counts["failed"]
        print(f"mc18 {c}: {counts['stopped']} stopped / {fin} finished ({counts['failed']})")
    print(f"total: {total_stop} stopped, {total_fin} finished, {total_fail} finished but failed; "
          f"{(time.time() - start) / 60:.1f} min")
    return 1 if total_stop or total_fail else 0


if __name__ == "__main__":
    sys.exit(main())
