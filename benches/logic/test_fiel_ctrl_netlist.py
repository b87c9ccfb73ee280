"""cocotb cases of the routed logic: the flow's final netlist of fiel_ctrl on the kit's standard-cell models, run by
the flow bench (fiel/flow_bench.py), not by the logic bench. Only the top's ports are driven and read (the netlist
has no RTL hierarchy), through the harness and the RTL cases of test_fiel_ctrl.py.

reset_no_unknown: the RTL case as it stands (ports only): every output known in reset, after its release and with
  the loop running; byp high in reset and while en is low.
cold_lock_tt_n18: a cold start at tt, N = 18, from reset and enable to lock (the lock_time row's 40 us), then lock
  held for HOLD_US: cold_start_tt_n18 without its reads of the sequencer's state and the integral. The flow bench
  dumps the netlist's activity from lock's rise to the end of the hold, for the logic's power.
"""
import cocotb

from harness import Harness, corner_table, run_case
from test_fiel_ctrl import (HOLD_US, LOCK_TIME_US, T_REF_FS, clocks_in_reset, ctrl_word, end, hold_lock,
                            reg_write, reset_no_unknown, wait_lock)

TOP = "fiel_ctrl"
CASES = {"reset": "reset_no_unknown", "lock": "cold_lock_tt_n18"}


def case_names():
    return list(CASES.values())


async def cold_lock_tt_n18(dut):
    """Reset with the clocks running, enable at N = 18 on the tt table, lock within the row's 40 us, held HOLD_US."""
    h = Harness(dut, corner_table("tt"), None)
    await clocks_in_reset(dut, h)
    await h.wait_fs(4 * T_REF_FS)
    dut.rst_n.value = 1
    await h.wait_fs(4 * T_REF_FS)
    await reg_write(dut, h, 0, ctrl_word(18))
    t_lock = await wait_lock(dut, h, LOCK_TIME_US + 20)
    if t_lock is None:
        end(h)
        raise AssertionError(f"no lock within {LOCK_TIME_US + 20:.0f} us (band {h.band}, units {h.units}, "
                             f"fail {dut.fail.value})")
    held = await hold_lock(dut, h, HOLD_US)
    end(h)
    dut._log.info(f"cold_lock_tt_n18 (netlist): lock after {t_lock:.2f} us, band {h.band}, units {h.units}")
    assert t_lock <= LOCK_TIME_US, f"lock after {t_lock:.2f} us, over {LOCK_TIME_US:.0f} us"
    assert held, f"lock rose at {t_lock:.2f} us but did not stay {HOLD_US:.0f} us"


@cocotb.test()
async def reset(dut):
    await run_case(CASES["reset"], reset_no_unknown, dut)


@cocotb.test()
async def lock(dut):
    await run_case(CASES["lock"], cold_lock_tt_n18, dut)
