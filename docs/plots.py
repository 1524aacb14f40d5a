"""Plot the loop's main curves from a whole sign-off run's waveforms (after `make signoff`).

    python3 docs/plots.py

Reads the loop.dat files that the start and reg benches wrote at tt in
build/signoff/pump5v/spec/ and writes docs/img/start_tt.png (VOUT from enable at 50 uA) and
docs/img/reg_tt.png (VOUT, HOLD and the plates over the run's last 300 ns while regulating at
50 uA). It fails if a run's waveforms are missing. Needs matplotlib.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import loopmeas  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "pump5v" / "spec"
OUT = ROOT / "docs" / "img"


def start_plot():
    w = loopmeas.load(RUNS / "start" / "tt_iload_5e-05" / "loop.dat")
    t = w["time"] * 1e6
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    ax.plot(t, loopmeas.col(w, "vout"), lw=0.8, label="VOUT")
    ax.plot(t, loopmeas.col(w, "en"), lw=0.8, label="EN")
    ax.axhspan(4.85, 5.15, color="0.9", label="4.85 to 5.15 V")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("start at tt, 50 uA: from enable", fontsize=9)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(OUT / "start_tt.png")


def reg_plot():
    w = loopmeas.load(RUNS / "reg" / "tt_iload_5e-05" / "loop.dat")
    t = w["time"]
    t0 = float(t[-1]) - 0.3e-6          # the run's last 300 ns
    if t0 < 0.3e-6:
        raise SystemExit("the reg run is shorter than 0.6 us")
    m = t >= t0
    tn = (t[m] - t0) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.plot(tn, loopmeas.col(w, "vout")[m], lw=0.8)
    a1.set_ylabel("VOUT (V)")
    a1.set_title("reg at tt, 50 uA: pulse skipping", fontsize=9)
    a2.plot(tn, loopmeas.col(w, "p1")[m], lw=0.7, label="P1")
    a2.plot(tn, loopmeas.col(w, "p2")[m], lw=0.7, label="P2")
    a2.plot(tn, loopmeas.col(w, "hold")[m] + 2.2, lw=0.7, label="HOLD (+2.2 V)")
    a2.set_xlabel(f"time from {t0 * 1e6:.1f} us (ns)")
    a2.set_ylabel("V")
    a2.legend(fontsize=7, loc="upper right", ncol=3)
    fig.tight_layout()
    fig.savefig(OUT / "reg_tt.png")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    start_plot()
    reg_plot()


if __name__ == "__main__":
    main()
