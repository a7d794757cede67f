"""Plot of one conversion: bitstreams and integrator outputs."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lector_rail.convert import read_samples  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples", help="wrdata file of the convert bench")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--title", default="Conversion at +36 A, typical corner (front end extracted, other blocks schematic)")
    args = parser.parse_args(argv)

    print(f"plotting {args.samples}")
    time, signals = read_samples(args.samples)
    micro = 1e6 * time

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(micro, signals["bs_i"], lw=0.6, label="bs_i")
    axes[0].plot(micro, signals["bs_t"] + 1.4, lw=0.6, label="bs_t (offset 1.4 V)")
    axes[0].plot(micro, 0.5 * signals["chop"] - 0.8, lw=0.8, label="chop (scaled)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    for name in ("int1_i", "int2_i"):
        axes[1].plot(micro, signals[name], lw=0.6, label=name)
    axes[1].plot(micro, signals["vmid"], lw=0.6, ls="--", label="vmid")
    axes[1].set_ylabel("current modulator (V)")
    axes[1].legend(loc="upper right", fontsize=7)
    for name in ("int1_t", "int2_t"):
        axes[2].plot(micro, signals[name], lw=0.6, label=name)
    axes[2].plot(micro, signals["vmid"], lw=0.6, ls="--", label="vmid")
    axes[2].set_ylabel("temperature modulator (V)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=7)
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.picture, dpi=90)
    print(f"wrote {args.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
