* ------------------------------------------------------------------------------
* modulator.spice    whole converter core below the controller
* ------------------------------------------------------------------------------
.subckt modulator inp inn vrefp vrefn vcm ibias clk rst pre ffo hold res shift up
+ t1 t2 t3 t4 t5 t6 t7 vdd vddd vss

* ==== bias and clocks ====
xbias ibias vcmi bias_ota1 bias_ota2 bias_p vdd vss bias
xclock clk phi1 phi1e phi2 phi2d strobe vddd vss clock_gen
xdriver phi1 phi1e phi2 phi2d rst pre ffo hold res shift up
+ i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb i2_rx i2_rxb i2_ro i2_rob
+ cf1 cf1b cf2 cf2b dac_phi1 dac_phi1b dac_phi2d mode_c mode_r mode_u mode_d vddd vss switch_driver

* ==== loop ====
xint1 inp inn vrefp vrefn vcm vcmi wp wn t1 t2 t3 t4 t5 t6 t7
+ dac_phi1 dac_phi1b dac_phi2d i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ cf1 cf1b cf2 cf2b bias_ota1 vdd vddd vss integrator1
xint2 inp inn wp wn vcm vcmi yp yn
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+ i2_rx i2_rxb i2_ro i2_rob cf1 cf1b cf2 cf2b bias_ota2 vdd vss integrator2
xflash yp yn vrefp vrefn vcm vcmi phi1 phi2 phi2d strobe
+ mode_c mode_r mode_u mode_d bias_p t1 t2 t3 t4 t5 t6 t7 vdd vddd vss flash

* ==== on-chip decoupling ====
* 3 x 70 um square MIM, about 22 pF, so a full DAC transfer moves a reference by under 20 mV
xdecap_refp vrefp vss cap_cmim w=70u l=70u m=3
xdecap_refn vrefn vss cap_cmim w=70u l=70u m=3
xdecap_cm   vcm   vss cap_cmim w=70u l=70u m=3
xdecap_vddd vddd  vss cap_cmim w=70u l=70u m=2
xdecap_vdd  vdd   vss cap_cmim w=70u l=70u m=2
.ends modulator
