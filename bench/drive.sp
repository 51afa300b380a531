* pin drive for the VCO benches
.include codes.sp
* Every pin is driven through 1 kohm from the run's band, code, vt, dvdd and enable params.

.param vsup = {vdd + dvdd}

* code bits
.param band_bit0 = {band - 2 * floor(band / 2)}
.param band_bit1 = {floor(band / 2) - 2 * floor(band / 4)}
.param band_bit2 = {floor(band / 4)}
.param code_bit0 = {code - 2 * floor(code / 2)}
.param code_bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param code_bit2 = {floor(code / 4)}

* supplies, the divider on its own source so that idd is the macro's alone
Vdd vdd 0 {vsup}
Vdiv vdd_div 0 {vsup}

* enable, 100 ps edge at en_at
Ven en_src 0 pwl(0 {en_start * vsup} {en_at} {en_start * vsup} {en_at + 100p} {en_final * vsup})
Ren en_src en 1k

* band and bias code
Vb0 band0_src 0 {band_bit0 * vsup}
Rb0 band0_src band0 1k
Vb1 band1_src 0 {band_bit1 * vsup}
Rb1 band1_src band1 1k
Vb2 band2_src 0 {band_bit2 * vsup}
Rb2 band2_src band2 1k
Vc0 bias0_src 0 {code_bit0 * vsup}
Rc0 bias0_src bias0 1k
Vc1 bias1_src 0 {code_bit1 * vsup}
Rc1 bias1_src bias1 1k
Vc2 bias2_src 0 {code_bit2 * vsup}
Rc2 bias2_src bias2 1k

* vtune through a loop-filter stand-in
Vtune vtune_src 0 {vt}
Rtune vtune_src vtune 1k
Ctune vtune 0 10p
