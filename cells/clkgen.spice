* Two-phase non-overlapping clock generator for the switched-capacitor loop
.subckt clkgen vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib

* clock inverter
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives two gates of 14 um
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

* Each signal and its complement come from gates of their own, so they switch
* together. A phase starts only after the other delayed phase has ended: p1 waits
* for p2d and p1b for p2db. That feedback alone sets the non-overlap.

* p1, high while clk is high and p2d low
xm3 p1 clkb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 0.3 pF, 0.9 ns edges at ss_cold
xm4 p1 p2d vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm5 p1 clkb stack1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ series pair, twice the inverter width, drawn as two 6 um devices
xm6 stack1 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ drawn as two 6 um devices

* p1b, low while clk and p2db are high
xm7 p1b clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.3 pF, 0.9 ns edges at ss_cold
xm8 p1b p2db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm9 p1b clk stack1b vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ series pair, twice the inverter width
xm10 stack1b p2db vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* The long devices set the delays. p1d and p1db fall at least 0.7 ns after p1
* and p1b, even at ff, 1.98 V and 0 C, so C1 finishes sampling on its vcmi side
* first. They rise later still, so fp and fn are open before p1d closes the
* input plate onto vin.

* phase 1 delay
xm11 late1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow rise of p1d, fp/fn released first
xm12 late1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bottom-plate delay
xm13 late1b p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bottom-plate delay
xm14 late1b p1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ slow fall of p1db, with p1d

* delayed phase 1
xm15 p1d late1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ 0.2 pF, 1.0 ns edges at ss_cold from the slow input
xm16 p1d late1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm17 p1db late1b vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm18 p1db late1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* p2, high while clk is low and p1d low
xm19 p2 clk vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ 0.3 pF, 0.9 ns edges at ss_cold
xm20 p2 p1d vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm21 p2 clk stack2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ series pair, twice the inverter width, drawn as two 6 um devices
xm22 stack2 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ drawn as two 6 um devices

* p2b, low while clkb and p1db are high
xm23 p2b clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.3 pF, 0.9 ns edges at ss_cold
xm24 p2b p1db vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm25 p2b clkb stack2b vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ series pair, twice the inverter width
xm26 stack2b p1db vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* phase 2 delay, slow only on the falling edges of p2d and p2db
xm27 late2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ p2d may close early
xm28 late2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bottom-plate delay
xm29 late2b p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bottom-plate delay
xm30 late2b p2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ p2db may close early

* delayed phase 2
xm31 p2d late2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ 0.2 pF
xm32 p2d late2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm33 p2db late2b vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm34 p2db late2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* rst moves on the falling clk edge, where a latch on clk would race it. A master
* open in phase 2 and a slave open in phase 1 move rsti at the start of phase 1.

* reset master, open in phase 2
xm35 rst p2 master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, logic levels only
xm36 rst p2b master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm37 master_b master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm38 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm39 master_q master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm40 master_q master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm41 master_q p2b master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xm42 master_q p2 master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset slave, open in phase 1
xm43 master_q p1 slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm44 master_q p1b slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm45 rstib slave vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 0.1 pF load
xm46 rstib slave vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm47 rsti rstib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 0.1 pF load
xm48 rsti rstib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm49 rsti p1b slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper
xm50 rsti p1 slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clkgen
