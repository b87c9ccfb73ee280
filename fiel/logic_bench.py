"""FIEL's logic bench: cocotb tests of the logic around the loop model, on Icarus (`python -m fiel.bench logic`).

cocotb_tools.runner builds rtl/ with Icarus twice and runs the cocotb modules of benches/logic/: test_fiel_loop.py on
fiel_loop (the clk_acc domain alone: the word held, the dither's spectrum) and test_fiel_ctrl.py on the logic's top
fiel_ctrl (reset, cold starts, band search, band hop, frequency steps with a slipping detector, a dead, stopped or
late DCO, en off-on retries in every state, lock rule). benches/logic/harness.py drives the
top's clocks and detector inputs from a phase model of the DCO, the divider and the detector (the helpers below),
with the DCO's frequency from the corner's table (fiel.model.tables, from the dco bench) for the codes the RTL puts
out (c, f thermometer, dith). Each case writes one record; this script prints `case NAME: pass` or
`case NAME: FAIL reason` for each, then `failures = N`, the number of failed cases (the row logic_tests needs 0).
It exits non-zero only when the bench itself cannot run: a missing tool, a build error, a crash, or a case that
could not run (its record says why); then no figure is printed.

Phase model (architecture, Blocks and Definitions; second review, cases 1 and 5):
- DCO: phase-continuous; its period is read again from the codes at every edge the bench drives (at most one DCO
  cycle after the RTL changes them), f = table(band, units on + dith) x scale, scale being the case's drift or step.
- Divider, N = 16 + p (Vaucher chain, fiel_div): a feedback period starts with fb's rise; ck_acc (third cell) rises
  at DCO cycles 0 and 8, and fb rises and falls on those edges (TSPC clock to output); ck_cnt (first cell) rises
  every two DCO cycles, floor(N/2) times a period, the longer cell period (three cycles at odd N) last.
- Detector: the tri-state front end of fiel_pfd on the rising edges of ref and fb; the first edge of a pair decides
  (1: fb first, the DCO is fast); sign is the decision retimed on fb's fall (ck_rt = fb in spice/fiel_pll.spice).
  A cycle slip (an edge lost in the reset after a pair, or a second edge of one input before the other's) costs
  one wrong decision: the pfd bench's worst (98-100 % right at 2 % error, second review case 5).
- Reference: clk_ref's rising edges are the detector's ref edges (26 MHz, no jitter).
"""
import importlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
TEST_MODULES = ("test_fiel_loop", "test_fiel_ctrl")    # benches/logic: the clk_acc domain alone, then the top

FREF_HZ = 26e6
T_REF_FS = 38_461_538        # clk_ref's period in fs: 26 MHz within 0.01 ppm, even for a 50 % duty
FB_DELAY_FS = 60_000         # fb after ck_acc's rise: the TSPC cells' clock to output is 40-90 ps
SIGN_DELAY_FS = 100_000      # sign after fb's fall: the retiming flop
DEAD_FS = 450_000            # the front end's reset delay after a pair (spice/fiel_pfd.spice: about 0.45 ns at tt)
ACC_HALF = 8                 # DCO cycles from fb's rise to ck_acc's second rise (third cell: 4 first-cell periods)


