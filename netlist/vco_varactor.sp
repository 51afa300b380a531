* vco_varactor: pfet_01v8 accumulation varactor pair
.subckt vco_varactor tankp tankn vtune vss
* gate on the tank, source, drain and well on vtune
* each side six W = 20 L = 0.5 devices, about 34 fF of swing-averaged span each at tt
* L = 0.5 keeps Q near 35 in accumulation at 2.44 GHz
XP1 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XP2 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XP3 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XP4 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XP5 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XP6 vtune tankp vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN1 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN2 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN3 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN4 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN5 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
XN6 vtune tankn vtune vtune sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=24 ps=28.8
.ends vco_varactor
