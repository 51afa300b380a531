# stress_vtune_ends, attempt 2: a larger varactor behind a smaller C_v

Eight devices a side with C_v 18.5 um square (1.5 times the accumulated varactor, so less of the tank swing
reaches the gate), vvar at 0.687 vdd, run with `char.py ends` (kvco and stress benches) on a variant netlist
in build/.

Result: the gate-to-well peak with vtune at 0 V was 1.89 V at ff_cold_1v89, which meets the row, but the
Kvco spread rose to 12.1 at ff_cold_1v89 and 39.0 at ff_hot_1v71, so both ends of vtune went flatter and
kvco_spread was lost by more. Not kept.
