* Whole modulator in its bench: supply ramp, references, clock, control logic and output load
* The deck that includes this defines vsig from vin_src to vagnd_src, drives en and sets its own options.

.include cells/integrator1.spice
.include cells/integrator2.spice
.include cells/dsm.spice

.param tclk=195.3125n

xdut vdd 0 vin vrefp vrefn vagnd vcmi ibias clk rst bit dsm

* supply ramp under references that are already up
vdd vdd 0 pwl(0 0 200n {vdd})

* input and references through their source impedances
rsig vin_src vin 100
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
crp vrefp 0 100n ic={vrefp}
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
crn vrefn 0 100n ic={vrefn}
vag vagnd_src 0 {vagnd}
rag vagnd_src vagnd 50
cag vagnd 0 100n ic={vagnd}
vcm vcmi_src 0 {vcmi}
rcm vcmi_src vcmi 50
ccm vcmi 0 100n ic={vcmi}
ib vdd ibias 10u

* clock, and rst_n released a quarter cycle before the falling clk edge of cycle 6
* dsm_ctrl counts four falling edges from there and drops rst on the falling edge of cycle 10.
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk 50
vrst_n rst_n 0 pwl(0 0 {6.25*tclk} 0 {6.25*tclk+0.5n} {vdd})
cbit bit 0 10f

.include benches/dsm_ctrl.inc
