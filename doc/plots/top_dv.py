"""top_dv.py: plots one top-bench run: V(node A) - V(node B) over the 16 challenges, with each of the
seven decisions of each challenge marked where the latch took it (one clock period before the edge
that sampled CMP). Writes a small PNG for the datasheet.

Usage: python top_dv.py RUN_FOLDER OUT.png "caption naming the run"
RUN_FOLDER is a top bench run folder of signoff (it holds dv.txt, written by ngspice's wrdata, and run.log,
the challenge run's output with the sequencer's BURRID lines). Needs matplotlib (not used by CI).
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    folder, out, caption = sys.argv[1:]
    times, dvs = [], []
    with open(f"{folder}/dv.txt") as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2:
                sys.exit(f"top_dv: not 'time value' in dv.txt: {line!r}")
            times.append(float(parts[0]) * 1e6)
            dvs.append(float(parts[1]) * 1e3)
    with open(f"{folder}/run.log", errors="replace") as f:
        log = f.read()
    lines = re.findall(r"BURRID k=(\d+) chal=\S+ start_ns=\S+ resp=([01]) valid=1 err=0 timeout=0 "
                       r"votes=([01]{7}) cmp_ns=(\S+)", log)
    if not lines:
        sys.exit("top_dv: no sequencer result lines in run.log")
    fig, ax = plt.subplots(figsize=(7.0, 2.8), dpi=100)
    ax.plot(times, dvs, lw=0.8, color="0.3", label="V(A) - V(B)")
    for _, _, votes, cmp_ns in lines:
        for v, t in zip(votes, cmp_ns.split(",")):
            tu = (float(t) - 100.0) * 1e-3
            # the dV at the decision, from the wave by the nearest sample
            i = min(range(len(times)), key=lambda j: abs(times[j] - tu))
            ax.plot(tu, dvs[i], "^" if v == "1" else "v", ms=4,
                    color="tab:red" if v == "1" else "tab:blue")
    ax.axhspan(-1.5, 1.5, color="0.9", label="|dV| <= 1.5 mV: not judged")
    # the first microsecond (reset, the settle assist pulling the nodes up) reaches tens of mV: clipped
    ax.set_ylim(-15, 15)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("dV (mV)")
    ax.set_title(caption, fontsize=8)
    ax.plot([], [], "^", color="tab:red", label="decision 1")
    ax.plot([], [], "v", color="tab:blue", label="decision 0")
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
