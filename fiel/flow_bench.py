"""FIEL's flow bench: the logic (rtl/, top fiel_ctrl) through the stock OpenROAD flow, and the routed design's
figures (`python -m fiel.bench flow`; no corner: the flow times its own library corners).

1. The flow: flow/run.sh (ORFS at $FLOW_HOME, platform ihp-sg13g2, flow/config.mk and flow/constraint.sdc) afresh
   into RUN/orfs, every output there.
2. Timing: the routed design (6_final.odb with the flow's extracted parasitics, 6_final.spef) in one OpenROAD
   session for each library corner, with that corner's Liberty alone (several corners in one session mix a clock's
   latencies), the committed SDC (its 5 % derate) and propagated clocks -> setup_slack_CORNER_ns,
   hold_slack_CORNER_ns at slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C), and
   setup_slack_ns, hold_slack_ns, the worst of the two. Recovery and removal checks count as setup and hold.
3. DRC: the kit's KLayout deck (run_drc.py of $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc) with its default
   rule set (every table, the density rules, the extra rules of sg13g2_maximal, recommended rules on) and its
   antenna rules (--antenna, not in that set), in flat mode (4.3 minutes against 8.4 in deep mode, the same rules,
   antennas aside; the antenna deck 1.9 minutes more in a worker of its own), on the routed GDS,
   6_final.gds, beside the timing and power runs -> drc_violations, the markers of its report databases, and one
   `# drc RULE: N` line a rule that has any. The global density minimums of 35 % (AFil.g, Mn.j) bind this small
   block: flow/config.mk answers them (decaps before routing, 26 % utilisation, a denser metal fill).
4. Power: the routed netlist (6_final.v) on the kit's standard-cell Verilog models in Icarus, under the logic
   bench's harness (benches/logic/test_fiel_ctrl_netlist.py): reset_no_unknown, which must pass (no unknown
   output), then a cold start to lock at tt, N = 18, whose activity from lock's rise to the end of its 10 us hold
   is dumped (VCD); OpenROAD's read_vcd and report_power on that activity with the typical library
   (sg13g2_stdcell_typ_1p20V_25C) and the routed parasitics -> power_mw.
5. `# ` lines: the cell count (decaps and fill cells aside), core and die area of the routed design, the flow's and
   the bench's wall and CPU time.

A check that cannot run is an error: a missing tool or file, a report without the lines read here, a failed
netlist case, a crash; the bench then exits non-zero and prints no figure. Every figure comes from this run.

By hand, `python -m fiel.bench flow` works in build/flow; `make flow` runs it, then draws docs/plots/layout_logic.png
from its GDS (`python -m fiel.flow_bench png build/flow`). Under signoff the folder is $SIGNOFF_DIR.
"""
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BENCH = ROOT / "benches" / "logic"
DESIGN = "fiel_ctrl"
VARIANT = "fiel"              # FLOW_VARIANT (flow/run.sh)
THREADS = 4                   # the flow's OpenROAD threads: other work shares the machine's 8 cores
DRC_WORKERS = 3               # the DRC deck's processes (one thread each), beside one for the timing, netlist and
                              # power runs, which go on while the deck runs: four threads in all
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
TIMED_CORNERS = ("slow", "fast")
NETLIST_CASES = ("reset_no_unknown", "cold_lock_tt_n18")


class FlowError(RuntimeError):
    """The bench cannot give a figure: a tool, a file or a report line is missing, or a run failed."""


def need_tools():
    for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH: the flow bench needs it")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"${name} does not name a folder: the flow bench needs it")


def platform_dir():
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"


def results_dir(run):
    return Path(run) / "orfs" / "results" / "ihp-sg13g2" / DESIGN / VARIANT


