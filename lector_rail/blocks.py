"""Block simulations for the real-number model

CPU of each group on one thread, one settle temperature and the 8-point DC grid, typical / slow_cold / fast_hot
(commit 4de2303, extracted front end, children's rusage):

    core states, 8 x 18 operating points     9.7 / 12.0 / 12.8 s
    settled states off the grid              0.8 / none / none
    capacitors                               0.5 / 0.6 / 0.4 s
    amplifier gain                           3.7 / 5.5 / 3.9 s
    input switch leakage                     0.2 / 0.2 / 0.2 s
    comparator offsets                      13.0 / 15.9 / 14.6 s
    noise                                    0.6 / 1.0 / 0.6 s
    int1 offsets                            27.5 / 26.1 / 31.9 s
    diode settling, 36 cycles               45.3 / 43.2 / 41.0 s
    all                                    101.3 / 104.4 / 105.4 s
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
        if ("error" in lower or "failed" in lower or "out of interval" in lower or "timestep too small" in lower
                or "transient op" in lower):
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


def deck_head(title, header_path, netlist_path):
    return [f"* {title}", f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]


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
    # reltol = 1e-6 left one slow_cold state to a transient operating point; 1e-5 agrees with it within 2 uV
    lines += [".option reltol=1e-5 vntol=1e-8", ".control", "set noaskquit"]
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
                lines.append(f"print {name}")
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


# diode settling

def element_nodes(words):
    kind = words[0][0].lower()
    if kind in "crdl":
        return words[1:3]
    if kind == "m":
        return words[1:5]
    if kind == "x":
        return instance_parts(words)[0]
    raise BlockError(f"element of unknown kind: {' '.join(words)}")


def reference_cell(cells, name, nets):
    """A copy of a cell that keeps only what touches the given nets, with its other inner nets as ports."""
    cell = cells[name]
    body, ports = [], list(cell.ports)
    for words in cell.lines:
        if words[0].startswith("."):
            continue
        nodes = element_nodes(words)
        if not set(nodes) & set(nets):
            continue
        body.append(" ".join(words))
        for node in nodes:
            if node not in ports and node not in nets and node != "0":
                ports.append(node)
    if not body:
        raise BlockError(f"{name} holds nothing on {', '.join(nets)}")
    ports += [net for net in nets if net not in ports]
    text = "\n".join([" ".join([".subckt", f"ref_{name}"] + ports + cell.params)] + body + [f".ends ref_{name}", ""])
    return text, ports


def kit_cell(header_path, name):
    """A kit standard cell's transistor netlist, for a cell that the bench's own netlist does not hold."""
    for line in Path(header_path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            library = Path(words[1]).parents[3] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
            break
    else:
        raise BlockError("the header has no .lib line to find the kit from")
    if not library.is_file():
        raise BlockError(f"no {library}")
    text = library.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"{library} has no {name}")
    return match.group(0)


# selects of lr_control, by name, for one phase of one cycle
SELECTS = ("sel_da", "sel_db", "sel_ea", "sel_eb", "sel_gnd", "t4_a", "t4_b", "t5_a", "t5_b", "t5_gnd")
COMPLEMENTED = ("sel_da", "sel_db", "sel_ea", "sel_eb", "t4_a", "t4_b", "t5_a", "t5_b")


def decode(phase, pos_ref, bit_t, half, state):
    """Reference selects in phi1 (phase 1) or phi2 (phase 2), as rtl/lr_control.sv decodes them."""
    phi1, phi2 = phase == 1, phase == 2
    low_is_a = state % 2 == 0
    c2_low = (phi1 and pos_ref) or (phi2 and not pos_ref)
    c2_high = (phi2 and pos_ref) or (phi1 and not pos_ref)
    first_hi = (phi1 and not half) or (phi2 and half)
    second_hi = (phi2 and not half) or (phi1 and half)
    c4_high = not bit_t and first_hi
    c4_low = bit_t or (not bit_t and second_hi)
    c5_low = bit_t and second_hi
    levels = {
        "sel_da": c2_low if low_is_a else c2_high,
        "sel_db": c2_high if low_is_a else c2_low,
        "sel_ea": c2_high and low_is_a,
        "sel_eb": c2_high and not low_is_a,
        "sel_gnd": c2_low,
        "t4_a": c4_low if low_is_a else c4_high,
        "t4_b": c4_high if low_is_a else c4_low,
        "t5_a": c5_low and low_is_a,
        "t5_b": c5_low and not low_is_a,
        "t5_gnd": (not bit_t) or first_hi,
    }
    return {name: int(bool(value)) for name, value in levels.items()}


def settle_inputs(temp):
    """Shunt voltages of the settling runs at -36, 0 and +36 A, with the copper's TC at that temperature."""
    scale = 1 + COPPER_TC * (temp - 27.0)
    return [-SHUNT_FULL_SCALE * scale, 0.0, SHUNT_FULL_SCALE * scale]


SETTLE_CYCLES = 6


