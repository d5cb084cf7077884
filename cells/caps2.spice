* Second integrator capacitors, cap_mim_m3_1 units of 0.25 pF
.subckt caps2 c3a c3da c3b vg out vss

* C3, 2 units, and C3d, 1 unit, sharing their OTA-side top plate
xc3_1 c3b c3a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3_2 c3b c3a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3d_1 c3b c3da sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C4, 4 units
xc4_1 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc4_2 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc4_3 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc4_4 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends caps2