def cpu_children_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_tool(cmd, log, cwd=None, env=None, what=None):
    """Run one tool with its output in log; a non-zero exit is an error that names the log."""
    with open(log, "w") as out:
        done = subprocess.run(cmd, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{what or cmd[0]} exited with {done.returncode} (see {log}):\n{tail}")


def need_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{what} is missing: {path}")
    return path


# ---- 1. the flow ---------------------------------------------------------------------------------------------------

def run_flow(run):
    """flow/run.sh afresh into RUN/orfs; returns (wall s, CPU s)."""
    orfs = Path(run) / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    env = dict(os.environ, NUM_CORES=str(THREADS))
    t0, c0 = time.time(), cpu_children_s()
    run_tool([str(FLOW / "run.sh"), str(orfs)], Path(run) / "flow.log", env=env, what="the OpenROAD flow")
    results = results_dir(run)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        need_file(results / name, f"the flow's {name}")
    return time.time() - t0, cpu_children_s() - c0


# ---- 2. timing, one library corner a session -------------------------------------------------------------------------

STA_TCL = """\
set sta_recovery_removal_checks_enabled 1
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 3
puts "fiel_sta check_setup"
check_setup -verbose
puts "fiel_sta slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "fiel_sta end"
"""
ASYNC_INPUTS = ("rst_n",)      # the chip's asynchronous reset: a max delay, no input delay (flow/constraint.sdc)


def parse_sta(text, corner):
    """{setup_slack_ns, hold_slack_ns} from one timing session's log. check_setup must find nothing but the
    asynchronous reset's missing input delay (no unconstrained endpoint, unclocked register, loop or clock on a
    data pin); a missing section or slack line is an error."""
    marks = [line.strip() for line in text.splitlines()]
    for mark in ("fiel_sta check_setup", "fiel_sta slack", "fiel_sta end"):
        if mark not in marks:
            raise FlowError(f"{corner}: the timing session's log has no '{mark}' (it stopped early)")
    lines = marks[marks.index("fiel_sta check_setup") + 1:marks.index("fiel_sta slack")]
    problems = []
    i = 0
    while i < len(lines):
        m = re.match(r"Warning: There (?:is|are) (\d+) (.+?)\.?$", lines[i])
        if m:
            names = []
            i += 1
            while i < len(lines) and lines[i] and not lines[i].startswith("Warning"):
                names.append(lines[i])
                i += 1
            if not ("missing set_input_delay" in m[2] and set(names) <= set(ASYNC_INPUTS)):
                problems.append(f"{m[1]} {m[2]} ({', '.join(names[:4])})")
            continue
        if lines[i].startswith(("Warning", "Error")):
            problems.append(lines[i])
        i += 1
    if problems:
        raise FlowError(f"{corner}: check_setup: " + "; ".join(problems))
    found = {}
    for line in marks[marks.index("fiel_sta slack") + 1:marks.index("fiel_sta end")]:
        m = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if m:
            key = "setup_slack_ns" if m[1] == "max" else "hold_slack_ns"
            if key in found:
                raise FlowError(f"{corner}: {key} printed twice")
            try:
                found[key] = float(m[2])
            except ValueError:
                raise FlowError(f"{corner}: unreadable slack line: {line}")
            if not abs(found[key]) < 1e6:
                raise FlowError(f"{corner}: {key} = {m[2]}: no path was timed")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if key not in found:
            raise FlowError(f"{corner}: the timing session printed no {key}")
    return found


def worst(per_corner, name):
    """The worst (least) of a figure over the corners."""
    if not per_corner:
        raise FlowError(f"no corner gave {name}")
    return min(fig[name] for fig in per_corner.values())


def timing(run):
    results = results_dir(run)
    per_corner = {}
    for corner in TIMED_CORNERS:
        lib = need_file(platform_dir() / "lib" / LIBS[corner], f"the {corner} library")
        tcl = Path(run) / f"sta_{corner}.tcl"
        tcl.write_text(STA_TCL.format(lib=lib, odb=results / "6_final.odb", sdc=FLOW / "constraint.sdc",
                                      spef=results / "6_final.spef"))
        log = Path(run) / f"sta_{corner}.log"
        run_tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], log,
                 what=f"the {corner} timing session")
        per_corner[corner] = parse_sta(log.read_text(errors="replace"), corner)
    return per_corner


