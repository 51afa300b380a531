* vco_core: tail-less complementary cross-coupled pair
.subckt vco_core tankp tankn vbn en vdd vss
* pfet pair, dc-coupled, sets the tank common mode
* strong so that gm_n/gm_p stays near 0.5 and the common mode sits high
XMP1 tankp tankn vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=54.96 ps=61.83
XMP2 tankn tankp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=54.96 ps=61.83

* nfet pair, gates ac-coupled from the opposite node
XMN1 tankp gatep vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8
XMN2 tankn gaten vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8

* coupling 0.2 pF, bias 10 kohm
* R_b C_c of 2 ns keeps the start-up common-mode loop short. At 0.3 pF the gates dipped
* below ground while the tank common mode was still falling, and the nfet drain-gate
* voltage reached 2.0 V at ff_hot during start-up.
* Top plate (first terminal) on the tank, so the met4 tank bus lands on it directly. The met3
* bottom plate's parasitic then sits on the gate, small against the 0.2 pF it couples through.
XCC1 tankn gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC2 tankp gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRB1 vbn gatep vss sky130_fd_pr__res_high_po w=0.35 l=10.5
XRB2 vbn gaten vss sky130_fd_pr__res_high_po w=0.35 l=10.5

* enable pull-down on vbn, before R_b, so no junction sits on the gates
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco_core
