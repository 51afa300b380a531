ceff: swing-averaged capacitance of vco_varactor with its gates AC-coupled
.include ../../netlist/vco_varactor.sp
.include ../../netlist/vco_vref.sp

* tank nodes driven in antiphase at 2.44 GHz around the core common mode
Vtp tankp 0 sin(0.85 {amp} 2.44g 0 0 0)
Vtn tankn 0 sin(0.85 {amp} 2.44g 0 0 180)

* vvar from its own reference, en high
Vdd vdd 0 {vdd}
Ven enr 0 {vdd}
Ren enr en 1k
Xvref en vvar vdd 0 vco_vref

Vtune vtr 0 0.2
Rtune vtr vtune 1k
Ctune vtune 0 10p

Xvar tankp tankn vtune vvar 0 vco_varactor

* The gate bias settles with R_v (C_v + C_var), about 20 ns, so each point runs 150 ns and
* only its last 20 cycles are kept.
.control
set num_threads=1
set appendwrite
foreach vt @VTUNE@
  alter vtune dc = $vt
  tran 5p 150n 141.8n
  linearize i(vtp) v(tankp) v(xvar.gatep) v(xvar.gaten) v(vtune) v(vvar)
  let itank = -i(vtp)
  let gatep = v(xvar.gatep)
  let gaten = v(xvar.gaten)
  wrdata ceff.txt v(tankp) itank gatep gaten v(vtune) v(vvar)
end
.endc
.end
