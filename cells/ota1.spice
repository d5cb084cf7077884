* folded-cascode OTA of the first integrator
.subckt ota1 vdd vss inp inn out vbn vbnc vbp vbpc

* tail, 12 fingers of the 5 uA vbp unit
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* input quad, A1 A2 B1 B2 in common centroid
* moderate inversion for gm, large area for offset
* wells tied to the tail node for headroom at ss_cold
xma1 folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=0.8 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xma2 folda inp tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=0.8 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmb1 foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=0.8 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmb2 foldb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=72 l=0.8 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* folding sinks, 12 units of 5 uA
* long and in strong inversion to keep their offset share low
xmsinka folda vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=3 nf=12 ad=6.525 as=7.612 pd=48.48 ps=56.56
xmsinkb foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=3 nf=12 ad=6.525 as=7.612 pd=48.48 ps=56.56

* NMOS cascodes, L of 1 um for output resistance
xmcasna mirror vbnc folda vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmcasnb out vbnc foldb vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* wide-swing PMOS mirror
* pfet_01v8 top pair for its low gds; at L = 1 um its gate load cost 7 degrees of phase margin at ff_hot
* lvt cascodes keep vbpc well above ground at ss_cold
xmtopa upa mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.75 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmtopb upb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.75 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmcaspa mirror vbpc upa vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xmcaspb out vbpc upb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3

.ends ota1
