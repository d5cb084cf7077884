* First integrator capacitors, cap_mim_m3_1 units of 0.375 pF
.subckt caps1 c1a c1b vg out vss

* C1, 4 units: top plate on the OTA side, bottom plate driven by the switches
xc1_1 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1_2 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1_3 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc1_4 c1b c1a sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* C2, 16 units: top plate on the virtual ground, bottom plate on the output
xc2_1 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_2 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_3 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_4 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_5 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_6 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_7 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_8 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_9 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_10 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_11 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_12 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_13 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_14 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_15 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54
xc2_16 vg out sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54

* ota1's output load, sets its phase margin at ff_hot
xcl out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends caps1
