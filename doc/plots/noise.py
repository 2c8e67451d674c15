# ------------------------------------------------------------------------------
# noise.py  input-referred noise density of a noise run
# ------------------------------------------------------------------------------
"""usage: python noise.py RUN_FOLDER OUT.png CAPTION
(RUN_FOLDER holds noise_spectrum.txt and the bench's log with its gain line; needs matplotlib, which CI does not use)
"""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, out, caption = sys.argv[1:]
    gain = None
    for path in glob.glob(os.path.join(folder, "*.log")):
        with open(path, errors="replace") as f:
            for line in f:
                m = re.match(r"^gain\s*=\s*(\S+)", line.strip())
                if m:
                    gain = float(m.group(1))
    if not gain or gain <= 0:
        sys.exit(f"noise: no gain line in {folder}")
    f_hz, density = [], []
    with open(f"{folder}/noise_spectrum.txt") as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2:
                sys.exit(f"noise: not 'frequency value': {line!r}")
            f_hz.append(float(parts[0]))
            density.append(float(parts[1]) / gain * 1e9)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.loglog(f_hz, density, lw=1)
    ax.axvline(1e6, color="gray", lw=0.6, ls=":", label="1 MHz: below it, common to the seven votes")
    ax.set_xlabel("frequency (Hz)", fontsize=8)
    ax.set_ylabel("input-referred density (nV/rtHz)", fontsize=8)
    ax.tick_params(labelsize=8)
    ax.legend(fontsize=7)
    ax.set_title(caption, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
