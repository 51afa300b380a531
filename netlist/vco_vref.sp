* vco_vref: varactor gate reference, about 0.69 of vdd
.subckt vco_vref en vvar vdd vss

* foot switch, about 15 mV drop at tt
* The switch sits at the bottom so that vvar rests at vdd while en is low. After en the
* varactor gates fall to vvar and pull the tank common mode down through C_v, where a
* header would start them from ground and push the tank above vdd.
XMf foot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* divider, three upper and seven lower units of about 1 kohm
* The 2.1 kohm Thevenin resistance keeps the noise near 6 nV/rtHz at 1 MHz and lets the
* gates settle through both R_v in about 25 ns after en. The upper units are 10% longer
* for 0.687 of vdd, which is also d vvar / d vdd.
XRt1 vdd t1 vss sky130_fd_pr__res_high_po w=1.41 l=3.4
XRt2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=3.4
XRt3 t2 vvar vss sky130_fd_pr__res_high_po w=1.41 l=3.4
XRb1 vvar b1 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb4 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb5 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb6 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XRb7 b6 foot vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* filter
XCf vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends vco_vref
