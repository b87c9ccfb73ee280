"""Ring spread S and the range rule of design review R1, from the dco bench's printed figures at three corners.

    S = f(ff_cold) / f(ss_hot) at the same code (band 0 fine 0, and band 15 fine 32)
    R1: 1 + 32 u0 (1 + 15 s) >= 1.15 S, u0 = fine step in band 0 (fraction of f), s = coarse step in fine ranges

`make spread` runs the dco bench at each corner (signoff sim ... dco --corner C, output in build/spread/C.log) and
then `python -m fiel.spread build/spread/tt.log build/spread/ss_hot.log build/spread/ff_cold.log`.
"""
import sys
from pathlib import Path

from fiel import printed


def spread(figures_by_corner):
    slow, fast = figures_by_corner["ss_hot"], figures_by_corner["ff_cold"]
    s_band0 = fast["f_max_mhz"] / slow["f_max_mhz"]
    s_band15 = fast["f_min_mhz"] / slow["f_min_mhz"]
    return s_band0, s_band15


def r1_sides(figures, s_ring):
    """Left and right sides of R1 at one corner: u0 in %, coarse step in fine ranges."""
    u0 = figures["u0_pct"] / 100
    s = figures["coarse_step_max"]
    return 1 + 32 * u0 * (1 + 15 * s), 1.15 * s_ring


def main(paths):
    figures = {Path(p).stem: printed.parse_figures(Path(p).read_text()) for p in paths}
    missing = {"tt", "ss_hot", "ff_cold"} - figures.keys()
    if missing:
        raise SystemExit(f"fiel.spread: no dco run for {sorted(missing)}")
    s0, s15 = spread(figures)
    print(f"S_band0 = {s0:.4f}")
    print(f"S_band15 = {s15:.4f}")
    for corner in ("tt", "ss_hot", "ff_cold"):
        left, right = r1_sides(figures[corner], max(s0, s15))
        print(f"r1_left_{corner} = {left:.4f}")
        print(f"r1_right_{corner} = {right:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
