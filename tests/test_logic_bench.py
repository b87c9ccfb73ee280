"""The logic bench's own helpers (fiel/logic_bench.py): divider edges, detector, case report."""
import pytest

from fiel import logic_bench as lb


@pytest.mark.parametrize("n", [16, 17, 18])
def test_divider_edges(n):
    """ck_cnt rises floor(N/2) times a period (second review, case 1); ck_acc rises twice; fb once up, once down."""
    ev = lb.feedback_events(n)
    rises = [e for e in ev if e[2] == "ck_cnt" and e[3] == 1]
    assert len(rises) == n // 2
    assert [e[0] for e in ev if e[2] == "ck_acc" and e[3] == 1] == [0, lb.ACC_HALF]
    assert [(e[0], e[3]) for e in ev if e[2] == "fb"] == [(0, 1), (lb.ACC_HALF, 0)]
    assert all(0 <= e[0] < n for e in ev)
    assert ev == sorted(ev, key=lambda e: (e[0], e[1]))
    sign = [e for e in ev if e[2] == "sign"][0]
    assert sign[0] == lb.ACC_HALF and sign[1] > lb.FB_DELAY_FS         # after fb's fall


def test_pfd_first_edge_decides():
    p = lb.Pfd()
    p.edge("fb", 0)
    p.edge("ref", 10_000)
    assert p.dec == 1
    p.edge("ref", 40e6)
    p.edge("fb", 40e6 + 5_000)
    assert p.dec == 0


def test_pfd_frequency_error_mostly_right_with_slips():
    """fb 2 % fast: the detector says fb first except about once a slip (the pfd bench: 98-100 % right)."""
    p = lb.Pfd()
    t_fb = lb.T_REF_FS / 1.02
    decs, k_ref = [], 0
    for j in range(1, 600):
        t = j * t_fb
        while k_ref * lb.T_REF_FS <= t:
            p.edge("ref", k_ref * lb.T_REF_FS)
            k_ref += 1
        p.edge("fb", t)
        decs.append(p.dec)
    right = sum(decs[50:]) / len(decs[50:])
    assert 0.95 < right < 1.0
    assert p.lost > 0


def test_report_counts_and_refuses_missing():
    rows = [{"case": "a", "status": "pass", "reason": ""}, {"case": "b", "status": "FAIL", "reason": "x"}]
    lines, failures = lb.report(rows, ["a", "b"])
    assert failures == 1 and lines == ["case a: pass", "case b: FAIL x"]
    with pytest.raises(RuntimeError):
        lb.report(rows, ["a", "b", "c"])                                 # a case that did not report
    with pytest.raises(RuntimeError):
        lb.report(rows + [{"case": "c", "status": "error", "reason": "y"}], ["a", "b", "c"])
