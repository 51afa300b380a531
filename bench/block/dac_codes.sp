dac_codes: vbn of vco_bias_dac at each of its eight codes
.param bit0=0 bit1=0 bit2=0
Vdd vdd 0 {vdd}

* en rises at 5 ns, so each code settles from the disabled string
Ven en 0 pwl(0 0 5n 0 5.1n {vdd})

* code bits from vdd or ground through 1 kohm
Vb0 d0 0 {bit0 * vdd}
Vb1 d1 0 {bit1 * vdd}
Vb2 d2 0 {bit2 * vdd}
Rb0 d0 bias0 1k
Rb1 d1 bias1 1k
Rb2 d2 bias2 1k

* the core's gate resistors draw no DC current from vbn
Cload vbn 0 3p

Xdac bias0 bias1 bias2 en vbn vdd 0 vco_bias_dac

* vbn settles with about 2.4 kohm and 3.5 pF, 9 ns, so 200 ns leaves it flat for the last 40 ns.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbn vdd
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam bit0 = $b0
      alterparam bit1 = $b1
      alterparam bit2 = $b2
      reset
      tran 0.1n 200n 150n
      wrdata dac_codes_{$b2}{$b1}{$b0}.txt vbn vdd
      destroy all
    end
  end
end
.endc
.end
