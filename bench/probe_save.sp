* device probes of the stress measurement, saved before each run
save tankp tankn xvco.xcore.gatep xvco.xcore.gaten xvco.vbn
+ xvco.xvar.gatep xvco.xvar.gaten vtune vdd
+ xvco.xbank.a0 xvco.xbank.b0 band0 xvco.xbank.a3 xvco.xbank.b3 band2
+ xvco.xbuf.gatep xvco.xbuf.gaten outp outn
