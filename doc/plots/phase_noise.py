# Generates doc/plots/phase_noise_tt.png from the model bench's jitter spectra at typical

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

SPECTRA = sys.argv[1] if len(sys.argv) > 1 else "build/plots/model_jitter_spectra.txt"
OUT = "doc/plots/phase_noise_tt.png"

# Read the spectra, one column a source
with open(SPECTRA) as handle:
    lines = [line for line in handle if not line.startswith("#")]
names = lines[0].split()
rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
if len(rows) < 20 or any(len(row) != len(names) for row in rows):
    sys.exit(f"phase_noise: {SPECTRA} has {len(rows)} usable rows")
print(f"phase_noise: {len(rows)} frequencies from {SPECTRA}")
columns = {name: [row[k] for row in rows] for k, name in enumerate(names)}

# Draw each source
plt.figure(figsize=(6, 3.6))
labels = {"dco_free": "DCO free-running", "dco_loop": "DCO in the loop", "detector": "detectors in the loop",
          "limit": "loop without noise", "total": "total"}
for name, style in (("dco_free", "--"), ("limit", ":"), ("detector", "-"), ("dco_loop", "-"), ("total", "-")):
    plt.semilogx([f for f in columns["frequency"]], columns[name], linestyle=style, label=labels[name])
plt.xlim(1e4, 25e6)
plt.ylim(-140, -40)
plt.grid(True, which="both", linewidth=0.3)
plt.xlabel("offset frequency (Hz)")
plt.ylabel("L(f) (dBc/Hz)")
plt.title("Phase noise at 1 GHz, tt 25 C 1.80 V (model, device-noise estimate)", fontsize=9)
plt.legend(fontsize=8)
plt.tight_layout()
plt.savefig(OUT, dpi=90)
print(f"phase_noise: wrote {OUT}")
