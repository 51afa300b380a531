tuning_ends: band 7 at vtune 0.2 V and band 0 at 1.5 V, the macro with its inductor outside
.include ../../netlist/gotailless_vco.sp
.include ../../netlist/vco_inductor.sp
.include ../cml_div2.sp

.param band = 7 vt = 0.2
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include ../drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick tankp tankn pulse(0 2m 0.1n 20p 20p 200p 1)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The maximum step is held just under the 8 ps print step. At exactly 8 ps the schematic DAC lets
* every step run at the limit, the last one lands 1e-21 s short of 30 ns and ngspice stops with
* "Timestep too small" after writing every point. The frequencies move by under 0.001 %.

* low end
alterparam band = 7
alterparam vt = 0.2
reset
save tankp tankn outp outn
tran 8p 30n 19n 7.99p
linearize
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
wrdata tuning_ends_low.txt vtank vout
destroy all

* high end
alterparam band = 0
alterparam vt = 1.5
reset
save tankp tankn outp outn
tran 8p 30n 19n 7.99p
linearize
let vtank = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
wrdata tuning_ends_high.txt vtank vout
destroy all
.endc
.end
