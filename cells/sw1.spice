* First integrator switch network
.subckt sw1 vdd vss vin vrefp vrefn vcmi vagnd c1a c1b vg out p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb

* C1 input plate to vin on p1d
* long nfet: lower threshold near mid-rail at ss_cold
xnin c1a p1d vin vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpin c1a p1db vin vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* C1 input plate to vrefp: the pfet carries it
xnrp c1a fp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprp c1a fpb vrefp vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=4 ad=6.38 as=9.57 pd=44.16 ps=66.24

* C1 input plate to vrefn: the nfet carries it
xnrn c1a fn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=2 ad=1.6 as=3.19 pd=12.08 ps=24.16
xprn c1a fnb vrefn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C1 OTA-side plate, near 0.45 V: nfet alone
xncm c1b p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnvg c1b p2 vg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset: output to vagnd, virtual ground to vcmi
xnro out rst vagnd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpro out rstb vagnd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xnrv vg rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sw1
