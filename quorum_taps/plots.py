"""Datasheet plot of the lock transient."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .measure import first_comparison, phase_errors
from .waveform import crossings, read_wrdata


def lock_transient(runs, out, netlist="schematic"):
    figure, (vc_axis, error_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for label, path in runs:
        data = read_wrdata(path, ["time", "ref", "fed", "up", "dn", "vc", "vdd"])
        t, half = data["time"], 0.5 * data["vdd"]
        ref, fed, up, dn = (
            crossings(t, data[name] - half, 0.0, "rise") for name in ("ref", "fed", "up", "dn")
        )
        times, errors = phase_errors(ref, fed, first_comparison(ref, fed, up, dn))
        vc_axis.plot(t * 1e9, data["vc"], label=label)
        error_axis.plot(times * 1e9, errors * 1e12, ".", markersize=3, label=label)

    vc_axis.set_ylabel("VC (V)")
    vc_axis.legend(loc="best", fontsize="small")
    error_axis.axhspan(-25, 25, color="0.9")
    error_axis.set_ylabel("detector phase error (ps)")
    error_axis.set_xlabel("time (ns)")
    error_axis.set_ylim(-800, 800)
    for axis in (vc_axis, error_axis):
        axis.grid(True, linewidth=0.3)

    # source of the traces
    vc_axis.set_title(f"Lock transient, transistor level ({netlist})", fontsize="medium")
    sources = "\n".join(f"{label}: {path}" for label, path in runs)
    figure.text(0.01, 0.01, sources, fontsize="x-small", va="bottom")
    figure.tight_layout(rect=(0, 0.04 * len(runs), 1, 1))
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quorum_taps.plots")
    commands = parser.add_subparsers(dest="plot", required=True)
    lock = commands.add_parser("lock")
    lock.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "FILE"), required=True)
    lock.add_argument("--netlist", default="schematic", help="schematic or extracted")
    lock.add_argument("out")
    args = parser.parse_args(argv)

    lock_transient(args.run, args.out, args.netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
