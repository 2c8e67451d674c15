# ------------------------------------------------------------------------------
# wake.py  settling plot of a wake run
# ------------------------------------------------------------------------------
"""usage: python wake.py RUN_FOLDER OUT.png CAPTION
(RUN_FOLDER holds wake_settle.txt, the wrdata of ea, eb, ed and ep; needs matplotlib, which CI does not use)
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = [("node A (V)", 50e-6), ("node B (V)", 50e-6), ("VTRIM - VMID (rel.)", 1e-3), ("PBIAS (rel.)", 1e-3)]


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, out, caption = sys.argv[1:]
    t, cols = [], [[] for _ in NAMES]
    with open(f"{folder}/wake_settle.txt") as f:
        for line in f:
            parts = line.split()
            if len(parts) != 8:
                sys.exit(f"wake: not four (time, value) pairs: {line!r}")
            t.append(float(parts[0]) * 1e6)
            for i in range(4):
                cols[i].append(max(abs(float(parts[2 * i + 1])), 1e-9))
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for (name, band), col in zip(NAMES, cols):
        line, = ax.semilogy(t, col, lw=1, label=name)
        ax.axhline(band, color=line.get_color(), lw=0.6, ls=":")
    ax.axvline(0.2, color="k", lw=0.6, ls="--")
    ax.set_xlabel("time (us); SLEEP falls at 0.2 us", fontsize=8)
    ax.set_ylabel("error to the final value", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.legend(fontsize=7)
    ax.set_title(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
