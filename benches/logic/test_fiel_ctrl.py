"""cocotb cases of the logic's top (rtl/fiel_ctrl.sv) around the phase model of the DCO, divider and detector.

clk_ref is a 26 MHz clock whose rising edges are the detector's reference edges; ck_acc, fb, ck_cnt and sign come
from the DCO's phase (harness.py) at the corner's table for the codes the top puts out, with N = 16 + p from the
top's p. Registers are written on the bus of fiel_regs (CTRL at address 0). Run by `python -m fiel.bench logic`
(fiel/logic_bench.py) with the fiel_loop cases.
"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from harness import CORNERS, FREF_HZ, P, R2, T_REF_FS, Harness, corner_table, dco_driver, find, run_case, stop
from fiel.model import logic

TOP = "fiel_ctrl"
S_IDLE, S_WAIT, S_SEARCH, S_BOOST, S_ACQ, S_TRACK, S_FAIL = range(7)     # fiel_seq's states
LOCK_TIME_US = 40.0          # the lock_time row: cold-start lock, band search included
HOLD_US = 10.0               # the lock flag must stay this long after it rises ("rises and stays")
ERRORS_PCT = (2, -2, 4, -4, 8, -8, 12, -12)
SLIP_END_US = 150.0          # after a frequency step: relock (held HOLD_US) or the failure flag within this (R31)
FAIL_US = 10.5               # a dead or never-starting ring: fail within the sequencer's ring bound (10 us) and a
                             # few cycles of the status path (R30, R40)
RING_LATE_US = (4.0, 6.5, 8.0)   # the ring's clock starting this long after en (R30, R40): lock must follow
RING_RUN_NS = 300.0          # byp must stay high until the ring's clock has run this long (R40, P5)
RETRY_STATES = ("wait", "search", "boost", "acq", "track", "fail")   # an en off-on retry in each (R30)
RETRY_OFF_US = 1.0           # en low this long in a retry
HOP_RATES_PPM_US = (500, 200)  # the band hop's drifts, ppm of f a microsecond: faster than tracking follows (so
                               # loss of lock and acquisition along the way), and two rates put the hops at two phases
EDGE_FINE = (1, 31)          # the targets at each band's ends, inside the PI's range (word 1.0 .. 31.98) ...
RANGE_END_FINE = (4, 28)     # ... but 3 units inside at the range's own ends (band 0's fast end, band 15's slow
                             # end), where no other band holds the target and the search's failure test (its last
                             # count at fine 1 or 31) must resolve it: 3 units (0.47-0.69 % at the corners' units)
                             # are 2.7-3.9 counts of <= 0.2 %, beyond the count's +-1 from each gate edge
MARGIN_UNITS = 4             # a search must leave the target this far from the chosen band's ends where a band can


def case_names():
    return (["reset_no_unknown"]
            + [f"cold_start_{c}_n{n}" for c in CORNERS for n in (16, 17, 18)]
            + ["target_above_bands", "target_below_bands"]
            + [f"band_edges_{c}" for c in CORNERS]
            + [f"band_hop_drift_{r}ppm_us" for r in HOP_RATES_PPM_US]
            + [f"freq_error_{'p' if x > 0 else 'm'}{abs(x)}pct" for x in ERRORS_PCT]
            + ["dco_off_from_reset", "ring_stopped_before_en", "dco_stops_in_search", "ck_cnt_dead"]
            + [f"ring_late_{str(t).replace('.', 'p')}us" for t in RING_LATE_US]
            + [f"en_retry_in_{s}" for s in RETRY_STATES]
            + ["lock_flags_agree", "r2_codes_on_ck_acc"])


# ---- driving the top ---------------------------------------------------------------------------------------------

def ctrl_word(n, en=1, dither=1, prng=1):
    """fiel_regs CTRL: [0] en, [1] dither_en, [2] prng_en, [7:4] p (N = 16 + p)."""
    return en | dither << 1 | prng << 2 | (n - 16) << 4


async def clocks_in_reset(dut, h, dco=True):
    """Reset held, the bus idle, and the clocks started: clk_ref from a multiple of T_REF_FS, the DCO from the
    top's codes (dco False: the DCO's clocks held low, to be started by start_dco)."""
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wr.value = 0
    dut.reg_wdata.value = 0
    now = get_sim_time("fs")
    await Timer((now // T_REF_FS + 1) * T_REF_FS - now, "fs")
    h.clock = Clock(dut.clk_ref, T_REF_FS, unit="fs")
    h.clock.start(start_high=True)
    h.k_ref = get_sim_time("fs") // T_REF_FS
    if dco:
        h.task = cocotb.start_soon(dco_driver(h, get_sim_time("fs") + T_REF_FS // 3))
    else:
        dco_off(dut, h)


def dco_off(dut, h):
    """The DCO stopped: its driver ended, ck_acc, fb, ck_cnt and sign held low."""
    task = getattr(h, "task", None)
    if task is not None and not task.done():
        task.cancel()
    h.task = None
    for name in ("clk_acc", "fb", "ck_cnt", "sign"):
        getattr(dut, name).value = 0


def start_dco(h, t_fs):
    """The DCO (its driver) runs from t_fs (absolute), phase-continuous from there."""
    h.task = cocotb.start_soon(dco_driver(h, int(t_fs)))


async def start_top(dut, h, dco=True):
    """Reset with the clocks running (dco False: the DCO's held low), the monitor on, then reset released."""
    await clocks_in_reset(dut, h, dco)
    h.monitor = cocotb.start_soon(monitor(dut, h))
    await h.wait_fs(4 * T_REF_FS)
    dut.rst_n.value = 1
    await h.wait_fs(4 * T_REF_FS)


async def reg_write(dut, h, addr, data):
    """One bus write, driven from clk_ref's falling edge and taken at the next rising edge."""
    now = get_sim_time("fs")
    t = (now // T_REF_FS + 1) * T_REF_FS + T_REF_FS // 2
    await h.wait_fs(t - now)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = data
    dut.reg_wr.value = 1
    await h.wait_fs(T_REF_FS)
    dut.reg_wr.value = 0


STATE_NAMES = ("idle", "wait", "search", "boost", "acq", "track", "fail")


async def monitor(dut, h):
    """The sequencer's steps into the simulation log (sim_fiel_ctrl.log): time, state, band, lock, fail."""
    seq = find(dut, "u_seq")
    while True:
        await seq.state.value_change
        await Timer(1, "ps")
        state = int(seq.state.value) if seq.state.value.is_resolvable else -1
        dut._log.info(f"  seq {STATE_NAMES[state] if 0 <= state < 7 else state}: band {seq.cfg_coarse.value}, "
                      f"lock {dut.lock.value}, fail {dut.fail.value}, DCO scale {h.scale:.5f}, units {h.units}")


def end(h):
    stop(h)


async def wait_lock(dut, h, limit_us):
    """Time (us from now) until the top's lock output rises, or None within limit_us."""
    t0 = get_sim_time("fs")
    while get_sim_time("fs") - t0 < limit_us * 1e9:
        await h.wait_fs(4 * T_REF_FS)
        if dut.lock.value.is_resolvable and int(dut.lock.value):
            return (get_sim_time("fs") - t0) / 1e9
        if dut.fail.value.is_resolvable and int(dut.fail.value):
            return None
    return None


async def hold_lock(dut, h, hold_us):
    """True when lock stays high (and fail low) for hold_us."""
    t0 = get_sim_time("fs")
    while get_sim_time("fs") - t0 < hold_us * 1e9:
        await h.wait_fs(2 * T_REF_FS)
        if not int(dut.lock.value) or int(dut.fail.value):
            return False
    return True


async def cold_lock(dut, corner, n, scale=1.0):
    """Reset, enable at N, and run to lock: returns (harness, lock time in us or None)."""
    h = Harness(dut, corner_table(corner), None)
    h.scale = scale
    await start_top(dut, h)
    await reg_write(dut, h, 0, ctrl_word(n))
    return h, await wait_lock(dut, h, LOCK_TIME_US + 20)


def target_word(corner, band, n, scale):
    """The fine word (units) at which band holds N fref with the DCO at table x scale; None outside the band."""
    table = corner_table(corner)
    target = n * FREF_HZ / scale
    fs = [table(band, u) for u in range(33)]
    if not fs[32] <= target <= fs[0]:
        return None
    k = max(u for u in range(33) if fs[u] >= target)
    return k + (fs[k] - target) / (fs[k] - fs[k + 1]) if k < 32 else 32.0


# ---- cases ---------------------------------------------------------------------------------------------------

async def reset_no_unknown(dut):
    """Every output known during reset, after its release, and with the loop running after enable (R14); the
    DCO's bypass byp high in reset and while en is low (R27, P4: four-state here, where tests/rtl/tb_ctrl.sv is
    two-state)."""
    h = Harness(dut, corner_table("tt"), None)
    outputs = ["reg_rdata", "c", "f", "dith", "byp", "p", "bias_en", "lock", "fail"]
    bad = []

    async def watch(cycles, byp_high=False):
        for _ in range(cycles):
            await h.wait_fs(T_REF_FS // 3)
            for name in outputs:
                v = getattr(dut, name).value
                if not v.is_resolvable:
                    bad.append(f"{name} {v} at {get_sim_time('ns'):.1f} ns")
            if byp_high and str(dut.byp.value) != "1":
                bad.append(f"byp {dut.byp.value} (not 1) at {get_sim_time('ns'):.1f} ns")

    await clocks_in_reset(dut, h)
    await watch(12, byp_high=True)                        # in reset, clocks running
    dut.rst_n.value = 1
    await watch(150, byp_high=True)                       # released, idle
    for addr in range(8):                                 # every register read back
        dut.reg_addr.value = addr
        await watch(3, byp_high=True)
    await reg_write(dut, h, 0, ctrl_word(18))
    await watch(800)                                      # the sequencer and the loop running (about 10 us)
    end(h)
    assert not bad, f"{len(bad)} unknown outputs (X/Z) or byp not high: " + "; ".join(bad[:4])


async def cold_start(dut, corner, n):
    """R22: cold-start lock at N on the corner's table: the lock flag rises within the lock_time
    row's 40 us of the enable and stays for HOLD_US, with no failure flag; the fine word stays inside its range."""
    h, t_lock = await cold_lock(dut, corner, n)
    state = int(find(dut, "u_seq.state").value)
    if t_lock is None:
        end(h)
        raise AssertionError(f"no lock within {LOCK_TIME_US + 20:.0f} us (sequencer state {state}, "
                             f"band {h.band}, units {h.units}, fail {int(dut.fail.value)})")
    held = await hold_lock(dut, h, HOLD_US)
    integ = int(find(dut, "u_loop.u_pi.integ").value) / 256
    end(h)
    dut._log.info(f"cold_start {corner} N={n}: lock after {t_lock:.2f} us, band {h.band}, integral {integ:.3f}")
    assert t_lock <= LOCK_TIME_US, f"lock after {t_lock:.2f} us, over {LOCK_TIME_US:.0f} us"
    assert held, f"lock rose at {t_lock:.2f} us but did not stay {HOLD_US:.0f} us"
    assert 1.0 < integ < 31.99, f"locked with the integral at its limit ({integ:.3f} units)"


async def target_outside(dut, above):
    """R6: N fref 3 % above the fastest setting (band 0, fine 0) or below the slowest (band 15, fine 32) at tt:
    the band search must raise its failure flag (fail, STATUS search_fail) and lock must stay low."""
    table = corner_table("tt")
    n = 18
    scale = n * FREF_HZ / table(0, 0) / 1.03 if above else n * FREF_HZ / table(15, 32) * 1.03
    h = Harness(dut, table, None)
    h.scale = scale
    await start_top(dut, h)
    await reg_write(dut, h, 0, ctrl_word(n))
    seq = find(dut, "u_seq")
    t0 = get_sim_time("fs")
    locked = False
    while get_sim_time("fs") - t0 < 40e9:
        await h.wait_fs(8 * T_REF_FS)
        locked |= bool(int(dut.lock.value))
        if int(dut.fail.value):
            break
    await h.wait_fs(4 * T_REF_FS)
    fail, sfail, state = int(dut.fail.value), int(seq.search_fail.value), int(seq.state.value)
    end(h)
    assert fail and sfail and not locked, (f"target {'above' if above else 'below'} every band: fail {fail}, "
                                           f"search_fail {sfail}, lock seen {locked}, state {state}")


async def band_edges(dut, corner):
    """R6: a target at each end of every band (fine 1 and 31, the ends inside the PI's range; 4 and 28 at the range's
    own ends) on the corner's table, N = 18: the search must not fail, and must choose a band that holds the target
    with MARGIN_UNITS to its ends wherever some band does (else within the PI's range, 1 .. 31 units)."""
    table = corner_table(corner)
    n = 18
    h = Harness(dut, table, None)
    await start_top(dut, h)
    seq = find(dut, "u_seq")
    misses = []
    for band in range(16):
        ends = (RANGE_END_FINE[0] if band == 0 else EDGE_FINE[0], RANGE_END_FINE[1] if band == 15 else EDGE_FINE[1])
        for fine in ends:
            scale = n * FREF_HZ / table(band, fine)
            h.scale = scale
            await reg_write(dut, h, 0, ctrl_word(n, en=0))
            await h.wait_fs(4 * T_REF_FS)
            await reg_write(dut, h, 0, ctrl_word(n))
            t0 = get_sim_time("fs")
            while True:
                await h.wait_fs(8 * T_REF_FS)
                state = int(seq.state.value)
                if state not in (S_IDLE, S_WAIT, S_SEARCH):
                    break
                if get_sim_time("fs") - t0 > 40e9:
                    raise AssertionError(f"target at band {band} fine {fine}: the search did not end in 40 us")
            if state == S_FAIL:
                misses.append(f"b{band}f{fine}: failure flag")
                continue
            chosen = int(seq.cfg_coarse.value)
            words = {b: target_word(corner, b, n, scale) for b in range(16)}
            w = words[chosen]
            best = max((min(x - 1, 31 - x) for x in words.values() if x is not None), default=-1)
            need = min(MARGIN_UNITS - 1, best)
            if w is None or min(w - 1, 31 - w) < need - 1e-9:
                misses.append(f"b{band}f{fine}: band {chosen} word {'outside' if w is None else f'{w:.1f}'}")
    end(h)
    dut._log.info(f"band_edges {corner}: {32 - len(misses)} of 32 targets pass")
    assert not misses, f"{len(misses)} of 32 targets: " + ", ".join(misses[:8])


async def ramp_scale(h, to, rate_per_us):
    """Drift the DCO's scale linearly to `to` at rate_per_us (relative), a step every reference cycle."""
    step = rate_per_us * T_REF_FS / 1e9
    while abs(h.scale - to) > step:
        h.scale += step if to > h.scale else -step
        await h.wait_fs(T_REF_FS)
    h.scale = to


async def band_hop_drift(dut, rate_ppm_us):
    """R9, second review case 2: locked at tt, N = 18, the DCO drifts slower until the fine word saturates at its
    bottom: the loop must hop to the next faster band and lock there within 60 us; then it drifts back until that
    band saturates at its top: the loop must hop back to the first band (its record of visited bands cleared on
    lock) and lock there within 60 us, with no failure flag."""
    corner, n = "tt", 18
    h, t_lock = await cold_lock(dut, corner, n)
    seq = find(dut, "u_seq")
    assert t_lock is not None, "no lock before the drift"
    b0 = int(seq.cfg_coarse.value)
    assert b0 > 0, "locked in band 0: no faster band to hop to"
    table = corner_table(corner)
    s1 = n * FREF_HZ / table(b0, 0) * 0.997        # band b0 needs fewer than 0 units: saturates at its bottom
    s2 = n * FREF_HZ / table(b0 - 1, 32) * 1.003   # band b0 - 1 needs more than 32 units: saturates at its top
    rate = rate_ppm_us * 1e-6
    await ramp_scale(h, s1, rate)
    t1 = await wait_lock(dut, h, 60)
    b1 = int(seq.cfg_coarse.value)
    assert t1 is not None and b1 == b0 - 1, (f"drift to {100 * (s1 - 1):+.2f} %: band {b1} (from {b0}), lock "
                                             f"{'none' if t1 is None else f'after {t1:.1f} us'}, fail "
                                             f"{int(dut.fail.value)}")
    await hold_lock(dut, h, 5)
    await ramp_scale(h, s2, rate)
    t2 = await wait_lock(dut, h, 60)
    b2 = int(seq.cfg_coarse.value)
    fail = int(dut.fail.value)
    end(h)
    dut._log.info(f"band_hop_drift {rate_ppm_us} ppm/us: band {b0} -> {b1} -> {b2}, relock after {t1:.1f} us and "
                  f"{'none' if t2 is None else f'{t2:.1f} us'}")
    assert t2 is not None and b2 == b0 and not fail, (
        f"drift back to {100 * (s2 - 1):+.2f} %: band {b2} (expected {b0}), lock "
        f"{'none' if t2 is None else f'after {t2:.1f} us'}, fail {fail}")


async def freq_error(dut, x_pct):
    """Second review, case 5, and R31: locked at tt, N = 18, the DCO steps by x % (2-12 %, both ways) and the
    detector slips (one wrong decision a slip, the pfd bench's worst): the top's lock output must fall within two of
    the loss of lock's net-count windows (2 LOL_WIN decisions) and the status path (32 clk_acc cycles), and then,
    within SLIP_END_US of the step, the loop must lock again (lock held HOLD_US; a band hop where the word runs out)
    or raise the failure flag: never cycle between the gears with lock and fail both low. The runs of equal signs
    are logged against LOL_RUN."""
    h, t_lock = await cold_lock(dut, "tt", 18)
    assert t_lock is not None, "no lock before the step"
    await hold_lock(dut, h, 2)
    seq = find(dut, "u_seq")
    b0 = int(seq.cfg_coarse.value)
    k0, slips0 = len(h.decisions), h.pfd.lost
    t0 = get_sim_time("fs")
    h.scale *= 1 + x_pct / 100
    limit = 2 * P["LOL_WIN"] + 16
    fell = None
    while len(h.decisions) - k0 < limit + 16:
        await h.wait_fs(2 * T_REF_FS)
        if not int(dut.lock.value):
            fell = len(h.decisions) - k0
            break
    signs = [d[2] for d in h.decisions[k0:]]
    run, longest = 1, 1
    for a, b in zip(signs, signs[1:]):
        run = run + 1 if a == b else 1
        longest = max(longest, run)
    outcome, t_end = None, None
    while fell is not None and get_sim_time("fs") - t0 < SLIP_END_US * 1e9:
        await h.wait_fs(4 * T_REF_FS)
        if int(dut.fail.value):
            outcome, t_end = "fail", (get_sim_time("fs") - t0) / 1e9
            break
        if int(dut.lock.value):
            t_rise = (get_sim_time("fs") - t0) / 1e9
            if await hold_lock(dut, h, HOLD_US):
                outcome, t_end = "relock", t_rise
                break
    band = int(seq.cfg_coarse.value)
    end(h)
    dut._log.info(f"freq_error {x_pct:+d} %: lock fell after {fell} decisions, longest run {longest} "
                  f"(LOL_RUN {P['LOL_RUN']}), {h.pfd.lost - slips0} slips; then {outcome or 'neither'} "
                  f"{'' if t_end is None else f'at {t_end:.1f} us'} (band {b0} -> {band})")
    assert fell is not None and fell <= limit, (
        f"{x_pct:+d} %: lock did not fall within {limit} decisions (longest run {longest}, "
        f"{h.pfd.lost - slips0} slips)")
    assert outcome is not None, (f"{x_pct:+d} %: neither relock nor fail within {SLIP_END_US:.0f} us of the step "
                                 f"(band {b0} -> {band}, state {int(seq.state.value)})")


async def fail_within(dut, h, limit_us):
    """Time (us from now) until the top's fail output rises, or None within limit_us."""
    t0 = get_sim_time("fs")
    while get_sim_time("fs") - t0 < limit_us * 1e9:
        await h.wait_fs(T_REF_FS)
        if int(dut.fail.value):
            return (get_sim_time("fs") - t0) / 1e9
    return None


async def reg_read(dut, h, addr):
    """One bus read: the address from clk_ref's falling edge, the data one rising edge later."""
    now = get_sim_time("fs")
    await h.wait_fs((now // T_REF_FS + 1) * T_REF_FS + T_REF_FS // 2 - now)
    dut.reg_addr.value = addr
    await h.wait_fs(2 * T_REF_FS)
    return int(dut.reg_rdata.value)


async def byp_watch(dut, h):
    """The times (fs) of byp's falls into h.byp_falls."""
    h.byp_falls = []
    while True:
        await FallingEdge(dut.byp)
        h.byp_falls.append(get_sim_time("fs"))


async def expect_fail(dut, h, name, since):
    """fail must rise within FAIL_US of now (since: what happened now, for the messages); the harness is stopped.
    Returns (STATUS, byp, lock) as the failure left them."""
    t_fail = await fail_within(dut, h, FAIL_US + 5)
    byp, lock = int(dut.byp.value), int(dut.lock.value)
    status = await reg_read(dut, h, 2)
    state = int(find(dut, "u_seq.state").value)
    end(h)
    dut._log.info(f"{name}: fail {'none' if t_fail is None else f'{t_fail:.2f} us'} after {since}, "
                  f"STATUS {status:#06x}, byp {byp}")
    assert t_fail is not None and t_fail <= FAIL_US, (
        f"fail {'never rose' if t_fail is None else f'rose {t_fail:.2f} us'} after {since} (within {FAIL_US} us "
        f"asked; sequencer state {state}, STATUS {status:#06x})")
    return status, byp, lock


async def dead_ring(dut, stopped_before_en):
    """R30, R40: the DCO never runs after en (off from the chip's reset, or run through reset and stopped before
    en): fail must rise within FAIL_US of en, with STATUS wdog_fail (no ck_acc), lock low and byp high throughout."""
    h = Harness(dut, corner_table("tt"), None)
    await start_top(dut, h, dco=stopped_before_en)
    if stopped_before_en:
        await h.wait_fs(40 * T_REF_FS)                   # the clk_acc domain out of reset, the status running
        dco_off(dut, h)
        await h.wait_fs(4 * T_REF_FS)
    await reg_write(dut, h, 0, ctrl_word(18))
    name = "ring_stopped_before_en" if stopped_before_en else "dco_off_from_reset"
    status, byp, lock = await expect_fail(dut, h, name, "en")
    assert status >> 4 & 1 and not lock and byp, f"STATUS {status:#06x} (wdog_fail bit 4), lock {lock}, byp {byp}"


async def dco_stops_in_search(dut):
    """R30: the DCO stops during the band search (after the wait): the count never comes and the status stops; fail
    must rise within FAIL_US, never a hang in the search."""
    h = Harness(dut, corner_table("tt"), None)
    await start_top(dut, h)
    await reg_write(dut, h, 0, ctrl_word(18))
    seq = find(dut, "u_seq")
    while int(seq.state.value) != S_SEARCH:
        await h.wait_fs(T_REF_FS)
    await h.wait_fs(30 * T_REF_FS)                       # inside the search's first counts
    dco_off(dut, h)
    await expect_fail(dut, h, "dco_stops_in_search", "the DCO stopped in the search")


async def ck_cnt_dead(dut):
    """R30: the counter's clock ck_cnt dead while ck_acc runs (the watchdog stays fed): the band search's count
    never comes, and its time-out must end the search with the failure flag within FAIL_US of en (STATUS
    search_fail and search_tmo), never a hang in the search."""
    h = Harness(dut, corner_table("tt"), None)
    h.ck_cnt_dead = True
    await start_top(dut, h)
    await reg_write(dut, h, 0, ctrl_word(18))
    status, _, _ = await expect_fail(dut, h, "ck_cnt_dead", "en with ck_cnt dead")
    assert status >> 2 & 1 and status >> 12 & 1, f"STATUS {status:#06x}: search_fail (bit 2) and search_tmo (bit 12)"


async def ring_late(dut, late_us):
    """R30, R40: the ring's clock starts late_us after en (a late rail: BIAS, then the LDO): byp must stay high until
    the ring has run RING_RUN_NS, and lock must follow within the lock_time row's 40 us of the ring's start, with
    no failure flag."""
    h = Harness(dut, corner_table("tt"), None)
    await start_top(dut, h, dco=False)
    watch = cocotb.start_soon(byp_watch(dut, h))
    await reg_write(dut, h, 0, ctrl_word(18))
    t_en = get_sim_time("fs") - T_REF_FS // 2            # en rose at the write's clk_ref edge
    t_ring = t_en + late_us * 1e9
    await h.wait_fs(t_ring - get_sim_time("fs"))
    start_dco(h, t_ring)
    t_lock = await wait_lock(dut, h, LOCK_TIME_US + 10)
    watch.cancel()
    falls = list(h.byp_falls)
    fail = int(dut.fail.value)
    end(h)
    assert falls, "byp never fell"
    run_ns = (falls[0] - t_ring) / 1e6
    dut._log.info(f"ring_late {late_us} us: byp fell {run_ns:.0f} ns after the ring's start, lock "
                  f"{'none' if t_lock is None else f'{t_lock:.2f} us after it'}")
    assert run_ns >= RING_RUN_NS, f"byp fell {run_ns:.0f} ns after the ring's start (>= {RING_RUN_NS:.0f} asked)"
    assert t_lock is not None and t_lock <= LOCK_TIME_US and not fail, (
        f"lock {'none' if t_lock is None else f'{t_lock:.2f} us'} after the ring's start, fail {fail}")


async def en_retry(dut, state_name):
    """R30: an en off-on retry (en low RETRY_OFF_US) in a state of the sequencer, at tt, N = 18: while en is low,
    lock and fail low, byp high and the sequencer idle; after en's return the retry must go through the wait and
    the search again and lock within the lock_time row's 40 us, in a band that holds the target with its word
    inside the PI's range, with no failure flag. The failure state is reached with the target above every band (the DCO
    scaled 3 % slow); the retry runs with the DCO back at its table."""
    corner, n = "tt", 18
    table = corner_table(corner)
    h = Harness(dut, table, None)
    if state_name == "fail":
        h.scale = n * FREF_HZ / table(0, 0) / 1.03
    await start_top(dut, h)
    seq = find(dut, "u_seq")
    await reg_write(dut, h, 0, ctrl_word(n))
    target = STATE_NAMES.index(state_name)
    t0 = get_sim_time("fs")
    while int(seq.state.value) != target:
        await h.wait_fs(T_REF_FS)
        assert get_sim_time("fs") - t0 < 80e9, f"the sequencer never reached {state_name}"
    stay = {"wait": 40, "search": 72, "boost": 60, "acq": 30, "track": 100, "fail": 10}[state_name]
    await h.wait_fs(stay * T_REF_FS)                     # well inside the state (the search: its second count)
    await reg_write(dut, h, 0, ctrl_word(n, en=0))
    h.scale = 1.0
    off = []                                             # what is wrong while en is low
    t_off = get_sim_time("fs")
    while get_sim_time("fs") - t_off < RETRY_OFF_US * 1e9:
        await h.wait_fs(T_REF_FS)
        if int(dut.lock.value) or int(dut.fail.value) or not int(dut.byp.value) or int(seq.state.value) != S_IDLE:
            off.append(f"lock {int(dut.lock.value)} fail {int(dut.fail.value)} byp {int(dut.byp.value)} "
                       f"state {int(seq.state.value)}")
    await reg_write(dut, h, 0, ctrl_word(n))
    seen = set()                                         # the sequencer's states from en's return to lock
    t_lock, t0 = None, get_sim_time("fs")
    while get_sim_time("fs") - t0 < (LOCK_TIME_US + 10) * 1e9:
        await h.wait_fs(T_REF_FS)
        seen.add(int(seq.state.value))
        if int(dut.lock.value):
            t_lock = (get_sim_time("fs") - t0) / 1e9
            break
        if int(dut.fail.value):
            break
    band, fail = int(seq.cfg_coarse.value), int(dut.fail.value)
    word = target_word(corner, band, n, h.scale)
    end(h)
    assert not off, f"retry in {state_name}, en low: {len(off)} cycles with {off[0]}"
    assert {S_WAIT, S_SEARCH} <= seen, f"retry in {state_name}: no wait and search after en's return ({seen})"
    dut._log.info(f"en_retry_in_{state_name}: lock {'none' if t_lock is None else f'{t_lock:.2f} us'} after en's "
                  f"return, band {band}, target word {'outside' if word is None else f'{word:.1f}'}, fail {fail}")
    assert t_lock is not None and t_lock <= LOCK_TIME_US and not fail, (
        f"retry in {state_name}: lock {'none' if t_lock is None else f'after {t_lock:.2f} us'}, fail {fail}, "
        f"band {band}, state {int(seq.state.value)}")
    assert word is not None and 1.0 <= word <= 31.0, (
        f"retry in {state_name}: locked in band {band}, whose word for the target is "
        f"{'outside it' if word is None else f'{word:.1f}'}")


async def lock_flags_agree(dut):
    """R5: the RTL's lock rule (fiel_lock in fiel_loop) and the model's (fiel.model.logic lock_step) on the same
    signs, decision by decision, over a cold start at tt, N = 18, 10 us locked, then a 3 % DCO step (loss of lock).
    The model restarts wherever the RTL's rule does (a new cfg, or a gear other than tracking)."""
    lk = find(dut, "u_loop.u_lock")
    pi = find(dut, "u_loop.u_pi")
    model = {"state": logic.lock_reset()}
    rows = []
    pending = []

    def before(hh):
        if not int(lk.en.value) or int(lk.clr.value):
            pending.append(None)
        elif int(pi.dec.value):
            pending.append((hh.sign, int(pi.sgn.value), int(pi.near_hi.value), int(pi.near_lo.value)))

    def after(hh):
        while pending:
            item = pending.pop(0)
            if item is None:
                model["state"] = logic.lock_reset()
                continue
            presented, sampled, near_hi, near_lo = item
            model["state"] = logic.lock_step(model["state"], presented, near_hi, near_lo)
            st = model["state"]
            rows.append((presented, sampled, (int(lk.lock.value), int(lk.lol.value), int(lk.hop_hi.value),
                                              int(lk.hop_lo.value)),
                         (int(st["lock"]), int(st["lol"]), int(st["hop_hi"]), int(st["hop_lo"]))))

    h = Harness(dut, corner_table("tt"), None)
    h.before_rise, h.after_rise = before, after
    await start_top(dut, h)
    await reg_write(dut, h, 0, ctrl_word(18))
    t_lock = await wait_lock(dut, h, LOCK_TIME_US + 20)
    assert t_lock is not None, "no lock"
    await hold_lock(dut, h, 10)
    h.scale *= 1.03
    await h.wait_fs(30e9)
    end(h)
    wrong_sample = sum(1 for r in rows if r[0] != r[1])
    differ = [j for j, r in enumerate(rows) if r[2] != r[3]]
    locked = sum(1 for r in rows if r[2][0])
    lost = sum(1 for r in rows if r[2][1])
    dut._log.info(f"lock_flags_agree: {len(rows)} tracking decisions, RTL locked on {locked}, lol on {lost}, "
                  f"{len(differ)} differ")
    assert wrong_sample == 0, f"the RTL sampled {wrong_sample} signs other than the detector's"
    assert locked and lost, f"the run must both lock and lose lock (locked on {locked}, lol on {lost} decisions)"
    assert not differ, (f"RTL and model flags (lock, lol, hop_hi, hop_lo) differ on {len(differ)} of {len(rows)} "
                        f"decisions, first at {differ[0]}: RTL {rows[differ[0]][2]}, model {rows[differ[0]][3]}")


async def r2_codes_on_ck_acc(dut):
    """R2: over every case above (out of reset), c, f0..f31 and dith never changed between two rising edges of
    ck_acc: read after each DCO edge that the bench drives, they equal what the last rising edge registered."""
    dut._log.info(f"r2: {R2['checked']} reads between ck_acc's rising edges, {R2['off_edge']} changed")
    if R2["checked"] < 100_000:
        raise RuntimeError(f"R2 was checked on {R2['checked']} reads only: the cases above did not run")
    assert R2["off_edge"] == 0, f"{R2['off_edge']} of {R2['checked']} reads changed off ck_acc's rise, {R2['first']}"


# ---- the cocotb tests: one record a case ---------------------------------------------------------------------

@cocotb.test()
async def reset(dut):
    await run_case("reset_no_unknown", reset_no_unknown, dut)


@cocotb.test()
async def cold_starts(dut):
    for corner in CORNERS:
        for n in (16, 17, 18):
            await run_case(f"cold_start_{corner}_n{n}", cold_start, dut, corner, n)


@cocotb.test()
async def outside(dut):
    await run_case("target_above_bands", target_outside, dut, True)
    await run_case("target_below_bands", target_outside, dut, False)


@cocotb.test()
async def edges(dut):
    for corner in CORNERS:
        await run_case(f"band_edges_{corner}", band_edges, dut, corner)


@cocotb.test()
async def hop(dut):
    for rate in HOP_RATES_PPM_US:
        await run_case(f"band_hop_drift_{rate}ppm_us", band_hop_drift, dut, rate)


@cocotb.test()
async def slips(dut):
    for x in ERRORS_PCT:
        await run_case(f"freq_error_{'p' if x > 0 else 'm'}{abs(x)}pct", freq_error, dut, x)


@cocotb.test()
async def no_hang(dut):
    await run_case("dco_off_from_reset", dead_ring, dut, False)
    await run_case("ring_stopped_before_en", dead_ring, dut, True)
    await run_case("dco_stops_in_search", dco_stops_in_search, dut)
    await run_case("ck_cnt_dead", ck_cnt_dead, dut)
    for late in RING_LATE_US:
        await run_case(f"ring_late_{str(late).replace('.', 'p')}us", ring_late, dut, late)
    for state_name in RETRY_STATES:
        await run_case(f"en_retry_in_{state_name}", en_retry, dut, state_name)


@cocotb.test()
async def lock_rule(dut):
    await run_case("lock_flags_agree", lock_flags_agree, dut)


@cocotb.test()
async def r2(dut):
    await run_case("r2_codes_on_ck_acc", r2_codes_on_ck_acc, dut)
