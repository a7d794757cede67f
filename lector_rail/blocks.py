"""Block simulations for the real-number model

CPU of each group on one thread (measured with ngspice's children's rusage, typical corner, extracted front end,
one settle temperature and the 8-point DC grid): see the CPU table in the design notes.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from lector_rail import modulator

ROOT = Path(__file__).resolve().parent.parent
UPPER_LEVELS = ("lr_backend.spice", "lr_adc_t.spice", "lr_adc_i.spice", "lr_drivers.spice")
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

UNITS = 9
STATES = 18
SLOT = 1e-6
SHUNT_FULL_SCALE = 9.36e-3
COPPER_TC = 3.9e-3

# a started core at any corner; outside means the bias sat at zero
VBE_RANGE = (0.2, 0.9)
DVBE_RANGE = (0.03, 0.1)

NUMBER = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def log(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


# netlists

class Cell:
    def __init__(self, name, ports, params):
        self.name, self.ports, self.params, self.lines = name, ports, params, []


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BlockError(f"a continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cells(text):
    """Every subcircuit of a netlist by lower-case name; a later copy of the same cell is ignored."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BlockError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = Cell(words[1].lower(), ports, params)
        elif keyword == ".ends":
            if current is None:
                raise BlockError(".ends without a subcircuit")
            cells.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append(words)
    if current is not None:
        raise BlockError(f"subcircuit {current.name} is never closed")
    return cells


