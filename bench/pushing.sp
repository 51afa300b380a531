pushing: band 3 at vtune 0.85 V, supply 50 mV either side of vdd
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param band = 3 vt = 0.85 dvdd = -50m
.param en_start = 1 en_final = 1 en_at = 1n
.include drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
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
save tankp tankn vdd

* supply low
tran 5p 40n 20n
let vtank = v(tankp) - v(tankn)
let vdd = v(vdd)
wrdata push_lo.txt vtank vdd

* supply high
alterparam dvdd = 50m
reset
save tankp tankn vdd
tran 5p 40n 20n
let vtank = v(tankp) - v(tankn)
let vdd = v(vdd)
wrdata push_hi.txt vtank vdd
.endc
.end
