"""Figures printed as `name = value` lines by ngspice (print, echo, meas) or by a bench script."""
import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS_EXTRA = re.compile(rf"^(?:\s*[A-Za-z_]+\s*=\s*{NUMBER})*$")  # ngspice meas appends targ= trig= / from= to= / at=


def parse_figures(text):
    """Return {name: value} from the `name = value` lines of text; other lines are ignored.

    A line looks like a figure when it starts with an identifier (letters, digits, '_' and '.') followed by
    '='. Its value must be one finite number, optionally followed by the `key= number` pairs ngspice's meas
    prints after it (targ=, trig=, from=, to=, at=). A figure-like line that doesn't parse (no number, text
    after it, nan or inf) raises ValueError with its line number, as does a name printed twice.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        first, _, extra = rest.partition(" ")
        if first.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise ValueError(f"line {number}: figure {name!r} is not finite: {line.strip()!r}")
        if not re.fullmatch(NUMBER, first):
            raise ValueError(f"line {number}: figure {name!r} has no number: {line.strip()!r}")
        value = float(first)
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure {name!r} is not finite: {line.strip()!r}")
        if not MEAS_EXTRA.match(extra.strip()):
            raise ValueError(f"line {number}: figure {name!r} has text after its value: {line.strip()!r}")
        if name in figures:
            raise ValueError(f"line {number}: figure {name!r} printed twice")
        figures[name] = value
    return figures