# ---- 3. DRC ----------------------------------------------------------------------------------------------------------

def drc_markers(lyrdb):
    """{rule: markers} from a KLayout report database; a file that is not one is an error."""
    try:
        tree = ET.parse(lyrdb)
    except (ET.ParseError, OSError) as error:
        raise FlowError(f"{lyrdb} is not a KLayout report database: {error}")
    root = tree.getroot()
    if root.tag != "report-database":
        raise FlowError(f"{lyrdb}: no report-database element")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError(f"{lyrdb}: no categories or items section")
    counts = {}
    for item in items.findall("item"):
        rule = item.findtext("category")
        if rule is None:
            raise FlowError(f"{lyrdb}: an item without its category")
        rule = rule.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def drc_start(run):
    """Start the kit's DRC deck on the routed GDS, in the background: (process, folder, log)."""
    gds = need_file(results_dir(run) / "6_final.gds", "the routed GDS")
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    need_file(deck, "the kit's DRC runner")
    folder = Path(run) / "drc"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    log = Path(run) / "drc.log"
    with open(log, "w") as out:
        proc = subprocess.Popen([sys.executable, str(deck), f"--path={gds}", f"--topcell={DESIGN}",
                                 f"--run_dir={folder}", f"--mp={DRC_WORKERS}", "--density_thr=1",
                                 "--run_mode=flat", "--antenna"],
                                stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
    return proc, folder, log


def drc_finish(proc, folder, log):
    """Wait for the deck; {rule: markers} over its report databases. A failed run or no database is an error
    (the runner exits non-zero when it finds violations too: the database tells which)."""
    proc.wait()
    dbs = sorted(folder.glob("*.lyrdb"))
    if not dbs:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the DRC deck (exit {proc.returncode}) wrote no report database in {folder}:\n{tail}")
    counts = {}
    for db in dbs:
        for rule, n in drc_markers(db).items():
            counts[rule] = counts.get(rule, 0) + n
    if proc.returncode != 0 and not counts:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the DRC deck exited with {proc.returncode} and no marker (see {log}):\n{tail}")
    return counts


# ---- 4. power from the routed netlist's activity --------------------------------------------------------------------

DUMP_V = """\
// the routed netlist's nets and its cells' pins from lock's first rise to the end of the run (flow bench)
module fiel_dump;
  initial begin
    $dumpfile("{vcd}");
    @(posedge {top}.lock) $dumpvars(2, {top});
  end
endmodule
"""

POWER_TCL = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope {top} {vcd}
report_power -digits 6
puts "fiel_power pins [llength [get_pins *]]"
"""


def netlist_sim(run, netlist):
    """The netlist cases under the logic bench's harness: reset_no_unknown, then the cold start whose locked part
    is dumped. Returns the VCD. A failed or missing case is an error."""
    try:
        from cocotb_tools.runner import Icarus
    except ImportError as error:
        raise FlowError(f"cocotb is not installed ({error}): python3 -m pip install -r requirements.txt")
    from fiel import logic_bench

    class IcarusDump(Icarus):
        """cocotb's Icarus runner, with vvp's own VCD output left on (the runner turns it off)."""

        def _test_command(self):
            return [["-vcd" if arg == "-none" else arg for arg in cmd] for cmd in super()._test_command()]

    for path in (str(BENCH), str(ROOT)):          # the runner gives the simulator this process's sys.path
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(run).resolve() / "gatesim"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [need_file(cells / "sg13g2_udp.v", "the kit's cell primitives"),
              need_file(cells / "sg13g2_stdcell.v", "the kit's cell models")]
    vcd = folder / "locked.vcd"
    dump = folder / "fiel_dump.v"
    dump.write_text(DUMP_V.format(vcd=vcd, top=DESIGN))
    records = folder / "cases.jsonl"
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")]),
           "FIEL_LOGIC_RECORDS": str(records)}
    for case, test, sources, args in (
            ("reset_no_unknown", "reset", [*models, netlist], []),
            ("cold_lock_tt_n18", "lock", [*models, netlist, dump], ["-s", "fiel_dump"])):
        build = folder / f"build_{test}"
        runner = IcarusDump()
        log = folder / f"sim_{test}.log"
        try:
            runner.build(sources=[str(p) for p in sources], hdl_toplevel=DESIGN, build_dir=str(build),
                         timescale=("1ps", "1fs"), build_args=["-g2012", *args], always=True,
                         log_file=str(folder / f"build_{test}.log"))
            runner.test(test_module="test_fiel_ctrl_netlist", hdl_toplevel=DESIGN, build_dir=str(build),
                        test_dir=str(folder), extra_env=env, seed=1, testcase=test,
                        results_xml=str(folder / f"results_{test}.xml"), log_file=str(log),
                        timescale=("1ps", "1fs"))
        except (subprocess.CalledProcessError, SystemExit, Exception) as error:
            raise FlowError(f"the netlist run of {case} did not finish: {error} (see {log})")
    lines, failures = logic_bench.report(logic_bench.read_records(records), list(NETLIST_CASES))
    if failures:
        raise FlowError("the routed netlist failed: " + "; ".join(line for line in lines if "FAIL" in line))
    return need_file(vcd, "the locked part's VCD"), lines


def vcd_interval_us(vcd):
    """(first, last) time of the VCD's value changes after $dumpon, in us, from its timescale."""
    scale = None
    first = last = None
    with open(vcd) as text:
        for line in text:
            if scale is None and line.startswith("$timescale"):
                unit = line.split()[1] if len(line.split()) > 1 else next(text).split()[0]
                m = re.fullmatch(r"(\d+)(s|ms|us|ns|ps|fs)", unit)
                if not m:
                    raise FlowError(f"{vcd}: unread timescale {unit}")
                scale = int(m[1]) * {"s": 1e6, "ms": 1e3, "us": 1, "ns": 1e-3, "ps": 1e-6, "fs": 1e-9}[m[2]]
            elif line.startswith("#"):
                t = int(line[1:])
                first = t if first is None else first
                last = t
    if scale is None or first is None:
        raise FlowError(f"{vcd}: no timescale or no value change")
    return first * scale, last * scale


def parse_power(text):
    """Total power in mW from the power session's log: report_power's Total row (internal, switching, leakage,
    total in W), once every cell pin of the design took its activity from the VCD (read_vcd's `Annotated N pin
    activities` at least the design's `fiel_power pins`)."""
    total = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.M)
    annotated = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    pins = re.search(r"^fiel_power pins (\d+)\s*$", text, re.M)
    if len(total) != 1 or not annotated or not pins:
        raise FlowError("the power session's log lacks report_power's one Total row, read_vcd's annotation or the "
                        "pin count")
    if int(annotated[1]) < int(pins[1]):
        raise FlowError(f"the VCD gave activity to {annotated[1]} pins of {pins[1]}: its names do not match the "
                        f"netlist's")
    try:
        watts = float(total[0][3])
    except ValueError:
        raise FlowError(f"unreadable power: {total[0][3]}")
    if not 0 < watts < 1:
        raise FlowError(f"power of {watts} W is not a logic block's")
    return watts * 1e3


