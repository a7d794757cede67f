"""dvbe bench: DEM-averaged dV_BE of a seeded core against the same core without mismatch"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lector_rail import command_bench, dvbe  # noqa: E402

# at 27 C a started core gives about 55 mV; far outside means the bias sat at zero
DVBE_RANGE = (0.040, 0.070)

CIRCUIT = """
vsupply vdd 0 {{vdd}}
xbias vdd 0 vbp vbn vsum vmid lr_bias
xcore vdd 0 vbp {dem_nodes} diode_a diode_b lr_core
{dem_sources}
"""


def fail(message):
    command_bench.fail("dvbe", message)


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
    stdout = command_bench.run("dvbe", folder, path, log)
    try:
        values = dvbe.parse_states(stdout)
    except ValueError as error:
        fail(f"{name}: {error}, see {log}")
    for key, value in values.items():
        if not DVBE_RANGE[0] < value < DVBE_RANGE[1]:
            fail(f"{name}: {dvbe.state_name(*key)} = {value:.4g} V, so the core did not bias")
    return values


def main():
    env = command_bench.environment("dvbe")
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])

    # run folder set-up
    (folder / ".spiceinit").write_text(command_bench.spiceinit("dvbe", header))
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
