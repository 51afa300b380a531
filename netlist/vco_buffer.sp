* vco_buffer: pseudo-differential common-source buffer from the tank to the divider clock
.subckt vco_buffer tankp tankn en outp outn vdd vss

* enable inverter
XMinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* bias mirror reference, 82 uA at tt
XMhead head enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRref head bias vss sky130_fd_pr__res_high_po w=0.35 l=6.5
XMdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16   $ 1:5 to each stage
XMoff bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16   $ holds the gates at ground while en is low

* input dividers
* The series MIM has its bottom plate (c1) on the gate, so the extracted plate parasitic adds to
* the shunt side and not to the tank. The gate takes 0.52 of the tank swing with the stage's own
* gate capacitance, which keeps drain-gate under 1.4 V at ff_hot.
XCsp tankp gatep sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9   $ 16 fF load on the tank at tt
XCpp vss gatep sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2   $ bottom plate on the gate too, so both MIMs share one met3 plate
XRbp bias gatep vss sky130_fd_pr__res_high_po w=0.35 l=60   $ 56 kohm, corner near 40 MHz
XCsn tankn gaten sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCpn vss gaten sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XRbn bias gaten vss sky130_fd_pr__res_high_po w=0.35 l=60

* common-source stages, 0.42 mA each at tt
* Vov near 0.35 V keeps the stage in velocity saturation and close to linear over a 0.4 V gate
* swing, so the average current stays within 15% of the quiescent one.
XMp outn gatep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XRlp vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.6   $ 0.88 kohm with heads
XMn outp gaten vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XRln vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.6
.ends
