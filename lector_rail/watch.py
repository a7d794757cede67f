"""Runs a sign-off command and prints the progress that its conversions write while it runs."""

import argparse
import glob
import subprocess
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="progress files to follow, as a glob")
    parser.add_argument("--every", type=float, default=15.0, help="seconds between looks")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")

    # start the command, then look at its reports now and then
    seen = {}
    process = subprocess.Popen(command)
    while True:
        try:
            process.wait(timeout=args.every)
            finished = True
        except subprocess.TimeoutExpired:
            finished = False
        for path in sorted(glob.glob(args.pattern)):
            try:
                with open(path) as handle:
                    report = handle.read().strip()
            except OSError:
                continue
            if report and seen.get(path) != report:
                seen[path] = report
                print(f"{Path(path).parent.name}: {report}", flush=True)
        if finished:
            return process.returncode


if __name__ == "__main__":
    sys.exit(main())
