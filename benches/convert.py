"""convert bench: one transistor conversion of lr_top, then the real-number model with block-simulation parameters"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lector_rail import command_bench, convert, model  # noqa: E402

BENCH = "convert"
DECK = ROOT / "benches" / "convert.sp"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CYCLES = 128


def fail(message):
    command_bench.fail(BENCH, message)


def kit_cells(netlist_text, needed_by):
    """Kit standard cells that the levels above the leaf cells use and the netlist does not hold."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE))
    used = set()
    for path in needed_by:
        used |= set(re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", path.read_text()))
    missing = sorted(used - defined)
    if not missing:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not library.is_file():
        fail(f"no kit cell library {library}")
    text = library.read_text()
    pieces = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            fail(f"{library} has no cell {name}")
        pieces.append(match.group(0))
    return "\n\n".join(pieces) + "\n"


def write_deck(folder, header, netlist):
    """The conversion deck with the run's header, leaf cells, kit cells and the levels above."""
    body = DECK.read_text().splitlines()
    title, lines = body[0], body[1:]
    levels = []
    kept = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("spice/"):
            levels.append(ROOT / words[1])
            kept.append(f".include {ROOT / words[1]}")
        else:
            kept.append(line.replace("$ROOT", str(ROOT)))
    cells_path = folder / "kit_cells.spice"
    cells_path.write_text("* kit standard cells of the levels above the leaf cells\n"
                          + kit_cells(Path(netlist).read_text(), levels))
    text = "\n".join([title, f".include {header}", f".include {netlist}", f".include {cells_path}", *kept]) + "\n"
    path = folder / "run.sp"
    path.write_text(text)
    return path


def simulate(folder, deck, total_cycles):
    """Run ngspice, pass its cycle count on as progress, and return its output."""
    log = folder / "run.log"
    progress = folder / "progress.txt"
    started = time.monotonic()
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            match = re.match(r"cycle (\d+)$", line.strip())
            if match:
                minutes = (time.monotonic() - started) / 60
                report = f"convert: cycle {match.group(1)} of {total_cycles}, {minutes:.1f} min"
                progress.write_text(report + "\n")
                print(report, file=sys.stderr, flush=True)
        process.wait()
    output = "".join(lines)
    log.write_text(output)
    if process.returncode != 0:
        fail(f"ngspice exited with {process.returncode}, see {log}")
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if errors:
        fail(f"ngspice: {errors[0]}, see {log}")
    return output


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        fail(f"ngspice printed no {name}")
    return float(match.group(1))


def main():
    env = command_bench.environment(BENCH)
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"])
    netlist = Path(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    amps = float(os.environ.get("SIGNOFF_SHUNT_AMPS", "nan"))
    if temp != temp or amps != amps:
        fail("SIGNOFF_TEMP and SIGNOFF_SHUNT_AMPS must be set")

    # transistor conversion
    (folder / ".spiceinit").write_text(command_bench.spiceinit(BENCH, header.read_text()))
    deck = write_deck(folder, header, netlist)
    print(f"convert: transistor conversion at {amps:g} A, {temp:g} C", file=sys.stderr, flush=True)
    output = simulate(folder, deck, 2 * CYCLES)
    supply_ua = printed(output, "supply_ua")
    try:
        time_points, signals = convert.read_samples(folder / "convert.txt")
        circuit = convert.analyse(time_points, signals, vdd, amps, temp, CYCLES)
    except ValueError as error:
        fail(str(error))

    # block simulations and the model at the same corner and input
    from lector_rail import blocks
    print("convert: block simulations for the model", file=sys.stderr, flush=True)
    block_folder = folder / "blocks"
    block_folder.mkdir(exist_ok=True)
    try:
        parameters = blocks.simulate(block_folder, header, netlist, vdd, temp, dc_temps=[temp], settle_temps=[temp])
    except (RuntimeError, ValueError) as error:
        fail(f"block simulations: {error}")
    blocks.write_parameters(folder / "model_parameters.txt", parameters,
                            [f"block simulations of the convert bench at {os.environ.get('SIGNOFF_CORNER')}"])
    print("convert: model conversion", file=sys.stderr, flush=True)
    try:
        result = model.convert(parameters, amps, temp, cycles=CYCLES, noise=False, folder=block_folder)
    except (RuntimeError, ValueError) as error:
        fail(f"model: {error}")

    # figures: circuit (transistors, front end extracted) first, then the model's
    print("circuit figures: transistor conversion, lr_frontend extracted from its layout")
    print(f"supply_ua = {supply_ua:.6g}")
    for name, value in circuit.items():
        print(f"{name} = {value:.6g}")
    print("model figures: lr_model.sv with parameters from the block simulations of this run, no noise")
    print(f"model_mu_i = {result.mu_i:.6g}")
    print(f"model_mu_t = {result.mu_t:.6g}")
    print(f"model_mu_t_difference = {abs(result.mu_t - circuit['mu_t']):.6g}")
    print(f"model_mu_i_difference = {abs(result.mu_i - circuit['mu_i']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
