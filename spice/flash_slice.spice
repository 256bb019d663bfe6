* ------------------------------------------------------------------------------
* flash_slice.spice    one flash slice: threshold generator, comparator, latch
* ------------------------------------------------------------------------------

* Unit bottom plates tp1..tp12 and tn1..tn12 are wired to the reference lines
* by the slice's position in flash.spice.
.subckt flash_slice yp yn vcm vcmi phi1 phi2 phi2d strobe
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12
+ bias_p t vdd vddd vss

xthreshold yp yn vcm vcmi inp inn phi1 phi2 phi2d
+          tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12
+          tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12
+          vddd vss threshold_gen

xcomparator inp inn strobe outp outn bias_p vdd vss comparator

xlatch outn outp t tb vddd vss sr_latch

.ends flash_slice
