#!/usr/bin/env python3
"""Logic bench: every case of the Verilator bench on the lane model, with failures and cases counted."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "logic" / "vistap_bench"
PARAMS = ROOT / "tests" / "cases" / "model" / "typical.params"

# name and the model's plusargs of each case
CASES = [
    ("bringup", []),
    ("cal_fail", ["+cal_target_ohm=80"]),
    ("ck312_missing", []),
    ("clock_pattern_train", ["+pattern=clock"]),
    ("timeouts", []),
    ("prbs_errors", ["+error_every=64", "+error_start_ui=200000"]),
    ("registers", []),
    ("tail_change", ["+tail_scale=0.5", "+tail_change_ui=150000"]),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9][0-9.eE+-]*)$")
VERDICT = re.compile(r"^case ([a-z0-9_]+): (pass|fail: .+|error: .+)$")
# the model's notes, and Verilator's own line at a $finish
NOTE = re.compile(r"^(lane_model: .*|- \S+:\d+: Verilog \$finish)$")


class BenchError(Exception):
    """A case whose run or output cannot be judged."""


def judge(name, returncode, stdout):
    """(passed, reason, figures) of one run; BenchError if it did not run to a verdict."""
    figures = []
    verdicts = []
    for line in stdout.splitlines():
        line = line.strip()
        if not line or NOTE.match(line):
            continue
        figure = FIGURE.match(line)
        verdict = VERDICT.match(line)
        if figure:
            try:
                value = float(figure.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure line: {line}") from None
            figures.append((figure.group(1), value, figure.group(2)))
        elif verdict:
            verdicts.append(verdict)
        else:
            raise BenchError(f"unexpected output line: {line}")
    if len(verdicts) != 1:
        raise BenchError(f"{len(verdicts)} verdict lines, one expected (exit status {returncode})")
    verdict = verdicts[0]
    if verdict.group(1) != name:
        raise BenchError(f"verdict for case {verdict.group(1)}, not {name}")
    outcome = verdict.group(2)
    if outcome.startswith("error: "):
        raise BenchError(outcome[len("error: "):])
    expected = 0 if outcome == "pass" else 1
    if returncode != expected:
        raise BenchError(f"exit status {returncode} with the verdict '{outcome}'")
    if outcome == "pass":
        return True, "", figures
    return False, outcome[len("fail: "):], figures


def build():
    for tool in ("make", "verilator", "gcc", "g++"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    done = subprocess.run(["make", "-s", "logic-bench"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise BenchError(f"make logic-bench failed:\n{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", type=Path, help="a built bench to run instead of building build/logic/vistap_bench")
    parser.add_argument("--params", type=Path, default=PARAMS, help="parameter file of the lane model")
    parser.add_argument("--only", nargs="+", metavar="CASE", help="run these cases alone")
    args = parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "runs")
    cases = CASES
    if args.only:
        unknown = sorted(set(args.only) - {name for name, _ in CASES})
        if unknown:
            parser.error(f"unknown case: {', '.join(unknown)}")
        cases = [case for case in CASES if case[0] in args.only]

    try:
        if not args.params.is_file():
            raise BenchError(f"missing parameter file: {args.params}")
        if args.bench is None:
            build()
            bench = BENCH
        else:
            bench = args.bench.resolve()
        if not os.access(bench, os.X_OK):
            raise BenchError(f"missing bench: {bench}")
        work.mkdir(parents=True, exist_ok=True)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = 0
    broken = 0
    for name, plusargs in cases:
        command = [str(bench), f"+case={name}", f"+params={args.params.resolve()}", *plusargs]
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True)
        except OSError as error:
            done = None
            reason = f"cannot run the bench: {error}"
        log = work / f"{name}.log"
        if done is not None:
            log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
            try:
                passed, reason, figures = judge(name, done.returncode, done.stdout)
            except BenchError as error:
                passed, reason, figures = None, str(error), []
        else:
            passed, figures = None, []
        if passed is None:
            broken += 1
            failures += 1
            print(f"case {name}: fail: did not run to a verdict: {reason}")
            continue
        for figure, _, text in figures:
            print(f"{name}_{figure} = {text}")
        if passed:
            print(f"case {name}: pass")
        else:
            failures += 1
            print(f"case {name}: fail: {reason}")

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    if broken:
        print(f"logic bench: {broken} case(s) did not run to a verdict; logs in {work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
