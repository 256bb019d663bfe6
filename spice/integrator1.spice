* ------------------------------------------------------------------------------
* integrator1.spice    first integrator with its DAC array
* ------------------------------------------------------------------------------

* ==============================================================================
* Switched-capacitor network around OTA1
* ==============================================================================
* The loop benches break the OTA inputs, so the network is its own subcircuit.
* Every top plate (kit PLUS) faces a summing node or the array node.

.subckt integrator1_core inp inn vrefp vrefn vcm vcmi outp outn sump sumn
+ t1 t2 t3 t4 t5 t6 t7 phi1 phi1b phi2d
+ i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob vdd vddd vss

* DAC and sampling array
xu1 inp inn vrefp vrefn arrayp arrayn t1 phi1 phi1b phi2d vddd vdd vss dac_unit
xu2 inp inn vrefp vrefn arrayp arrayn t2 phi1 phi1b phi2d vddd vdd vss dac_unit
xu3 inp inn vrefp vrefn arrayp arrayn t3 phi1 phi1b phi2d vddd vdd vss dac_unit
xu4 inp inn vrefp vrefn arrayp arrayn t4 phi1 phi1b phi2d vddd vdd vss dac_unit
xu5 inp inn vrefp vrefn arrayp arrayn t5 phi1 phi1b phi2d vddd vdd vss dac_unit
xu6 inp inn vrefp vrefn arrayp arrayn t6 phi1 phi1b phi2d vddd vdd vss dac_unit
xu7 inp inn vrefp vrefn arrayp arrayn t7 phi1 phi1b phi2d vddd vdd vss dac_unit

* array top plates
xtopp arrayp i1_top vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtopn arrayn i1_top vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xintp arrayp i1_int sump vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xintn arrayn i1_int sumn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1

* feedback capacitors, 14 DAC-sized units per side
xcfp sump outp cap_cmim w=9.71u l=9.71u m=14
xcfn sumn outn cap_cmim w=9.71u l=9.71u m=14

* reset
xrxp sump i1_rx vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrxn sumn i1_rx vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrop outp vcm i1_ro i1_rob vdd vss switch m=4
xron outn vcm i1_ro i1_rob vdd vss switch m=4

* estimated wire loads
cwap arrayp vss 15f
cwan arrayn vss 15f
cwsp sump vss 8f
cwsn sumn vss 8f
cwop outp vss 30f
cwon outn vss 30f
.ends integrator1_core

* ==============================================================================
* Integrator
* ==============================================================================
* OTA1 inverts from its inn to outp, so sump drives inn.

.subckt integrator1 inp inn vrefp vrefn vcm vcmi outp outn t1 t2 t3 t4 t5 t6 t7
+ phi1 phi1b phi2d i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ cf1 cf1b cf2 cf2b bias vdd vddd vss
xcore inp inn vrefp vrefn vcm vcmi outp outn sump sumn t1 t2 t3 t4 t5 t6 t7
+ phi1 phi1b phi2d i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob vdd vddd vss
+ integrator1_core
xota sumn sump outp outn vcmi vcm cf1 cf1b cf2 cf2b bias vdd vss ota
.ends integrator1
