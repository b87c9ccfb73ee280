# char: the project's own device tables

Made by `python3 char/sweep.py` from the repository root (about 1 minute on two ngspice processes; runs under
build/char/, not kept). The corners are the locked ones (fiel/kit.py `header`): tt (27 C), ss_hot (125 C),
ff_cold (-40 C), with the kit's MOS corner of each. Every table starts with a comment line naming its generator.

## tables/gmid_nmos.csv, tables/gmid_pmos.csv
sg13_lv_nmos / sg13_lv_pmos, W = 1 um (so currents are per um of width), source and bulk at 0 V,
L = 0.13, 0.26, 0.5, 1.0 um, |VDS| = 0.3 and 0.5 V, |VGS| 0.10 .. 1.20 V in 50 mV (one .dc sweep per corner
and type; PMOS values are magnitudes). Columns:
- id_ua_per_um: drain current, uA per um of W;
- gm_id: gm / ID, 1/V;
- gm_gds: intrinsic gain gm / gds;
- ft_ghz: gm / (2 pi (cgs + cgd + cgsol + cgdol)): PSP103's intrinsic gate-source and gate-drain capacitances
  plus its overlap/fringe terms (cgsol, cgdol), from the model's operating-point outputs;
- vth: PSP103's operating-point threshold at that VDS with VSB = 0 (one value a device; it does not move with VGS).
Seen in the tables: the NMOS threshold falls with length (0.46 V at 0.13 um, 0.25 V at 1 um, tt), so a long
NMOS carries more current per um than a short one at low VGS; the long PMOS is weak (about 1.2 uA/um at
|VGS| = 0.5 V, L = 1 um, tt).

## tables/inv_delay.csv
A static inverter (wp = 2 wn; wn = 0.5, 1, 2 um; L = 0.13 and 0.26 um) driven by a copy of itself from a 20 ps
pulse, loaded by a copy of itself (which drives another copy) plus an ideal capacitor of 0, 5, 10, 20 fF, at
supplies 0.95, 1.00, 1.05 V (the vdco values) and 1.14, 1.20, 1.26 V (the vdd values), at every corner; one
transient (2 ps maximum step) per corner and supply. Columns: tpd_ps, mean of the high-to-low and low-to-high
delays between the 50 % points of input and output; tr_ps, mean of the output's 10-90 % rise and 90-10 % fall.

## Not swept
Body bias (VSB = 0 throughout), mismatch, the hv devices, widths other than 1 um for gm/ID (narrow-width
effects are not in the per-um figures), fan-out above one plus the listed loads, and wire resistance. Every
supply is run at every corner (not only the corner's own vdd/vdco), so pick the row whose supply belongs to
the corner you design for.
