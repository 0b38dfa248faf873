import argparse
import sys
from pathlib import Path

import numpy as np

from duplex.lane import UI, rising
from duplex.waves import read_wrdata


def fold(t, diff, instants, points=161):
    """Traces of diff from one UI before to one UI after each instant."""
    offsets = np.linspace(-UI, UI, points)
    traces = [np.interp(s + offsets, t, diff) for s in instants if s - UI > t[0] and s + UI < t[-1]]
    if not traces:
        raise ValueError("no sampling instant with a whole UI either side")
    return offsets, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye of pad minus ref folded on the sampling instants of a lane run.")
    parser.add_argument("run", help="the lane bench's run folder for one corner")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--from-ns", type=float, default=None,
                        help="start of the PRBS7 window in every part; default the last 60 %% of each part")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parts = sorted(Path(args.run).glob("prbs[0-9]*/lane.txt"))
    if not parts:
        raise ValueError(f"no part of the PRBS7 run in {args.run}")
    runs = [read_wrdata(path, single_scale=True) for path in parts]
    figure, axes = plt.subplots(1, 4, figsize=(10, 3.2), sharey=True)
    for k, axis in enumerate(axes):
        folded = []
        for t, v in runs:
            start = args.from_ns * 1e-9 if args.from_ns is not None else t[0] + 0.4 * (t[-1] - t[0])
            instants = rising(t, v[f"v(ck{k}r)"], args.vdd, start)
            offsets, traces = fold(t, v["v(pad)"] - v["v(ref)"], instants)
            folded.append(traces)
        traces = np.concatenate(folded)
        for trace in traces:
            axis.plot(offsets * 1e12, trace * 1e3, color="tab:blue", alpha=0.25, linewidth=0.6)
        axis.axvline(0, color="black", linewidth=0.6)
        axis.set_title(f"slicer {k}")
        axis.set_xlabel("ps from ck%d" % k)
    axes[0].set_ylabel("pad - ref (mV)")
    figure.suptitle("Transistor lane, PRBS7 both ways with both neighbours (schematic)")
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
