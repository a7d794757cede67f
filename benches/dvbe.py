"""dvbe bench: DEM-averaged dV_BE of a seeded core against the same core without mismatch"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lector_rail import dvbe  # noqa: E402

# at 27 C a started core gives about 55 mV; far outside means the bias sat at zero
DVBE_RANGE = (0.040, 0.070)

CIRCUIT = """
vsupply vdd 0 {{vdd}}
xbias vdd 0 vbp vbn vsum vmid lr_bias
xcore vdd 0 vbp {dem_nodes} diode_a diode_b lr_core
{dem_sources}
"""


def fail(message):
    print(f"dvbe: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def spiceinit(header):
    """ngspice start-up file for the run folder, with the kit's OSDI models next to its .lib files."""
    for line in header.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            osdi = Path(words[1]).parent.parent / "osdi"
            break
    else:
        fail("the header has no .lib line to find the kit from")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / model).is_file():
            fail(f"no {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    return "\n".join(lines) + "\n"


def deck(title, header_path, netlist_path, vdd):
    dem_nodes = " ".join(f"to_a{unit}" for unit in range(dvbe.UNITS))
    dem_sources = "\n".join(f"vdem{unit} to_a{unit} 0 dc 0" for unit in range(dvbe.UNITS))
    lines = [f"* {title}", f".include {header_path}", f".include {netlist_path}"]
    lines.append(CIRCUIT.format(dem_nodes=dem_nodes, dem_sources=dem_sources))
    lines += [".control", "set noaskquit"]
    for unit, swap in dvbe.STATES:
        lines.append("")
        lines.append(f"* state u{unit} s{swap}")
        # the single unit feeds array A unless the roles are swapped
        for other in range(dvbe.UNITS):
            lines.append(f"alter vdem{other} dc = {vdd if (other == unit) != bool(swap) else 0}")
        lines.append("op")
        # the low diode is A, unless the roles are swapped
        high, low = ("diode_a", "diode_b") if swap else ("diode_b", "diode_a")
        lines.append(f"let {dvbe.state_name(unit, swap)} = v({high}) - v({low})")
        lines.append(f"print {dvbe.state_name(unit, swap)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    print(f"dvbe: running {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice {name} exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if errors:
        fail(f"ngspice {name}: {errors[0]}, see {log}")
    try:
        values = dvbe.parse_states(result.stdout)
    except ValueError as error:
        fail(f"{name}: {error}, see {log}")
    for key, value in values.items():
        if not DVBE_RANGE[0] < value < DVBE_RANGE[1]:
            fail(f"{name}: {dvbe.state_name(*key)} = {value:.4g} V, so the core did not bias")
    return values


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])

    # run folder set-up
    (folder / ".spiceinit").write_text(spiceinit(header))
    try:
        plain = dvbe.nominal_header(header)
    except ValueError as error:
        fail(str(error))
    plain_path = folder / "header_nominal.spice"
    plain_path.write_text(plain)

    # seeded and mismatch-free runs of the same circuit
    seeded = simulate(folder, "seeded", deck("dvbe seeded", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd))
    nominal = simulate(folder, "nominal", deck("dvbe nominal", plain_path, env["SIGNOFF_NETLIST"], vdd))

    # figures
    signed = dvbe.error_pct(seeded, nominal)
    print(f"error_pct = {abs(signed):.6g}")
    print(f"error_signed_pct = {signed:.6g}")
    print(f"dvbe_mv = {dvbe.dem_average(nominal) * 1000:.6g}")
    spread = max(seeded.values()) - min(seeded.values())
    print(f"state_spread_pct = {spread / dvbe.dem_average(seeded) * 100:.6g}")


if __name__ == "__main__":
    main()