def settle_schedule(ratios_i, ratio_t, cycles=SETTLE_CYCLES, first_state=0):
    """Cycles of the settling run: for each input two chopped halves of the ideal loop's bits.

    Each cycle is a dict with its input index, half, applied pos_ref and bit_t, and its DEM state. DEM steps
    after every cycle with bit_t = 0, and the pointer runs on from one input to the next.
    """
    schedule, state = [], first_state
    for index, ratio in enumerate(ratios_i):
        bits_i, _, _ = modulator.simulate(ratio, cycles=cycles)
        bits_t, _, _ = modulator.simulate(ratio_t, cycles=cycles)
        for number, (bit_i, bit_t) in enumerate(zip(bits_i, bits_t)):
            half = int(number >= cycles)
            schedule.append({"input": index, "half": half, "pos_ref": int(bit_i) ^ half, "bit_t": int(bit_t),
                             "state": state, "first": number == 0})
            if not bit_t:
                state = (state + 1) % STATES
    return schedule


EDGE = 1e-9
LEAD = 4e-6
# the convert bench reads the diodes this long before each phase ends
CONVERT_READ = 60e-9


def select_waves(schedule, vdd):
    """PWL points of every select and DEM line; each level changes over 1 ns from the slot's start."""
    points = {name: [(0.0, 0)] for name in SELECTS}
    points.update({f"to_a{unit}": [(0.0, unit_selects(schedule[0]["state"])[unit])] for unit in range(UNITS)})

    def move(name, at, level):
        if points[name][-1][1] != level:
            points[name] += [(at, points[name][-1][1]), (at + EDGE, level)]

    for number, cycle in enumerate(schedule):
        start = LEAD + 4 * SLOT * number
        for phase, offset in ((1, 0), (2, 2)):
            levels = decode(phase, cycle["pos_ref"], cycle["bit_t"], cycle["half"], cycle["state"])
            for name, level in levels.items():
                move(name, start + offset * SLOT, level)
            for name in levels:
                move(name, start + (offset + 1) * SLOT, 0)
        # DEM steps at the end of phi2
        following = schedule[number + 1]["state"] if number + 1 < len(schedule) else cycle["state"]
        for unit, level in enumerate(unit_selects(following)):
            move(f"to_a{unit}", start + 3 * SLOT, level)
    waves = {}
    for name, pairs in points.items():
        waves[name] = " ".join(f"{at:.10g} {vdd * level:g}" for at, level in pairs)
    return waves


def settle_deck(header_path, netlist_path, cells, vdd, temp, schedule):
    front, front_ports = reference_cell(cells, "lr_frontend", ["cs2_bot", "cs3_bot"])
    adc_t, adc_t_ports = reference_cell(cells, "lr_adc_t", ["bottom4", "bottom5"])
    lines = deck_head("diode settling", header_path, netlist_path) + [front, adc_t]
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "xbias vdd vss vbp vbn vsum vmid lr_bias",
              "xcore vdd vss vbp " + " ".join(f"to_a{unit}_d" for unit in range(UNITS)) + " diode_a diode_b lr_core",
              "* top plates at the auto-zero level", "etop top 0 vmid 0 1"]

    # DEM selects through the drivers' own buffer and RC
    wanted = {f"{prefix}_to_a{unit}" for unit in range(UNITS) for prefix in ("xd", "xr", "xc")}
    found = [" ".join(words) for words in cells["lr_drivers"].lines if words[0].lower() in wanted]
    if len(found) != len(wanted):
        raise BlockError(f"lr_drivers holds {len(found)} of the {len(wanted)} DEM select devices")
    lines += found
    if "sg13g2_buf_1" not in cells:
        lines.append(kit_cell(header_path, "sg13g2_buf_1"))

    # reference selects
    waves = select_waves(schedule, vdd)
    for name, wave in waves.items():
        lines.append(f"v{name} {name} 0 pwl({wave})")
        if name in COMPLEMENTED:
            lines.append(f"e{name}b {name}b 0 vdd {name} 1")
    fixed = {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "vbn": "vbn", "vsum": "vsum", "vmid": "vmid",
             "diode_a": "diode_a", "diode_b": "diode_b", "sense_p": "vss", "sense_n": "vss", "cs1_bot": "vss"}
    fixed.update({name: name for name in SELECTS})
    fixed.update({f"{name}b": f"{name}b" for name in COMPLEMENTED if name.startswith("sel")})
    fixed.update({"t4_ab": "t4_ab", "t4_bb": "t4_bb", "t5_ab": "t5_ab", "t5_bb": "t5_bb"})
    for name in ("sel_p", "sel_n", "hold", "holdb", "closed", "open", "rst", "rstb", "phi1", "phi1b", "phi2",
                 "phi2b", "sum_reset", "sum_resetb", "sum_v2", "sum_v2b", "cmp_clk"):
        fixed[name] = "vss"
    fixed.update({"cs2_bot": "bottom2", "cs3_bot": "bottom3", "bottom4": "bottom4", "bottom5": "bottom5"})
    lines.append("xrefi " + " ".join(fixed.get(port, "top") for port in front_ports) + " ref_lr_frontend")
    lines.append("xreft " + " ".join(fixed.get(port, "top") for port in adc_t_ports) + " ref_lr_adc_t")

    # end of each phase, at the edge's start
    stop = LEAD + 4 * SLOT * len(schedule)
    names = []
    # The errors are tens of microvolts on a 0.5 V node: at reltol = 1e-4 they moved by up to 100 uV with the
    # time step, and 1e-6 agrees with 1e-7 within 2 uV at typical.
    lines += [".option method=gear reltol=1e-6 vntol=1e-9", ".control", "set noaskquit", f"option temp={temp:g}",
              "save v(diode_a) v(diode_b)", f"tran 20n {stop:.10g} 0 100n"]
    for number in range(len(schedule)):
        start = LEAD + 4 * SLOT * number
        for phase, end in (("phi1", 1), ("phi2", 3)):
            for diode in ("a", "b"):
                for label, early in (("end", 0), ("early", CONVERT_READ)):
                    name = f"{label}_{diode}_{phase}_{number}"
                    lines.append(f"meas tran {name} find v(diode_{diode}) at={start + end * SLOT - early:.10g}")
                    names.append(name)
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def settling_errors(schedule, reads, settled, inputs):
    """Mean error of each role at the end of each phase, per applied pos_ref, bit_t and input.

    reads[(diode, phase)] holds one voltage per cycle; settled[state] is (diode A, diode B) settled in that
    state. The first cycle of each input is left out, because it follows another input's pattern. A category
    without cycles takes the mean of its role and phase over both pos_ref values, and is listed.
    """
    errors, fallbacks = {}, []
    for role in ("lo", "hi"):
        for phase in ("phi1", "phi2"):
            samples = {}
            for number, cycle in enumerate(schedule):
                if cycle["first"]:
                    continue
                state = cycle["state"]
                a_low = state % 2 == 0
                diode = "a" if (role == "lo") == a_low else "b"
                error = reads[(diode, phase)][number] - settled[state][0 if diode == "a" else 1]
                key = (cycle["pos_ref"], cycle["bit_t"], cycle["input"])
                samples.setdefault(key, []).append(error)
            for index in range(inputs):
                for bit_t in (0, 1):
                    pooled = samples.get((0, bit_t, index), []) + samples.get((1, bit_t, index), [])
                    for pos_ref in (0, 1):
                        values = samples.get((pos_ref, bit_t, index))
                        if not values:
                            if not pooled:
                                raise BlockError(f"no cycle with bit_t = {bit_t} at input {index}")
                            values = pooled
                            fallbacks.append(f"{role}_{phase}_{pos_ref}{bit_t}_{index}")
                        errors[(role, phase, pos_ref, bit_t, index)] = float(np.mean(values))
    return errors, fallbacks


