osc_code: oscillator in one band at every bias code
.param band = @BAND@ vt = @VTUNE@
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include @BENCH@/drive.sp

* the run's own code, which overrides the band's from codes.sp
.param code = 3

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
* 6 mA puts about 1.4 V on the tank, three times the tune bench's kick. At ss_cold, code 1
* died from 2 mA but holds 1.37 V from 6 mA, the balance that the model finds, so the
* comparison is not a start-up test.
Ikick tankp tankn pulse(0 6m 0.1n 20p 20p 200p 1)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code @CODES@
  alterparam code = $code
  reset
  save tankp tankn vdd#branch
  * the tune bench's step, 10 ns longer for the slow growth of the low codes
  tran 5p 40n 29n
  let vtank = v(tankp) - v(tankn)
  let idd = -i(vdd)
  wrdata osc_code_c{$code}.txt vtank idd
  destroy all
end
.endc
.end
