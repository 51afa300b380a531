idd: supply current in the lowest band, the top band and with en low
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param band = 7 vt = 0.85 dvdd = 0
.param en_start = 1 en_final = 1 en_at = 1n
.include drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
.param kick = 2m
Ikick tankp tankn pulse(0 {kick} 0.1n 20p 20p 200p 1)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn vdd#branch

* lowest band
tran 5p 40n
let idd = -i(vdd)
let vtank = v(tankp) - v(tankn)
wrdata idd_low.txt idd vtank

* top band
alterparam band = 0
reset
save tankp tankn vdd#branch
tran 5p 40n
let idd = -i(vdd)
let vtank = v(tankp) - v(tankn)
wrdata idd_top.txt idd vtank

* en low, no kick
alterparam en_start = 0
alterparam en_final = 0
alterparam kick = 0
reset
save tankp tankn vdd#branch
tran 5p 40n
let idd = -i(vdd)
let vtank = v(tankp) - v(tankn)
wrdata idd_off.txt idd vtank
.endc
.end