def worst_single(schedule, reads, settled):
    """Largest |error| of each role in each phase over the cycles after each input's first."""
    worst = {}
    for number, cycle in enumerate(schedule):
        if cycle["first"]:
            continue
        a_low = cycle["state"] % 2 == 0
        for phase in ("phi1", "phi2"):
            for diode, column in (("a", 0), ("b", 1)):
                role = "lo" if (diode == "a") == a_low else "hi"
                error = abs(reads[(diode, phase)][number] - settled[cycle["state"]][column])
                worst[(role, phase)] = max(worst.get((role, phase), 0.0), error)
    return worst


def diode_settling(folder, header_path, netlist_path, cells, vdd, temp, temps, settled_states, capacitance, notes):
    """Settling parameters at each settle temperature; settled_states[k] gives (A, B) per DEM state.

    The inputs are those of -36, 0 and +36 A at the corner temperature `temp`, the same at every settle
    temperature.
    """
    params = {"settle_temps": len(temps)}
    for index, temp in enumerate(temps):
        params[f"settle_temp_{index}"] = temp
    inputs = settle_inputs(temp)
    params["settle_inputs"] = len(inputs)
    for index, value in enumerate(inputs):
        params[f"settle_input_{index}"] = value
    for index, temp in enumerate(temps):
        settled = settled_states[index]
        lows = [min(pair) for pair in settled]
        highs = [max(pair) for pair in settled]
        vbe, dvbe = float(np.mean(lows)), float(np.mean(highs) - np.mean(lows))
        reference = dvbe + vbe * capacitance["cs3"] / capacitance["cs2"]
        ratios_i = [capacitance["cs1"] / capacitance["cs2"] * value / reference for value in inputs]
        mu_t = capacitance["cs4"] * dvbe / (capacitance["cs4"] * dvbe + capacitance["cs5"] * vbe)
        schedule = settle_schedule(ratios_i, 2 * mu_t - 1)
        text, names = settle_deck(header_path, netlist_path, cells, vdd, temp, schedule)
        values = read_values(run_deck(folder, f"settle_{index}", text), names)
        reads = {(diode, phase): [values[f"end_{diode}_{phase}_{number}"] for number in range(len(schedule))]
                 for diode in ("a", "b") for phase in ("phi1", "phi2")}
        errors, fallbacks = settling_errors(schedule, reads, settled, len(inputs))
        for (role, phase, pos_ref, bit_t, number), value in errors.items():
            params[f"settle_{role}_{phase}_{pos_ref}{bit_t}_{index}_{number}"] = value
        if fallbacks:
            notes.append(f"at {temp:g} C these categories had no cycle and take the mean over pos_ref: "
                         + ", ".join(fallbacks))
        worst = {}
        for (role, phase, *_), value in errors.items():
            worst[(role, phase)] = max(worst.get((role, phase), 0.0), abs(value))
        early = {(diode, phase): [values[f"early_{diode}_{phase}_{number}"] for number in range(len(schedule))]
                 for diode in ("a", "b") for phase in ("phi1", "phi2")}
        single = worst_single(schedule, early, settled)
        notes.append(f"at {temp:g} C over {len(schedule)} cycles, lo / hi diode at the end of phi1 and phi2: largest "
                     f"category mean {worst[('lo', 'phi1')] * 1e3:.3f}, {worst[('lo', 'phi2')] * 1e3:.3f} / "
                     f"{worst[('hi', 'phi1')] * 1e3:.3f}, {worst[('hi', 'phi2')] * 1e3:.3f} mV; largest single "
                     f"error {CONVERT_READ * 1e9:.0f} ns before the end, as the convert bench reads it, "
                     f"{single[('lo', 'phi1')] * 1e3:.3f}, {single[('lo', 'phi2')] * 1e3:.3f} / "
                     f"{single[('hi', 'phi1')] * 1e3:.3f}, {single[('hi', 'phi2')] * 1e3:.3f} mV")
    return params


