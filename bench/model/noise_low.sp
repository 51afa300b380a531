noise_low: low-frequency noise on the varactor and core gates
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

* vtune held quiet, since the loop filter's noise is not the macro's
Vquiet vtune 0 dc {vt} ac 1

* common part of each gate pair, noiseless
Evar var_common 0 poly(2) xvco.xvar.gatep 0 xvco.xvar.gaten 0 0 0.5 0.5
Ecore core_common 0 poly(2) xvco.xcore.gatep 0 xvco.xcore.gaten 0 0 0.5 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(var_common) vquiet lin 3 @F_LOW@ @F_HIGH@ 1
setplot noise1
wrdata noise_low_var.txt all
destroy all
noise v(core_common) vquiet lin 3 @F_LOW@ @F_HIGH@ 1
setplot noise1
wrdata noise_low_core.txt all
.endc
.end
