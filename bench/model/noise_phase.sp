noise_phase: tank noise current at held phases of the cycle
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
Vquiet vtune 0 {vt}

* tank held at the instantaneous voltages, its short-circuit noise currents sensed
Vhp tankp 0 dc 0 ac 1
Vhn tankn 0 dc 0

* Gates are held through 1 H, which fixes their operating point and leaves them free at
* 1 MHz and above, so their own resistors and couplings still act.
Vcorep corep 0 0
Lcorep xvco.xcore.gatep corep 1
Vcoren coren 0 0
Lcoren xvco.xcore.gaten coren 1
Vvarp varp 0 0
Lvarp xvco.xvar.gatep varp 1
Vvarn varn 0 0
Lvarn xvco.xvar.gaten varn 1
Vbufp bufp 0 0
Lbufp xvco.xbuf.gatep bufp 1
Vbufn bufn 0 0
Lbufn xvco.xbuf.gaten bufn 1

* differential noise current (i_p - i_n) / 2 in V = A, noiseless
Hdiff idiff 0 poly(2) Vhp Vhn 0 0.5 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose tankp values @TANKP@
compose tankn values @TANKN@
compose core_gatep values @CORE_GATEP@
compose core_gaten values @CORE_GATEN@
compose var_gatep values @VAR_GATEP@
compose var_gaten values @VAR_GATEN@
compose buf_gatep values @BUF_GATEP@
compose buf_gaten values @BUF_GATEN@
let k = 0
while k < @PHASES@
  alter vhp dc = tankp[k]
  alter vhn dc = tankn[k]
  alter vcorep dc = core_gatep[k]
  alter vcoren dc = core_gaten[k]
  alter vvarp dc = var_gatep[k]
  alter vvarn dc = var_gaten[k]
  alter vbufp dc = buf_gatep[k]
  alter vbufn dc = buf_gaten[k]
  noise v(idiff) vhp lin 3 @F_WHITE_LOW@ @F_WHITE_HIGH@ 1
  setplot noise1
  wrdata @OUTPUT@_white_{$&k}.txt all
  destroy all
  noise v(idiff) vhp lin 3 @F_LOW@ @F_HIGH@ 1
  setplot noise1
  wrdata @OUTPUT@_low_{$&k}.txt all
  destroy all
  let k = k + 1
end
.endc
.end
