"""FIEL's plots for docs/plots, from the runs that `make` leaves under build/signoff/.

  tuning_tt.png  the dco bench at tt: each band's fine range (f_hi, f_lo), and the fine curves of bands 0 and 15
                 (`signoff sim signoff/fiel.toml dco --corner tt`)
  lock_tt.png    the loop bench at tt: the settling run's phase error e per reference cycle (e0 = 300 ps, 64 held
                 cycles, the 1 ns step) and its fine word, and e over the ten transistor cycles (`make lock`:
                 python -m fiel.bench loop --corner tt, in build/bench/loop-tt)

`python -m fiel.plots` writes both from the `signoff sim` runs; `python -m fiel.plots --runs DIR --command TEXT`
takes them from another signoff output folder (DIR holds dco/tt and loop/tt, as build/signoff/fiel/spec of a
`signoff run`) and names TEXT as the run in the captions. A missing run is an error, never an empty plot.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fiel import edges, kit, printed, raw  # noqa: E402

SIM = kit.ROOT / "build/signoff"
OUT = kit.ROOT / "docs/plots"


def tuning(corner="tt", folder=None, command=None):
    log = (folder or SIM / "fiel.sim.dco/spec") / f"dco/{corner}/run.log"
    # the log also holds each code's intermediate measures (tper, ...): read the table's figures alone
    figures = printed.parse_figures("\n".join(line for line in log.read_text().splitlines()
                                              if re.match(r"\s*f_(hi|lo|b\d\d)_", line)))
    bands = sorted({int(m[1]) for name in figures if (m := re.fullmatch(r"f_hi_b(\d\d)_mhz", name))})
    if len(bands) != 16:
        raise RuntimeError(f"{log}: f_hi of {len(bands)} bands, 16 expected")
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for b in bands:
        left.plot([b, b], [figures[f"f_lo_b{b:02d}_mhz"], figures[f"f_hi_b{b:02d}_mhz"]], lw=5, color="tab:blue")
    left.axhspan(416, 468, color="tab:orange", alpha=0.2, label="416-468 MHz")
    left.set(xlabel="coarse band", ylabel="MHz", title=f"bands: fine 0..32 ({corner})", xticks=range(0, 16, 3))
    left.legend(loc="upper right", fontsize=8)
    for b in (0, 15):
        points = sorted((int(m[1]), value) for name, value in figures.items()
                        if (m := re.fullmatch(rf"f_b{b:02d}_n(\d\d)_mhz", name)))
        if not points:
            raise RuntimeError(f"{log}: no fine curve of band {b}")
        n, f = zip(*points)
        right.plot(n, f, "o-", label=f"band {b}")
    right.set(xlabel="fine units on", ylabel="MHz", title="fine curves")
    right.legend(fontsize=8)
    fig.suptitle("FIEL DCO tuning, transistors: "
                 + (command or f"signoff sim signoff/fiel.toml dco --corner {corner}"), fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / f"tuning_{corner}.png", dpi=90)


def lock(corner="tt", folder=None, command=None):
    """The loop bench's two runs: the settling run's e and fine word, and the ten transistor cycles' e."""
    folder = folder / f"loop/{corner}" if folder else kit.ROOT / f"build/bench/loop-{corner}"
    settle = np.loadtxt(folder / "settle/e.txt")
    ten = np.loadtxt(folder / "ten/e.txt")
    dec = np.loadtxt(folder / "settle/decisions.txt")
    if settle.ndim != 2 or ten.ndim != 2 or dec.ndim != 2 or len(settle) < 64 or len(ten) < 10:
        raise RuntimeError(f"{folder}: the loop bench's records are incomplete")
    fig, axes = plt.subplots(3, 1, figsize=(8, 6.4), gridspec_kw={"height_ratios": [2, 1.4, 1.4]})
    axes[0].plot(settle[:, 0] * 1e6, settle[:, 1] * 1e12, lw=0.8)
    axes[0].set(xlabel="time (us)", ylabel="e (ps)",
                title=f"settling run ({corner}): detector on transistors, DCO and divider in the phase domain")
    axes[1].plot(dec[:, 0] * 1e-6, dec[:, 2] / 64, lw=0.6, color="tab:green")
    axes[1].set(xlabel="time (us)", ylabel="fine word (units)")
    axes[2].plot(np.arange(len(ten)), ten[:, 1] * 1e12, "o-", ms=3)
    axes[2].axhline(0, color="grey", lw=0.5)
    axes[2].set(xlabel="reference cycle", ylabel="e (ps)", title="ten reference cycles, every block on transistors")
    fig.suptitle("FIEL loop at 468 MHz: " + (command or f"python -m fiel.bench loop --corner {corner}"), fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT / f"lock_{corner}.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fiel.plots", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--runs", type=Path, help="a signoff output folder holding dco/tt and loop/tt")
    parser.add_argument("--command", help="the command that made those runs, for the captions")
    parser.add_argument("--only", choices=["tuning", "lock"], help="one plot")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if args.only in (None, "tuning"):
        tuning(folder=args.runs, command=args.command)
    if args.only in (None, "lock"):
        lock(folder=args.runs, command=args.command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
