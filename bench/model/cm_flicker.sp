cm_flicker: flicker noise of each core pair against a common shift of its gates
.param band = 0 point = 0 vt = 0.85
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.include @BENCH@/drive.sp

* the point's own bias code, which overrides the band's from codes.sp
.param code = @CODE@

* nfet pair input, on vbn after the DAC
Xdac bias0 bias1 bias2 en vbn_dac vdd 0 vco_bias_dac
Voffset vbn_dac vbn dc 0 ac 1

* pfet pair input, one noiseless shift behind both pfet gates
@PGATE_CORE@
Vpgate shift 0 dc 0 ac 1
Epgate pgate cm shift 0 1

* Both tank ports on one node, as the inductor holds them at DC and at 1 MHz. The tank's
* other blocks couple through MIMs, so the core alone sets this common mode, as in the macro.
Xcore cm cm vbn en vdd 0 pgate pgate vco_core_pgate

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(cm) voffset lin 3 @F_LOW@ @F_HIGH@ 1
setplot noise1
wrdata cm_flicker_n.txt all
destroy all
noise v(cm) vpgate lin 3 @F_LOW@ @F_HIGH@ 1
setplot noise1
wrdata cm_flicker_p.txt all
.endc
.end