def instance_parts(words):
    """Nodes, model and parameters of an X line."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    if last < 2:
        raise BlockError(f"unreadable instance: {' '.join(words)}")
    return words[1:last], words[last].lower(), words[last + 1:]


def is_capacitor(words):
    kind = words[0][0].lower()
    if kind == "c":
        return True
    if kind == "x":
        return instance_parts(words)[1] in ("cap_cmim", "cparasitic")
    return False


def capacitor_cells(cells, name, done=None):
    """Capacitor-only copies of a cell and of the cells below it, with every inner net brought out as a port.

    An inner net of instance X is named x_net, as Magic names the nets of a flattened layout, so a drawn and
    a schematic cell give the same names. Returns the definitions and the port list of the copy of `name`.
    """
    done = {} if done is None else done
    if name in done:
        return done[name]
    cell = cells[name]
    body, nets = [], list(cell.ports)

    def note(net):
        if net not in nets:
            nets.append(net)

    for words in cell.lines:
        if words[0].startswith("."):
            continue
        if is_capacitor(words):
            body.append(" ".join(words))
            for net in (words[1:3] if words[0][0].lower() == "c" else instance_parts(words)[0]):
                note(net)
        elif words[0][0].lower() == "x":
            nodes, model, params = instance_parts(words)
            if model not in cells:
                continue
            _, child_ports = capacitor_cells(cells, model, done)
            inner = child_ports[len(cells[model].ports):]
            prefix = words[0].lower()
            mapped = nodes + [f"{prefix}_{net}" for net in inner]
            body.append(" ".join([words[0]] + mapped + [f"cap_{model}"] + params))
            for net in mapped:
                note(net)
    definitions = done.get("_text", "")
    header = " ".join([".subckt", f"cap_{name}"] + nets + cell.params)
    definitions += "\n".join([header] + body + [f".ends cap_{name}", ""])
    done["_text"] = definitions
    done[name] = (definitions, nets)
    return definitions, nets


# ngspice runs

def spiceinit(header):
    """Start-up file for the run folder, with the kit's OSDI models beside its .lib files."""
    for line in header.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            osdi = Path(words[1]).parent.parent / "osdi"
            break
    else:
        raise BlockError("the header has no .lib line to find the kit from")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in OSDI_MODELS:
        if not (osdi / model).is_file():
            raise BlockError(f"no {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    return "\n".join(lines) + "\n"


def seeded_header(header, seed):
    """The header with its mismatch seed replaced; a seed needs mismatch libraries to draw from."""
    if seed is None:
        return header
    if "_mismatch" not in header.lower():
        raise BlockError(f"seed {seed} was asked for, but the header selects no mismatch library")
    lines, replaced = [], 0
    for line in header.splitlines():
        if re.match(r"^\s*\.options?\s+seed\s*=", line, re.IGNORECASE):
            line = f".option seed={int(seed)}"
            replaced += 1
        lines.append(line)
    if replaced != 1:
        raise BlockError(f"the header holds {replaced} seed lines, expected exactly one")
    return "\n".join(lines) + "\n"


CPU = {}


def run_deck(folder, name, text):
    """Runs one deck and returns what it printed; an error, a failed measure or a bad exit raises."""
    deck = folder / f"blocks_{name}.sp"
    deck.write_text(text)
    logfile = folder / f"blocks_{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU[name] = CPU.get(name, 0.0) + cpu
    output = result.stdout + result.stderr
    logfile.write_text(output)
    log(f"{name}: {cpu:.1f} CPU-s, {time.time() - start:.1f} s")
    if result.returncode != 0:
        raise BlockError(f"ngspice {deck.name} exited with {result.returncode}, see {logfile}")
    for line in output.splitlines():
        lower = line.lower()
        if "error" in lower or "failed" in lower or "out of interval" in lower or "timestep too small" in lower:
            raise BlockError(f"ngspice {deck.name}: {line.strip()}, see {logfile}")
    return result.stdout


def read_values(text, names):
    """The named "name = value" lines of a run, each exactly once and finite."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise BlockError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name} is not finite: {number!r}")
        if name in values:
            raise BlockError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"not printed: {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return values


def deck_head(title, header_path, netlist_path, upper=()):
    lines = [f"* {title}", f".include {header_path}", f".include {netlist_path}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in upper]
    return lines


# DEM states

def state_unit(state):
    return state // 2, state % 2


def unit_selects(state):
    """to_aK levels of a DEM state: the single unit feeds diode A unless the roles are swapped."""
    unit, swap = state_unit(state)
    return [int((other == unit) != bool(swap)) for other in range(UNITS)]


def core_states(folder, header_path, netlist_path, vdd, temps, tag="dc"):
    """Settled diode voltages of the core in each DEM state at each temperature (DC operating points)."""
    lines = deck_head(f"core states {tag}", header_path, netlist_path)
    dem_nodes = " ".join(f"to_a{unit}" for unit in range(UNITS))
    lines += ["vsupply vdd 0 {vdd}", "xbias vdd 0 vbp vbn vsum vmid lr_bias",
              f"xcore vdd 0 vbp {dem_nodes} diode_a diode_b lr_core"]
    lines += [f"vdem{unit} to_a{unit} 0 dc 0" for unit in range(UNITS)]
    lines += [".control", "set noaskquit"]
    names = []
    for index, temp in enumerate(temps):
        lines.append(f"option temp={temp:g}")
        for state in range(STATES):
            for unit, level in enumerate(unit_selects(state)):
                lines.append(f"alter vdem{unit} dc = {vdd * level:g}")
            lines.append("op")
            for diode in ("a", "b"):
                name = f"diode_{diode}_{index}_{state}"
                lines.append(f"let {name} = v(diode_{diode})")
                lines.append(f"echo \"{name} = $&{name}\"")
                names.append(name)
    lines += [".endc", ".end"]
    values = read_values(run_deck(folder, tag, "\n".join(lines) + "\n"), names)
    check_core(values, len(temps))
    return values


def check_core(values, count):
    for index in range(count):
        for state in range(STATES):
            low, high = diode_roles(values, index, state)
            if not (VBE_RANGE[0] < low < VBE_RANGE[1] and DVBE_RANGE[0] < high - low < DVBE_RANGE[1]):
                raise BlockError(f"state {state} at temperature {index}: V_BE {low:.4g} V, dV_BE {high - low:.4g} V, "
                                 "so the core did not bias")


def diode_roles(values, index, state):
    """Low and high diode voltage of a state: the single unit feeds A, the low diode, unless swapped."""
    a, b = values[f"diode_a_{index}_{state}"], values[f"diode_b_{index}_{state}"]
    return (b, a) if state % 2 else (a, b)


# capacitors

def capacitance_deck(header_path, netlist_path, cells, drives):
    """AC deck that drives one net of each capacitor-only cell copy and reads the charge on every other net."""
    lines = deck_head("capacitors", header_path, netlist_path)
    done, printed = {}, []
    for index, (cell, driven) in enumerate(drives):
        _, nets = capacitor_cells(cells, cell, done)
        if driven not in nets:
            raise BlockError(f"{cell} has no net {driven}")
        lines.append(f"xm{index} " + " ".join(f"m{index}_{net}" for net in nets) + f" cap_{cell}")
        for number, net in enumerate(nets):
            source = f"vm{index}_{number}"
            lines.append(f"{source} m{index}_{net} 0 dc 0" + (" ac 1" if net == driven else ""))
            printed.append((index, number, net, source))
    lines[3:3] = [done["_text"]]
    lines += [".control", "set noaskquit", "ac lin 1 1meg 1meg"]
    names = []
    for index, number, net, source in printed:
        name = f"c_{index}_{number}"
        lines.append(f"let {name} = imag(i({source}))/(2*pi*1e6)")
        lines.append(f"echo \"{name} = $&{name}\"")
        names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", printed, names


def measure_capacitors(folder, header_path, netlist_path, cells, drives):
    """Coupling of each driven net to every net of its cell: {(cell, driven): {net: farad}}."""
    text, printed, names = capacitance_deck(header_path, netlist_path, cells, drives)
    values = read_values(run_deck(folder, "capacitors", text), names)
    result = {}
    for (index, number, net, _), name in zip(printed, names):
        cell, driven = drives[index]
        result.setdefault((cell, driven), {})[net] = values[name]
    for key, couplings in result.items():
        # the driven net's own source carries the total, negated
        total = -couplings.pop(key[1])
        if total <= 0 or abs(total - sum(couplings.values())) > 1e-3 * total:
            raise BlockError(f"{key[0]}: the charge on {key[1]} does not balance ({total:.4g} F)")
    return result


def coupling(couplings, net, cell):
    value = couplings.get(net)
    if value is None:
        raise BlockError(f"{cell} has no net {net}")
    if value <= 0:
        raise BlockError(f"{cell}: no capacitance between its summing node and {net}")
    return value


def summing_load(couplings, plate, amplifier):
    """Capacitance on a summing node besides C_int and the amplifier's own coupling capacitors.

    The coupling capacitors' far plates are the amplifier's floating gates, which the AC deck holds at
    ground, so they are left out.
    """
    return sum(value for net, value in couplings.items() if net != plate and not net.startswith(amplifier))


def capacitors(folder, header_path, netlist_path, cells):
    drives = [("lr_frontend", "sum"), ("lr_adc_t", "summing"), ("lr_adc_t", "xback_summing2"),
              ("lr_adc_t", "xback_adder"), ("lr_adc_i", "xback_summing2"), ("lr_adc_i", "xback_adder")]
    measured = measure_capacitors(folder, header_path, netlist_path, cells, drives)
    front = measured[("lr_frontend", "sum")]
    adc_t = measured[("lr_adc_t", "summing")]
    params = {
        "cs1": coupling(front, "cs1_bot", "lr_frontend"),
        "cs2": coupling(front, "cs2_bot", "lr_frontend"),
        "cs3": coupling(front, "cs3_bot", "lr_frontend"),
        "cs4": coupling(adc_t, "bottom4", "lr_adc_t"),
        "cs5": coupling(adc_t, "bottom5", "lr_adc_t"),
        "cint1_i": coupling(front, "xint_plate", "lr_frontend"),
        "cint1_t": coupling(adc_t, "xint1_plate", "lr_adc_t"),
    }
    loads = {
        "csum1_i": summing_load(front, "xint_plate", "xint_xamp_"),
        "csum1_t": summing_load(adc_t, "xint1_plate", "xint1_xamp_"),
    }
    for suffix, cell in (("i", "lr_adc_i"), ("t", "lr_adc_t")):
        second = measured[(cell, "xback_summing2")]
        adder = measured[(cell, "xback_adder")]
        cint2 = coupling(second, "xback_xint2_plate", cell)
        params[f"int2_gain_{suffix}"] = coupling(second, "xback_bottom2", cell) / cint2
        params[f"adder_{suffix}"] = coupling(adder, "xback_left_a", cell) / coupling(adder, "xback_left_b", cell)
        loads[f"cint2_{suffix}"] = cint2
        loads[f"csum2_{suffix}"] = summing_load(second, "xback_xint2_plate", "xback_xint2_xamp_")
    return params, loads


# amplifier gain

def instance_params(cells, parent, instance):
    """The parameters of one instance line, as a dict of text."""
    for words in cells[parent].lines:
        if words[0].lower() == instance.lower():
            params = dict(word.split("=", 1) for word in instance_parts(words)[2])
            return params
    raise BlockError(f"{parent} has no instance {instance}")


GAIN_STEP = 0.025


def gain_deck(header_path, netlist_path, integrators):
    """Each integrator stepped to vmid +- 25 mV by charge on its own sampling capacitor after auto-zero."""
    lines = deck_head("amplifier gain", header_path, netlist_path)
    lines += ["vsupply vdd 0 {vdd}", "xbias vdd 0 vbp vbn vsum vmid lr_bias",
              "vphase phase 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)",
              "xiaz azb phase vdd 0 sg13g2_inv_1", "xiazb az azb vdd 0 sg13g2_inv_1",
              "xphases vdd 0 az hold holdb closed open lr_phases",
              "xirst rstb phase vdd 0 sg13g2_inv_1", "xirstb rst rstb vdd 0 sg13g2_inv_1"]
    saved, names = ["v(vmid)"], []
    for name, (cint, nb, cint_f, csample_f, load_f) in integrators.items():
        drive = GAIN_STEP * cint_f / csample_f
        lines += [f"x{name} vdd 0 vbp vbn vsum vmid sum_{name} out_{name} hold holdb closed open rst rstb "
                  f"lr_integrator cint={cint} nb={nb}",
                  f"csample_{name} sum_{name} bottom_{name} {csample_f:.6g}",
                  f"rsample_{name} bottom_{name} drive_{name} 1k",
                  f"cload_{name} out_{name} 0 {load_f:.6g}",
                  f"vdrive_{name} drive_{name} 0 pwl(0 0 2.2u 0 3.2u {drive:.6g} 6.2u {drive:.6g} 7.2u {-drive:.6g})"]
        saved += [f"v(sum_{name})", f"v(out_{name})"]
    lines += [".option method=gear reltol=1e-5 vntol=1e-7", ".control", "set noaskquit",
              "save " + " ".join(saved), "tran 5n 10.2u"]
    for name in integrators:
        # read each level after 3 us at rest; the input's drift over the last 1 us is taken out, as in amp_gain
        for label, at in (("a", 6.19), ("b", 10.19), ("ea", 5.19), ("eb", 9.19)):
            lines.append(f"meas tran {name}_in_{label} find v(sum_{name}) at={at}u")
        for label, at in (("a", 6.19), ("b", 10.19)):
            lines.append(f"meas tran {name}_out_{label} find v(out_{name}) at={at}u")
        lines.append(f"meas tran {name}_mid find v(vmid) at=10.19u")
        lines.append(f"let {name}_drift = ({name}_in_a - {name}_in_ea + {name}_in_b - {name}_in_eb)/2")
        lines.append(f"let gain_{name} = abs(({name}_out_b - {name}_out_a)/({name}_in_b - {name}_in_a - "
                     f"{name}_drift*4))")
        lines.append(f"let swing_{name} = {name}_out_a - {name}_mid")
        for value in (f"gain_{name}", f"swing_{name}"):
            lines.append(f"echo \"{value} = $&{value}\"")
            names.append(value)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def amplifier_gains(folder, header_path, netlist_path, cells, capacitance, loads):
    schematic = read_cells((ROOT / "spice" / "lr_frontend.spice").read_text())
    front = instance_params(schematic, "lr_frontend", "xint")
    adc_t = instance_params(cells, "lr_adc_t", "xint1")
    back = instance_params(cells, "lr_backend", "xint2")
    input_i = capacitance["cs1"] + capacitance["cs2"] + capacitance["cs3"]
    input_t = capacitance["cs4"] + capacitance["cs5"]
    # the second integrators of both modulators are the same cell in the same place
    second = capacitance["int2_gain_t"] * loads["cint2_t"]
    integrators = {
        "int1i": (front["cint"], front["nb"], capacitance["cint1_i"], input_i, 1.2e-12),
        "int1t": (adc_t["cint"], adc_t["nb"], capacitance["cint1_t"], input_t, 300e-15),
        "int2": (back["cint"], back["nb"], loads["cint2_t"], second, 300e-15),
    }
    text, names = gain_deck(header_path, netlist_path, integrators)
    values = read_values(run_deck(folder, "gain", text), names)
    for name in integrators:
        swing = abs(values[f"swing_{name}"])
        if not 0.5 * GAIN_STEP < swing < 1.5 * GAIN_STEP:
            raise BlockError(f"{name} moved {swing * 1e3:.3g} mV from vmid instead of {GAIN_STEP * 1e3:g} mV")
        if values[f"gain_{name}"] < 10:
            raise BlockError(f"{name} reads a gain of {values[f'gain_{name}']:.3g}, so it did not integrate")
    params = {"gain1_i": values["gain_int1i"], "gain1_t": values["gain_int1t"],
              "gain2_i": values["gain_int2"], "gain2_t": values["gain_int2"]}
    params["leak1_i"] = (1 + loads["csum1_i"] / capacitance["cint1_i"]) / params["gain1_i"]
    params["leak1_t"] = (1 + loads["csum1_t"] / capacitance["cint1_t"]) / params["gain1_t"]
    params["leak2_i"] = (1 + loads["csum2_i"] / loads["cint2_i"]) / params["gain2_i"]
    params["leak2_t"] = (1 + loads["csum2_t"] / loads["cint2_t"]) / params["gain2_t"]
    return params


# parameter file

def write_parameters(path, params, comment_lines=()):
    lines = [f"# {line}" if line else "#" for line in comment_lines]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockError(f"{name} = {value!r} is not a finite number")
        lines.append(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    params = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = NUMBER.match(line)
        if not match:
            raise BlockError(f"{path}:{number}: not a name = value line: {raw!r}")
        name, text = match.groups()
        if name in params:
            raise BlockError(f"{path}:{number}: {name} is given twice")
        try:
            value = int(text) if re.fullmatch(r"[-+]?\d+", text) else float(text)
        except ValueError:
            raise BlockError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{path}:{number}: {name} is not finite")
        params[name] = value
    if not params:
        raise BlockError(f"{path} holds no parameters")
    return params


# all groups

def simulate(folder, header_path, netlist_path, vdd, temp, dc_temps, settle_temps, seed=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    dc_temps = sorted(float(value) for value in dc_temps)
    settle_temps = sorted(float(value) for value in settle_temps)
    if not dc_temps or not settle_temps:
        raise BlockError("the DC grid and the settling runs each need at least one temperature")
    CPU.clear()

    # run folder set-up
    (folder / ".spiceinit").write_text(spiceinit(header))
    seeded_path = folder / "blocks_header_seeded.spice"
    seeded_path.write_text(seeded_header(header, seed))
    cells = read_cells("\n".join([netlist] + [(ROOT / "spice" / name).read_text() for name in UPPER_LEVELS]))

    params = {"dc_temps": len(dc_temps)}
    for index, value in enumerate(dc_temps):
        params[f"dc_temp_{index}"] = value

    # core states over the grid
    log(f"core states at {len(dc_temps)} temperatures")
    params.update(core_states(folder, seeded_path, netlist_path, vdd, dc_temps))

    # capacitors
    log("capacitors")
    capacitance, loads = capacitors(folder, header_path, netlist_path, cells)
    params.update(capacitance)

    # amplifiers
    log("amplifier gains")
    params.update(amplifier_gains(folder, header_path, netlist_path, cells, capacitance, loads))
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="block simulations for the model, inside a command bench")
    parser.add_argument("--output", help="parameter file to write (default blocks.txt in $SIGNOFF_DIR)")
    parser.add_argument("--dc-temps", default="-40,-16.4,7.1,30.7,54.3,77.9,101.4,125")
    parser.add_argument("--settle-temps", help="default: the corner's temperature")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not os.environ.get(name)]
    if missing:
        log(f"not set: {', '.join(missing)}")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    dc_temps = [float(value) for value in args.dc_temps.split(",")]
    settle_temps = [float(value) for value in args.settle_temps.split(",")] if args.settle_temps else [temp]
    try:
        params = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp, dc_temps,
                          settle_temps, seed=args.seed)
    except BlockError as error:
        log(str(error))
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    output = Path(args.output) if args.output else folder / "blocks.txt"
    write_parameters(output, params, [f"lector-rail block parameters, {corner}, {vdd:g} V, {temp:g} C"])
    log(f"wrote {output}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in CPU.items():
        print(f"cpu_{name}_s = {value:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
