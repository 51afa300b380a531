stress: band 0 with vtune at 0 V and at vdd
* Band 0 has the largest swing (tune at ff_hot: 1.916 V differential peak in band 0 against
* 1.809 V in band 7), and an empty or railed loop filter puts vtune outside 0.2 to 1.5 V.
.include ../netlist/gotailless_vco.sp
.include cml_div2.sp

.param band = 0 point = 0
.param vt = {point * vdd}
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include drive.sp

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn gotailless_vco
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick xvco.tankp xvco.tankn pulse(0 2m 0.1n 20p 20p 200p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 0 1
  alterparam point = $point
  reset
  save xvco.tankp xvco.tankn xvco.xcore.gatep xvco.xcore.gaten vdd
  + xvco.xvar.gatep xvco.xvar.gaten vtune
  + xvco.xbank.xu0.a xvco.xbank.xu0.b band0 xvco.xbank.xu3.a xvco.xbank.xu3.b band2
  + xvco.xbuf.gatep xvco.xbuf.gaten outp outn
  tran 4p 40n 20n
  let vtank = v(xvco.tankp) - v(xvco.tankn)
  let tankp = v(xvco.tankp)
  let tankn = v(xvco.tankn)
  let core_gatep = v(xvco.xcore.gatep)
  let core_gaten = v(xvco.xcore.gaten)
  let var_gatep = v(xvco.xvar.gatep)
  let var_gaten = v(xvco.xvar.gaten)
  let bank_a0 = v(xvco.xbank.xu0.a)
  let bank_b0 = v(xvco.xbank.xu0.b)
  let bank_bit0 = v(band0)
  let bank_a3 = v(xvco.xbank.xu3.a)
  let bank_b3 = v(xvco.xbank.xu3.b)
  let bank_bit3 = v(band2)
  let buf_gatep = v(xvco.xbuf.gatep)
  let buf_gaten = v(xvco.xbuf.gaten)
  let vdd = v(vdd)
  wrdata stress_v{$point}.txt vtank tankp tankn core_gatep core_gaten var_gatep var_gaten vtune
  + bank_a0 bank_b0 bank_bit0 bank_a3 bank_b3 bank_bit3 buf_gatep buf_gaten outp outn vdd
  destroy all
end
.endc
.end
