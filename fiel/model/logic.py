"""The logic of rtl/, bit-true, in numpy: the twin that the loop model runs (architecture, Logic).

Every constant comes from rtl/fiel_pkg.sv through fiel.model.params. Integers throughout, in the RTL's units:
the fine word in 2^-6 fine units (FRAC = 6), the integral and presets in 2^-8 (FRAC + GUARD = 8).
The step functions take and return numpy int arrays (any shape), so a batch of independent loops runs at once;
state dicts hold arrays and are returned new, never changed in place.

Timing (fiel_loop, fiel_pi, design review R13, R23): clk_acc's rising edges alternate between fb's rise and fb's
fall. sign and fb are sampled on clk_acc's falling edges; the rising edge after the falling edge that saw fb low
is fb's rise, and it takes the decision: the sign of feedback period j (fb rise j against ref edge j, retimed at
fb's fall j) sets the word at fb's rise j + 1. At every rising edge e the accumulator and the decode register
acc_step(acc, word, d) with the word and d of the clk_acc cycle that ends at e; the DCO shows code + dith from e
to e + 1. So a new word reaches the DCO at fb's fall j + 1, half a feedback period after the decision.
"""
import numpy as np

from fiel.model import params

P = params.load()
INT, FRAC, GUARD = P["INT"], P["FRAC"], P["GUARD"]
GEAR_HOLD, GEAR_BOOST, GEAR_ACQ, GEAR_TRK = P["GEAR_HOLD"], P["GEAR_BOOST"], P["GEAR_ACQ"], P["GEAR_TRK"]
IMIN, IMAX = 1 << (FRAC + GUARD), (1 << (INT + FRAC + GUARD)) - 1     # integral range, 2^-8 units
WMIN, WMAX = 1 << FRAC, (1 << (INT + FRAC)) - 1                        # word range, 2^-6 units
IRST = 1 << (INT + FRAC + GUARD - 1)                                  # integral after reset: 16.0 units


def _int(x):
    return np.asarray(x, dtype=np.int64)


# ---- PI filter (fiel_pi) ---------------------------------------------------------------------------------------

def gains(gear, trk_beta=P["BETA_TRK"], trk_alpha=P["ALPHA_TRK"]):
    """(beta in 2^-6 units, alpha in 2^-8 units) of a gear (array or scalar); hold has no decisions."""
    gear = _int(gear)
    beta = np.select([gear == GEAR_BOOST, gear == GEAR_ACQ], [P["BETA_BOOST"], P["BETA_ACQ"]], trk_beta)
    alpha = np.select([gear == GEAR_BOOST, gear == GEAR_ACQ], [P["ALPHA_BOOST"], P["ALPHA_ACQ"]], trk_alpha)
    return _int(beta), _int(alpha)


def pi_reset(shape=()):
    """fiel_pi after reset: integral 16.0, word 16.0, pull-in unarmed."""
    z = np.zeros(shape, np.int64)
    return {"integ": np.full(shape, IRST, np.int64), "word": np.full(shape, IRST >> GUARD, np.int64),
            "pl_any": z, "pl_last": z, "pulled": z}


def pi_preset(preset_q8, state=None):
    """fiel_pi after a preset load: integral = preset (2^-8 units, raised to 1.0 if below), word = integral / 4;
    the pull-in flags of state (if given) stay."""
    integ = np.maximum(_int(preset_q8), IMIN)
    new = pi_reset(np.shape(integ)) if state is None else dict(state)
    new.update(integ=integ, word=integ >> GUARD)
    return new


def pi_unpull(state):
    """pull = 0 for a clk_acc cycle (the sequencer's cfg without pull-in): the pull-in flags rearm."""
    z = np.zeros_like(state["integ"])
    return dict(state, pl_any=z, pl_last=z, pulled=z)


