"""The ten transistor cycles' lock judgment (architecture, Definitions: locked, on transistors; design review R28).

No simulation: recorded phase error series, in ps, from the first reference edge on.
"""
import numpy as np
import pytest

from fiel.edges import ten_cycle_lock

# the ten cycles of the loop bench in the CI run of commit cb52db5: count and sign checks passed, the loop off lock
CI_CB52DB5_PS = {
    "tt": [196.3, 459.0, 725.3, 1054.7, 1369.0, 1697.4, 2071.4, 2417.9, 2769.7, 3125.1, 3518.5],
    "ss_hot": [131.9, 333.0, 540.1, 772.1, 1023.0, 1288.8, 1565.9, 1851.9, 2111.2, 2401.3, 2695.2],
    "ff_cold": [251.9, 517.0, 771.6, 1072.0, 1382.7, 1671.1, 1992.4, 2277.3, 2602.3, 2889.5, 3215.8],
}


@pytest.mark.parametrize("corner", sorted(CI_CB52DB5_PS))
def test_the_drifting_cycles_of_cb52db5_are_not_locked(corner):
    verdict = ten_cycle_lock(np.array(CI_CB52DB5_PS[corner]) * 1e-12)
    assert not verdict["locked"]
    assert "start" in verdict["reason"] and "|e|" in verdict["reason"]


def test_a_locked_series_is_accepted():
    # the whole transistor loop started in lock at tt (known-here: -34, -47, -33, -18, -31, -17, -3, -16, -3, 11,
    # -2 ps), moved by +20 ps as a start within 30 ps would give: the word's moves under 5 ps a cycle
    e_ps = np.array([-34, -47, -33, -18, -31, -17, -3, -16, -3, 11, -2]) + 20.0
    verdict = ten_cycle_lock(e_ps * 1e-12)
    assert verdict["locked"], verdict["reason"]
    assert verdict["max_abs_s"] == pytest.approx(31e-12)


def test_the_start_and_every_value_are_judged():
    locked = np.array([10, -20, 30, -40, 50, -60, 70, -80, 90, -95, 99]) * 1e-12
    assert ten_cycle_lock(locked)["locked"]
    # the known-here series as recorded starts at -34 ps: outside the 30 ps start
    late = np.array([-34, -47, -33, -18, -31, -17, -3, -16, -3, 11, -2]) * 1e-12
    assert not ten_cycle_lock(late)["locked"]
    # one value beyond 100 ps anywhere in the ten cycles
    for k in range(1, 11):
        e = locked.copy()
        e[k] = -101e-12
        assert not ten_cycle_lock(e)["locked"]
    # values after the ten cycles are not judged; fewer than eleven values are not locked
    assert ten_cycle_lock(np.append(locked, 500e-12))["locked"]
    assert not ten_cycle_lock(locked[:10])["locked"]
