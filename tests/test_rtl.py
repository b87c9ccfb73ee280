"""The logic in rtl/: lint, and the testbenches of tests/rtl/ under Verilator (`verilator --binary`).

Each testbench prints `PASS tb_NAME` and exits 0, or prints FAIL lines and stops with $fatal. A missing tool or a
compile failure fails the test (never a skip). The cosim case compiles the d_cosim wrapper with Icarus and runs
benches/cosim/smoke.sp in ngspice.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the package first: Icarus (and some other tools) need it before the modules that import it
RTL = [ROOT / "rtl/fiel_pkg.sv"] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "fiel_pkg.sv")
MODULES = ["fiel_sync", "fiel_rst_sync", "fiel_pi", "fiel_prng", "fiel_acc", "fiel_fine_decode", "fiel_lock",
           "fiel_loop", "fiel_count", "fiel_band_search", "fiel_hop", "fiel_seq", "fiel_regs", "fiel_ctrl"]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: the logic tests need it"
    return path


def run(cmd, cwd, timeout=600):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)


@pytest.mark.parametrize("top,params", [(m, []) for m in MODULES] + [("fiel_sync", ["-GQUAL=0", "-GW=4"])])
def test_lint(top, params, tmp_path):
    """verilator --lint-only -Wall is clean for every module as the top (and the two-flop form of fiel_sync)."""
    r = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *params, *map(str, RTL)], tmp_path)
    report = r.stdout + r.stderr
    assert r.returncode == 0 and "%Warning" not in report and "%Error" not in report, report


@pytest.mark.parametrize("tb,params", [(tb, []) for tb in [
    "tb_prng",     # balance (63 +1, 63 -1 in every 126-cycle window), period 126, no LFSR tie, disabled = 0;
                   # R14: a zero LFSR reloads its seed, every mixed state of a racing release recovers in step
    "tb_decode",   # thermometer f0..f(n-1), monotonic, registered with dith
    "tb_pi",       # word steps in every gear, hold, saturation and near flags; one decision a feedback period, at
                   # fb's rise, with the sign retimed at fb's fall (R13, R23)
    "tb_acc",      # R7, R25: mean units over 126 cycles = word, every fraction 0..63 at five integers, weights 1..8,
                   # PRNG on and off, dither off; carry in {-1, 0, +1, +2}
    "tb_r2",       # R2: ramp through every integer code up and down; f and dith change on the same clk_acc edge
    "tb_r13",      # R13, R14: reset released at four phases (before/after a clk_acc edge, fb rising/falling):
                   # identical decisions
    "tb_ctrl",     # the whole logic in a behavioural loop: cold start at N = 16, 17, 18 (band, preset, lock
                   # <= 40 us), 1 ns steps without loss of lock, drift -> band hop -> lock, target outside every
                   # band -> search_fail, watchdog; the DCO's bypass byp over all of it (R27, P4: high in reset and
                   # from en through the wait, low before every count, high on en's fall, an en off-on retry); a
                   # ring starting 4 us late (byp 300 ns after it, R40) and one that never starts (fail, byp high);
                   # the loop's cfg changing only with a cfg load, a GAIN write in lock among them (R30)
]] + [("tb_ctrl", ["-GU_PPM=1600"]), ("tb_ctrl", ["-GU_PPM=2700"])])   # the corners' fine units
def test_testbench(tb, params, tmp_path):
    src = ROOT / "tests/rtl" / f"{tb}.sv"
    build = run([tool("verilator"), "--binary", "-j", "1", "--Mdir", str(tmp_path / "obj"), "--top-module", tb, *params,
                 str(src), *map(str, RTL)], tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    sim = run([str(tmp_path / "obj" / f"V{tb}")], tmp_path)
    out = sim.stdout + sim.stderr
    print(out)
    assert sim.returncode == 0 and f"PASS {tb}" in out and "FAIL" not in out, out


def test_cosim_smoke(tmp_path):
    """The d_cosim wrapper compiles with Icarus and drives the fine code in ngspice (benches/cosim/smoke.sp)."""
    (tmp_path / "build/cosim").mkdir(parents=True)
    src = [*RTL, ROOT / "benches/cosim/fiel_loop_cosim.sv"]
    build = run([tool("iverilog"), "-g2012", "-s", "fiel_loop_cosim", "-o", "build/cosim/fiel_loop.vvp",
                 *map(str, src)], tmp_path)
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    shutil.copy(ROOT / "benches/cosim/smoke.sp", tmp_path / "smoke.sp")
    sim = run([tool("ngspice"), "-b", "smoke.sp"], tmp_path)
    out = sim.stdout + sim.stderr
    assert sim.returncode == 0 and "error" not in out.lower(), out
    fig = {m[1]: float(m[2]) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    assert fig["band_reset"] == pytest.approx(5) and fig["band_end"] == pytest.approx(5), fig
    assert fig["f15_reset"] == pytest.approx(1.2) and fig["f16_reset"] == pytest.approx(0, abs=1e-6), fig
    assert fig["code_start"] == pytest.approx(16), fig
    # acquisition gear, 26 decisions a us of 2/64 each plus beta 32/64: about +1.3 units, then -1.7
    assert fig["code_rise"] > 1.0 and fig["code_fall"] > 1.0, fig


def test_no_latches(tmp_path):
    """yosys (read_slang) synthesises fiel_ctrl with no latch: every flop is an always_ff with asynchronous reset."""
    script = (f"read_slang {' '.join(map(str, RTL))} --top fiel_ctrl; synth -top fiel_ctrl; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; "
              "select -assert-none t:$_DFF_P_ t:$_DFF_N_ t:$_DFFE_PP_ t:$_DFFE_PN_; stat")
    r = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr


def flop_crossings(netlist, top="fiel_ctrl", clocks=("clk_ref", "clk_acc", "ck_cnt")):
    """Every flop bit of the elaborated, flattened top (yosys proc, before any register is merged) whose D input is
    another clock domain's flop output, directly: {source net: [receiving flops]}. A qualified load's flops take d
    through their load mux, so they are not listed (their d is held stable for two periods before they take it)."""
    import json
    module = json.loads(Path(netlist).read_text())["modules"][top]
    clock_of_bit = {b: name for name in clocks for b in module["ports"][name]["bits"]}
    bits = []
    for name, cell in module["cells"].items():
        if cell["type"] in ("$dff", "$adff", "$aldff", "$dffe", "$adffe", "$aldffe"):
            conn = cell["connections"]
            assert conn["CLK"][0] in clock_of_bit, f"flop {name} is clocked by none of {clocks}"
            bits += [(name, clock_of_bit[conn["CLK"][0]], d, q) for d, q in zip(conn["D"], conn["Q"])]
        else:
            assert "ff" not in cell["type"] and "latch" not in cell["type"], f"{name}: a {cell['type']}"
    domain = {q: clock for _, clock, _, q in bits}
    names = {b: n for n, net in module["netnames"].items() for b in net["bits"] if not n.startswith("$")}
    found = {}
    for name, clock, d, _ in bits:
        if domain.get(d, clock) != clock:
            found.setdefault(names.get(d, str(d)), []).append(name)
    return found


def test_one_flop_per_crossing(tmp_path):
    """Every clock-domain crossing of fiel_ctrl is a fiel_sync instance whose first stage is the one flop that
    samples the other domain's signal (R30: two flops on one asynchronous signal can resolve one change a clock
    apart, as fiel_count's gate did through fiel_sync's req and d, each with its own flop). Checked on the
    elaborated netlist, before synthesis merges equal registers."""
    script = (f"read_slang {' '.join(map(str, RTL))} --top fiel_ctrl; hierarchy -top fiel_ctrl; proc; flatten; "
              f"opt_clean; write_json {tmp_path / 'ctrl.json'}")
    r = run([tool("yosys"), "-q", "-p", script], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    found = flop_crossings(tmp_path / "ctrl.json")
    assert len(found) >= 6, f"only {len(found)} crossings found: {found}"    # cfg, preset, stat, count, gate, tick
    for net, flops in found.items():
        assert len(flops) == 1, f"{net} is sampled by {len(flops)} flops of another domain: {flops}"
        assert ".u_sync_" in flops[0] or flops[0].startswith("$driver$u_sync_"), (
            f"{net} crosses into {flops[0]}, not a fiel_sync instance's first stage")