# input switch leakage

def leakage(folder, header_path, netlist_path, cells, vdd, temp, core):
    """Equivalent input voltage per cycle of the off switches' currents, through the switch that is on.

    While a bottom plate floats between the phases, its leak enters C_int and the next phase drives the plate
    back, so that charge cancels within the cycle. What stays is the drop that the off switch's current leaves
    across the on switch at the end of each phase. ADC_I is taken at -36 A, ADC_T with C_S4 between the
    diodes of DEM state 0.
    """
    front, front_ports = reference_cell(cells, "lr_frontend", ["cs1_bot"])
    adc_t, adc_t_ports = reference_cell(cells, "lr_adc_t", ["bottom4"])
    low, high = core
    shunt = settle_inputs(temp)[0]
    lines = deck_head("input switch leakage", header_path, netlist_path) + [front, adc_t]
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"vtap_p sense_p 0 {shunt:.9g}", "vtap_n sense_n 0 0",
              f"vlow diode_a 0 {low:.9g}", f"vhigh diode_b 0 {high:.9g}", f"vtop top 0 {vdd / 2:g}",
              "vsel_p sel_p 0 0", "vsel_n sel_n 0 0",
              "vt4_a t4_a 0 0", "vt4_ab t4_ab 0 0", "vt4_b t4_b 0 0", "vt4_bb t4_bb 0 0"]
    fixed = {"vdd": "vdd", "vss": "vss", "sense_p": "sense_p", "sense_n": "sense_n", "sel_p": "sel_p",
             "sel_n": "sel_n", "diode_a": "diode_a", "diode_b": "diode_b", "cs1_bot": "bottom1",
             "bottom4": "bottom4", "t4_a": "t4_a", "t4_ab": "t4_ab", "t4_b": "t4_b", "t4_bb": "t4_bb"}
    lines.append("xrefi " + " ".join(fixed.get(port, "top") for port in front_ports) + " ref_lr_frontend")
    lines.append("xreft " + " ".join(fixed.get(port, "top") for port in adc_t_ports) + " ref_lr_adc_t")
    # phi1 then phi2 of the first chop state: sense_p, then sense_n; C_S4 on the high diode, then the low one
    phases = {"1": {"vsel_p": vdd, "vsel_n": 0, "vt4_b": vdd, "vt4_bb": 0, "vt4_a": 0, "vt4_ab": vdd},
              "2": {"vsel_p": 0, "vsel_n": vdd, "vt4_b": 0, "vt4_bb": vdd, "vt4_a": vdd, "vt4_ab": 0}}
    lines += [".option reltol=1e-6 vntol=1e-10 abstol=1e-16", ".control", "set noaskquit"]
    names = []
    for phase, levels in phases.items():
        lines += [f"alter {source} dc = {level:g}" for source, level in levels.items()]
        lines.append("op")
        tap_i = "sense_p" if phase == "1" else "sense_n"
        tap_t = "diode_b" if phase == "1" else "diode_a"
        for name, expression in ((f"drop_i_{phase}", f"v(bottom1) - v({tap_i})"),
                                 (f"drop_t_{phase}", f"v(bottom4) - v({tap_t})")):
            lines += [f"let {name} = {expression}", f"echo \"{name} = $&{name}\""]
            names.append(name)
    lines += [".endc", ".end"]
    values = read_values(run_deck(folder, "leakage", "\n".join(lines) + "\n"), names)
    return {"leakage_i": values["drop_i_1"] - values["drop_i_2"],
            "leakage_t": values["drop_t_1"] - values["drop_t_2"]}


# comparator offset

