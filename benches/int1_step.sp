* int1_step: first-integrator settling after a full-scale-sized step
* ------------------------------------------------------------------------------
* int1_step.sp    first-integrator settling after a large step
* ------------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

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
xbias    ibias vcmi bias_ota1 bias_ota2 bias_p vdd 0 bias

* +0.9 FS through the source resistance, against d = -1/7 below, so w steps by
* about 0.42 V
vin_p    in_p_s   0        0.96
rin_p    in_p_s   inp      1k
vin_n    in_n_s   0        0.24
rin_n    in_n_s   inn      1k

* ==============================================================================
* Phases and controls
* ==============================================================================

vphi1    phi1     0  pulse(0 {vddd} 0.8n 0.2n 0.2n 18.3n 41.667n)
vphi1b   phi1b    0  pulse({vddd} 0 0.8n 0.2n 0.2n 18.3n 41.667n)
vphi1e   phi1e    0  pulse(0 {vddd} 0.8n 0.2n 0.2n 18.1n 41.667n)
vphi1eb  phi1eb   0  pulse({vddd} 0 0.8n 0.2n 0.2n 18.1n 41.667n)
vphi2    phi2     0  pulse(0 {vddd} 19.8n 0.2n 0.2n 21.767n 41.667n)
vphi2b   phi2b    0  pulse({vddd} 0 19.8n 0.2n 0.2n 21.767n 41.667n)
vphi2d   phi2d    0  pulse(0 {vddd} 22.1n 0.2n 0.2n 19.667n 41.667n)
vphi2db  phi2db   0  pulse({vddd} 0 22.1n 0.2n 0.2n 19.667n 41.667n)

* three units high
vt1      t1       0  {vddd}
vt2      t2       0  {vddd}
vt3      t3       0  {vddd}
vt4      t4       0  0
vt5      t5       0  0
vt6      t6       0  0
vt7      t7       0  0

vff2w    ff2_w    0  {vddd}
vff2wb   ff2_wb   0  0
vff2vcm  ff2_vcm  0  0
vff2vcmb ff2_vcmb 0  {vddd}

* reset in cycles 0 and 1, integration in cycle 2
vi1int   i1_int   0 pwl(0 0 103.134n 0 103.334n {vddd} 125.101n {vddd} 125.301n 0)
vi1intb  i1_intb  0 pwl(0 {vddd} 103.134n {vddd} 103.334n 0 125.101n 0 125.301n {vddd})
vi1rx    i1_rx    0 pwl(0 {vddd} 83.434n {vddd} 83.634n 0)
vi1rxb   i1_rxb   0 pwl(0 0 83.434n 0 83.634n {vddd})
vi1ro    i1_ro    0 pwl(0 {vddd} 83.634n {vddd} 83.834n 0)
vi1rob   i1_rob   0 pwl(0 0 83.634n 0 83.834n {vddd})
vi2rx    i2_rx    0 pwl(0 {vddd} 19.100n {vddd} 19.300n 0 42.467n 0 42.667n {vddd} 60.767n {vddd} 60.967n 0)
vi2rxb   i2_rxb   0 pwl(0 0 19.100n 0 19.300n {vddd} 42.467n {vddd} 42.667n 0 60.767n 0 60.967n {vddd})
vi2ro    i2_ro    0 pwl(0 {vddd} 19.300n {vddd} 19.500n 0 42.467n 0 42.667n {vddd} 60.967n {vddd} 61.167n 0)
vi2rob   i2_rob   0 pwl(0 0 19.300n 0 19.500n {vddd} 42.467n {vddd} 42.667n 0 60.967n 0 61.167n {vddd})
vff1in   ff1_in   0 pwl(0 0 19.800n 0 20.000n {vddd} 41.767n {vddd} 41.967n 0 61.467n 0 61.667n {vddd})
vff1inb  ff1_inb  0 pwl(0 {vddd} 19.800n {vddd} 20.000n 0 41.767n 0 41.967n {vddd} 61.467n {vddd} 61.667n 0)
vff1vcm  ff1_vcm  0 pwl(0 {vddd} 19.300n {vddd} 19.500n 0 42.467n 0 42.667n {vddd} 60.967n {vddd} 61.167n 0)
vff1vcmb ff1_vcmb 0 pwl(0 0 19.300n 0 19.500n {vddd} 42.467n {vddd} 42.667n 0 60.967n 0 61.167n {vddd})


* ==============================================================================
* Integrators and flash load
* ==============================================================================

xint1    inp inn vrefp vrefn vcm vcmi wp wn t1 t2 t3 t4 t5 t6 t7
+        phi1 phi1b phi2d phi1e phi1eb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+        phi1 phi1b phi2 phi2b bias_ota1 vdd vddd 0 integrator1
xint2    inp inn wp wn vcm vcmi yp yn phi1 phi1b phi1e phi1eb phi2 phi2b
+        phi2 phi2b ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+        i2_rx i2_rxb i2_ro i2_rob phi1 phi1b phi2 phi2b bias_ota2 vdd 0 integrator2
xflashp  vcmi flashp cap_cmim w=27u l=27u m=1
xflashn  vcmi flashn cap_cmim w=27u l=27u m=1
xfyp     flashp yp   phi1  phi1b  vdd 0 switch m=4
xfyn     flashn yn   phi1  phi1b  vdd 0 switch m=4
xfcp     flashp vcm  phi2d phi2db vdd 0 switch m=4
xfcn     flashn vcm  phi2d phi2db vdd 0 switch m=4

* ==============================================================================
* DC values of floating nodes (instrumentation only)
* ==============================================================================
* The CMFB lines and refresh capacitors start from their refreshed values.
* With 10 Mohm the paths act on the operating point alone.

bfb1     fb1 0 v = v(xint1.xota.vbnr) + 0.5*(v(wp) + v(wn)) - v(vcm)
rfb1     fb1 xint1.xota.vcmfb  10meg
bfb2     fb2 0 v = v(xint2.xota.vbnr) + 0.5*(v(yp) + v(yn)) - v(vcm)
rfb2     fb2 xint2.xota.vcmfb  10meg
rb1p     xint1.xota.botp xint1.xota.vbnr 10meg
rb1n     xint1.xota.botn xint1.xota.vbnr 10meg
rr1p     xint1.xota.refp vcm   10meg
rr1n     xint1.xota.refn vcm   10meg
rb2p     xint2.xota.botp xint2.xota.vbnr 10meg
rb2n     xint2.xota.botn xint2.xota.vbnr 10meg
rr2p     xint2.xota.refp vcm   10meg
rr2n     xint2.xota.refn vcm   10meg

.control
save wp wn
tran 0.01n 126n 0 0.05n

* settling of w after phi2d rises in cycle 2 (105.534 ns)
let w = v(wp) - v(wn)
let t_start = 105.534e-9
meas tran w_before find w at=105.2e-9
meas tran w_after find w at=125.1e-9
let tolerance = 1e-3 * abs(w_after - w_before)
let error = abs(w - w_after) - tolerance
meas tran t_settled when error=0 cross=last from=105.534e-9 to=125.1e-9
let settle = (t_settled - t_start) * 1e9
let step = w_after - w_before

echo "settle_ns = $&settle"
echo "step_v = $&step"
.endc
.end
