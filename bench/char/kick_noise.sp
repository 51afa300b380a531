kick_noise: tank noise current density, the seed of the start-up bench
.include ../../netlist/vco_core.sp
.include ../../netlist/vco_inductor.sp
.include ../../netlist/vco_varactor.sp
.include ../../netlist/vco_vref.sp
.include ../../netlist/vco_bank.sp
.include ../../netlist/vco_buffer.sp
.include ../cml_div2.sp

.param band = 0 vt = 0.85 dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include ../drive.sp

* the macro's centring MIMs and its top-level wire loads, written in by char.py
.subckt macro_loads tankp tankn outp outn vss
@LOADS@
.ends

* tank as in the macro, with the core off
* The core keeps its capacitance and its R_b loss but no gain: its supply pin sits at the tank
* common mode and its enable is low, so neither pair conducts.
Vcm cm 0 0.85
Rcmp tankp cm 1meg noisy=0
Rcmn tankn cm 1meg noisy=0
Xcore tankp tankn vbn 0 cm 0 vco_core
Xind tankp tankn vco_inductor
Xvref en vvar vdd 0 vco_vref
Xvar tankp tankn vtune vvar 0 vco_varactor
Xbank tankp tankn band0 band1 band2 en vdd 0 vco_bank
Xbuf tankp tankn en outp outn vdd 0 vco_buffer
Xloads tankp tankn outp outn 0 macro_loads
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* test current across the tank, so inoise is the tank's own current noise
Itest tankp tankn dc 0 ac 1

* KLU gives wrong .noise results in this ngspice
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach band 0 1 2 3 4 5 6 7
  alterparam band = $band
  reset
  noise v(tankp, tankn) Itest lin 1201 1.6g 4.0g
  setplot noise1
  let inoise = inoise_spectrum
  let onoise = onoise_spectrum
  wrdata kick_noise_b{$band}.txt inoise onoise
  destroy all
end
.endc
.end
