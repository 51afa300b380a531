* device probes of the stress measurement, named for wrdata after each run
* Bank units 0 and 3 are the first of band0 and of band2, so one is on while the other is off.
let vtank = v(tankp) - v(tankn)
let core_gatep = v(xvco.xcore.gatep)
let core_gaten = v(xvco.xcore.gaten)
let vbn = v(xvco.vbn)
let var_gatep = v(xvco.xvar.gatep)
let var_gaten = v(xvco.xvar.gaten)
let bank_a0 = v(xvco.xbank.a0)
let bank_b0 = v(xvco.xbank.b0)
let bank_bit0 = v(band0)
let bank_a3 = v(xvco.xbank.a3)
let bank_b3 = v(xvco.xbank.b3)
let bank_bit3 = v(band2)
let buf_gatep = v(xvco.xbuf.gatep)
let buf_gaten = v(xvco.xbuf.gaten)
let vdd = v(vdd)
set probes = ( tankp tankn core_gatep core_gaten vbn var_gatep var_gaten vtune
+ bank_a0 bank_b0 bank_bit0 bank_a3 bank_b3 bank_bit3 buf_gatep buf_gaten outp outn vdd )
