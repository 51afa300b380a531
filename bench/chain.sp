chain: VCO, buffer and CML divider at band 3
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp

* supply and control pins through source resistance
Vdd vdd 0 {vdd}
Ven enr 0 {vdd}
Ren enr en 1k
Vb0 b0r 0 {vdd}
Rb0 b0r band0 1k
Vb1 b1r 0 {vdd}
Rb1 b1r band1 1k
Rb2 band2 0 1k
Vc0 c0r 0 {vdd}
Rc0 c0r bias0 1k
Vc1 c1r 0 {vdd}
Rc1 c1r bias1 1k
Vc2 c2r 0 {vdd}
Rc2 c2r bias2 1k
Vtune vtr 0 0.85
Rtune vtr vtune 1k
Ctune vtune 0 10p

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn gotailless_vco
Xdiv outp outn divp divn vdd 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick xvco.tankp xvco.tankn pulse(0 2m 0.1n 20p 20p 200p 1)

.control
set num_threads=1
tran 2p 60n
linearize v(xvco.tankp) v(xvco.tankn) v(divp) v(divn)
let vtank = v(xvco.tankp) - v(xvco.tankn)
let vdiv = v(divp) - v(divn)
wrdata chain.txt vtank vdiv
.endc
.end
