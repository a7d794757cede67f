"""stability_phi1 bench: the auto-zero loop of lr_amp in phi1, opened at the PMOS input gate"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lector_rail import command_bench, stability  # noqa: E402

# int1 of the current modulator with its sampling capacitors and next stage, and a small integrator with the
# lightest loads, which gives the highest loop bandwidth
LOOPS = (
    ("int1", {"nb": 8, "cs": "20.1p", "cl": "1.2p", "cint": 6e-12}),
    ("small", {"nb": 2, "cs": "100f", "cl": "300f", "cint": 1e-12}),
)

# Middlebrook double injection into twin loops: a voltage in series at the gate into one, a current into the
# gate node of the other. Both loops keep the integrator's phi1 switches and C_int with its held plate. Each
# loop has its own bias, because both injections act at once and a shared vbp carried one loop's response
# into the other's level shift.
LOOP = """
* {name}, voltage injection
xbias_v_{name} vdd 0 vbp_v_{name} vbn_v_{name} vsum_v_{name} vmid_v_{name} lr_bias
xamp_v_{name} vdd 0 vbp_v_{name} vbn_v_{name} vsum_v_{name} in_v_{name} out_v_{name} hold holdb y_v_{name} x_v_{name}
+ lr_amp_open nb={nb}
vinj_v_{name} x_v_{name} y_v_{name} dc 0 ac 1
{integrator_v}
* {name}, current injection
xbias_i_{name} vdd 0 vbp_i_{name} vbn_i_{name} vsum_i_{name} vmid_i_{name} lr_bias
xamp_i_{name} vdd 0 vbp_i_{name} vbn_i_{name} vsum_i_{name} in_i_{name} out_i_{name} hold holdb y_i_{name} x_i_{name}
+ lr_amp_open nb={nb}
vreturn_i_{name} m_i_{name} y_i_{name} 0
vsense_i_{name} m_i_{name} x_i_{name} 0
iinj_i_{name} 0 m_i_{name} dc 0 ac 1
{integrator_i}
"""

INTEGRATOR = """xcint_{tag} in_{tag} plate_{tag} cap_cmim w={side:.4g}u l={side:.4g}u
cplate_{tag} plate_{tag} 0 2f
xsout_{tag} plate_{tag} out_{tag} closed open vdd 0 lr_tgate mult=8
xshold_{tag} plate_{tag} reset_{tag} hold holdb vdd 0 lr_tgate mult=4
xsreset_{tag} reset_{tag} in_{tag} rst rstb vdd 0 lr_tgate mult=4
csample_{tag} in_{tag} bottom_{tag} {cs}
rsample_{tag} bottom_{tag} 0 1k
cload_{tag} out_{tag} 0 {cl}"""

CONTROL = """
* loop gain of {name} and its unity crossing
let tv = -v(y_v_{name})/v(x_v_{name})
let ti = i(vreturn_i_{name})/i(vsense_i_{name})
let tt = (tv*ti - 1)/(tv + ti + 2)
let mag_{name} = mag(tt)
let ph_{name} = 180/pi*cph(tt)
let f = real(frequency)
let n = length(f)
let k = 0
let ugf_{name} = 0
let pm_{name} = 0
let dc_{name} = 20*log10(mag_{name}[0])
while k < n - 1
  if mag_{name}[k] >= 1 & mag_{name}[k+1] < 1 & ugf_{name} = 0
    let frac = ln(mag_{name}[k])/(ln(mag_{name}[k]) - ln(mag_{name}[k+1]))
    let ugf_{name} = f[k]*exp(frac*ln(f[k+1]/f[k]))
    let pm_{name} = 180 + ph_{name}[k] + frac*(ph_{name}[k+1] - ph_{name}[k])
  end
  let k = k + 1
end
if ugf_{name} = 0
  echo "the {name} loop gain never crossed unity"
  quit 1
end
let ugf_{name}_mhz = ugf_{name}/1e6
echo "{name}_phase_margin_deg = $&pm_{name}"
echo "{name}_ugf_mhz = $&ugf_{name}_mhz"
echo "{name}_loop_gain_1khz_db = $&dc_{name}"
"""


def fail(message):
    command_bench.fail("stability_phi1", message)


def deck(header_path, netlist_path, open_path):
    lines = ["* lr_amp auto-zero loop in phi1", f".include {header_path}", f".include {netlist_path}",
             f".include {open_path}", "", "* supply, bias and phi1 held",
             "vsupply vdd 0 {vdd}",
             "vhold hold 0 {vdd}", "vholdb holdb 0 0", "vclosed closed 0 0", "vopen open 0 {vdd}",
             "vrst rst 0 0", "vrstb rstb 0 {vdd}"]
    for name, loop in LOOPS:
        side = (loop["cint"] / 1.5e-15) ** 0.5
        parts = {tag: INTEGRATOR.format(tag=f"{tag}_{name}", side=side, cs=loop["cs"], cl=loop["cl"])
                 for tag in ("v", "i")}
        lines.append(LOOP.format(name=name, nb=loop["nb"], integrator_v=parts["v"], integrator_i=parts["i"]))
    lines += [".option method=gear reltol=1e-5 abstol=1e-14", ".control", "set noaskquit", "ac dec 40 1k 1g"]
    for name, _ in LOOPS:
        lines.append(CONTROL.format(name=name))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = command_bench.environment("stability_phi1")
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()

    # run folder and the opened amplifier
    (folder / ".spiceinit").write_text(command_bench.spiceinit("stability_phi1", header))
    try:
        opened = stability.open_loop(Path(env["SIGNOFF_NETLIST"]).read_text())
    except ValueError as error:
        fail(str(error))
    open_path = folder / "lr_amp_open.spice"
    open_path.write_text(opened)

    # simulation
    path = folder / "phi1.sp"
    path.write_text(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], open_path))
    print("stability_phi1: running the ac analysis", file=sys.stderr)
    log = folder / "phi1.log"
    stdout = command_bench.run("stability_phi1", folder, path, log)

    # figures
    names = [f"{name}_{figure}" for name, _ in LOOPS for figure in ("phase_margin_deg", "ugf_mhz", "loop_gain_1khz_db")]
    try:
        values = stability.figures(stdout, names)
    except ValueError as error:
        fail(f"{error}, see {log}")
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    worst = min(values[f"{name}_phase_margin_deg"] for name, _ in LOOPS)
    print(f"phase_margin_deg = {worst:.6g}")


if __name__ == "__main__":
    main()
