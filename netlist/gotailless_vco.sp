* gotailless_vco: 2.4 GHz LC VCO macro, tank inductor outside between tankp and tankn
.subckt gotailless_vco vdd vss en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn
Xdac bias0 bias1 bias2 en vbn vdd vss vco_bias_dac
Xcore tankp tankn vbn en vdd vss vco_core
Xvref en vvar vdd vss vco_vref
Xvar tankp tankn vtune vvar vss vco_varactor
Xbank tankp tankn band0 band1 band2 en vdd vss vco_bank
Xbuf tankp tankn en outp outn vdd vss vco_buffer

* centring capacitance, 0.68 pF a side
* The drawn macro's extraction adds about 32 fF of plate fringe to each, which the benches that
* simulate this schematic take from bench/top_wiring.sp. 18.30 um holds the ends of the range where
* 18.65 um held them under the earlier estimate of 30 fF a tank node for all the top-level wiring.
XCcp tankp vss sky130_fd_pr__cap_mim_m3_1 w=18.30 l=18.30
XCcn tankn vss sky130_fd_pr__cap_mim_m3_1 w=18.30 l=18.30
.ends gotailless_vco
