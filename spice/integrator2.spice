* ------------------------------------------------------------------------------
* integrator2.spice    second integrator with both feed-forward paths
* ------------------------------------------------------------------------------

* ==============================================================================
* Switched-capacitor network around OTA2
* ==============================================================================
* Capacitors are units of 62.5 fF (Cf2 8, Cs2 4, CFF1 2, CFF2 8).
* Both feed-forward capacitors land on the opposite summing node. A plate that
* simply follows its input inverts, so crossing gives b1 and b2 the sign of the
* sampled path a2.

.subckt integrator2_core inp inn wp wn vcm vcmi outp outn sump sumn
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+ i2_rx i2_rxb i2_ro i2_rob vdd vss

* Cs2, samples w in phase 1 and dumps it in phase 2
xcsp topp botp cap_cmim w=6.4u l=6.4u m=4
xcsn topn botn cap_cmim w=6.4u l=6.4u m=4
xsmpp botp wp i2_smp i2_smpb vdd vss switch m=2
xsmpn botn wn i2_smp i2_smpb vdd vss switch m=2
xvcmp botp vcm i2_vcm i2_vcmb vdd vss switch m=2
xvcmn botn vcm i2_vcm i2_vcmb vdd vss switch m=2
xtopp topp i2_top vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xtopn topn i2_top vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xintp topp i2_int sump vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xintn topn i2_int sumn vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* CFF1, input feed-forward b1
xff1p sumn ff1p cap_cmim w=6.4u l=6.4u m=2
xff1n sump ff1n cap_cmim w=6.4u l=6.4u m=2
xf1ip ff1p inp ff1_in ff1_inb vdd vss switch m=1
xf1in ff1n inn ff1_in ff1_inb vdd vss switch m=1
xf1vp ff1p vcm ff1_vcm ff1_vcmb vdd vss switch m=1
xf1vn ff1n vcm ff1_vcm ff1_vcmb vdd vss switch m=1

* CFF2, first-integrator feed-forward b2
xff2p sumn ff2p cap_cmim w=6.4u l=6.4u m=8
xff2n sump ff2n cap_cmim w=6.4u l=6.4u m=8
xf2wp ff2p wp ff2_w ff2_wb vdd vss switch m=4
xf2wn ff2n wn ff2_w ff2_wb vdd vss switch m=4
xf2vp ff2p vcm ff2_vcm ff2_vcmb vdd vss switch m=2
xf2vn ff2n vcm ff2_vcm ff2_vcmb vdd vss switch m=2

* feedback capacitors
xcfp sump outp cap_cmim w=6.4u l=6.4u m=8
xcfn sumn outn cap_cmim w=6.4u l=6.4u m=8

* reset
xrxp sump i2_rx vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrxn sumn i2_rx vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xrop outp vcm i2_ro i2_rob vdd vss switch m=4
xron outn vcm i2_ro i2_rob vdd vss switch m=4

* estimated wire loads
cwtp topp vss 5f
cwtn topn vss 5f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 40f
cwon outn vss 40f
.ends integrator2_core

* ==============================================================================
* Integrator
* ==============================================================================

.subckt integrator2 inp inn wp wn vcm vcmi outp outn
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+ i2_rx i2_rxb i2_ro i2_rob cf1 cf1b cf2 cf2b bias vdd vss
xcore inp inn wp wn vcm vcmi outp outn sump sumn
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+ i2_rx i2_rxb i2_ro i2_rob vdd vss integrator2_core
xota sumn sump outp outn vcmi vcm cf1 cf1b cf2 cf2b bias vdd vss ota
.ends integrator2
