"""calibration bench: model instances calibrated, then swept over temperature and current"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lector_rail import command_bench, gain_error  # noqa: E402
from lector_rail.calibration import stored_coefficients  # noqa: E402

SEEDS = "1,2,3"
TEMPS = "-40,-10,25,60,90,125"
CURRENTS = "-36,-18,-5,0,5,18,36"


def numbers(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None
    if not values:
        raise argparse.ArgumentTypeError("an empty list")
    return values


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=numbers, default=numbers(SEEDS))
    parser.add_argument("--temps", type=numbers, default=numbers(TEMPS))
    parser.add_argument("--currents", type=numbers, default=numbers(CURRENTS))
    parser.add_argument("--record", help="JSON file for every reading (default: calibration.json in the run folder)")
    args = parser.parse_args(argv)

    env = command_bench.environment("calibration")
    folder = Path(env["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd, temp = float(env["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_TEMP", "nan"))
    coefficients = stored_coefficients()
    print(f"calibration: figures from the real-number model, with block simulations at {corner}", file=sys.stderr)
    print(f"calibration: fixed coefficients {coefficients}", file=sys.stderr)

    # instances, calibration points first, then the sweep
    instances, rows = [], []
    for seed in (int(seed) for seed in args.seeds):
        print(f"calibration: block simulations of seed {seed}", file=sys.stderr)
        try:
            part = gain_error.model_instance(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, temp, seed)
            print(f"calibration: zero and +5 A points of seed {seed} at {gain_error.CALIBRATION_TEMP:g} C",
                  file=sys.stderr)
            calibration = gain_error.calibrate(part, coefficients)
            print(f"calibration: sweep of seed {seed}", file=sys.stderr)
            instance_rows = gain_error.sweep(part, calibration, args.temps, args.currents)
        except (RuntimeError, ValueError, OSError) as error:
            command_bench.fail("calibration", f"seed {seed}: {error}")
        for row in instance_rows:
            row["seed"] = seed
            print(f"calibration: seed {seed} at {row['temp']:6.1f} C: gain error {row['gain_error_pct']:+.3f} %, "
                  f"offset {row['offset_ma']:+.2f} mA (model)", file=sys.stderr)
        rows += instance_rows
        instances.append({"seed": seed, "offset": calibration.offset, "gain": calibration.gain,
                          "zero_temperature": calibration.zero_temperature,
                          "gain_temperature": calibration.gain_temperature, "conversions": part.conversions,
                          "rows": instance_rows})

    # figures
    figures = gain_error.worst(rows)
    minutes = cpu_minutes()
    record = Path(args.record) if args.record else folder / "calibration.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps({"corner": corner, "vdd": vdd, "coefficients": repr(coefficients),
                                  "seeds": [int(seed) for seed in args.seeds], "temps": args.temps,
                                  "currents": args.currents, "cpu_minutes": minutes, "instances": instances}, indent=1))
    print("every figure below comes from the real-number model")
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"gain_error_signed_pct = {figures['gain_error_signed_pct']:.4f}")
    print(f"gain_error_temp = {figures['gain_error_row']['temp']:.6g}")
    print(f"gain_error_seed = {figures['gain_error_row']['seed']}")
    print(f"offset_ma = {figures['offset_ma']:.4f}")
    print(f"offset_signed_ma = {figures['offset_signed_ma']:.4f}")
    print(f"offset_temp = {figures['offset_row']['temp']:.6g}")
    print(f"instances = {len(instances)}")
    print(f"conversions = {sum(instance['conversions'] for instance in instances)}")
    print(f"cpu_minutes = {minutes:.3g}")


if __name__ == "__main__":
    main()
