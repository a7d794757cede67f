"""Shared set-up of the command benches, which run ngspice on their own decks"""

import os
import subprocess
import sys
from pathlib import Path

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def environment(bench):
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        fail(bench, f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in NAMES}


def spiceinit(bench, header):
    """ngspice start-up file for the run folder, with the kit's OSDI models next to its .lib files."""
    for line in header.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            osdi = Path(words[1]).parent.parent / "osdi"
            break
    else:
        fail(bench, "the header has no .lib line to find the kit from")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in MODELS:
        if not (osdi / model).is_file():
            fail(bench, f"no {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    return "\n".join(lines) + "\n"


def run(bench, folder, deck, log):
    """Runs ngspice on a deck in the run folder and returns what it printed; any error ends the bench."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(bench, f"ngspice {deck.stem} exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if errors:
        fail(bench, f"ngspice {deck.stem}: {errors[0]}, see {log}")
    return result.stdout
