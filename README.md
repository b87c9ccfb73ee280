# FIEL: integer-N bang-bang digital PLL on IHP SG13G2

FIEL is clocking IP for the digital core of a system on chip: an integer-N bang-bang digital PLL that multiplies a
26 MHz crystal reference to 416-468 MHz (N = 16, 17, 18) on IHP SG13G2 1.2 V CMOS. Its oscillator is a four-stage
pseudo-differential ring DCO on a 1.0 V rail, tuned by a 4-bit coarse bank of MIM capacitors and a 32-unit fine bank
of MOS-gate capacitors; the fine code's six fractional bits are dithered onto one more unit by a first-order
accumulator randomised by a PRNG (two Galois LFSRs, a balanced +1/-1 sequence of length 126), clocked at 52 MHz
from the divider's third cell. Every other block is plain: a sense-amplifier bang-bang detector, a TSPC 2/3
divider chain, a constant-gm bias and an inverter output buffer.

## Block diagram

```
 ref 26 MHz ----------------------------+
                                        v
                  fb  +--------------------------+  sign (retimed on fb's fall)   +----------------------------+
           +--------->| PFD: SA flip-flop arbiter |------------------------------>| logic, clk_acc domain:      |
           |          +--------------------------+                                | PI filter (gear-shifted)    |
           |                                                                      | -> fine word 5.6 bits       |
           |          +--------------------------+  ck_acc (2 x fref)             | -> accumulator + PRNG +-1   |
           +----------| DIV: 4 x TSPC 2/3, 16+p  |------------------------------->| -> row/column decode        |
                      +--------------------------+                                +-------------+--------------+
                                  ^ ck_div                                    c0..c3, f0..f31, dith |
                      +--------------------------+   outp/outn   +-----------------------------+   |
        ck_out <------| BUF: 1.0 V ring -> 1.2 V |<--------------| DCO: 4-stage pseudo-diff    |<--+
        (1 pF)        +--------------------------+               | ring, coarse cmim + fine    |
                                                                 | MOS-gate bank + dither unit |
                      +--------------------------+   ib_dco      +--------------^--------------+
                      | BIAS: constant-gm beta   |----------------------------->| VDCO 1.0 V
                      | multiplier, start-up     |                              | (LDO: issue D; a source now)
                      +--------------------------+
```

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all set-up on a fresh machine of this project's kind (ngspice 45 with the IHP OSDI models and XSPICE
d_cosim, Icarus Verilog, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make          # installs the Python requirements, locks the transistor loop at tt, writes docs/plots
    make test     # pytest, then `signoff run signoff/fiel.toml`, then prints signoff/pending

`make help` lists the rest: `make sim BENCH=dco CORNER=ss_hot` runs one bench at one corner; `make spread` runs the
dco bench at the three corners and prints the ring spread S (design review R1); `make behav` closes the loop on the
behavioural stand-ins; `make tables` re-sweeps the device tables.

**`signoff` is a tool the project needs**: it is the project's sign-off, on the PATH of the project's machines. Its
last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, signoff/pending, which `make test` prints; the project is not signed off until that list is
empty.

## Where things are

| path | what |
|---|---|
| spice/fiel_*.spice | the blocks, one a file, sizes with their reasons; spice/fiel_pll.spice wires them (not a sign-off cell) |
| spice/behav/ | behavioural stand-ins with the same ports, used to close the loop first |
| rtl/ | the loop's logic in the clk_acc domain: fiel_pi, fiel_acc, fiel_prng, fiel_fine_decode, fiel_sync, fiel_loop |
| benches/ | ngspice decks of the sign-off benches (dco, pfd, bias, div, buf); benches/cosim/ the logic's d_cosim wrapper |
| fiel/ | Python: raw files, edges and phase error, corners, the loop bench (`python -m fiel.bench loop`), plots |
| char/ | gm/ID and inverter-delay tables of sg13_lv_nmos/pmos at three corners, with their generator |
| signoff/ | fiel.toml (cells, benches), the locked fiel.limits.toml, and pending (what is not met or not built) |
| docs/ | review.md (design-review findings and their tests), failures.md, plots/ |
| tests/ | pytest: measurement code, RTL cases (R2, R7, PRNG, PI, decode) |
