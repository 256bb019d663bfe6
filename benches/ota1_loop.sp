* ota1_loop: OTA1 gain and first-integrator loop margin in both phases
* ------------------------------------------------------------------------------
* ota1_loop.sp    OTA1 gain and first-integrator loop margin
* ------------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* phase held for each AC run (1 or 2), and the injection in use
.param phase = 2
.param vac   = 0.5
.param iac   = 0
.param on1   = {phase == 1 ? vddd : 0}
.param on2   = {phase == 2 ? vddd : 0}

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vsupply  supply   0        {vdd}
rsupply  supply   vdd      1
vdigital digital  0        {vddd}
rdigital digital  vddd     1

vrefp_s  refp_s   0        1.0
rrefp    refp_s   vrefp    10
crefp    vrefp    0        20p
vrefn_s  refn_s   0        0.2
rrefn    refn_s   vrefn    10
crefn    vrefn    0        20p
vcm_s    cm_s     0        0.6
rcm      cm_s     vcm      10
ccm      vcm      0        20p

iref     vdd      ibias    10u
rref     vdd      ibias    10meg
vmbias   vdd      vdd_bias 0
xbias    ibias vcmi bias_ota1 bias_ota2 bias_p vdd_bias 0 bias

* input at mid-scale through its source resistance
vin_p    in_p_s   0        0.6
rin_p    in_p_s   inp      1k
vin_n    in_n_s   0        0.6
rin_n    in_n_s   inn      1k

* ==============================================================================
* Static phases
* ==============================================================================

vphi1    phi1     0  {on1}
vphi1b   phi1b    0  {vddd - on1}
vphi2d   phi2d    0  {on2}
vcf1     cf1      0  {on1}
vcf1b    cf1b     0  {vddd - on1}
vcf2     cf2      0  {on2}
vcf2b    cf2b     0  {vddd - on2}

* four of seven units high
vt1      t1       0  {vddd}
vt2      t2       0  {vddd}
vt3      t3       0  {vddd}
vt4      t4       0  {vddd}
vt5      t5       0  0
vt6      t6       0  0
vt7      t7       0  0

vi1top   i1_top   0  {on1}
vi1topb  i1_topb  0  {vddd - on1}
vi1int   i1_int   0  {on2}
vi1intb  i1_intb  0  {vddd - on2}
vi1rx    i1_rx    0  0
vi1rxb   i1_rxb   0  {vddd}
vi1ro    i1_ro    0  0
vi1rob   i1_rob   0  {vddd}

vi2smp   i2_smp   0  {on1}
vi2smpb  i2_smpb  0  {vddd - on1}
vi2top   i2_top   0  {on1}
vi2topb  i2_topb  0  {vddd - on1}
vi2vcm   i2_vcm   0  {on2}
vi2vcmb  i2_vcmb  0  {vddd - on2}
vi2int   i2_int   0  {on2}
vi2intb  i2_intb  0  {vddd - on2}
vff1in   ff1_in   0  {vddd}
vff1inb  ff1_inb  0  0
vff1vcm  ff1_vcm  0  0
vff1vcmb ff1_vcmb 0  {vddd}
vff2w    ff2_w    0  {vddd}
vff2wb   ff2_wb   0  0
vff2vcm  ff2_vcm  0  0
vff2vcmb ff2_vcmb 0  {vddd}
vi2rx    i2_rx    0  0
vi2rxb   i2_rxb   0  {vddd}
vi2ro    i2_ro    0  0
vi2rob   i2_rob   0  {vddd}

* ==============================================================================
* First integrator, loop broken at the OTA gates
* ==============================================================================

xnet1    inp inn vrefp vrefn vcm vcmi wp wn sump sumn t1 t2 t3 t4 t5 t6 t7
+        phi1 phi1b phi2d i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+        vdd vddd 0 integrator1_core
vbreakp  gatep    sump     dc 0 ac {vac}
vbreakn  gaten    sumn     dc 0 ac {vac} 180
iinjp    0        gatep    dc 0 ac {iac}
iinjn    0        gaten    dc 0 ac {iac} 180
vmota1   vdd      vdd_ota1 0
xota1    gaten gatep wp wn vcmi vcm cf1 cf1b cf2 cf2b bias_ota1 vdd_ota1 0 ota

