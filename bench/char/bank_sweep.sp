bank_sweep: switch width and MIM size against the bank's on/off ratio and on Q, extracted wiring lumped
* The unit is vco_bank_unit with its switch and MIM as parameters. Its terminal wiring and the
* bank's tank wiring are the figures of the drawn bank's extraction (tank.toml, tt): 7.3 fF a to b
* for the 40 um switch, scaled with its width, 5.4 fF from each terminal to vss, 16 fF tankp to
* tankn and 46.5 fF from each tank net to vss.
.subckt sweep_unit tankp tankn bit vref vdd vss
XCp tankp a sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
XCn tankn b sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
XMa a bit b vss sky130_fd_pr__nfet_01v8 w={wsw / 2} l=0.15 nf=4 ad={0.145 * wsw / 2} as={0.2175 * wsw / 2} pd={1.116 * wsw / 2} ps={1.674 * wsw / 2}
XMb b bit a vss sky130_fd_pr__nfet_01v8 w={wsw / 2} l=0.15 nf=4 ad={0.145 * wsw / 2} as={0.2175 * wsw / 2} pd={1.116 * wsw / 2} ps={1.674 * wsw / 2}
XMda a bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMdb b bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XRa a bias vss sky130_fd_pr__res_high_po w=0.35 l=79
XRb b bias vss sky130_fd_pr__res_high_po w=0.35 l=79
XMip bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMin bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMrn bias bitb vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMrp bias bit vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
Cab a b {7.3f * wsw / 40}
Cas a vss 5.4f
Cbs b vss 5.4f
.ends

.param wsw = 40 mim = 7.15
Vdd vdd 0 {vdd}
Vref vref 0 {0.49 * vdd}
Vband bits 0 {vdd}

* tank nodes held at the core's common mode through the inductor's DC path
Vcm cm 0 0.85
Lp cm tankp 100u
Ln cm tankn 100u
Itest tankp tankn dc 0 ac 1

* bank tank wiring
Ctt tankp tankn 16f
Ctp tankp 0 46.5f
Ctn tankn 0 46.5f

X0 tankp tankn bits vref vdd 0 sweep_unit
X1 tankp tankn bits vref vdd 0 sweep_unit
X2 tankp tankn bits vref vdd 0 sweep_unit
X3 tankp tankn bits vref vdd 0 sweep_unit
X4 tankp tankn bits vref vdd 0 sweep_unit
X5 tankp tankn bits vref vdd 0 sweep_unit
X6 tankp tankn bits vref vdd 0 sweep_unit

.control
set num_threads=1
foreach w 20 24 30 40 50 60
  foreach m 6.5 7.15 8 9
    alterparam wsw = $w
    alterparam mim = $m
    reset
    ac lin 1 2.44e9 2.44e9
    let yon = 1 / (v(tankn) - v(tankp))
    let con = 1e15 * imag(yon) / (2 * pi * 2.44e9)
    let qon = imag(yon) / real(yon)
    echo "on $w $m" $&con $&qon
    alter vband dc = 0
    ac lin 1 2.44e9 2.44e9
    let yoff = 1 / (v(tankn) - v(tankp))
    let coff = 1e15 * imag(yoff) / (2 * pi * 2.44e9)
    echo "off $w $m" $&coff
    destroy all
  end
end
.endc
.end