CMP_PERIOD = 1e-6


def comparator_deck(header_path, netlist_path, vdd, steps):
    """Both comparators strobed once per step; each input floats on the adder's 305 fF from 100 ns before."""
    lines = deck_head("comparator offset", header_path, netlist_path)
    lines += ["vsupply vdd 0 {vdd}", "xbias vdd 0 vbp vbn vsum vmid lr_bias",
              f"vclock clock 0 pulse(0 {{vdd}} {CMP_PERIOD / 2:g} 1n 1n {CMP_PERIOD / 2 - 1e-9:g} {CMP_PERIOD:g})",
              f"vsample sample 0 pulse(1 0 {CMP_PERIOD / 2 - 100e-9:g} 1n 1n {CMP_PERIOD / 2:g} {CMP_PERIOD:g})",
              ".model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15"]
    names = []
    for which in ("i", "t"):
        wave = []
        for number, level in enumerate(steps[which]):
            at = number * CMP_PERIOD
            wave += [f"{at + 10e-9:.10g} {level:.9g}", f"{at + CMP_PERIOD:.10g} {level:.9g}"]
        lines += [f"vstep_{which} step_{which} 0 pwl(0 {steps[which][0]:.9g} {' '.join(wave)})",
                  f"esource_{which} source_{which} 0 vol='v(vmid) + v(step_{which})'",
                  f"ssample_{which} source_{which} adder_{which} sample 0 sampler",
                  f"cadder_{which} adder_{which} 0 305f",
                  f"xcmp_{which} vdd 0 adder_{which} vmid clock out_{which} outb_{which} lr_comparator",
                  f"xload_{which} load_{which} out_{which} vdd 0 sg13g2_inv_1",
                  f"xloadb_{which} loadb_{which} outb_{which} vdd 0 sg13g2_inv_1"]
    lines += [".option method=gear reltol=1e-4", ".control", "set noaskquit",
              "save v(out_i) v(out_t)", f"tran 2n {len(steps['i']) * CMP_PERIOD:.10g} 0 50n"]
    for which in ("i", "t"):
        for number in range(len(steps[which])):
            name = f"out_{which}_{number}"
            lines.append(f"meas tran {name} find v(out_{which}) at={(number + 0.95) * CMP_PERIOD:.10g}")
            names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def threshold(levels, decisions):
    """Input where a monotonic staircase's decision flips, midway between the two steps around it.

    levels rise or fall by equal steps; decisions hold 0 and 1 and must change exactly once.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise BlockError(f"the comparator's decision changes {changes.size} times along one staircase")
    return float((levels[changes[0]] + levels[changes[0] + 1]) / 2)


def staircase(centre, half_width, step):
    count = int(round(half_width / step))
    up = centre + step * np.arange(-count, count + 1)
    return list(up) + list(up[::-1])


def comparator_offsets(folder, header_path, netlist_path, vdd):
    """Input offset of each comparator: a coarse staircase up and down, then a fine one about its flips."""
    centres = {"i": 0.0, "t": 0.0}
    for label, half_width, step in (("coarse", 24e-3, 6e-3), ("fine", 3.2e-3, 0.4e-3)):
        steps = {which: staircase(centres[which], half_width, step) for which in centres}
        text, names = comparator_deck(header_path, netlist_path, vdd, steps)
        values = read_values(run_deck(folder, f"comparator_{label}", text), names)
        for which in centres:
            levels = steps[which]
            decisions = [int(values[f"out_{which}_{number}"] > vdd / 2) for number in range(len(levels))]
            half = len(levels) // 2
            flips = [threshold(levels[:half], decisions[:half]), threshold(levels[half:], decisions[half:])]
            centres[which] = sum(flips) / 2
    return {"cmp_offset_i": centres["i"], "cmp_offset_t": centres["t"]}


# noise

BOLTZMANN = 1.380649e-23
NOISE_BAND = (10e3, 1e9)


def noise_deck(header_path, netlist_path, integrators):
    """Each first amplifier auto-zeroed, its summing node loaded by its sampling capacitors."""
    lines = deck_head("amplifier noise", header_path, netlist_path)
    lines += ["vsupply vdd 0 {vdd}", "xbias vdd 0 vbp vbn vsum vmid lr_bias", "vaz az 0 {vdd}", "vazb azb 0 0",
              "vreference reference 0 dc 0 ac 1", "rreference reference 0 1k"]
    for name, (nb, load) in integrators.items():
        lines += [f"xamp_{name} vdd 0 vbp vbn vsum sum_{name} sum_{name} az azb lr_amp nb={nb}",
                  f"cload_{name} sum_{name} 0 {load:.6g}"]
    lines += [".option sparse", ".control", "set noaskquit"]
    names = []
    for name in integrators:
        lines += [f"noise v(sum_{name}) vreference dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  "setplot previous", f"wrdata blocks_noise_{name}.txt onoise_spectrum", "setplot next"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampled_noise(frequency, density, interval):
    """rms of the difference of two samples `interval` apart of a noise with this density (V/sqrt(Hz)).

    Correlated double sampling weighs the power by 4 sin^2(pi f interval), which removes the low frequencies.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BlockError("the noise spectrum is empty, unordered or negative")
    power = density ** 2 * 4 * np.sin(np.pi * frequency * interval) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def read_spectrum(path):
    if not path.is_file():
        raise BlockError(f"no noise spectrum {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BlockError(f"{path} is no spectrum of two columns")
    return table[:, 0], table[:, 1]


def noise(folder, header_path, netlist_path, cells, temp, capacitance, loads):
    """Noise per cycle at int1's input plate, an estimate from .noise, since the devices are silent in transient.

    The amplifier is read in its auto-zero loop with its sampling capacitors, and its noise at the summing node
    is taken as the difference of two samples, at the end of phi1 and of phi2, so the phi2 loop is counted
    like the phi1 loop. The sampling capacitors add 2 kT C of charge.
    """
    schematic = read_cells((ROOT / "spice" / "lr_frontend.spice").read_text())
    front = instance_params(schematic, "lr_frontend", "xint")
    adc_t = instance_params(cells, "lr_adc_t", "xint1")
    sampled = {"i": capacitance["cs1"] + capacitance["cs2"] + capacitance["cs3"],
               "t": capacitance["cs4"] + capacitance["cs5"]}
    plate = {"i": capacitance["cs1"], "t": capacitance["cs4"]}
    total = {"i": loads["csum1_i"], "t": loads["csum1_t"]}
    for which in ("i", "t"):
        stale = folder / f"blocks_noise_{which}.txt"
        if stale.exists():
            stale.unlink()
    run_deck(folder, "noise", noise_deck(header_path, netlist_path, {"i": (front["nb"], total["i"]),
                                                                     "t": (adc_t["nb"], total["t"])}))
    kelvin = temp + 273.15
    params = {}
    for which in ("i", "t"):
        frequency, density = read_spectrum(folder / f"blocks_noise_{which}.txt")
        # the level stored at the end of phi1 against the summing node at the end of phi2, 2 us later
        amplifier = sampled_noise(frequency, density, 2 * SLOT) * total[which] / plate[which]
        sampling = math.sqrt(2 * BOLTZMANN * kelvin * sampled[which]) / plate[which]
        params[f"noise_{which}"] = math.hypot(amplifier, sampling)
    return params


# int1 offset in each chop state

OFFSET_AHEAD = 2
OFFSET_CYCLES = 4
OFFSET_START = 4e-6
DRIVERS = ("xc_phi1", "xd_phi1", "xc_phi2", "xd_phi2", "xc_rst", "xd_rst", "xd_az", "xphases", "xd_sel_p", "xd_sel_n",
           "xc_sel_da", "xd_sel_da", "xc_sel_db", "xd_sel_db", "xc_sel_ea", "xd_sel_ea", "xd_sel_gnd",
           "xc_t4_a", "xd_t4_a", "xc_t4_b", "xd_t4_b", "xd_t5_gnd")


def offset_schedule():
    """Chop state of each cycle: a short state ahead in the second chop state, then both measured states."""
    return [1] * OFFSET_AHEAD + [0] * OFFSET_CYCLES + [1] * OFFSET_CYCLES


def offset_waves(states, vdd):
    """Logic levels into the drivers: held in reset, a slot 2 and a slot 3, then the cycles.

    Neither modulator takes a packet: C_S2 and C_S4 sample the low diode and C_S3 and C_S5 vss in both phases,
    and the input is shorted.
    """
    names = ("phi1", "phi2", "az", "int_reset", "sel_p", "sel_n", "sel_da", "sel_db", "sel_ea", "sel_gnd",
             "t4_a", "t4_b", "t5_gnd")
    held = {"phi1": 1, "az": 1, "int_reset": 1}
    points = {name: [(0.0, held.get(name, 0))] for name in names}

    def move(name, at, level):
        if points[name][-1][1] != level:
            points[name] += [(at, points[name][-1][1]), (at + EDGE, level)]

    # release: a slot 2 without phi2 and a slot 3 in auto-zero
    for name in held:
        move(name, OFFSET_START - 2 * SLOT, 0)
    move("az", OFFSET_START - SLOT, 1)
    for number, half in enumerate(states):
        start = OFFSET_START + 4 * SLOT * number
        first = number == 0 or states[number - 1] != half
        for phase, offset in ((1, 0), (2, 2)):
            levels = {"phi1": int(phase == 1), "phi2": int(phase == 2), "az": int(phase == 1),
                      "int_reset": int(phase == 1 and first),
                      "sel_p": int((phase == 1) != bool(half)), "sel_n": int((phase == 2) != bool(half)),
                      "sel_da": 1, "sel_gnd": 1, "t4_a": 1, "t5_gnd": 1}
            for name in names:
                move(name, start + offset * SLOT, levels.get(name, 0))
            for name in names:
                move(name, start + (offset + 1) * SLOT, int(name == "az" and phase == 2))
        move("az", start + 4 * SLOT, 1)
    return {name: " ".join(f"{at:.10g} {vdd * level:g}" for at, level in pairs) for name, pairs in points.items()}


def offset_deck(header_path, netlist_path, cells, vdd, states):
    adc_t, adc_t_ports = reference_cell(cells, "lr_adc_t", ["summing", "bottom4", "bottom5"])
    lines = deck_head("int1 offset in each chop state", header_path, netlist_path) + [adc_t]
    for name in ("sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_buf_4"):
        if name not in cells:
            lines.append(kit_cell(header_path, name))
    lines += ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.5", "vground vss 0 0",
              "xbias vdd vss vbp vbn vsum vmid lr_bias",
              "xcore vdd vss vbp vdd vss vss vss vss vss vss vss vss diode_a diode_b lr_core",
              "* shorted input through the Kelvin taps and their pads",
              "rtap_p vss tap_p 50m", "ltap_p tap_p sense_p 1n", "rtap_n vss tap_n 50m", "ltap_n tap_n sense_n 1n",
              "cpad_p sense_p sub_p 150f", "rsub_p sub_p 0 100", "cpad_n sense_n sub_n 150f", "rsub_n sub_n 0 100"]

    # drivers of lr_drivers that both first integrators use
    found = {words[0].lower(): " ".join(words) for words in cells["lr_drivers"].lines
             if words[0].lower() in DRIVERS}
    if len(found) != len(DRIVERS):
        raise BlockError(f"lr_drivers lacks {', '.join(sorted(set(DRIVERS) - set(found)))}")
    lines += list(found.values())
    for name, wave in offset_waves(states, vdd).items():
        lines.append(f"v{name} {name} 0 pwl({wave})")

    # front end as the netlist holds it, C_S3 held off diode B
    lines += ["xfe vdd vss vbp vbn vsum vmid sense_p sense_n diode_a diode_b sel_p_d sel_n_d sel_da_d sel_dab_d "
              "sel_db_d sel_dbb_d sel_ea_d sel_eab_d vss vdd sel_gnd_d hold_d holdb_d closed_d open_d rst_d rstb_d "
              "int1_i lr_frontend"]
    fixed = {"vdd": "vdd", "vss": "vss", "vbp": "vbp", "vbn": "vbn", "vsum": "vsum", "vmid": "vmid",
             "diode_a": "diode_a", "diode_b": "diode_b", "t4_a": "t4_a_d", "t4_ab": "t4_ab_d", "t4_b": "t4_b_d",
             "t4_bb": "t4_bb_d", "t5_a": "vss", "t5_ab": "vdd", "t5_b": "vss", "t5_bb": "vdd", "t5_gnd": "t5_gnd_d",
             "hold": "hold_d", "holdb": "holdb_d", "closed": "closed_d", "open": "open_d", "rst": "rst_d",
             "rstb": "rstb_d", "int1": "int1_t", "summing": "summing_t", "bottom4": "bottom4_t",
             "bottom5": "bottom5_t"}
    lines.append("xadct " + " ".join(fixed.get(port, f"t_{port}") for port in adc_t_ports) + " ref_lr_adc_t")

    # next stage of each int1: int2's sampling capacitor and its switches
    # Its far plate follows vmid, where int2's amplifier holds its own summing node in phi1 and near which its
    # virtual ground stays in phi2.
    lines.append("eint2 int2_sum 0 vmid 0 1")
    for which in ("i", "t"):
        renamed = {"summing2": "int2_sum", "bottom2": f"bottom2_{which}", "int1": f"int1_{which}", "phi1": "phi1_d",
                   "phi1b": "phi1b_d", "phi2": "phi2_d", "phi2b": "phi2b_d"}
        for words in cells["lr_backend"].lines:
            if words[0].lower() in ("xcin2", "xin2mid", "xin2v1"):
                nodes, model, params = instance_parts(words)
                lines.append(" ".join([f"{words[0]}_{which}"] + [renamed.get(node, node) for node in nodes]
                                      + [model] + params))
    wire = [words for words in cells["lr_adc_t"].lines if words[0].lower() == "xcw1p"]
    if len(wire) != 1:
        raise BlockError("lr_adc_t has no single wire load XCw1p on int1")
    lines.append(" ".join(["xcw1p_t"] + ["int1_t" if node == "int1" else node for node in instance_parts(wire[0])[0]]
                          + list(instance_parts(wire[0])[1:2]) + instance_parts(wire[0])[2]))

    # int1 after phi1 with C_int on its output, and late in phi2
    names = []
    stop = OFFSET_START + 4 * SLOT * len(states)
    # At fast_hot reltol = 1e-4 read each state within 11 uV of 1e-5, and four cycles a state within 12 uV of
    # six, at 24 CPU-s instead of 60.
    lines += [".option method=gear reltol=1e-4 chgtol=5e-14", ".control", "set noaskquit",
              "save v(int1_i) v(int1_t)", f"tran 50n {stop:.10g} 0 200n"]
    for number in range(len(states)):
        start = OFFSET_START + 4 * SLOT * number
        for which in ("i", "t"):
            for label, at in (("before", 1.8), ("after", 2.9)):
                name = f"{label}_{which}_{number}"
                lines.append(f"meas tran {name} find v(int1_{which}) at={start + at * SLOT:.10g}")
                names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def state_drifts(states, before, after):
    """Mean move of int1 within a cycle in each chop state, leaving out each state's first cycle."""
    drifts = {}
    for state in (0, 1):
        moves = [after[number] - before[number] for number, half in enumerate(states)
                 if half == state and number > 0 and states[number - 1] == state]
        if len(moves) < 2:
            raise BlockError(f"chop state {state} has {len(moves)} measured cycles")
        drifts[state] = float(np.mean(moves))
    return drifts


