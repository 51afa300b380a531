tune: every band at vtune 0.2, 0.85 and 1.5 V
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp
.include top_wiring.sp

.param band = 0 point = 0
.param vt = {0.2 + 0.65 * point}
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
foreach band 0 1 2 3 4 5 6 7
  foreach point 0 1 2
    alterparam band = $band
    alterparam point = $point
    reset
    .include probe_save.sp
    * 30 ns a point with the last 11 ns kept (23 cycles at 2.08 GHz), at an 8 ps step. Against
    * 5 ps the frequencies read 0.08 % lower and the amplitudes moved by under 0.01 % (bands 0
    * and 1 at tt) for about 0.7 of the CPU time. 5 ps read 0.016 to 0.028 % under 40 ns at 4 ps.
    * The last point comes out twice, which linearize removes.
    tran 8p 30n 19n
    linearize
    .include probe_vectors.sp
    let vout = v(outp) - v(outn)
    wrdata tune_b{$band}_v{$point}.txt vtank vout $probes
    destroy all
  end
end
.endc
.end