def pi_step(state, sign, gear, trk_beta=P["BETA_TRK"], trk_alpha=P["ALPHA_TRK"], pull=0):
    """One decision (fb's rise): returns (new state, near_hi, near_lo). sign 1: the DCO is fast, the word rises.

    integral = sat(integral + s alpha), word = sat(floor(integral / 4) + s beta), s = +-1; gear hold: no change.
    pull 1 (the sequencer's phase pull-in): alpha = 0 until a decision's sign differs from the one before it in
    this pull-in (state "pulled"); pull 0 rearms the flags (as pi_unpull).
    near_hi / near_lo (band hop, design review R9, R31): after the decision the integral lies within HOP_NEAR
    alphas of its top / bottom, integral >= IMAX - HOP_NEAR alpha / <= IMIN + HOP_NEAR alpha, alpha the one the
    decision used (0 in a pull-in before its reversal: then only the rail itself); a slipping detector's odd wrong
    sign takes the integral one alpha off its rail and the flag stays.
    """
    s = np.where(_int(sign) != 0, 1, -1)
    beta, alpha = gains(gear, trk_beta, trk_alpha)
    pull = _int(pull) != 0
    alpha = np.where(pull & (state["pulled"] == 0), 0, alpha)
    active = _int(gear) != GEAR_HOLD
    i_sum = state["integ"] + s * alpha
    integ = np.clip(i_sum, IMIN, IMAX)
    word = np.clip((integ >> GUARD) + s * beta, WMIN, WMAX)
    sgn = (s > 0).astype(np.int64)
    rev = (state["pl_any"] != 0) & (sgn != state["pl_last"])
    z = np.zeros_like(state["integ"])
    new = {"integ": np.where(active, integ, state["integ"]), "word": np.where(active, word, state["word"]),
           "pl_any": np.where(pull, np.where(active, 1, state["pl_any"]), z),
           "pl_last": np.where(pull, np.where(active, sgn, state["pl_last"]), z),
           "pulled": np.where(pull, np.where(active, state["pulled"] | rev, state["pulled"]), z)}
    near = alpha * P["HOP_NEAR"]
    return new, active & (integ >= IMAX - near), active & (integ <= IMIN + near)


# ---- PRNG (fiel_prng) ------------------------------------------------------------------------------------------

def lfsr_next(x, poly):
    """One Galois step of a 6-bit LFSR: {0, x[5:1]} ^ (x[0] ? poly : 0)."""
    x = _int(x)
    return (x >> 1) ^ np.where(x & 1, poly, 0)


SB_NEXT = int(lfsr_next(P["SEED_B"], P["POLY_B"]))


def prng_reset(shape=()):
    return {"a": np.full(shape, P["SEED_A"], np.int64), "b": np.full(shape, P["SEED_B"], np.int64),
            "ph": np.zeros(shape, np.int64)}


def prng_d(state, en=1):
    """The PRNG's output during the cycle that follows state: +1, -1, or 0 when disabled."""
    a, b, ph = state["a"], state["b"], state["ph"]
    gt = np.where(ph != 0, b > a, a > b)
    return np.where(_int(en) != 0, np.where(gt, 1, -1), 0).astype(np.int64)


def prng_step(state):
    """One clk_acc rising edge: a zero LFSR reloads its seed; b is put in step with a when a passes its seed."""
    a, b, ph = state["a"], state["b"], state["ph"]
    a_seed = a == P["SEED_A"]
    a_nx = np.where(a == 0, P["SEED_A"], lfsr_next(a, P["POLY_A"]))
    b_nx = np.where(a_seed, SB_NEXT, np.where(b == 0, P["SEED_B"], lfsr_next(b, P["POLY_B"])))
    return {"a": a_nx, "b": b_nx, "ph": np.where(a_seed, 1 - ph, ph)}


def prng_sequence(n, state=None):
    """d for the n clk_acc cycles after a state (reset's by default): cycle k ends at the k-th rising edge."""
    state = prng_reset() if state is None else state
    out = np.empty((n,) + np.shape(state["a"]), np.int64)
    for k in range(n):
        out[k] = prng_d(state)
        state = prng_step(state)
    return out


# ---- accumulator and decode (fiel_acc, fiel_fine_decode) -------------------------------------------------------

