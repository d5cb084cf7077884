* folded-cascode OTA of the second integrator, a third of ota1
.subckt ota2 vdd vss inp inn out vbn vbnc vbp vbpc

* tail, 4 fingers of the 5 uA vbp unit
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* input quad, A1 A2 B1 B2 in common centroid
* moderate inversion for gm, large area for offset
* wells tied to the tail node for headroom at ss_cold
xma1 folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xma2 folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmb1 foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmb2 foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=0.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* folding sinks, 4 units of 5 uA
* long and in strong inversion to keep their offset share low
xmsinka folda vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
xmsinkb foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24

* NMOS cascodes, L of 1 um for output resistance
xmcasna mirror vbnc folda vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcasnb out vbnc foldb vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* wide-swing PMOS mirror
* pfet_01v8 top pair for its low gds; at L = 1 um its gate load cost 7 degrees of phase margin at ff_hot
* lvt cascodes keep vbpc well above ground at ss_cold
xmtopa upa mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmtopb upb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.75 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmcaspa mirror vbpc upa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmcaspb out vbpc upb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

.ends ota2
