"""The logic bench's harness (fiel/logic_bench.py runs it): case records, the DCO / divider / detector driver
around the top, the corners' DCO tables. Used by the cocotb test modules test_fiel_loop.py and test_fiel_ctrl.py.
"""
import json
import os
import traceback

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from fiel.logic_bench import FREF_HZ, T_REF_FS, Pfd, feedback_events, units_on
from fiel.model import logic, tables

P = logic.P


# ---- records ---------------------------------------------------------------------------------------------------

def record(name, status, reason=""):
    """One case's outcome. The reason keeps the case's own message (cocotb's rewrite of the assert expression after
    it is cut) on one line, with no '=' that a reader of `name = value` figures could take for one."""
    reason = reason.split("\nassert ")[0]
    reason = " ".join(reason.split()).replace("=", ":")
    with open(os.environ["FIEL_LOGIC_RECORDS"], "a") as out:
        out.write(json.dumps({"case": name, "status": status, "reason": reason}) + "\n")


async def run_case(name, body, *args):
    """One case: an AssertionError is its failure, any other exception means it could not run. However it ends,
    every driver, clock and monitor it started is stopped, so that none runs on into the next case."""
    try:
        await body(*args)
    except AssertionError as error:
        record(name, "FAIL", str(error) or "assertion")
        return False
    except Exception as error:                               # noqa: BLE001 - reported as a case that cannot run
        record(name, "error", f"{type(error).__name__}: {error} | {traceback.format_exc(limit=3)}")
        return False
    finally:
        stop_all()
    record(name, "pass")
    return True


LIVE = []                                                  # the harnesses of the running case


def stop_all():
    """Stop the running case's DCO drivers, monitors and clocks (Harness.task, .monitor, .clock)."""
    for h in LIVE:
        stop(h)
    LIVE.clear()


# ---- the loop around the logic -------------------------------------------------------------------------------

class Harness:
    """Bench state: the DCO's table and drift, the divider's N, the detector, and what the cases log."""

    def __init__(self, dut, table_hz, n):
        self.dut = dut
        self.table_hz = table_hz          # f(band, units) in Hz: a function
        self.n = n                        # N, or None: 16 + p from the top
        self.scale = 1.0                  # the DCO's drift: f = table x scale
        self.e0_fs = 0.0                  # fb's first rise after a reference edge, at the start
        self.pfd = Pfd()
        self.k_ref = get_sim_time("fs") // T_REF_FS + 1   # next reference edge to give the detector
        self.hold = None                  # (band, units) the DCO shows until the top has loaded its presets
        self.band = 0
        self.units = 0
        self.decisions = []               # (fb rise fs, e fs, sign)
        self.sign = 0                     # the sign on the port now
        self.stop = False
        self.error = None                 # an exception of the driver: the case cannot run
        self.before_rise = None           # hooks at each ck_acc rising edge: before it (pre-edge values) ...
        self.after_rise = None            # ... and after it (the codes it registered)
        self.ck_cnt_dead = False          # ck_cnt held low (a dead first divider cell's output to the counter)
        LIVE.append(self)

    async def wait_fs(self, t_fs):
        """Let the loop run for t_fs; the driver's failure ends the case as one that could not run."""
        await Timer(int(t_fs), "fs")
        if self.error is not None:
            raise RuntimeError(f"the DCO driver failed: {self.error!r}")

    def port(self, name):
        """The top's port for a bench signal, or None where the top has none (fiel_loop has no ck_cnt)."""
        return getattr(self.dut, PORTS[name], None)

    def modulus(self):
        """N: fixed by the case, or 16 + p from the top's p output (fiel_ctrl)."""
        if self.n is not None:
            return self.n
        p = self.dut.p.value
        return 16 + int(p) if p.is_resolvable else 18

    def codes(self):
        """(band, units on) from the top's outputs; the last known values while they are unknown."""
        c, f, d = (self.port(k).value for k in ("c", "f", "dith"))
        if c.is_resolvable and f.is_resolvable and d.is_resolvable:
            self.band, self.units = int(c), units_on(int(f), int(d))
            self.raw = (int(c), int(f), int(d))
        else:
            self.raw = None
        return self.band, self.units

    def check_r2(self, rose):
        """R2: c, f0..f31 and dith change only on ck_acc's rising edges (out of reset): the codes read after any
        other edge of the DCO must equal those read after the last rising edge of ck_acc."""
        in_reset = not (self.dut.rst_n.value.is_resolvable and int(self.dut.rst_n.value))
        if rose or in_reset or self.raw is None:
            self.rise_raw = None if in_reset else self.raw
            return
        if getattr(self, "rise_raw", None) is not None:
            R2["checked"] += 1
            if self.raw != self.rise_raw:
                R2["off_edge"] += 1
                R2["first"] = R2["first"] or f"at {get_sim_time('ns'):.1f} ns: {self.rise_raw} -> {self.raw}"

    def period_fs(self):
        band, units = self.codes()
        if self.hold is not None:
            band, units = self.hold
        return 1e15 / (self.table_hz(band, units) * self.scale)

    def advance_ref(self, t_fs):
        """Give the detector every reference edge (clk_ref's rising edges, k T_REF_FS) up to t_fs."""
        while self.k_ref * T_REF_FS <= t_fs:
            self.pfd.edge("ref", self.k_ref * T_REF_FS)
            self.k_ref += 1

    def nearest_ref_fs(self, t_fs):
        return round(t_fs / T_REF_FS) * T_REF_FS


