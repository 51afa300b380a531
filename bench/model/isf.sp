isf: charge steps into the running tank
.param band = @BAND@ vt = @VTUNE@
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include @BENCH@/drive.sp

* the point's own bias code, which overrides the band's from codes.sp
.param code = @CODE@

Xvco vdd 0 en band0 band1 band2 bias0 bias1 bias2 vtune outp outn tankp tankn gotailless_vco
Xind tankp tankn vco_inductor
Xwire tankp tankn outp outn 0 vco_top_wiring
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f

* kick into the tank, from the operating point
Ikick tankp tankn pulse(0 2m 0.1n 20p 20p 200p 1)

* test charge, moved from tankn into tankp
Iinj tankn tankp pwl(@PULSES@)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn xvco.xcore.gatep xvco.xcore.gaten xvco.xvar.gatep xvco.xvar.gaten
+ xvco.xbuf.gatep xvco.xbuf.gaten
tran @STEP@ @STOP@ @SAVE_FROM@ @STEP@
let vtank = v(tankp) - v(tankn)
let core_gatep = v(xvco.xcore.gatep)
let core_gaten = v(xvco.xcore.gaten)
let var_gatep = v(xvco.xvar.gatep)
let var_gaten = v(xvco.xvar.gaten)
let buf_gatep = v(xvco.xbuf.gatep)
let buf_gaten = v(xvco.xbuf.gaten)
wrdata @OUTPUT@ vtank tankp tankn core_gatep core_gaten var_gatep var_gaten buf_gatep buf_gaten
.endc
.end