def acc_step(acc, word, d, en=1, weight=P["PRNG_WEIGHT"]):
    """One rising edge: returns (new acc, code, dith) that the decode registers; units on = code + dith.

    s = acc + F + weight d; carry = floor(s / 64) in {-1, 0, +1, +2}; acc <- s mod 64; units = I + carry:
    carry -1 -> code I - 1 (not below 0), dith 0; 0 -> I, 0; +1 -> I, 1; +2 -> I + 1, 1. Dither off (en 0):
    code I, dith 0, acc <- 0.
    """
    acc, word, d, en = _int(acc), _int(word), _int(d), _int(en) != 0
    ipart, frac = word >> FRAC, word & ((1 << FRAC) - 1)
    s = acc + frac + weight * d
    carry = s >> FRAC                                       # floor division (arithmetic shift)
    dith = np.where(en, (carry >= 1).astype(np.int64), 0)
    code = np.where(en, np.select([carry < 0, carry >= 2], [np.maximum(ipart - 1, 0), ipart + 1], ipart), ipart)
    return np.where(en, s & ((1 << FRAC) - 1), 0), code, dith


def decode_bits(code):
    """f0..f31 of a code (0..32; above 32 all on), last axis: unit k on when k < code (row/column decode)."""
    return np.arange(32) < _int(code)[..., None]


# ---- lock rule and band hop's near-rail count (fiel_lock) ------------------------------------------------------

def lock_reset(shape=()):
    """fiel_lock at the start of tracking (or after any new cfg): every counter and flag 0."""
    keys = ("cnt", "lcnt", "run", "satc", "net", "lnet", "last", "runx", "lock", "lol", "hop_hi", "hop_lo")
    return {k: np.zeros(shape, np.int64) for k in keys}


def lock_step(state, sign, near_hi=0, near_lo=0):
    """One tracking decision: returns the new state (keys "lock", "lol", "hop_hi", "hop_lo" and the counters).

    Lock at the end of a window of LOCK_WIN decisions with |net sign count| <= LOCK_NET and no run of equal signs
    longer than LOCK_RUN in the window; loss of lock (sticky)
    on a run of equal signs > LOL_RUN or |net| > LOL_NET over a fixed window of LOL_WIN; satc counts consecutive
    decisions with near_hi or near_lo (pi_step's flags: the integral within HOP_NEAR alphas of a rail), and hop_hi
    / hop_lo (sticky) rise with the flag of the decision that brings the count to HOP_SAT; lock falls with lol or
    hop.
    """
    st = state
    sign, near_hi, near_lo = _int(sign) != 0, _int(near_hi) != 0, _int(near_lo) != 0
    s = np.where(sign, 1, -1)
    net_nx, lnet_nx = st["net"] + s, st["lnet"] + s
    run_nx = np.where((st["run"] != 0) & (sign == (st["last"] != 0)),
                      np.where(st["run"] > P["LOL_RUN"], st["run"], st["run"] + 1), 1)
    satc_nx = np.where(near_hi | near_lo, np.where(st["satc"] >= P["HOP_SAT"], st["satc"], st["satc"] + 1), 0)
    lock_end, lol_end = st["cnt"] == P["LOCK_WIN"] - 1, st["lcnt"] == P["LOL_WIN"] - 1
    runx = (st["runx"] != 0) | (run_nx > P["LOCK_RUN"])
    lol = (st["lol"] != 0) | (run_nx > P["LOL_RUN"]) | (lol_end & (np.abs(lnet_nx) > P["LOL_NET"]))
    hop_hi = (st["hop_hi"] != 0) | (near_hi & (satc_nx >= P["HOP_SAT"]))
    hop_lo = (st["hop_lo"] != 0) | (near_lo & (satc_nx >= P["HOP_SAT"]))
    lock = ~(lol | hop_hi | hop_lo) & ((st["lock"] != 0) | (lock_end & ~runx & (np.abs(net_nx) <= P["LOCK_NET"])))
    i64 = lambda x: np.asarray(x, np.int64)                                      # noqa: E731
    return {"cnt": i64(np.where(lock_end, 0, st["cnt"] + 1)), "net": i64(np.where(lock_end, 0, net_nx)),
            "lcnt": i64(np.where(lol_end, 0, st["lcnt"] + 1)), "lnet": i64(np.where(lol_end, 0, lnet_nx)),
            "runx": i64(np.where(lock_end, 0, runx)), "run": i64(run_nx), "satc": i64(satc_nx), "last": i64(sign), "lock": i64(lock), "lol": i64(lol),
            "hop_hi": i64(hop_hi), "hop_lo": i64(hop_lo)}


# ---- band search (fiel_band_search, fiel_count) ----------------------------------------------------------------

