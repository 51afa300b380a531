bank_ac: differential capacitance and Q of the bank, all units on and all off, 2.44 GHz
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vband bits 0 {vdd}

* tank nodes held at the core's common mode through the inductor's DC path
Vcm cm 0 0.85
Lp cm tankp 100u
Ln cm tankn 100u
Itest tankp tankn dc 0 ac 1

Xbank tankp tankn bits bits bits en vdd 0 vco_bank

.control
set num_threads=1

* all seven units on
ac lin 1 2.44e9 2.44e9
let yon = 1 / (v(tankn) - v(tankp))
let bank_on_ff = 1e15 * imag(yon) / (2 * pi * 2.44e9)
let bank_on_q = imag(yon) / real(yon)
print bank_on_ff bank_on_q

* all off
alter vband dc = 0
ac lin 1 2.44e9 2.44e9
let yoff = 1 / (v(tankn) - v(tankp))
let bank_off_ff = 1e15 * imag(yoff) / (2 * pi * 2.44e9)
let bank_off_q = imag(yoff) / real(yoff)
let bank_step_ff = (ac1.bank_on_ff - bank_off_ff) / 7
let bank_ratio = ac1.bank_on_ff / bank_off_ff
print bank_off_ff bank_off_q bank_step_ff bank_ratio
.endc
.end
