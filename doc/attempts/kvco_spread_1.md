# kvco_spread, attempt 1: two varactor groups a side

Each side was split into two groups of four devices with their own gate bias, 0.74 and 0.54 of vdd, and then
0.70 vdd (four devices, 0.39 pF C_v) with 0.55 vdd (three devices, 1.15 pF C_v). The second tap was a scaled
copy of vvar on a variant netlist in build/, screened with the swing-averaged capacitance method of
`char.py ceff` and a tank model fitted to the kvco bench.

Result: the tuning reversed at the top of vtune at ff_hot_1v71 (+5.2 fF over the last 0.217 V step with the
first pair of taps), because the low group's gate reaches inversion on the negative half of the swing. The
varactor gate-to-well peak at 1.89 V was 2.07 V with the first pair. Not kept.
