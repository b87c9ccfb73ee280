"""Ring spread S' and the range rule of design review R21, from the dco bench's printed figures.

    S' = the spread of f at a fixed code over every corner and crossing given: for each code the bench prints
         (f_hi and f_lo of the 16 bands, the fine curves of bands 0 and 15), max f / min f over the runs; S' is
         the largest of these
    R21: at every run, R = f_hi(0) / f_lo(15) (printed by the bench as r_range) >= 1.15 S'

`make spread` runs the dco bench at the three corners and the two crossings (signoff sim ... dco --out
build/spread/NAME) and then `python -m fiel.spread build/spread/*/spec/dco/*/run.log`: each file is a deck's own
run.log (signoff sim's summary leaves most of the table out), named by its run folder (corner and --at values).
The three corners must be among them.
"""
import re
import sys
from pathlib import Path

from fiel import printed

# the table's figures: one value a code, read alone (a run.log also holds each code's intermediate measures)
CODE = re.compile(r"f_(hi|lo)_b\d\d_mhz|f_b\d\d_n\d\d_mhz")
NEEDED = ("r_range",)


def read(path):
    lines = [line for line in Path(path).read_text().splitlines()
             if (m := re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=", line))
             and (CODE.fullmatch(m[1]) or m[1] in NEEDED)]
    figures = printed.parse_figures("\n".join(lines))
    codes = {name: value for name, value in figures.items() if CODE.fullmatch(name)}
    if len(codes) < 32 or "r_range" not in figures:
        raise SystemExit(f"fiel.spread: {path}: the dco bench's table or r_range is missing")
    if min(codes.values()) <= 0 or max(codes.values()) >= 1e4:
        raise SystemExit(f"fiel.spread: {path}: a code kept its failing start value (a measure failed)")
    return codes, figures["r_range"]


def spread(codes_by_run):
    """S' and the code where it is largest, over the codes every run printed."""
    common = set.intersection(*(set(codes) for codes in codes_by_run.values()))
    worst = max(common, key=lambda c: max(r[c] for r in codes_by_run.values()) / min(r[c] for r in codes_by_run.values()))
    values = [r[worst] for r in codes_by_run.values()]
    return max(values) / min(values), worst


def main(paths):
    runs = {(Path(p).parent.name if Path(p).stem == "run" else Path(p).stem): read(p) for p in paths}
    missing = [c for c in ("tt", "ss_hot", "ff_cold") if not any(name.startswith(c) for name in runs)]
    if missing or len(runs) != len(paths):
        raise SystemExit(f"fiel.spread: no dco run for {missing}, or two runs of one name")
    s_prime, code = spread({name: codes for name, (codes, _) in runs.items()})
    print(f"# runs: {' '.join(sorted(runs))}; S' at {code}")
    print(f"s_prime = {s_prime:.4f}")
    print(f"r_needed = {1.15 * s_prime:.4f}")
    worst = min(r for _, r in runs.values())
    for name in sorted(runs):
        print(f"r_range_{name} = {runs[name][1]:.4f}")
    print(f"r_margin = {worst / (1.15 * s_prime):.4f}")
    return 0 if worst >= 1.15 * s_prime else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
