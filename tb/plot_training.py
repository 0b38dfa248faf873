import argparse
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tb.link import GUARD, SLOTS  # noqa: E402

WCLK_US = 12.8e-3


def fields(value, count):
    return [(value >> (6 * index)) & 0x3F for index in range(count)]


def plot(trace, corner, source, out):
    entries = [entry for entry in trace["a"] if None not in entry]
    time_us = [entry[0] * WCLK_US for entry in entries]
    figure, (zq_axis, trim_axis, delay_axis) = plt.subplots(3, 1, figsize=(7.6, 5.6), sharex=True)

    for column, label in ((4, "zqp"), (5, "zqn"), (6, "zqt")):
        zq_axis.step(time_us, [entry[column] for entry in entries], where="post", label=label)
    zq_axis.set_ylabel("ZQ code")
    zq_axis.set_ylim(-1, 32)

    for slicer in range(4):
        trim_axis.step(time_us, [fields(entry[8], 4)[slicer] for entry in entries], where="post",
                       color=f"C{slicer}", label=f"trim_n {slicer}")
        trim_axis.step(time_us, [fields(entry[9], 4)[slicer] for entry in entries], where="post",
                       color=f"C{slicer}", linestyle="--", label=f"trim_p {slicer}")
    trim_axis.set_ylabel("trim code, wire 0")
    trim_axis.set_ylim(-1, 64)

    delay_axis.step(time_us, [entry[7] for entry in entries], where="post", color="k", label="dly_code")
    delay_axis.set_ylabel("delay code")
    delay_axis.set_ylim(-1, 64)
    delay_axis.set_xlabel("time from reset release (us)")

    # slots, each with its guard
    start = 0
    for name, length in SLOTS:
        zq_axis.text((start + length / 2) * WCLK_US, 33, name, fontsize=6, ha="center", va="bottom")
        start += length + GUARD
        for axis in (zq_axis, trim_axis, delay_axis):
            axis.axvline(start * WCLK_US, color="0.8", linewidth=0.6)
    for axis in (zq_axis, trim_axis, delay_axis):
        axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    origin = f", parameters from the {source}" if source else ""
    zq_axis.set_title(f"Training of end A at {corner}: phy_ctrl in Icarus on the model{origin}", fontsize=8, pad=14)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the codes of one end against time during training")
    parser.add_argument("trace", help="JSON written by python3 -m tb.train --trace")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    with open(arguments.trace) as handle:
        data = json.load(handle)
    corner = data.get("corner") or data["params"].rsplit("/", 1)[-1].removesuffix(".json")
    plot(data["trace"], corner, data.get("source"), arguments.out)


if __name__ == "__main__":
    main()
