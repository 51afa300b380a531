kvco: bands 0 and 7 at seven vtune points from 0.2 to 1.5 V
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param band = 0 point = 0
.param vt = {0.2 + 1.3 / 6 * point}
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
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
foreach band 0 7
  foreach point 0 1 2 3 4 5 6
    alterparam band = $band
    alterparam point = $point
    reset
    save tankp tankn vtune
    * the tune bench's window and step, which move every frequency by the same 0.08 %
    tran 8p 30n 19n
    linearize
    let vtank = v(tankp) - v(tankn)
    wrdata kvco_b{$band}_v{$point}.txt vtank vtune
    destroy all
  end
end
.endc
.end
