# FIEL review table

The design review of the plan (FIEL design review, findings R1-R10) asks for a test or a run of each finding in the
project. This table names it, and what it showed. Status: **built** (the test or run exists and its outcome is
given), **pending** (listed in signoff/pending under the key given, with the issue that builds it).

| finding | test or run | status |
|---|---|---|
| R1 banks vs ring spread | dco bench at tt, ss_hot, ff_cold (`signoff sim signoff/fiel.toml dco --corner C`); `python -m fiel.spread` prints S and both sides of the R1 inequality from those three runs | built: RESULT_R1 |
| R2 one clock domain | tests/rtl/tb_r2.sv (pytest `tests/test_rtl.py::test_r2_boundaries`): the word crosses every integer boundary up and down; f0..f31 and dith change on the same clk_acc edge | built: RESULT_R2 |
| R3 supply step through the bias | bias bench (`signoff sim signoff/fiel.toml bias --corner C`): ib_dco_shift_pct for VDD 1.14 -> 1.20 V | built: RESULT_R3 |
| R4 two decks from a locked preset | loop bench (`signoff sim signoff/fiel.toml loop --corner C`): preset from short runs of the same circuit, then the spe deck and the 1 ns step deck side by side, recovery_us printed; the model's step response waits for the model | built (transistor side): RESULT_R4; model side pending `model` (issue B) |
| R5 lock rule | fiel_lock and the model's lock time | pending `logic/fiel_lock` (issue B); the loop bench applies the architecture's lock check (64-cycle windows) to every run it reports |
| R6 band search resolution | cocotb sweep of targets across every band edge | pending `logic/fiel_band_search` (issue B) |
| R7 borrow at fraction 0 and 63 | tests/rtl/tb_acc.sv (pytest `tests/test_rtl.py::test_r7_mean_dither`): every fractional code 0..63 at several integer codes, mean of integer + dither over 126 cycles | built: RESULT_R7 (RTL); the model's side pending `model` (issue B) |
| R8 tracking gains | fiel_pi's tracking beta = 4 fractional LSB, alpha = beta/16 (rtl/fiel_pi.sv); loop bench kfine_mhz and e_rms_ps at tt; model bandwidth and jitter by source pending | built (gains, transistor loop): RESULT_R8; model pending (issue B) |
| R9 band hop | model and cocotb cases with a temperature ramp | pending `logic/band_hop` (issue B) |
| R10 dither noise | model jitter by source and the spur sweep over fractional codes | pending `model`, `test/spur_sweep` (issue B) |
