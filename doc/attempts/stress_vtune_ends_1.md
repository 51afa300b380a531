# stress_vtune_ends, attempt 1: C_v and vvar swept on one group

One group of three devices a side with C_v from 10 to 28 um square and vvar from 0.55 to 0.83 of vdd, on
variant netlists in build/, screened with the swing-averaged capacitance method of `char.py ceff` and a
tank model fitted to the kvco bench.

Result: no size met both ends of vtune and the 1.95 V gate-to-well limit with vtune at 0 V. At 0.69 vdd or
less the top of vtune went flat at ff_hot_1v71, and at 0.76 vdd or more the accumulated gate went over
1.95 V even with a 10 um C_v. Not kept.