def power(run):
    results = results_dir(run)
    vcd, lines = netlist_sim(run, need_file(results / "6_final.v", "the routed netlist"))
    t0, t1 = vcd_interval_us(vcd)
    tcl = Path(run) / "power.tcl"
    tcl.write_text(POWER_TCL.format(lib=need_file(platform_dir() / "lib" / LIBS["typ"], "the typical library"),
                                    odb=results / "6_final.odb", sdc=FLOW / "constraint.sdc",
                                    spef=results / "6_final.spef", top=DESIGN, vcd=vcd))
    log = Path(run) / "power.log"
    run_tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], log,
             what="the power session")
    return parse_power(log.read_text(errors="replace")), (t0, t1), lines


# ---- 5. size -------------------------------------------------------------------------------------------------------

def size(run):
    """(cells, core area um2, die area um2) of the routed design from the flow's final metrics (the cells without
    the decap and fill cells)."""
    log = need_file(Path(run) / "orfs" / "logs" / "ihp-sg13g2" / DESIGN / VARIANT / "6_report.json",
                    "the flow's final metrics")
    import json
    metrics = json.loads(log.read_text())
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]), float(metrics["finish__design__core__area"]),
                float(metrics["finish__design__die__area"]))
    except (KeyError, ValueError) as error:
        raise FlowError(f"the flow's final metrics lack {error}")


