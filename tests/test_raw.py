"""fiel.raw on raw files from a real ngspice run (an RC low-pass fed by a pulse: no kit devices), whole and cut."""
import os
import shutil

import numpy as np
import pytest

from fiel.edges import crossing_times_s
from fiel.kit import run_ngspice
from fiel.printed import parse_figures
from fiel.raw import RawFileError, raw_plot_layout, read_raw

DECK = """FIEL test: RC low-pass fed by a 100 MHz pulse
V1 in 0 PULSE(0 1.2 1n 50p 50p 4.95n 10n)
R1 in out 1k
C1 out 0 1p
.option method=trap
.tran 10p 50n 0 20p
.control
run
write rc.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)
meas tran t_rise trig v(out) val=0.12 rise=1 targ v(out) val=1.08 rise=1
let t_rise_ps = t_rise * 1e12
print t_rise_ps
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.skip("needs ngspice on PATH and PDK_ROOT (run_ngspice loads the kit's OSDI models)")
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(DECK)
    log = run_ngspice(folder / "rc.sp", folder)
    return folder, log


def test_binary_and_ascii_read_alike(run):
    folder, _ = run
    t_s, v = read_raw(folder / "rc.raw", ["in", "v(out)", "i(v1)"])
    t2_s, v2 = read_raw(folder / "rc_ascii.raw", ["in", "v(out)", "i(v1)"])
    (plot,) = raw_plot_layout(folder / "rc.raw")
    assert plot["encoding"] == "binary" and len(t_s) == plot["n_points"] > 2500  # 50 ns at <= 20 ps steps
    assert np.allclose(t_s, t2_s, rtol=1e-12) and np.allclose(v["v(out)"], v2["v(out)"], atol=1e-12)
    # the pulse's rising edges at 0.6 V: 1 ns delay + half the 50 ps rise, every 10 ns (exact within 1 fs)
    edges = crossing_times_s(t_s, v["in"], 0.6)
    assert np.allclose(edges, 1.025e-9 + 10e-9 * np.arange(5), atol=1e-15)
    # RC = 1 ns: v(out) at the end of the first high phase (6.0 ns, 4.975 ns after the ramp's middle) within 1 %
    assert np.interp(6.0e-9, t_s, v["v(out)"]) == pytest.approx(1.2 * (1 - np.exp(-4.975)), rel=0.01)


def test_printed_figure_of_the_run(run):
    # 10-90 % rise of an RC: ln 9 RC = 2197 ps; trap with 20 ps steps within 1 %
    _, log = run
    figures = parse_figures(log)
    assert figures["t_rise_ps"] == pytest.approx(2197.2, rel=0.01)


@pytest.mark.parametrize("name,cut", [
    ("rc.raw", "data_half"), ("rc.raw", "data_last_point"), ("rc.raw", "header"),
    ("rc.raw", "header_variables"), ("rc_ascii.raw", "data_half"), ("rc_ascii.raw", "data_last_point"),
    ("rc_ascii.raw", "header"),
])
def test_truncated_raw_raises(run, tmp_path, name, cut):
    folder, _ = run
    data = (folder / name).read_bytes()
    start = data.index(b"Binary:" if name == "rc.raw" else b"Values:")
    size = {"data_half": (start + len(data)) // 2, "data_last_point": len(data) - 5,
            "header": start // 2, "header_variables": data.index(b"v(out)")}[cut]
    broken = tmp_path / name
    broken.write_bytes(data[:size])
    with pytest.raises(RawFileError, match=str(broken).replace("\\", "\\\\")) as caught:
        read_raw(broken, ["out"])
    if cut.startswith("data"):
        expected = raw_plot_layout(folder / name)[0]["n_points"]
        assert f"expected {expected} points, found" in str(caught.value)


def test_points_beyond_the_header_count_raise(run, tmp_path):
    folder, _ = run
    broken = tmp_path / "long.raw"
    broken.write_bytes((folder / "rc.raw").read_bytes() + bytes(64))
    with pytest.raises(RawFileError, match="no header accounts for"):
        read_raw(broken)
