# ------------------------------------------------------------------------------
# model_hd.py  intra- and inter-HD plots of model bench runs
# ------------------------------------------------------------------------------
"""usage: python model_hd.py RUNS_DIR INTRA.png INTER.png CAPTION
(RUNS_DIR: the model bench's <corner>_sample_<n>/responses.txt; needs matplotlib, which CI does not use)
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

POINTS = ["1p08_27", "1p32_27", "1p2_0", "1p08_0", "1p32_0", "1p2_70", "1p08_70", "1p32_70"]
REFERENCE = "1p2_27"
CORNERS = ["tt", "ss_hot", "ff_hot"]


def distance(a, b):
    if len(a) != len(b):
        sys.exit("model_hd: bit strings of unequal length")
    return sum(x != y for x, y in zip(a, b)) / len(a)


def read(path):
    table = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3 or parts[0] not in ("die", "partner") or set(parts[2]) - {"0", "1"}:
                sys.exit(f"model_hd: {path}: not '<die> <point> <bits>': {line!r}")
            table[(parts[0], parts[1])] = parts[2]
    return table


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    runs, intra_png, inter_png, caption = sys.argv[1:]
    by_corner = {c: [] for c in CORNERS}
    for path in sorted(glob.glob(os.path.join(runs, "*_sample_*", "responses.txt"))):
        m = re.match(r"(.+)_sample_(\d+)$", os.path.basename(os.path.dirname(path)))
        if m and m.group(1) in by_corner:
            by_corner[m.group(1)].append((int(m.group(2)), read(path)))
    if not any(by_corner.values()):
        sys.exit(f"model_hd: no responses.txt under {runs}")

    fig, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3), sharey=True)
    inter = {}
    for ax, corner in zip(axes, CORNERS):
        dies = sorted(by_corner[corner])
        inter[corner] = []
        for seed, table in dies:
            ref = table[("die", REFERENCE)]
            hd = [100 * distance(ref, table[("die", p)]) for p in POINTS]
            ax.plot(range(len(POINTS)), hd, lw=0.6, alpha=0.6)
            inter[corner].append(distance(ref, table[("partner", REFERENCE)]))
        ax.axhline(8, color="r", lw=1, ls="--", label="limit 8%")
        ax.axhline(6, color="gray", lw=1, ls=":", label="target 6%")
        ax.set_title(f"{corner}, {len(dies)} dies", fontsize=9)
        ax.set_xticks(range(len(POINTS)))
        ax.set_xticklabels([p.replace("p", ".").replace("_", " V\n") + " C" for p in POINTS], fontsize=6)
        ax.tick_params(axis="y", labelsize=8)
    axes[0].set_ylabel("intra-HD to 1.2 V 27 C (%)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(intra_png, dpi=90)

    fig, ax = plt.subplots(figsize=(5, 3))
    bins = [0.30 + 0.02 * i for i in range(21)]
    ax.hist([inter[c] for c in CORNERS], bins=bins, label=CORNERS, stacked=True)
    ax.axvline(0.45, color="r", lw=1, ls="--")
    ax.axvline(0.55, color="r", lw=1, ls="--", label="limits of the mean")
    ax.set_xlabel("inter-HD, die against its partner at 1.2 V 27 C", fontsize=8)
    ax.set_ylabel("dies", fontsize=8)
    ax.legend(fontsize=7)
    ax.set_title(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(inter_png, dpi=90)


if __name__ == "__main__":
    main()