def feedback_events(n):
    """The edges of one feedback period at N = n, as (DCO cycle, delay fs, signal, value), in time order.

    Cycle 0 is fb's rise. ck_acc rises at 0 and ACC_HALF and falls half way to its next rise; fb follows ck_acc's
    rises by FB_DELAY_FS (high from cycle 0, low from ACC_HALF); sign follows fb's fall; ck_cnt rises floor(n/2)
    times, every two cycles, high for one cycle.
    """
    if not 16 <= n <= 31:
        raise ValueError(f"N = {n}: the divider gives 16..31")
    events = [(0, 0, "ck_acc", 1), (0, FB_DELAY_FS, "fb", 1),
              (ACC_HALF / 2, 0, "ck_acc", 0),
              (ACC_HALF, 0, "ck_acc", 1), (ACC_HALF, FB_DELAY_FS, "fb", 0),
              (ACC_HALF, FB_DELAY_FS + SIGN_DELAY_FS, "sign", None),
              (ACC_HALF + (n - ACC_HALF) / 2, 0, "ck_acc", 0)]
    for k in range(n // 2):
        events += [(2 * k, 0, "ck_cnt", 1), (2 * k + 1, 0, "ck_cnt", 0)]
    order = {"ck_cnt": 0, "ck_acc": 1, "fb": 2, "sign": 3}
    return sorted(events, key=lambda e: (e[0], e[1], order[e[2]]))


class Pfd:
    """The detector's tri-state front end and arbiter on edge times (fs); dec = 1 when fb's edge came first.

    A cycle slip: an edge inside the front end's reset (dead_fs after a pair) is lost, or a second edge of one
    input comes before the other input's (the front end is high already). An ideal arbiter would still decide
    every later pair rightly; the detector built here loses up to one decision a slip (pfd bench: the faster input
    wins 98-100 % of decisions at 2 % error, second review case 5), so with slip_wrong the pair after each slip is
    decided the wrong way: the slipping detector of case 5 at the pfd bench's worst.
    """

    def __init__(self, dead_fs=DEAD_FS, slip_wrong=True):
        self.dead_fs = dead_fs
        self.slip_wrong = slip_wrong
        self.up = self.dn = False
        self.busy_until = -1.0
        self.dec = 0
        self.lost = 0            # slips
        self.flip = False        # the next decision is the wrong one

    def edge(self, which, t_fs):
        if t_fs < self.busy_until:
            self.lost += 1
            self.flip = self.slip_wrong
            return
        if which == "ref":
            if not self.dn:
                if self.up:                  # a second ref edge before fb's: a slip
                    self.lost += 1
                    self.flip = self.slip_wrong
                self.up = True
                return
            first = 1                        # fb's edge was first
        else:
            if not self.up:
                if self.dn:
                    self.lost += 1
                    self.flip = self.slip_wrong
                self.dn = True
                return
            first = 0                        # ref's edge was first
        self.dec = first ^ int(self.flip)
        self.flip = False
        self.up = self.dn = False            # the pair resets the front end
        self.busy_until = t_fs + self.dead_fs


def units_on(f_bits, dith):
    """Fine units on: the thermometer's ones plus the dither unit (a copy of one fine unit)."""
    return bin(f_bits).count("1") + dith


# ---- running the cocotb tests ----------------------------------------------------------------------------------

def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    pkg = [p for p in rtl if p.name == "fiel_pkg.sv"]           # the package first: the modules import it
    return pkg + [p for p in rtl if p.name != "fiel_pkg.sv"] + sorted(BENCH.glob("*.sv"))


def read_records(path):
    if not path.exists():
        return []
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        row = json.loads(line)
        if set(row) != {"case", "status", "reason"} or row["status"] not in ("pass", "FAIL", "error"):
            raise RuntimeError(f"{path}:{number}: not a case record: {line}")
        rows.append(row)
    return rows


def report(rows, expected):
    """The printed lines and the failure count; a case that could not run, or did not report, raises."""
    seen = {}
    for row in rows:
        if row["case"] in seen:
            raise RuntimeError(f"case {row['case']} reported twice")
        seen[row["case"]] = row
    lines = []
    errors = []
    for name in expected:
        row = seen.get(name)
        if row is None:
            errors.append(f"case {name} did not report")
        elif row["status"] == "error":
            errors.append(f"case {name} could not run: {row['reason']}")
        else:
            lines.append(f"case {name}: pass" if row["status"] == "pass" else f"case {name}: FAIL {row['reason']}")
    extra = sorted(set(seen) - set(expected))
    if extra:
        errors.append(f"cases not in the bench's list: {', '.join(extra)}")
    if errors:
        raise RuntimeError("; ".join(errors))
    failures = sum(1 for name in expected if seen[name]["status"] == "FAIL")
    return lines, failures


def main(ctx):
    """Build the RTL with Icarus, run the cocotb cases of each top, print one line a case and `failures = N`."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not on PATH: the logic bench needs Icarus Verilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise RuntimeError(f"cocotb is not installed ({error}): python3 -m pip install -r requirements.txt")
    sys.path.insert(0, str(BENCH))
    folder = Path(ctx["dir"]) / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    records = folder / "cases.jsonl"
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")]),
           "FIEL_LOGIC_RECORDS": str(records)}
    expected = []
    for module_name in TEST_MODULES:
        module = importlib.import_module(module_name)          # its top and its case list
        expected += module.case_names()
        build = folder / f"build_{module.TOP}"
        runner = get_runner("icarus")
        try:
            runner.build(sources=[str(p) for p in sources()], hdl_toplevel=module.TOP, build_dir=str(build),
                         timescale=("1ps", "1fs"), build_args=["-g2012"], always=True,
                         log_file=str(folder / f"build_{module.TOP}.log"))
        except (subprocess.CalledProcessError, SystemExit, Exception) as error:
            raise RuntimeError(f"{module.TOP} did not build with Icarus: {error} "
                               f"(see {folder / f'build_{module.TOP}.log'})")
        log = folder / f"sim_{module.TOP}.log"
        try:
            runner.test(test_module=module_name, hdl_toplevel=module.TOP, build_dir=str(build),
                        test_dir=str(folder), extra_env=env, seed=1,
                        results_xml=str(folder / f"results_{module.TOP}.xml"), log_file=str(log),
                        timescale=("1ps", "1fs"))
        except (subprocess.CalledProcessError, SystemExit, Exception) as error:
            raise RuntimeError(f"the cocotb run of {module.TOP} did not finish: {error} (see {log})")
    lines, failures = report(read_records(records), expected)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
