plan: macro frequency at one band and vtune, at the band's bias code
.include ../../netlist/gotailless_vco.sp
.include ../cml_div2.sp
.include ../top_wiring.sp

* pins through source resistance, the band at its bias code
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include ../drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick tankp tankn pulse(0 2m 0.1n 20p 20p 200p 1)

.control
set num_threads=1
tran 2p 40n
linearize v(tankp) v(tankn)
let vtank = v(tankp) - v(tankn)
wrdata plan.txt vtank
.endc
.end
