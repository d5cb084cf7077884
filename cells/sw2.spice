* Second integrator switch network
.subckt sw2 vdd vss y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg out p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb

* C3 input plate: y1 on p1d, vagnd on p2d
* xpy and xpa are drawn as two single fingers apart, each gate contacted on the phase-line side
xny c3a p1d y1 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xpy c3a p1db y1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xna c3a p2d vagnd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpa c3a p2db vagnd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* C3d input plate: vagnd on p1d, then vrefp or vrefn
xnda c3da p1d vagnd vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpda c3da p1db vagnd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrp c3da fp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprp c3da fpb vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrn c3da fn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprn c3da fnb vrefn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shared OTA-side plate, near 0.45 V: nfet alone
xncm c3b p1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvg c3b p2 vg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Half-size dummy on p2b takes back the channel charge that xnvg leaves on vg when p2 opens.
* With a 3 um switch and no dummy, y2 dropped about 17 mV just as the comparator evaluated.
xndm vg p2b vg vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset: output to vagnd, virtual ground to vcmi
xnro out rst vagnd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpro out rstb vagnd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrv vg rst vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sw2
