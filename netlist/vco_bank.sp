* 3-bit switched MIM bank
.subckt vco_bank_unit tankp tankn a b bit vref vdd vss
* coupling MIMs, 106 fF each for a 53 fF on unit
* Both top plates face the tank buses, so a and b each carry a bottom plate.
XCp tankp a sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
XCn tankn b sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15

* split switch, halves mirrored so a and b carry equal junctions
* 40 um in all: 19 ohm on at tt and 23 ohm at ff_hot, off unit near 10 fF
XMa a bit b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
XMb b bit a vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* on-state pull-downs, about 0.4 kohm
* They hold a and b at ground while the tank common mode falls by about 1 V after en.
* Through 80 kohm alone the terminals followed it to -0.3 V, and the on switch saw
* 2.1 V from gate to source.
XMda a bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMdb b bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16

* terminal bias, 80 kohm keeps the off unit Q near 30
XRa a bias vss sky130_fd_pr__res_high_po w=0.35 l=79
XRb b bias vss sky130_fd_pr__res_high_po w=0.35 l=79

* bit inverter
XMip bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMin bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bias select
* The off terminals go to vref and never to vdd, so an off switch stays under
* 1.95 V with the full tank swing coupled through its MIM. An on unit's bias node needs no
* switch of its own, because the pull-downs hold a and b at ground through the resistors.
XMrn bias bitb vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMrp bias bit vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends vco_bank_unit

.subckt vco_bank tankp tankn band0 band1 band2 en vdd vss
* reference divider, about 0.49 vdd at 42 uA
* The en switch is at the foot, so the off terminals rest at vdd while en is low and fall
* to vref after en, which pulls the tank common mode down rather than up.
XRt vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=20
XRb vref foot vss sky130_fd_pr__res_high_po w=0.35 l=20
XMf foot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
* small filter because the units already load vref with about 2 pF
XCf vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* band units
* Every unit's switch terminals are nets of the bank, so a bench can probe them on the
* schematic and on the extraction alike, and netgen can tell the units of one band apart.
XU0 tankp tankn a0 b0 band0 vref vdd vss vco_bank_unit
XU1 tankp tankn a1 b1 band1 vref vdd vss vco_bank_unit
XU2 tankp tankn a2 b2 band1 vref vdd vss vco_bank_unit
XU3 tankp tankn a3 b3 band2 vref vdd vss vco_bank_unit
XU4 tankp tankn a4 b4 band2 vref vdd vss vco_bank_unit
XU5 tankp tankn a5 b5 band2 vref vdd vss vco_bank_unit
XU6 tankp tankn a6 b6 band2 vref vdd vss vco_bank_unit
.ends vco_bank
