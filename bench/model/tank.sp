tank: differential admittance of vco_bank, vco_buffer, vco_inductor and the macro's fixed tank loads
.param band = 0 point = 0 vt = 0.85
.param dvdd = 0 en_start = 1 en_final = 1 en_at = 1n
.param amp = 1.6
.include @BENCH@/drive.sp
.include @BENCH@/cml_div2.sp

* bank at the run's band
Xbank bank_p bank_n band0 band1 band2 en vdd 0 vco_bank
Vbp bank_p cm sin(0 {amp / 2} @FREQ@ 0 0 0)
Vbn bank_n cm sin(0 {amp / 2} @FREQ@ 0 0 180)

* buffer into the divider, its outputs loaded by Xfixed below
Xbuf buf_p buf_n en outp outn vdd 0 vco_buffer
Xdiv outp outn divp divn vdd_div 0 cml_div2
Cdp divp 0 10f
Cdn divn 0 10f
Vfp buf_p cm sin(0 {amp / 2} @FREQ@ 0 0 0)
Vfn buf_n cm sin(0 {amp / 2} @FREQ@ 0 0 180)

* inductor and fixed loads, small signal
* Xfixed also holds the output wire loads on outp and outn, which the ac currents of
* fix_p and fix_n do not see.
.subckt model_fixed tankp tankn outp outn vss
@FIXED@
.ends
Xind ind_p ind_n vco_inductor
Vip ind_p cm dc 0 ac 0.5
Vin ind_n cm dc 0 ac 0.5 180
Xfixed fix_p fix_n outp outn 0 model_fixed
Vxp fix_p cm dc 0 ac 0.5
Vxn fix_n cm dc 0 ac 0.5 180

Vcm cm 0 @VCM@

* KLU gives the default solver's waveforms in less CPU time; it is kept off .noise runs.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin @AC_POINTS@ @AC_START@ @AC_STOP@
let ind_re = real((i(vin) - i(vip)) / 2)
let ind_im = imag((i(vin) - i(vip)) / 2)
let fixed_re = real((i(vxn) - i(vxp)) / 2)
let fixed_im = imag((i(vxn) - i(vxp)) / 2)
wrdata tank_ac.txt ind_re ind_im fixed_re fixed_im
destroy all

foreach band @BANDS@
  foreach amp @AMPLITUDES@
    alterparam band = $band
    alterparam amp = $amp
    reset
    save bank_p bank_n buf_p buf_n vbp#branch vbn#branch vfp#branch vfn#branch
    tran @STEP@ @STOP@ @START@
    linearize
    let vd = v(bank_p) - v(bank_n)
    let bank_id = (i(vbn) - i(vbp)) / 2
    let buffer_id = (i(vfn) - i(vfp)) / 2
    wrdata tank_b{$band}_a{$amp}.txt vd bank_id buffer_id
    destroy all
  end
end
.endc
.end
