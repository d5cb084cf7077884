* cascode bias generator for ota1 and ota2
.subckt bias vdd vss ibias vbn vbnc vbp vbpc

* reference diode and vbn line
* unit finger 3.75/3 carries 5 uA, the same as every sink finger
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=3 nf=2 ad=1.088 as=2.175 pd=8.08 ps=16.16
* gate-only line, so vbn equals ibias at DC; the pass device filters the sink gates
xmpass ibias vdd vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail gate
* diode narrower than the 4 um tail finger, which brings the tail to 60 uA
xmnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=3 nf=1 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=1 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* NMOS cascode gate, about 3 uA
* low-density diode sets the sink drains near their vdsat plus 0.1 V
xmpc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascode gate, about 3 uA
* low-density diode sets the mirror top near its vdsat plus 0.1 V
xmnn vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=3 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

.ends bias
