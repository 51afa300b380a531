var: differential admittance of vco_varactor with vvar from vco_vref, driven tank
.param band = 0 point = 0 vt = 0.85
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.param amp = 1.6
.include @BENCH@/drive.sp

Xref en vvar vdd 0 vco_vref
Xvar tankp tankn vtune vvar 0 vco_varactor

* tank nodes in antiphase about the core common mode
Vcm cm 0 @VCM@
Vp tankp cm sin(0 {amp / 2} @FREQ@ 0 0 0)
Vn tankn cm sin(0 {amp / 2} @FREQ@ 0 0 180)

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vt @VTUNE@
  foreach amp @AMPLITUDES@
    alterparam vt = $vt
    alterparam amp = $amp
    reset
    save tankp tankn vp#branch vn#branch
    tran @STEP@ @STOP@ @START@
    linearize
    let vd = v(tankp) - v(tankn)
    let id = (i(vn) - i(vp)) / 2
    wrdata var_t{$vt}_a{$amp}.txt vd id
    destroy all
  end
end
.endc
.end
