core_gm: differential conductance of the core at its operating point, 2.44 GHz
* vbn at code 4 (20 of 37 units), through the DAC's Thevenin resistance and filter
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vbias vbias 0 {vdd * 20 / 37}
Rth vbias vbn 2.4k
Cth vbn 0 0.5p

Xcore tankp tankn vbn en vdd 0 vco_core

* lossless 5 nH holds both tank nodes at one DC level, as the inductor does
Ltank tankp tankn 5n
Itest tankp tankn dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44g 2.44g
let ytotal = 1 / (v(tankn) - v(tankp))
let yl = 1 / j(2 * pi * 2.44e9 * 5e-9)
let ycore = ytotal - yl
let core_g_ms = -1000 * real(ycore)
let core_c_ff = 1e15 * imag(ycore) / (2 * pi * 2.44e9)
print core_g_ms core_c_ff
.endc
.end
