* Both integrators from their leaf cells, with the drawn core's wire loads on every net between cells
* The including deck supplies the bias, clock, comparator and references on the core's net names.

.include benches/wire_loads.inc

* first integrator
xsw1 vdd 0 vin vrefp vrefn vcmi vagnd c1a c1b vg1 y1 p1 p1b p1d p1db p2 p2b fp fpb fn fnb rsti rstib sw1
xcap1 c1a c1b vg1 y1 0 caps1
xota1 vdd 0 vcmi vg1 y1 vbn vbnc vbp vbpc ota1
cw_c1a c1a 0 {wire_xint1_c1a}
cw_c1b c1b 0 {wire_xint1_c1b}
cw_vg1 vg1 0 {wire_xint1_vg}

* second integrator
xsw2 vdd 0 y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg2 y2 p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rsti rstib sw2
xcap2 c3a c3da c3b vg2 y2 0 caps2
xota2 vdd 0 vcmi vg2 y2 vbn vbnc vbp vbpc ota2
cw_c3a c3a 0 {wire_xint2_c3a}
cw_c3da c3da 0 {wire_xint2_c3da}
cw_c3b c3b 0 {wire_xint2_c3b}
cw_vg2 vg2 0 {wire_xint2_vg}

* lines between the blocks
cw_y1 y1 0 {wire_y1}
cw_p1 p1 0 {wire_p1}
cw_p1b p1b 0 {wire_p1b}
cw_p1d p1d 0 {wire_p1d}
cw_p1db p1db 0 {wire_p1db}
cw_p2 p2 0 {wire_p2}
cw_p2b p2b 0 {wire_p2b}
cw_p2d p2d 0 {wire_p2d}
cw_p2db p2db 0 {wire_p2db}
cw_fp fp 0 {wire_fp}
cw_fpb fpb 0 {wire_fpb}
cw_fn fn 0 {wire_fn}
cw_fnb fnb 0 {wire_fnb}
cw_rsti rsti 0 {wire_rsti}
cw_rstib rstib 0 {wire_rstib}
cw_vbn vbn 0 {wire_vbn}
cw_vbnc vbnc 0 {wire_vbnc}
cw_vbp vbp 0 {wire_vbp}
cw_vbpc vbpc 0 {wire_vbpc}
