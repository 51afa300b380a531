cv: quasi-static C-V of one varactor device
* One W = 14, L = 0.5, nf = 7 device as drawn in vco_varactor. The gate ramps from
* 1 V above to 2 V below the well in 100 ns, so the current is 30 nA per fF.

Vwell well 0 0.85
Vgate gate 0 pwl(0 1.85 5n 1.85 105n -1.15 110n -1.15)
XP well gate well well sky130_fd_pr__pfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=19.2 ps=19.2

.control
set num_threads=1
tran 0.1n 110n
linearize v(gate) i(vgate)
let vgw = v(gate) - 0.85
let cgate = i(vgate) / 3e7
wrdata cv.txt vgw cgate
.endc
.end
