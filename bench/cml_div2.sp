* cml_div2: CML divide-by-2 that loads vco_buffer in the benches

.subckt cml_latch ckp ckn dp dn qp qn tail vdd vss

* loads, 1.4 kohm and 0.29 mA for 0.4 V swing
XRlp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=2.95
XRln vdd qn vss sky130_fd_pr__res_high_po w=0.69 l=2.95
XClp qp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ slows the free-running loop to about 1.45 GHz at tt
XCln qn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* sense and hold pairs
XMsp qn dp sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMsn qp dn sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32   $ 3x sense, latch holds through the clock crossing
XMhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32

* clock pair and tail
XMcp sense ckp common vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48   $ low overdrive, steers fully on 0.2 V
XMcn hold ckn common vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
XMtail common tail vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
.ends

.subckt cml_div2 clkp clkn outp outn vdd vss

* tail mirror reference, about 70 uA at tt
XRtail vdd tail vss sky130_fd_pr__res_high_po w=0.35 l=12
XMtail tail tail vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* clock bias at 0.68 vdd
* The clock pair needs its gates this high to keep the tail out of triode at ss_cold.
XRtop vdd ckbias vss sky130_fd_pr__res_high_po w=0.35 l=25
XRbot ckbias vss vss sky130_fd_pr__res_high_po w=0.35 l=53
XCbias ckbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock coupling
XCcp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRcp ckbias ckp vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcn ckbias ckn vss sky130_fd_pr__res_high_po w=0.35 l=20

* master and slave
Xmaster ckp ckn outn outp mp mn tail vdd vss cml_latch
Xslave ckn ckp mp mn outp outn tail vdd vss cml_latch
.ends
