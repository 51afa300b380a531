* 3-bit resistor-string bias DAC
.subckt vco_bias_dac bias0 bias1 bias2 en vbn vdd vss
* enable and code inverters
XMep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMp0 bias0b bias0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMn0 bias0b bias0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMp1 bias1b bias1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMn1 bias1b bias1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16
XMp2 bias2b bias2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMn2 bias2b bias2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=2.16 ps=2.16

* header
* W = 30 so that its drop and the on-resistance of the switches under vbn about cancel at
* codes 3 and 4. At W = 20 it dropped 33 mV at tt (operating point, schematic) and code 3
* read 0.509 of vdd at ss_cold (dac_codes, schematic), more than 1% under 18/35. At W = 30
* codes 3 and 4 stay within 0.4% and 0.5% of 18/35 and 20/37 at tt, ss_cold and ff_hot
* (dac_codes, extracted). Six fingers of 5 um fit beside the upper row without dummies.
XMh top enb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=33.48 ps=44.64

* unit resistors, about 265 ohm each
* Every leg is built from one unit so the taps stay ratiometric to vdd across the
* head and body spreads. 17 over, 12 fixed under and 2, 4, 8 switched give 0.42
* to 0.60 of vdd, 2.1 to 3.0 kohm at vbn and 0.23 mA at most at tt.

* upper leg
XRu1 top u1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu2 u1 u2 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu3 u2 u3 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu4 u3 u4 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu5 u4 u5 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu6 u5 u6 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu7 u6 u7 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu8 u7 u8 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu9 u8 u9 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu10 u9 u10 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu11 u10 u11 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu12 u11 u12 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu13 u12 u13 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu14 u13 u14 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu15 u14 u15 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu16 u15 u16 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRu17 u16 vbn vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* fixed lower leg
XRf1 vbn f1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf2 f1 f2 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf3 f2 f3 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf4 f3 f4 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf5 f4 f5 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf6 f5 f6 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf7 f6 f7 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf8 f7 f8 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf9 f8 f9 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf10 f9 f10 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf11 f10 f11 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRf12 f11 s2 vss sky130_fd_pr__res_high_po w=2.85 l=1.0

* code segments, shorted while their bit is low
* The smallest segment sits at the bottom, where its switch has full gate drive.
XRc2_1 s2 c2_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_2 c2_1 c2_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_3 c2_2 c2_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_4 c2_3 c2_4 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_5 c2_4 c2_5 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_6 c2_5 c2_6 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_7 c2_6 c2_7 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc2_8 c2_7 s1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc1_1 s1 c1_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc1_2 c1_1 c1_2 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc1_3 c1_2 c1_3 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc1_4 c1_3 s0 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc0_1 s0 c0_1 vss sky130_fd_pr__res_high_po w=2.85 l=1.0
XRc0_2 c0_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=1.0
* 10 um switches, 67 to 75 ohm on at tt (operating point, schematic) against 530 ohm for the
* smallest segment
XMs2 s2 bias2b s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMs1 s1 bias1b s0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XMs0 s0 bias0b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* filter
* Held to 0.5 pF because the core gate load already sets most of the settling
* time after en, and more filter pushes it past 25 ns at ss_cold.
XCf vbn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends vco_bias_dac