def offsets(folder, header_path, netlist_path, cells, vdd, capacitance):
    """int1's offset in each chop state referred to the input plate, from its drift without packets."""
    states = offset_schedule()
    text, names = offset_deck(header_path, netlist_path, cells, vdd, states)
    values = read_values(run_deck(folder, "offset", text), names)
    params = {}
    for which, plate, cint in (("i", "cs1", "cint1_i"), ("t", "cs4", "cint1_t")):
        drifts = state_drifts(states, [values[f"before_{which}_{n}"] for n in range(len(states))],
                              [values[f"after_{which}_{n}"] for n in range(len(states))])
        scale = capacitance[cint] / capacitance[plate]
        # a positive input raises int1 in the first chop state and lowers it in the second
        params[f"offset_{which}_0"] = drifts[0] * scale
        params[f"offset_{which}_1"] = -drifts[1] * scale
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

def simulate(folder, header_path, netlist_path, vdd, temp, dc_temps, settle_temps, seed=None, notes=None):
    """Runs every group in `folder` and returns the parameters in the order of the file.

    temp is the corner's temperature (leakage, noise and the settling inputs), dc_temps the grid of the core
    states and settle_temps those of the settling runs, all in deg C. seed replaces the header's mismatch seed
    for the core states and the settling runs, and needs a header with mismatch libraries. notes, a list, gets
    the lines for the file's comment.
    """
    notes = [] if notes is None else notes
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


    # comparators
    log("comparator offsets")
    params.update(comparator_offsets(folder, header_path, netlist_path, vdd))

    # noise
    log("noise")
    params.update(noise(folder, header_path, netlist_path, cells, temp, capacitance, loads))

    # int1 offsets
    log("int1 offsets")
    params.update(offsets(folder, header_path, netlist_path, cells, vdd, capacitance))

    # settled states at the corner and settle temperatures that the grid does not hold
    missing = sorted({value for value in settle_temps + [temp] if value not in dc_temps})
    extra = core_states(folder, seeded_path, netlist_path, vdd, missing, tag="settled") if missing else {}

    def settled_at(value):
        source, index = (params, dc_temps.index(value)) if value in dc_temps else (extra, missing.index(value))
        return [(source[f"diode_a_{index}_{state}"], source[f"diode_b_{index}_{state}"]) for state in range(STATES)]

    # input switches
    log("input switch leakage")
    low, high = settled_at(temp)[0]
    params.update(leakage(folder, header_path, netlist_path, cells, vdd, temp, (low, high)))

    # diode settling, against settled states of the same seeded core
    log(f"diode settling at {len(settle_temps)} temperatures")
    settled_states = [settled_at(value) for value in settle_temps]
    params.update(diode_settling(folder, seeded_path, netlist_path, cells, vdd, temp, settle_temps, settled_states,
                                 capacitance, notes))

    # methods, for the file's comment
    drawn = f"seed {seed}" if seed is not None else "the header's seed"
    notes[:0] = [
        f"core states and settling use {drawn}, every other group the header as given",
        "cs1 to cs5, cint1_*: capacitance between each bottom plate or C_int's far plate and the summing node, "
        "from an AC run of the netlists' capacitors",
        "leak = (1 + C_sum / C_int) / A, C_sum without the amplifier's own coupling capacitors, A from a step of "
        "+-25 mV about vmid after auto-zero",
        "offset_*: int1's drift without packets, 4 cycles in each chop state after 2 ahead, from an operating "
        "point; ADC_T's states differ only through their history",
        "leakage_i at -36 A and leakage_t between the diodes of DEM state 0: the off switch's DC current across "
        "the switch that is on, first phase less second",
        "cmp_offset_*: staircases up and down in 0.4 mV steps, the input floating on 305 fF against vmid",
        "noise_*: an estimate from .noise, since ngspice's devices are silent in transient: each first amplifier "
        "in its auto-zero loop, sampled twice 2 us apart, with 2 kT C of the sampling capacitors",
        "settle_*: top plates held at vmid by an ideal source, so the summing node's own motion is not in them",
    ]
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
        notes = []
        params = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp, dc_temps,
                          settle_temps, seed=args.seed, notes=notes)
    except BlockError as error:
        log(str(error))
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    output = Path(args.output) if args.output else folder / "blocks.txt"
    write_parameters(output, params, [f"lector-rail block parameters, {corner}, {vdd:g} V, {temp:g} C"] + notes)
    for line in notes:
        log(line)
    log(f"wrote {output}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for name, value in CPU.items():
        print(f"cpu_{name}_s = {value:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
