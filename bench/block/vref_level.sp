vref_level: vvar of vco_vref once en is high, its supply current, and vvar 50 mV of supply higher

* vdd at the corner's value, then 50 mV higher from 150 ns
Vdd vdd 0 pwl(0 {vdd} 150n {vdd} 151n {vdd + 0.05})

* en through 1 kohm, high at 5 ns with a 100 ps edge
Ven enr 0 pwl(0 0 5n 0 5.1n {vdd})
Ren enr en 1k

* The varactor's gate resistors draw no DC current, so vvar carries only 1 pF for the
* varactor side.
Cload vvar 0 1p

Xvref en vvar vdd 0 vco_vref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vvar vdd vdd#branch
tran 50p 300n
let supply = -i(vdd)
wrdata vref_level.txt vvar vdd supply
.endc
.end
