vref_ratio: vvar over vdd of vco_vref once en is high, and its supply current
Vdd vdd 0 {vdd}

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
tran 50p 200n
let supply = -i(vdd)
wrdata vref_ratio.txt vvar vdd supply
.endc
.end
