"""Auto-zero loop of lr_amp opened at the PMOS input gate"""

import re

AMP = "lr_amp"
OPEN = "lr_amp_open"
INPUT = "XMP"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def amplifier(netlist):
    """The lines of lr_amp's subcircuit, from .subckt to .ends."""
    lines = netlist.splitlines()
    starts = [n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", AMP]]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {AMP} in the netlist")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return lines[starts[0]:end + 1]
    raise ValueError(f"{AMP} has no .ends")


def open_loop(netlist):
    """A copy of lr_amp named lr_amp_open whose PMOS input gate is its own port pgate_amp.

    The net pgate keeps every other device and the port pgate, and gets a copy of the input device as its
    load, with its drain held at psource by a controlled source so that it draws no current from the
    amplifier."""
    lines = amplifier(netlist)
    header = lines[0].split()
    ports = [word for word in header[2:] if "=" not in word]
    params = [word for word in header[2:] if "=" in word]
    body = []
    found = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0] == INPUT:
            if len(words) < 6 or words[2] != "pgate" or words[4] != "vdd":
                raise ValueError(f"{INPUT} is not the PMOS input on pgate: {line}")
            found += 1
            body.append(" ".join([INPUT, words[1], "pgate_amp"] + words[3:]))
            body.append(" ".join([INPUT + "LOAD", "pload", "pgate"] + words[3:]))
            body.append("ELOAD pload 0 psource 0 1")
        else:
            body.append(line)
    if found != 1:
        raise ValueError(f"{found} devices named {INPUT} in {AMP}")
    top = " ".join([".subckt", OPEN] + ports + ["pgate", "pgate_amp"] + params)
    return "\n".join([top] + body + [f".ends {OPEN}"]) + "\n"


def figures(text, names):
    """The figures printed as name = number, every one of names required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found
