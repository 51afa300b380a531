* gotailless_vco: 2.4 GHz LC VCO macro
.subckt gotailless_vco vdd vss en band0 band1 band2 bias0 bias1 bias2 vtune outp outn
Xdac bias0 bias1 bias2 en vbn vdd vss vco_bias_dac
Xcore tankp tankn vbn en vdd vss vco_core
Xind tankp tankn vco_inductor
Xvref en vvar vdd vss vco_vref
Xvar tankp tankn vtune vvar vss vco_varactor
Xbank tankp tankn band0 band1 band2 en vdd vss vco_bank
Xbuf tankp tankn en outp outn vdd vss vco_buffer

* centring capacitance, 0.71 pF a side
* With every drawn leaf extracted, band 0 at vtune 1.5 V and band 7 at 0.2 V run at 2.662 and
* 2.197 GHz at tt, and keep 35 MHz above 2.52 GHz (ff_cold_1v89) and 42 MHz below 2.36 GHz
* (ss_cold_rc_low) over the three corners and five crossings.
XCcp tankp vss sky130_fd_pr__cap_mim_m3_1 w=18.65 l=18.65
XCcn tankn vss sky130_fd_pr__cap_mim_m3_1 w=18.65 l=18.65

* estimated wire loads: tank bus and buffer outputs
Cwtp tankp vss 30f
Cwtn tankn vss 30f
Cwop outp vss 10f
Cwon outn vss 10f
.ends gotailless_vco
