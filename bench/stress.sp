stress: band 0 with vtune at 0 V and at vdd
* Band 0 has the largest swing (tune at ff_hot: 1.916 V differential peak in band 0 against
* 1.809 V in band 7), and an empty or railed loop filter puts vtune outside 0.2 to 1.5 V.
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param band = 0 point = 0
.param vt = {point * vdd}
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
foreach point 0 1
  alterparam point = $point
  reset
  .include probe_save.sp
  tran 5p 40n 20n
  .include probe_vectors.sp
  wrdata stress_v{$point}.txt vtank $probes
  destroy all
end
.endc
.end
