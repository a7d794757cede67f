"""Layout coupling into int1's stored gates and summing node."""

import argparse
import re
import sys

FEMTO = 1e-15

# nets of the extracted front end, flattened as Magic names them
STORED_GATES = {"pgate": "xint_xamp_pgate", "ngate": "xint_xamp_ngate", "nref": "xint_xamp_nref"}
SUMMING_NODE = "sum"
OUTPUT = "out"
CLOCKS = ("sel_p", "sel_n", "sel_da", "sel_dab", "sel_db", "sel_dbb", "sel_ea", "sel_eab", "sel_eb", "sel_ebb",
          "sel_gnd", "hold", "holdb", "closed", "open", "rst", "rstb")
# lines steered by the chop state, each with its mirror
PAIRS = (("sel_p", "sel_n"), ("sel_da", "sel_db"), ("sel_dab", "sel_dbb"), ("sel_ea", "sel_eb"),
         ("sel_eab", "sel_ebb"))

# budgets in fF
OUTPUT_MAX = 0.5
CLOCK_MAX = 0.1
PAIR_GATE_MAX = 0.02
PAIR_SUM_MAX = 0.07

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def value_of(text):
    """A SPICE number, with or without a scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)F?", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    return float(number) * SUFFIX.get(suffix.lower(), 1.0)


def read_couplings(lines):
    """Sum the capacitors between each pair of nets, and list every net that the netlist names."""
    joined = []
    for line in lines:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    couplings, nets = {}, set()
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            nets.update(words[2:])
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"unreadable capacitor: {line}")
            first, second = words[1], words[2]
            nets.update((first, second))
            if first == second:
                continue
            key = frozenset((first, second))
            couplings[key] = couplings.get(key, 0.0) + value_of(words[3])
        elif keyword.startswith(("x", "m", "r")):
            nets.update(word for word in words[1:] if "=" not in word)
    return couplings, nets


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0) / FEMTO


def judge(couplings, nets):
    """Every figure in fF with its budget, as rows of (name, value, budget)."""
    needed = list(STORED_GATES.values()) + [SUMMING_NODE, OUTPUT] + list(CLOCKS)
    missing = [net for net in needed if net not in nets]
    if missing:
        raise ValueError(f"nets missing from the extracted netlist: {', '.join(missing)}")

    rows = []
    for gate, net in STORED_GATES.items():
        rows.append((f"out_to_{gate}", coupling(couplings, OUTPUT, net), OUTPUT_MAX))
    for gate, net in STORED_GATES.items():
        worst = max(CLOCKS, key=lambda clock: coupling(couplings, clock, net))
        rows.append((f"clock_to_{gate}", coupling(couplings, worst, net), CLOCK_MAX, worst))
    for first, second in PAIRS:
        for gate, net in list(STORED_GATES.items()) + [("sum", SUMMING_NODE)]:
            difference = abs(coupling(couplings, first, net) - coupling(couplings, second, net))
            budget = PAIR_SUM_MAX if net == SUMMING_NODE else PAIR_GATE_MAX
            rows.append((f"{first}_{second}_to_{gate}", difference, budget))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/lr_frontend.spice")
    args = parser.parse_args(argv)

    print(f"reading {args.netlist}", flush=True)
    with open(args.netlist) as handle:
        couplings, nets = read_couplings(handle)

    # print each line's coupling to the four nodes
    targets = list(STORED_GATES.items()) + [("sum", SUMMING_NODE)]
    print(f"{'net':10s}" + "".join(f"{name:>10s}" for name, _ in targets) + "   (fF)")
    for line in (OUTPUT,) + CLOCKS:
        if line in nets:
            print(f"{line:10s}" + "".join(f"{coupling(couplings, line, net):10.3f}" for _, net in targets))

    rows = judge(couplings, nets)
    failures = 0
    for name, value, budget, *worst in rows:
        verdict = "ok" if value <= budget else "over"
        failures += verdict == "over"
        which = f" ({worst[0]})" if worst else ""
        print(f"{name}_ff = {value:.4f}  budget {budget}  {verdict}{which}")
    print(f"coupling_over_budget = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
