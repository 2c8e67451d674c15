# ------------------------------------------------------------------------------
# trim_transfer.py  trim DAC transfer curves of dac_steps runs
# ------------------------------------------------------------------------------
"""usage: python trim_transfer.py OUT.png CAPTION CORNER=RUN_FOLDER ...
(each folder's *.log holds the bench's "transfer CODE MV" lines; needs matplotlib, which CI does not use)
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def transfer(folder):
    points = {}
    for path in glob.glob(os.path.join(folder, "*.log")):
        with open(path, errors="replace") as f:
            for line in f:
                m = re.match(r"^transfer (\d+) (\S+)\s*$", line.strip())
                if m:
                    points[int(m.group(1))] = float(m.group(2))
    if sorted(points) != list(range(64)):
        sys.exit(f"trim_transfer: {folder}: {len(points)} of the 64 codes printed")
    return [points[c] for c in range(64)]


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, caption = sys.argv[1:3]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for arg in sys.argv[3:]:
        corner, folder = arg.split("=", 1)
        ax.plot(range(64), transfer(folder), lw=1, label=corner)
    ax.axhline(25, color="r", lw=0.8, ls="--", label="+-25 mV (trim_span limit)")
    ax.axhline(-25, color="r", lw=0.8, ls="--")
    ax.set_xlabel("TRIM code", fontsize=8)
    ax.set_ylabel("correction from code 32 (mV, input)", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.legend(fontsize=7)
    ax.set_title(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