def search_target(n):
    """The count of a DCO at exactly N fref: SEARCH_W x floor(N/2) (second review case 1)."""
    return P["SEARCH_W"] * (int(n) // 2)


def cnt_count(f_dco_hz, n, fref_hz=26e6, frac0=0.0):
    """fiel_count's count: ck_cnt rising edges in a gate of SEARCH_W reference cycles, floor(N/2) of them per N DCO
    cycles; frac0 in [0, 1) is the phase of the first ck_cnt edge in the gate (the crossings' +-1). Saturates at
    4095."""
    x = np.floor(frac0 + P["SEARCH_W"] * (int(n) // 2) * np.asarray(f_dco_hz, float) / (int(n) * fref_hz))
    return np.minimum(x, 4095).astype(np.int64)


def preset_from_counts(c_a, c_b, target):
    """Fine-word preset (q8) and failure from the chosen band's counts at fine SEARCH_FINE (c_a) and SEARCH_FINE2
    (c_b): m_a x 256 + sign(c_a - target) x min(floor(|c_a - target| x 4096 / (c_a - c_b)), 2^14 - 1), clamped to
    [256, 8191] (linear interpolation with the band's own fine gain). Returns (preset_q8, unclamped, slope_ok)."""
    slope = int(c_a) - int(c_b)
    num = abs(int(c_a) - int(target)) << 12
    q = min(num // slope, (1 << 14) - 1) if slope > 0 else 0
    pre = P["SEARCH_FINE"] * 256 + (q if c_a >= target else -q)
    return int(min(max(pre, 256), 8191)), pre, slope >= P["SEARCH_SLOPE_MIN"]


def search_run(count_fn, n):
    """The band search: count_fn(band, fine_units) -> count (int) is the model's fiel_count at that setting.

    SAR over the 4 coarse bits, MSB first, each trial at fine SEARCH_FINE; band b kept when count >= target. The
    result band's counts at SEARCH_FINE (its own trial's; band 0: one more count) and SEARCH_FINE2 give the preset
    (preset_from_counts). Failure:
    the two counts differ by less than SEARCH_SLOPE_MIN, or band 0 with the preset below 1.0, or band 15 with it
    above 8191/256. Returns {"band", "preset_q8", "fail", "count" (the last), "trials": [(band, fine, count)]}.
    """
    target, code, trials, c_a = search_target(n), 0, [], None
    for bit in (3, 2, 1, 0):
        band = code | (1 << bit)
        c = int(count_fn(band, P["SEARCH_FINE"]))
        trials.append((band, P["SEARCH_FINE"], c))
        if c >= target:
            code, c_a = band, c                    # the last kept trial is the result band at fine 8
    if code == 0:                                  # band 0 had no trial: its own count at fine 8
        c_a = int(count_fn(0, P["SEARCH_FINE"]))
        trials.append((0, P["SEARCH_FINE"], c_a))
    return _search_end(count_fn, target, code, c_a, trials)


def measure_run(count_fn, n, band):
    """The band measure after a band hop (fiel_band_search's meas, R9): band's counts at SEARCH_FINE and
    SEARCH_FINE2 and the preset from them, with the search's failure rule; returns search_run's dict (2 trials)."""
    band = int(band)
    c_a = int(count_fn(band, P["SEARCH_FINE"]))
    return _search_end(count_fn, search_target(n), band, c_a, [(band, P["SEARCH_FINE"], c_a)])


def _search_end(count_fn, target, code, c_a, trials):
    """The result band's count at SEARCH_FINE2, the preset and the failure rule (search_run, measure_run)."""
    c_b = int(count_fn(code, P["SEARCH_FINE2"]))
    trials.append((code, P["SEARCH_FINE2"], c_b))
    preset, raw, slope_ok = preset_from_counts(c_a, c_b, target)
    fail = (not slope_ok) or (code == 0 and raw < 256) or (code == 15 and raw > 8191)
    return {"band": code, "preset_q8": preset, "fail": bool(fail), "count": c_b, "trials": trials}


def search_cycles(n_counts=5):
    """The search's length in clk_ref cycles (start to result): each count 1 + SEARCH_SETTLE + SEARCH_W + about 4
    cycles of the count's return (fiel_count's close, fiel_sync; +-1 with the phases of the clocks), the divider's
    14 cycles and 3 more."""
    return n_counts * (1 + P["SEARCH_SETTLE"] + P["SEARCH_W"] + 4) + 14 + 3


# ---- band hop (fiel_hop) ---------------------------------------------------------------------------------------

def hop_clear(band):
    """The record after the search's result or a regained lock: (origin, visited mask)."""
    return int(band), 1 << int(band)


def hop_next(band, origin, visited, up):
    """A saturated fine code in tracking at band (up: the integral at its top, more capacitance needed).

    Returns (next band, visited) or (-1, visited) for failure: cur +- 1 if it is a neighbour of origin, in range and
    not visited; else origin + 1, then origin - 1, if in range and not visited; else failure.
    """
    def free(x):
        return 0 <= x <= 15 and not (visited >> x) & 1
    first = band + 1 if up else band - 1
    if first in (origin + 1, origin - 1) and free(first):
        nxt = first
    elif free(origin + 1):
        nxt = origin + 1
    elif free(origin - 1):
        nxt = origin - 1
    else:
        return -1, visited
    return nxt, visited | (1 << nxt)


# ---- sequencer (fiel_seq) --------------------------------------------------------------------------------------

def seq_wait(t_ticks_ref):
    """fiel_seq's wait (design review R40) on clk_ref's rising edges P0, P1, .. (P0 takes the CTRL write: en rises
    after it; P1: IDLE -> WAIT, tcnt 0). t_ticks_ref: the times of the loop's tick's toggles (fiel_loop: stat_cnt[3],
    clk_acc edges 2 + 8 j after the ring starts), in clk_ref periods after P0. fiel_sync (two flops): s1 takes the
    tick at each edge, q takes s1, qd takes q; ld = q ^ qd in the period after q changed; ticks counts ld's
    periods, saturating at SEQ_RING_TICKS, cleared while en is low or in IDLE (at P0 and P1). At each edge of WAIT:
    tcnt >= SEQ_WAIT - 1 and ticks == SEQ_RING_TICKS -> the search starts (s_start); else tcnt == SEQ_RING_MAX - 1
    -> ring_fail; else tcnt + 1. A toggle at an edge's instant counts as after it.
    Returns (p_wait, ring_fail): the edge at which the wait ends (1 + SEQ_WAIT when the ring runs from en)."""
    t = np.sort(np.asarray(t_ticks_ref, dtype=float).ravel())
    s1 = q = qd = ticks = tcnt = 0
    for p in range(2 + P["SEQ_RING_MAX"]):
        ld = q ^ qd
        tick = int(np.count_nonzero(t < p)) & 1           # the tick's level just before edge p
        if p >= 2:                                         # WAIT (state and ticks before the edge)
            if tcnt >= P["SEQ_WAIT"] - 1 and ticks == P["SEQ_RING_TICKS"]:
                return p, False
            if tcnt == P["SEQ_RING_MAX"] - 1:
                return p, True
            tcnt += 1
        ticks = 0 if p <= 1 else (ticks + 1 if ld and ticks != P["SEQ_RING_TICKS"] else ticks)
        s1, q, qd = tick, s1, q
    raise AssertionError("fiel_seq's wait ends by edge 1 + SEQ_RING_MAX")


def seq_phases():
    """The start-up order and lengths in clk_ref cycles (None: until an event): wait (at least SEQ_WAIT, and until
    the ring's clock has run: seq_wait), search (search_cycles),
    the search's band and preset in the boosted gear with pull-in (pull = 1: the integral held until the first
    sign reversal), acquisition (pull 0), tracking. In tracking: loss of lock -> the same band measured again,
    a hop -> the next band measured (("search", search_cycles(2)): measure_run, its preset; a failure -> fail),
    then ("boost", SEQ_BOOST) with pull-in, ("acq", SEQ_ACQ), tracking; the record of visited bands is cleared by
    the search's result and a regained lock, not by a measure.
    The loop's status reaches the sequencer every STAT_PERIOD clk_acc cycles plus about 4 clk_ref cycles, so the
    lock output and the reactions to lol and hop lag fiel_lock's flags by up to about 20 clk_ref cycles."""
    return [("wait", P["SEQ_WAIT"]), ("search", None), ("boost", P["SEQ_BOOST"]), ("acq", P["SEQ_ACQ"]),
            ("track", None)]
