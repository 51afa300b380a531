band_search: the band search closed on the macro, its inductor outside, fb through the CML divider and the bench divider
.include ../../netlist/gotailless_vco.sp
.include ../../netlist/vco_inductor.sp
.include ../cml_div2.sp

* supplies, enable and the held vtune
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtune vtune_src 0 0.85
Rtune vtune_src vtune 1k
Ctune vtune 0 10p

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick tankp tankn pulse(0 2m 0.1n 20p 20p 200p 1)

* the divider's output sensed at its crossing
Asense [%vd(divp divn)] [div] sense
.model sense adc_bridge in_low=0 in_high=0

* The logic's output vector is mapped most significant bit first.
Alogic [div] [d_finish d_error d_done d_hold d_bias2 d_bias1 d_bias0 d_band2 d_band1 d_band0] logic
.model logic d_cosim simulation="ivlng" sim_args=["@VVP@"]

* logic outputs to the macro's pins, through 1 kohm as in the other benches
Apins [d_band0 d_band1 d_band2 d_bias0 d_bias1 d_bias2 d_hold d_done d_error d_finish]
+ [band0_src band1_src band2_src bias0_src bias1_src bias2_src hold_pin done_pin error_pin finish_pin] pins
.model pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
Rb0 band0_src band0 1k
Rb1 band1_src band1 1k
Rb2 band2_src band2 1k
Rc0 bias0_src bias0 1k
Rc1 bias1_src bias1 1k
Rc2 bias2_src bias2 1k

.options klu bypass=1

.control
set num_threads=1

* A 12 ps step keeps the tank within about 0.15 % of its frequency at 8 ps, a fifth of a count.
* ngspice lowers trtol to 1 when XSPICE devices are present; at the 12 ps cap the step is set by
* the cap, so xtrtol keeps the usual 7. KLU and bypass cut the CPU time by about a fifth and moved
* the tank's frequency by 0.024 % (400 ns runs at tt, the macro's extraction).
set xtrtol=7

* The run stops two clk cycles after done or error, and every pin is read there. The nodes of
* done and error carry a suffix, because ngspice's operating-point table would print a line that
* begins with the word error.
save tankp tankn band0 band1 band2 bias0 bias1 bias2 hold_pin done_pin error_pin finish_pin
stop when v(finish_pin) > 0.9
tran 12p @STOP@
let last = length(time) - 1
let end_us = time[last] * 1e6
echo "end_time_us = $&end_us"
foreach pin band0 band1 band2 bias0 bias1 bias2
  let level = v($pin)[last]
  echo "pin_$pin = $&level"
end
let level = v(done_pin)[last]
echo "pin_done = $&level"
let level = v(error_pin)[last]
echo "pin_error = $&level"
.endc
.end
