#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys

UNCOUNTED = 2
MAX_NOTES = 12   # message lines shown for each failing scenario


def run(vvp_file, test):
    """Failures and unknown outputs of one scenario, or None for either count it did not print."""
    try:
        result = subprocess.run(["vvp", "-n", vvp_file, f"+test={test}"], capture_output=True, text=True)
    except OSError as error:
        return None, None, f"ERROR cannot run vvp: {error.strerror}"
    output = result.stdout + result.stderr
    failures = re.search(r"^failures = (\d+)$", output, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if not failures or not unknown:
        return None, None, output
    count = int(failures.group(1))
    if result.returncode != 0 and count == 0:
        count = 1
    return count, int(unknown.group(1)), output


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run each scenario of a compiled Icarus testbench (+test=NAME) and add up the failures. "
                    "Exits 1 on any failure or unknown output, and 2 when a scenario printed no count.")
    parser.add_argument("testbench", help="compiled testbench (.vvp)")
    parser.add_argument("tests", nargs="+", help="scenario names")
    parser.add_argument("--label", help="level named before each scenario and the totals (rtl, gates)")
    parser.add_argument("--counts-only", action="store_true",
                        help="exit 0 whenever every scenario was counted, so that failures are a figure")
    args = parser.parse_args(argv)
    prefix = f"{args.label} " if args.label else ""

    total_failures = 0
    total_unknown = 0
    uncounted = []
    for test in args.tests:
        failures, unknown, output = run(args.testbench, test)
        if failures is None:
            # A scenario that printed no count crashed or stopped early.
            uncounted.append(test)
            print(f"{prefix}{test}: no count")
            for line in output.splitlines()[-10:]:
                print(f"  {line}")
            continue
        total_failures += failures
        total_unknown += unknown
        if failures or unknown:
            print(f"{prefix}{test}: FAIL ({failures} failures, {unknown} unknown outputs)")
            # The testbench ends a failing scenario with $fatal, whose line repeats the count. It is left
            # out, because signoff takes a FATAL line from a command for a run that could not finish.
            notes = [line for line in output.splitlines()
                     if line.startswith(("FAIL", "ERROR", "VVP")) or "error" in line.lower()]
            for line in notes[:MAX_NOTES]:
                print(f"  {line}")
            if len(notes) > MAX_NOTES:
                print(f"  ({len(notes) - MAX_NOTES} more)")
        else:
            print(f"{prefix}{test}: pass")

    if uncounted:
        print(f"run_tests: error: no count from {' '.join(uncounted)} in {args.testbench}", file=sys.stderr)
        return UNCOUNTED
    if args.label:
        print(f"# {args.label}")
    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")
    if args.counts_only:
        return 0
    return 1 if total_failures or total_unknown else 0


if __name__ == "__main__":
    sys.exit(main())
