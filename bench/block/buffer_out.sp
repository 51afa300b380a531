buffer_out: vco_buffer into the CML divider clock, tank nodes driven at 2.44 GHz through 350 ohm a side
.include ../cml_div2.sp

* supplies, the divider on its own source as in the macro benches
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Ven en 0 {vdd}

* 1.6 V differential about the core common mode, through half the tank's 700 ohm Rp a side
Vsp drivep 0 sin(0.85 0.8 2.44g 0 0 0)
Vsn driven 0 sin(0.85 0.8 2.44g 0 0 180)
Rsp drivep tankp 350
Rsn driven tankn 350

Xbuf tankp tankn en outp outn vdd 0 vco_buffer
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* The gates settle through R_b and the two MIMs in a few ns and the divider locks within a few
* cycles, so only the last 20 ns are kept.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn divp divn
tran 4p 40n 20n
wrdata buffer_out.txt outp outn divp divn
.endc
.end
