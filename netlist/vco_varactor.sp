* vco_varactor: AC-coupled pfet_01v8 accumulation varactor pair
.subckt vco_varactor tankp tankn vtune vvar vss

* gate coupling, 1.05 pF a side
* C_v is held near three times the accumulated varactor (about 350 fF a side). A larger one
* passes more swing to the gate and flattens the top of the range at fast-hot corners.
XCvp tankp gatep sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
XCvn tankn gaten sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8

* gate bias from vvar, 10 kohm
XRvp vvar gatep vss sky130_fd_pr__res_high_po w=0.35 l=9
XRvn vvar gaten vss sky130_fd_pr__res_high_po w=0.35 l=9

* varactors, source, drain and well on vtune
* six W = 14, L = 0.5 devices a side keep about 140 fF of swing-averaged span a side after C_v
XP1 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XP2 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XP3 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XP4 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XP5 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XP6 vtune gatep vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN1 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN2 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN3 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN4 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN5 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
XN6 vtune gaten vtune vtune sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2
.ends vco_varactor
