# kvco_spread, attempt 2: a second gate tap on a larger varactor

Eight devices a side with C_v 18.5 um square (1.5 times the accumulated varactor), four of them on a second
tap at 0.72 of vvar and then at 0.85 of vvar, run with `char.py ends` (the kvco and stress benches at a
corner) on variant netlists in build/.

Result: with the tap at 0.72 the spread was 5.62 at ss_cold and 4.97 at ff_cold_1v89, but the top reversed
at ff_hot_1v71 (-55.5 MHz/V). With the tap at 0.85 the spread was 9.54 at ss_cold and 12.1 at ff_hot, and
the top still reversed at ff_hot_1v71 (-32.2 MHz/V). Not kept.
