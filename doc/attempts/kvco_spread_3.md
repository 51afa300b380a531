# kvco_spread, attempt 3: vvar lowered to 0.657 of vdd

Six devices a side with C_v as built and the vvar divider retapped for 0.657 of vdd, run with `char.py ends`
(kvco and stress benches) at ss_cold and ff_hot on a variant netlist in build/.

Result: greatest over least local Kvco 8.92 at ss_cold (limit 8) and 5.39 at ff_hot. The bottom of vtune at
ss_cold stays flat because the gate never leaves accumulation there, and a lower vvar moves the fast-hot
inversion edge into the top of the range. Not kept.

With the specification's varactor (source, drain and bulk on vtune) the fast-hot inversion edge wants vvar
high while the slow-cold accumulation end wants it low, and the swing-averaged C-V falls only over about
0.6 V above its inversion minimum. The design keeps vvar at 0.687 vdd, best figure 9.49 at ss_cold.
