# stress_vtune_ends, attempt 3: vvar lowered to 0.657 of vdd

Six devices a side with C_v as built and vvar retapped for 0.657 of vdd, run with `char.py ends` (kvco and
stress benches) at ss_cold and ff_hot on a variant netlist in build/.

Result: 1.947 V gate to well at ff_hot with vtune at 0 V, 3 mV inside the limit there, with kvco_spread at
8.92 at ss_cold; the crossings were not run, and ff_cold_1v89 ran 2.028 V with 0.687 vdd, so it was
expected over 1.95 V there too. Not kept.

With source, drain and bulk on vtune the accumulated gate sits at vvar plus about 0.75 of the tank swing
when vtune is 0 V. Keeping it under 1.95 V at 1.89 V and out of inversion at vtune 1.5 V at fast-hot needs
twice the gate swing under 0.45 V + |Vtp|, about 1.4 V, which the tank's swing exceeds. The design keeps
vvar at 0.687 vdd, best figure 1.967 V at ff_hot.