* ==============================================================================
* Second integrator and flash load
* ==============================================================================
* The flash is one 1.1 pF cap_cmim per side, on y in phase 1 and on vcm in phi2d.

xint2    inp inn wp wn vcm vcmi yp yn i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb
+        i2_int i2_intb ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+        i2_rx i2_rxb i2_ro i2_rob cf1 cf1b cf2 cf2b bias_ota2 vdd 0 integrator2
xflashp  vcmi flashp cap_cmim w=27u l=27u m=1
xflashn  vcmi flashn cap_cmim w=27u l=27u m=1
xfyp     flashp yp   phi1  phi1b vdd 0 switch m=4
xfyn     flashn yn   phi1  phi1b vdd 0 switch m=4
xfcp     flashp vcm  phi2d phi2db vdd 0 switch m=4
xfcn     flashn vcm  phi2d phi2db vdd 0 switch m=4
vphi2db  phi2db   0  {vddd - on2}

* ==============================================================================
* DC values of floating nodes (instrumentation only)
* ==============================================================================
* Summing nodes rest at vcmi. Each CMFB line gets the value its refresh would
* give it (sink reference plus the output common-mode error).

rdcsp    sump              vcmi  10meg
rdcsn    sumn              vcmi  10meg
rdc2p    xint2.sump        vcmi  10meg
rdc2n    xint2.sumn        vcmi  10meg
bfb1     fb1 0 v = v(xota1.vbnr) + 0.5*(v(wp) + v(wn)) - v(vcm)
rfb1     fb1 xota1.vcmfb   10meg
bfb2     fb2 0 v = v(xint2.xota.vbnr) + 0.5*(v(yp) + v(yn)) - v(vcm)
rfb2     fb2 xint2.xota.vcmfb 10meg

.control
save gatep gaten sump sumn wp wn vbreakp#branch vbreakn#branch vmota1#branch vmbias#branch iref vcmi

* supply currents and vcmi at the integrating-phase operating point
op
let ota_current = 1e6 * abs(i(vmota1))
let bias_current = 1e6 * abs(i(vmbias)) + 10
let vcmi_level = v(vcmi)
set ota_ua = $&ota_current
set bias_ua = $&bias_current
set vcmi_v = $&vcmi_level

* The loop gain combines a voltage and a current injection at the same break
* (Middlebrook), because above 100 MHz the OTA gates are not a high enough
* impedance against the summing node for the voltage ratio alone.

* integrating phase
ac dec 20 1 10g
let tv = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))
let open_db = db((v(wp) - v(wn)) / (v(gatep) - v(gaten)))
meas ac gain_open find open_db at=1
alterparam vac = 0
alterparam iac = 0.5
reset
ac dec 20 1 10g
let iy = i(vbreakp) - i(vbreakn)
let ti = iy / (1 - iy)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=ugf_cross

* sampling phase
alterparam phase = 1
alterparam vac = 0.5
alterparam iac = 0
reset
ac dec 20 1 10g
let tv = -(v(sump) - v(sumn)) / (v(gatep) - v(gaten))
alterparam vac = 0
alterparam iac = 0.5
reset
ac dec 20 1 10g
let iy = i(vbreakp) - i(vbreakn)
let ti = iy / (1 - iy)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=ugf_cross

* figures
echo "ota_ua = $ota_ua"
echo "bias_ua = $bias_ua"
echo "vcmi_v = $vcmi_v"
let pm2 = 180 + ac2.phase_cross
let pm1 = 180 + ac4.phase_cross
let pm = min(pm1, pm2)
let ugf2 = ac2.ugf_cross / 1e6
let ugf1 = ac4.ugf_cross / 1e6
echo "gain_db = $&ac1.gain_open"
echo "pm_phase2_deg = $&pm2"
echo "pm_phase1_deg = $&pm1"
echo "ugf_mhz = $&ugf2"
echo "ugf_phase1_mhz = $&ugf1"
echo "pm_deg = $&pm"
.endc
.end
