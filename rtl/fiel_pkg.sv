// fiel_pkg: the logic's constants, in one place. The RTL imports this package; the loop model reads the same lines
// (fiel/model/params.py parses every `localparam int NAME = VALUE;` below), so RTL and model cannot drift apart.
// Keep one constant a line, integer values only (decimal, or 'h / 'd sized literals).
package fiel_pkg;
  // fine word: 5 integer bits (thermometer), 6 fractional bits (accumulator, dither), 2 guard bits (integral)
  localparam int INT   = 5;
  localparam int FRAC  = 6;
  localparam int GUARD = 2;
  // PI gains (fiel_pi): beta in 2^-FRAC fine units, alpha in 2^-(FRAC+GUARD) fine units, per decision (R8)
  localparam int BETA_ACQ  = 32;
  localparam int ALPHA_ACQ = 8;
  localparam int BETA_TRK  = 4;
  localparam int ALPHA_TRK = 1;
  // PRNG (fiel_prng): two 6-bit Galois LFSRs
  localparam int POLY_A = 'h30;
  localparam int SEED_A = 'h01;
  localparam int POLY_B = 'h21;
  localparam int SEED_B = 'h32;
endpackage
