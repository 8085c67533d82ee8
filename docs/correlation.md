# Correlation of the characterizer with the kit

The characterizer (`char/eslice_char.py`, defined in
[characterization.md](characterization.md)) run on kit cells of the kind
it handles, from the kit's schematic netlist `sg13g2_stdcell.spice`
where it lies (default `pre_layout=1`), with RESET_B tied high, at the
typ corner (mos_tt, 1.20 V, 25 C), against the kit's typ Liberty
`sg13g2_stdcell_typ_1p20V_25C.lib`, at every point of the
characterizer's tables (points of the kit's own indices; eslice
specification, section 9).  sg13g2_dlhq_1 and sg13g2_dfrbp_1 are never
used here.

Made by `make correlate` (typ corner, 302 s on this machine).

Error = characterizer minus kit: in % of the kit's value for delays,
transitions, pin capacitance (capacitance, rise and fall; the ends of
the rise and fall ranges), leakage (every state with RESET_B high) and
the internal energy of the output-switching events; in ps for setup,
hold and min_pulse_width; in fJ for the input pins' internal power
(pJ x 1000; the kit's include values near zero), at the points whose
`when` matches one of the kit's.  The energy of an event that switches
the outputs is, for the characterizer, the sum of the output arcs'
power (it splits the event among the outputs) and, for the kit, that
sum plus the power of the input pin's group without a `when` (the kit
takes it out of its arcs: its sg13g2_dlhrq_1 D arc is +-0.3 fJ).  Mean
of the signed errors, mean of their magnitudes, and the greatest
magnitude.  Target: eslice specification, section 9 (delays and
transitions within 2 % mean, constraints within 10 ps, pin capacitance
and leakage within 5 %); the specification sets none for internal
power.  Every miss is listed on UNMET.md with its reason; how each
figure is measured is in characterization.md.

| cell | table kind | points | mean | mean magnitude | greatest magnitude | target | met |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhr_1 | delay | 128 | -1.71 % | 1.71 % | 4.44 % | mean within 2 % | yes |
| sg13g2_dlhr_1 | hold | 32 | -7.86 ps | 9.14 ps | 20.43 ps | max within 10 ps | no |
| sg13g2_dlhr_1 | internal power, input pins | 12 | -2.11 fJ | 2.96 fJ | 5.44 fJ | none set | - |
| sg13g2_dlhr_1 | internal power, output-switching events | 64 | -12.29 % | 12.95 % | 30.22 % | none set | - |
| sg13g2_dlhr_1 | leakage | 6 | -3.98 % | 5.17 % | 5.94 % | max within 5 % | no |
| sg13g2_dlhr_1 | min_pulse_width | 4 | +15.39 ps | 19.31 ps | 40.82 ps | max within 10 ps | no |
| sg13g2_dlhr_1 | pin capacitance | 6 | +7.16 % | 8.07 % | 31.82 % | max within 5 % | no |
| sg13g2_dlhr_1 | pin capacitance ranges | 8 | -0.68 % | 8.63 % | 31.82 % | max within 5 % | no |
| sg13g2_dlhr_1 | setup | 32 | -16.06 ps | 16.32 ps | 83.31 ps | max within 10 ps | no |
| sg13g2_dlhr_1 | transition | 128 | -1.59 % | 1.59 % | 5.53 % | mean within 2 % | yes |
| sg13g2_dlhrq_1 | delay | 64 | -2.54 % | 2.54 % | 5.76 % | mean within 2 % | no |
| sg13g2_dlhrq_1 | hold | 32 | -5.81 ps | 8.69 ps | 18.95 ps | max within 10 ps | no |
| sg13g2_dlhrq_1 | internal power, input pins | 12 | -2.12 fJ | 2.98 fJ | 5.55 fJ | none set | - |
| sg13g2_dlhrq_1 | internal power, output-switching events | 64 | -15.43 % | 15.43 % | 24.79 % | none set | - |
| sg13g2_dlhrq_1 | leakage | 6 | -4.80 % | 5.56 % | 9.37 % | max within 5 % | no |
| sg13g2_dlhrq_1 | min_pulse_width | 4 | +16.09 ps | 18.62 ps | 40.82 ps | max within 10 ps | no |
| sg13g2_dlhrq_1 | pin capacitance | 6 | +6.00 % | 8.58 % | 30.15 % | max within 5 % | no |
| sg13g2_dlhrq_1 | pin capacitance ranges | 8 | -2.61 % | 10.15 % | 30.15 % | max within 5 % | no |
| sg13g2_dlhrq_1 | setup | 32 | -18.10 ps | 18.70 ps | 91.25 ps | max within 10 ps | no |
| sg13g2_dlhrq_1 | transition | 64 | -2.32 % | 2.32 % | 7.14 % | mean within 2 % | no |