R2 = {"checked": 0, "off_edge": 0, "first": None}      # every driver's R2 checks (Harness.check_r2), all cases
PORTS = {"ck_acc": "clk_acc", "sign": "sign", "fb": "fb", "ck_cnt": "ck_cnt", "c": "c", "f": "f", "dith": "dith"}


async def dco_driver(h, t_start_fs):
    """ck_acc, fb, ck_cnt and sign from the DCO's phase: one feedback period after another from t_start_fs."""
    try:
        await drive(h, t_start_fs)
    except Exception as error:                               # noqa: BLE001 - handed to the case (Harness.wait_fs)
        h.error = error


async def drive(h, t_start_fs):
    for name in ("ck_acc", "fb", "ck_cnt", "sign"):
        if h.port(name) is not None:
            h.port(name).value = 0
    t_anchor, c_anchor = float(t_start_fs), 0.0          # the DCO's phase (cycles of this period) at t_anchor
    period = h.period_fs()
    while not h.stop:
        n = h.modulus()
        events = [e for e in feedback_events(n) if (e[2] == "sign" or h.port(e[2]) is not None)
                  and not (e[2] == "ck_cnt" and h.ck_cnt_dead)]
        i = 0
        while i < len(events):
            cyc, delay = events[i][0], events[i][1]
            t_edge = t_anchor + (cyc - c_anchor) * period
            t_ev = t_edge + delay
            wait = int(round(t_ev)) - get_sim_time("fs")
            if wait > 0:
                await Timer(wait, "fs")
            rose = False
            while i < len(events) and events[i][0] == cyc and events[i][1] == delay:
                _, _, sig, val = events[i]
                if sig == "ck_acc" and val == 1:
                    rose = True
                    if h.before_rise is not None:
                        h.before_rise(h)                  # the values that the rising edge takes
                if sig == "fb" and val == 1:
                    h.advance_ref(t_ev)
                    h.pfd.edge("fb", t_ev)
                    h.t_fb = t_ev
                if sig == "sign":
                    h.advance_ref(t_ev)
                    val = h.pfd.dec
                    h.sign = val
                    h.decisions.append((h.t_fb, h.t_fb - h.nearest_ref_fs(h.t_fb), val))
                if h.port(sig) is not None:
                    h.port(sig).value = val
                i += 1
            if delay == 0:                                # on the DCO's edges: the codes may have changed
                await ReadOnly()
                new = h.period_fs()
                h.check_r2(rose)
                if rose and h.after_rise is not None:
                    h.after_rise(h)
                if new != period:
                    c_anchor += (t_edge - t_anchor) / period
                    t_anchor = t_edge
                    period = new
        c_anchor -= n                                     # cycle n of this period is cycle 0 of the next


# ---- the corners' DCO tables (fiel/model/tables.py, from the dco bench's logs) ----------------------------------

CORNERS = ("tt", "ss_hot", "ff_cold")
_TABLES = {}


def corner_table(corner):
    """f(band, units on) in Hz at a corner: the model's band curves over the committed T/50 table (units 0..33,
    the dither unit being a copy of one fine unit)."""
    if corner not in _TABLES:
        t = tables.load(corner)
        per = {(b, u): float(tables.band_period_s(t, b, u)) for b in range(16) for u in range(34)}
        _TABLES[corner] = (t, per)
    per = _TABLES[corner][1]
    return lambda band, units: 1.0 / per[(band, units)]


def unit_rel(corner):
    """A fine unit's step as a fraction of f at 468 MHz (N = 18): the model's dither step at its locked code."""
    m = tables.meas_from_table(corner)
    return m["dither_hz"] / (m["n"] * FREF_HZ)


def locked_point(corner, n):
    """(band, fine word in units) holding N fref nearest the band's centre (tables.locking_band's rule, any N)."""
    table = corner_table(corner)
    target = n * FREF_HZ
    best = None
    for b in range(16):
        fs = [table(b, u) for u in range(33)]
        if fs[32] <= target <= fs[0]:
            k = max(u for u in range(33) if fs[u] >= target)
            w = k + (fs[k] - target) / (fs[k] - fs[k + 1]) if k < 32 else 32.0
            if best is None or abs(w - 16) < abs(best[1] - 16):
                best = (b, w)
    if best is None:
        raise RuntimeError(f"no band holds {target / 1e6:.1f} MHz at {corner}")
    return best


def find(dut, *paths):
    """The first of the hierarchical paths that exists (the top's instances)."""
    for path in paths:
        handle = dut
        try:
            for part in path.split("."):
                handle = getattr(handle, part)
            return handle
        except AttributeError:
            continue
    raise RuntimeError(f"no instance at {' or '.join(paths)} in the top")


def stop(h):
    """Stop one harness's driver, monitor and clock (each once)."""
    h.stop = True
    for name in ("task", "monitor"):
        task = getattr(h, name, None)
        if task is not None and not task.done():
            task.cancel()
        setattr(h, name, None)
    if getattr(h, "clock", None) is not None:
        h.clock.stop()
        h.clock = None


