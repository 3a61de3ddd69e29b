#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys


def run(vvp_file, test):
    result = subprocess.run(["vvp", "-n", vvp_file, f"+test={test}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    failures = re.search(r"^failures = (\d+)$", output, re.M)
    unknown = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if not failures or not unknown:
        # A scenario that printed no count crashed or stopped early.
        return 1, 1, output
    count = int(failures.group(1))
    if result.returncode != 0 and count == 0:
        count = 1
    return count, int(unknown.group(1)), output


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run each scenario of a compiled Icarus testbench (+test=NAME) and add up the failures.")
    parser.add_argument("testbench", help="compiled testbench (.vvp)")
    parser.add_argument("tests", nargs="+", help="scenario names")
    args = parser.parse_args(argv)
    vvp_file, tests = args.testbench, args.tests
    total_failures = 0
    total_unknown = 0
    for test in tests:
        failures, unknown, output = run(vvp_file, test)
        total_failures += failures
        total_unknown += unknown
        if failures or unknown:
            print(f"{test}: FAIL ({failures} failures, {unknown} unknown outputs)")
            for line in output.splitlines():
                if line.startswith(("FAIL", "ERROR", "VVP", "FATAL")) or "error" in line.lower():
                    print(f"  {line}")
        else:
            print(f"{test}: pass")
    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknown}")
    return 1 if total_failures or total_unknown else 0


if __name__ == "__main__":
    sys.exit(main())
