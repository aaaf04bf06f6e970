# Datasheet plots from the last bench runs

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

DATA = sys.argv[1] if len(sys.argv) > 1 else "build/plots"
OUT = "doc/plots"
CORNERS = ["tt_25C_1v80", "ss_125C_1v71", "ff_m55C_1v89"]


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    return names, rows


# Plot the lock transient at typical
def lock_transient():
    folder = DATA
    plt.figure(figsize=(6, 3.2))
    # Leave out divider A's upset cycles, a whole DCO period or more off, so the pull-in stays readable
    for name, label in (("phase_a.txt", "divider A"), ("phase_b.txt", "divider B")):
        _, rows = read_table(os.path.join(folder, name))
        points = [(k, row[1] * 1e12) for k, row in enumerate(rows) if abs(row[1]) < 500e-12]
        plt.plot([k for k, _ in points], [value for _, value in points], marker=".", linestyle="none",
                 label=label)
    plt.axhline(0, color="grey", linewidth=0.5)
    plt.ylim(-350, 100)
    plt.xlabel("REF cycle")
    plt.ylabel("feedback edge - REF (ps)")
    plt.title("Locked run at 1 GHz, tt 25 C 1.80 V (schematic, extracted DCO)")
    plt.legend()
    plt.tight_layout()
    plt.savefig(f"{OUT}/lock_transient_tt.png", dpi=90)


# Plot the DCO tuning curves at the three corners
def tuning_curves():
    plt.figure(figsize=(6, 3.6))
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        with open(f"{DATA}/dco_sweep_{corner}.csv") as handle:
            handle.readline()
            rows = [line.strip().split(",") for line in handle if line.strip()]
        for fine, style in (("0", "-"), ("255", "--")):
            points = sorted((int(row[0]), float(row[2])) for row in rows if row[1] == fine)
            plt.plot([p[0] for p in points], [p[1] for p in points], color=colour, linestyle=style,
                     label=f"{corner}, fine {fine}")
    plt.axhspan(500, 1000, color="grey", alpha=0.15)
    plt.xlabel("coarse code")
    plt.ylabel("frequency (MHz)")
    plt.title("DCO tuning curves (extracted layout)")
    plt.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(f"{OUT}/dco_tuning.png", dpi=90)


lock_transient()
tuning_curves()
print("plots: wrote", " ".join(sorted(glob.glob(f"{OUT}/*.png"))))
