* vco_inductor: lumped differential tank inductor, not drawn
.subckt vco_inductor tankp tankn
* 5 nH, series loss for Q = 10 at 2.44 GHz
L1 tankp mid1 2.5n
R1 mid1 mid2 7.7
L2 mid2 tankn 2.5n
* spiral end capacitance to the substrate
* The spiral sits on the die's substrate, outside the macro and its vss, so its ends go to
* node 0, which every bench ties to vss.
C1 tankp 0 20f
C2 tankn 0 20f
.ends vco_inductor