# ---- the bench -------------------------------------------------------------------------------------------------------

def main(ctx):
    """Run the flow and every check, then print the figures; any failure raises before a figure is printed."""
    need_tools()
    run = Path(ctx["dir"]).resolve()
    run.mkdir(parents=True, exist_ok=True)
    t_start, c_start = time.time(), cpu_children_s()
    flow_wall, flow_cpu = run_flow(run)
    proc, folder, log = drc_start(run)
    try:
        per_corner = timing(run)
        power_mw, (t0_us, t1_us), cases = power(run)
        markers = drc_finish(proc, folder, log)
    finally:
        if proc.poll() is None:          # the deck and its workers (its own process group), when something else failed
            os.killpg(proc.pid, signal.SIGTERM)
            proc.wait()
    cells, area, die = size(run)
    for line in cases:
        print(f"# netlist {line}")
    for corner in TIMED_CORNERS:
        print(f"setup_slack_{corner}_ns = {per_corner[corner]['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {per_corner[corner]['hold_slack_ns']:.3f}")
    print(f"setup_slack_ns = {worst(per_corner, 'setup_slack_ns'):.3f}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold_slack_ns'):.3f}")
    for rule, n in sorted(markers.items()):
        print(f"# drc {rule}: {n}")
    print(f"drc_violations = {sum(markers.values())}")
    print(f"# power: typical library, activity of the netlist's cold start at tt, N = 18, from lock's rise "
          f"({t0_us:.2f} us) to {t1_us:.2f} us")
    print(f"power_mw = {power_mw:.4f}")
    print(f"# cells: {cells}")
    print(f"# core_area_um2: {area:.1f}")
    print(f"# die_area_um2: {die:.1f}")
    print(f"# flow: {flow_wall / 60:.1f} min wall, {flow_cpu / 60:.1f} min CPU")
    print(f"# bench: {(time.time() - t_start) / 60:.1f} min wall, {(cpu_children_s() - c_start) / 60:.1f} min CPU")


# ---- the layout plot (make flow) -----------------------------------------------------------------------------------

PNG_PY = """\
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, 0)
view.load_layer_props({lyp!r})
view.max_hier()
# the metal fill (datatype 22) and the labels hidden: the cells, the routing and the supply grid stay
it = view.begin_layers()
while not it.at_end():
    props = it.current().dup()
    if props.source_datatype in (22, 25):
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image({png!r}, 640, 640)
"""


def png(run, out=ROOT / "docs" / "plots" / "layout_logic.png"):
    """docs/plots/layout_logic.png from the routed GDS of a run of this bench."""
    gds = need_file(results_dir(run) / "6_final.gds", "the routed GDS")
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    script = Path(run) / "png.py"
    script.write_text(PNG_PY.format(gds=str(gds), lyp=str(need_file(lyp, "the kit's layer properties")),
                                    png=str(out)))
    run_tool(["klayout", "-zz", "-r", str(script)], Path(run) / "png.log", what="klayout")
    need_file(out, "the layout plot")
    print(f"{out.relative_to(ROOT)}: {out.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] != "png":
        sys.exit("usage: python -m fiel.flow_bench png RUN   (RUN: the flow bench's folder, e.g. build/flow)")
    png(Path(sys.argv[2]))
