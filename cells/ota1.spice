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
* Each sink is three 3 um devices in series, which carry what the single 45/3 device did and
* still match the 3 um reference unit that ota2's sinks share, while their flicker current falls
* like that of a 9 um device. Each side's in-band flicker fell from 8.0 to 2.5 uV at tt. Body
* effect leaves the stack up to 7 % (ff_hot) under the single device's current.
xmsinka folda vbn sinka1 vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6
xmsinka1 sinka1 vbn sinka2 vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6
xmsinka2 sinka2 vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6
xmsinkb foldb vbn sinkb1 vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6
xmsinkb1 sinkb1 vbn sinkb2 vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6
xmsinkb2 sinkb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=3 nf=12 ad=19.57 as=22.84 pd=138.5 ps=161.6

* NMOS cascodes
* Short for gm at the folding nodes, which the wider sink drains load. At L = 1 um the phase
* margin at ff_hot was 58.6 degrees. The stacked sinks make up the output resistance.
xmcasna mirror vbnc folda vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmcasnb out vbnc foldb vss sky130_fd_pr__nfet_01v8 w=24 l=0.35 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* wide-swing PMOS mirror
* pfet_01v8 top pair for its low gds; at L = 1 um its gate load cost 7 degrees of phase margin at ff_hot
* An lvt top pair halves its flicker but lifts the mirror node until mcaspa leaves saturation at
* ff_hot, and a longer pfet_01v8 one takes its headroom from mcasna at ss_cold.
* lvt cascodes keep vbpc well above ground at ss_cold
xmtopa upa mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.75 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmtopb upb mirror vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.75 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32
xmcaspa mirror vbpc upa vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3
xmcaspb out vbpc upb vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=6 ad=13.92 as=18.56 pd=97.74 ps=130.3

.ends ota1
