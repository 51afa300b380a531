var_ceff: swing-averaged capacitance of vco_varactor a side at vtune 0.2 and 1.5 V

* tank nodes in antiphase at 2.44 GHz around the core common mode
Vtp tankp 0 sin(0.85 0.8 2.44g 0 0 0)
Vtn tankn 0 sin(0.85 0.8 2.44g 0 0 180)

* vvar from the reference's design line through its Thevenin resistance and filter
Vref vref 0 {1.218 + 0.475 * (vdd - 1.8)}
Rref vref vvar 1.5k
Cref vvar 0 1p

Vtune vtr 0 0.2
Rtune vtr vtune 1k
Ctune vtune 0 10p

Xvar tankp tankn vtune vvar 0 vco_varactor

* The gate bias settles with R_v (C_v + C_var), about 20 ns, so each point runs 150 ns and
* keeps its last 40 cycles, the last 20 for the figure and the 20 before to check settling.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn vtp#branch vtn#branch xvar.gatep xvar.gaten
foreach vt 0.2 1.5
  alter vtune dc = $vt
  tran 5p 150n 133n 5p
  linearize
  let itankp = -i(vtp)
  let itankn = -i(vtn)
  let gatep = v(xvar.gatep)
  let gaten = v(xvar.gaten)
  wrdata var_ceff_{$vt}.txt tankp tankn itankp itankn gatep gaten
  destroy all
end
.endc
.end
