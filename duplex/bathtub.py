import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

BER = 1e-12
Q = float(-ndtri(BER))      # 7.03


@dataclass
class Budget:
    """Timing budget each side of the sampling point, in ps.

    Bounded items add linearly to the data-dependent jitter of each side, and the
    random jitter is Gaussian around the edges that they leave.
    """
    ui: float
    random_rms: float
    left_ddj: float
    right_ddj: float
    items: dict = field(default_factory=dict)

    @property
    def bounded(self):
        return float(sum(self.items.values()))

    def edges(self):
        """Innermost deterministic edges of the eye, from the sampling point."""
        return (-(self.ui / 2 - self.left_ddj - self.bounded),
                self.ui / 2 - self.right_ddj - self.bounded)

    def ber(self, offset):
        """Error rate with the sampling point moved by offset (ps), both sides' tails."""
        left, right = self.edges()
        offset = np.asarray(offset, dtype=float)
        if self.random_rms <= 0:
            return ((offset <= left) | (offset >= right)).astype(float)
        return ndtr((left - offset) / self.random_rms) + ndtr((offset - right) / self.random_rms)

    def margins(self):
        """Distance from the sampling point to where each side's tail reaches BER, (left, right)."""
        left, right = self.edges()
        spread = Q * self.random_rms
        return -left - spread, right - spread

    def rows(self):
        rows = [("half UI", self.ui / 2),
                ("data-dependent jitter, worse side", -max(self.left_ddj, self.right_ddj)),
                (f"random jitter ({self.random_rms:.2f} ps rms x {Q:.2f})", -Q * self.random_rms)]
        rows += [(name, -value) for name, value in self.items.items()]
        rows.append(("margin, worse side", min(self.margins())))
        return rows


# PLOT

def plot(corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    budget = corner.timing_budget()
    left, right = budget.margins()
    offset = np.linspace(-budget.ui / 2, budget.ui / 2, 801)
    ber = np.clip(budget.ber(offset), 1e-18, 1)

    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogy(offset / budget.ui, ber, color="tab:blue")
    axes.axhline(BER, color="grey", linestyle=":", linewidth=1)
    axes.axvline(0, color="black", linewidth=0.6)
    for x, value in ((-left, left), (right, right)):
        axes.axvline(x / budget.ui, color="tab:red", linestyle="--", linewidth=0.8)
        axes.annotate(f"{value / budget.ui:.3f} UI", (x / budget.ui, 1e-15), xytext=(3, 0),
                      textcoords="offset points", fontsize=8, color="tab:red")
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling point from D_clk = UI/2 (UI)")
    axes.set_ylabel("bit error rate")
    axes.annotate("1e-12", (-0.49, BER), xytext=(0, 3), textcoords="offset points", fontsize=8, color="grey")
    axes.set_title(f"Timing bathtub at {corner.name}, model on {corner.path} ({corner.source})", fontsize=8)
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    from duplex.model import Corner

    parser = argparse.ArgumentParser(description="Timing bathtub of one corner's parameter file.")
    parser.add_argument("params", type=Path)
    parser.add_argument("png", type=Path, nargs="?")
    args = parser.parse_args(argv)

    corner = Corner.load(args.params)
    budget = corner.timing_budget()
    print(f"bathtub: {corner.name} from {corner.source}, model")
    for name, value in budget.rows():
        print(f"  {name:<42} {value:8.1f} ps")
    left, right = budget.margins()
    print(f"margin_ui_left = {left / budget.ui:.4f}")
    print(f"margin_ui_right = {right / budget.ui:.4f}")
    if args.png:
        plot(corner, args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        sys.exit(1)
