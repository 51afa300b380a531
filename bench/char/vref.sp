vref: vco_vref level, supply ratio, noise and gate settling into vco_varactor
.include ../../netlist/vco_vref.sp
.include ../../netlist/vco_varactor.sp

* supply with a step source in series for d vvar / d vdd
Vdd vdd0 0 {vdd}
Vstep vdd vdd0 dc 0 ac 1

* en high for the dc and noise runs, rising at 5 ns in the transient
Ven enr 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
Ren enr en 1k

* tank at its common mode, vtune mid-range
Vtp tankp 0 0.85
Vtn tankn 0 0.85
Vtune vtr 0 0.85
Rtune vtr vtune 1k
Ctune vtune 0 10p

Xvref en vvar vdd 0 vco_vref
Xvar tankp tankn vtune vvar 0 vco_varactor

.control
set num_threads=1

* level, current and supply ratio
dc vstep 0 0.05 0.05
let supply = -i(vdd)
wrdata vref_dc.txt v(vvar) supply

noise v(vvar) vstep lin 3 0.5meg 1.5meg
setplot noise1
wrdata vref_noise.txt onoise_spectrum

* settling after en
tran 10p 200n
let supply = -i(vdd)
linearize v(en) v(vvar) v(xvar.gatep) supply
wrdata vref_settle.txt v(en) v(vvar) v(xvar.gatep) supply
.endc
.end
