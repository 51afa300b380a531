* vco_vref: varactor gate reference, 1.22 V at 1.8 V moving 0.47 V per volt of vdd
.subckt vco_vref en vvar vdd vss

* foot switch, about 15 mV drop at tt
* The switch sits at the bottom so that vvar rests at vdd while en is low. After en the
* varactor gates fall to vvar and pull the tank common mode down through C_v, where a
* header would start them from ground and push the tank above vdd.
XMf foot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* divider, five upper and three lower units of about 640 ohm
* The string stands on a diode, so vvar = Vd + 3/8 (vdd - Vd). vtune is referred to ground,
* so the share of vdd in vvar sets the varactor's part of the supply pushing.
* About 1.5 kohm of Thevenin resistance, diode included, keeps the noise near 6 nV/rtHz at 1 MHz.
XRt1 vdd t1 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRt2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRt3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRt4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRt5 t4 vvar vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRb1 vvar b1 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=1.57
XRb3 b2 dio vss sky130_fd_pr__res_high_po w=1.41 l=1.57

* diode, four fingers of W = 14, L = 4
* About 45 uA a finger is near the current at which its Vgs has no temperature coefficient,
* so vvar moves under 8 mV from -40 to 85 C. The long gate keeps its flicker noise at 1 MHz
* below the thermal noise of the string.
XMd dio dio foot vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=4 ad=8.12 as=12.18 pd=58.32 ps=87.48

* filter
XCf vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends vco_vref
