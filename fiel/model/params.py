"""The logic's constants, read from rtl/fiel_pkg.sv: the one place that both the RTL and the model use."""
import re
from functools import lru_cache
from pathlib import Path

PKG = Path(__file__).resolve().parents[2] / "rtl" / "fiel_pkg.sv"
LINE = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([^;]+);")


def literal(text):
    """A SystemVerilog integer literal: 123, 'h30, 6'h30, 'd12, 8'b0101 (underscores allowed)."""
    text = text.strip().replace("_", "")
    m = re.fullmatch(r"(\d*)'([hdbo])([0-9a-fA-F]+)", text)
    if m:
        return int(m.group(3), {"h": 16, "d": 10, "b": 2, "o": 8}[m.group(2)])
    if re.fullmatch(r"-?\d+", text):
        return int(text)
    raise ValueError(f"fiel_pkg: not an integer literal: {text!r}")


@lru_cache(maxsize=None)
def load(path=PKG):
    """Every `localparam int NAME = VALUE;` of the package, as {NAME: int}. An unparsed localparam line fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        code = line.split("//")[0]
        if "localparam" not in code:
            continue
        m = LINE.match(code)
        if not m:
            raise ValueError(f"{path}:{number}: a localparam line that is not `localparam int NAME = VALUE;`")
        values[m.group(1)] = literal(m.group(2))
    if not values:
        raise ValueError(f"{path}: no constants")
    return values
