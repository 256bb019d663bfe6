* startup: output common mode of both integrators after power-up from a rail
* ------------------------------------------------------------------------------
* startup.sp    integrator common mode after power-up from a rail
* ------------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

.param rail = {vdd}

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

* input at mid-scale through its source resistance
vin_p    in_p_s   0        0.6
rin_p    in_p_s   inp      1k
vin_n    in_n_s   0        0.6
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

* Three units high and unit 4 high in frame cycles 1, 4, 5, 8, 9 and so on,
* so w returns to zero every four cycles. Power-up falls in cycle 1 of a frame,
* so the first reset comes 23 cycles in.
vt1      t1       0  {vddd}
vt2      t2       0  {vddd}
vt3      t3       0  {vddd}
vt5      t5       0  0
vt6      t6       0  0
vt7      t7       0  0

vi1int   i1_int   0 pwl(
+   0 0  19.800n 0  20.000n {vddd}  41.767n {vddd}  41.967n 0  61.467n 0
+   61.667n {vddd}  83.434n {vddd}  83.634n 0  103.134n 0  103.334n {vddd}  125.101n {vddd}
+   125.301n 0  144.801n 0  145.001n {vddd}  166.768n {vddd}  166.968n 0  186.468n 0
+   186.668n {vddd}  208.435n {vddd}  208.635n 0  228.135n 0  228.335n {vddd}  250.102n {vddd}
+   250.302n 0  269.802n 0  270.002n {vddd}  291.769n {vddd}  291.969n 0  311.469n 0
+   311.669n {vddd}  333.436n {vddd}  333.636n 0  353.136n 0  353.336n {vddd}  375.103n {vddd}
+   375.303n 0  394.803n 0  395.003n {vddd}  416.770n {vddd}  416.970n 0  436.470n 0
+   436.670n {vddd}  458.437n {vddd}  458.637n 0  478.137n 0  478.337n {vddd}  500.104n {vddd}
+   500.304n 0  519.804n 0  520.004n {vddd}  541.771n {vddd}  541.971n 0  561.471n 0
+   561.671n {vddd}  583.438n {vddd}  583.638n 0  603.138n 0  603.338n {vddd}  625.105n {vddd}
+   625.305n 0  644.805n 0  645.005n {vddd}  666.772n {vddd}  666.972n 0  686.472n 0
+   686.672n {vddd}  708.439n {vddd}  708.639n 0  728.139n 0  728.339n {vddd}  750.106n {vddd}
+   750.306n 0  769.806n 0  770.006n {vddd}  791.773n {vddd}  791.973n 0  811.473n 0
+   811.673n {vddd}  833.440n {vddd}  833.640n 0  1019.808n 0  1020.008n {vddd}  1041.775n {vddd}
+   1041.975n 0  1061.475n 0  1061.675n {vddd}  1083.442n {vddd}  1083.642n 0  1103.142n 0
+   1103.342n {vddd}  1125.109n {vddd}  1125.309n 0  1144.809n 0  1145.009n {vddd}  1166.776n {vddd}
+   1166.976n 0  1186.476n 0  1186.676n {vddd}  1208.443n {vddd}  1208.643n 0  1228.143n 0
+   1228.343n {vddd}  1250.110n {vddd}  1250.310n 0  1269.810n 0  1270.010n {vddd}  1291.777n {vddd}
+   1291.977n 0  1311.477n 0  1311.677n {vddd}  1333.444n {vddd}  1333.644n 0  1353.144n 0
+   1353.344n {vddd}  1375.111n {vddd}  1375.311n 0  1394.811n 0  1395.011n {vddd}  1416.778n {vddd}
+   1416.978n 0  1436.478n 0  1436.678n {vddd}  1458.445n {vddd}  1458.645n 0  1478.145n 0
+   1478.345n {vddd}  1500.112n {vddd}  1500.312n 0  1519.812n 0  1520.012n {vddd}  1541.779n {vddd}
+   1541.979n 0  1561.479n 0  1561.679n {vddd}  1583.446n {vddd}  1583.646n 0  1603.146n 0
+   1603.346n {vddd}  1625.113n {vddd}  1625.313n 0  1644.813n 0  1645.013n {vddd}  1666.780n {vddd}
+   1666.980n 0)
vi1intb  i1_intb  0 pwl(
+   0 {vddd}  19.800n {vddd}  20.000n 0  41.767n 0  41.967n {vddd}  61.467n {vddd}
+   61.667n 0  83.434n 0  83.634n {vddd}  103.134n {vddd}  103.334n 0  125.101n 0
+   125.301n {vddd}  144.801n {vddd}  145.001n 0  166.768n 0  166.968n {vddd}  186.468n {vddd}
+   186.668n 0  208.435n 0  208.635n {vddd}  228.135n {vddd}  228.335n 0  250.102n 0
+   250.302n {vddd}  269.802n {vddd}  270.002n 0  291.769n 0  291.969n {vddd}  311.469n {vddd}
+   311.669n 0  333.436n 0  333.636n {vddd}  353.136n {vddd}  353.336n 0  375.103n 0
+   375.303n {vddd}  394.803n {vddd}  395.003n 0  416.770n 0  416.970n {vddd}  436.470n {vddd}
+   436.670n 0  458.437n 0  458.637n {vddd}  478.137n {vddd}  478.337n 0  500.104n 0
+   500.304n {vddd}  519.804n {vddd}  520.004n 0  541.771n 0  541.971n {vddd}  561.471n {vddd}
+   561.671n 0  583.438n 0  583.638n {vddd}  603.138n {vddd}  603.338n 0  625.105n 0
+   625.305n {vddd}  644.805n {vddd}  645.005n 0  666.772n 0  666.972n {vddd}  686.472n {vddd}
+   686.672n 0  708.439n 0  708.639n {vddd}  728.139n {vddd}  728.339n 0  750.106n 0
+   750.306n {vddd}  769.806n {vddd}  770.006n 0  791.773n 0  791.973n {vddd}  811.473n {vddd}
+   811.673n 0  833.440n 0  833.640n {vddd}  1019.808n {vddd}  1020.008n 0  1041.775n 0
+   1041.975n {vddd}  1061.475n {vddd}  1061.675n 0  1083.442n 0  1083.642n {vddd}  1103.142n {vddd}
+   1103.342n 0  1125.109n 0  1125.309n {vddd}  1144.809n {vddd}  1145.009n 0  1166.776n 0
+   1166.976n {vddd}  1186.476n {vddd}  1186.676n 0  1208.443n 0  1208.643n {vddd}  1228.143n {vddd}
+   1228.343n 0  1250.110n 0  1250.310n {vddd}  1269.810n {vddd}  1270.010n 0  1291.777n 0
+   1291.977n {vddd}  1311.477n {vddd}  1311.677n 0  1333.444n 0  1333.644n {vddd}  1353.144n {vddd}
+   1353.344n 0  1375.111n 0  1375.311n {vddd}  1394.811n {vddd}  1395.011n 0  1416.778n 0
+   1416.978n {vddd}  1436.478n {vddd}  1436.678n 0  1458.445n 0  1458.645n {vddd}  1478.145n {vddd}
+   1478.345n 0  1500.112n 0  1500.312n {vddd}  1519.812n {vddd}  1520.012n 0  1541.779n 0
+   1541.979n {vddd}  1561.479n {vddd}  1561.679n 0  1583.446n 0  1583.646n {vddd}  1603.146n {vddd}
+   1603.346n 0  1625.113n 0  1625.313n {vddd}  1644.813n {vddd}  1645.013n 0  1666.780n 0
+   1666.980n {vddd})
vi1rx    i1_rx    0 pwl(
+   0 0  959.141n 0  959.341n {vddd}  977.441n {vddd}  977.641n 0  978.141n 0
+   978.341n {vddd}  1000.108n {vddd}  1000.308n 0)
vi1rxb   i1_rxb   0 pwl(
+   0 {vddd}  959.141n {vddd}  959.341n 0  977.441n 0  977.641n {vddd}  978.141n {vddd}
+   978.341n 0  1000.108n 0  1000.308n {vddd})
vi1ro    i1_ro    0 pwl(
+   0 0  958.441n 0  958.641n {vddd}  1000.208n {vddd}  1000.408n 0)
vi1rob   i1_rob   0 pwl(
+   0 {vddd}  958.441n {vddd}  958.641n 0  1000.208n 0  1000.408n {vddd})
vi2int   i2_int   0 pwl(
+   0 0  19.800n 0  20.000n {vddd}  41.767n {vddd}  41.967n 0  61.467n 0
+   61.667n {vddd}  83.434n {vddd}  83.634n 0  103.134n 0  103.334n {vddd}  125.101n {vddd}
+   125.301n 0  144.801n 0  145.001n {vddd}  166.768n {vddd}  166.968n 0  186.468n 0
+   186.668n {vddd}  208.435n {vddd}  208.635n 0  228.135n 0  228.335n {vddd}  250.102n {vddd}
+   250.302n 0  269.802n 0  270.002n {vddd}  291.769n {vddd}  291.969n 0  311.469n 0
+   311.669n {vddd}  333.436n {vddd}  333.636n 0  353.136n 0  353.336n {vddd}  375.103n {vddd}
+   375.303n 0  394.803n 0  395.003n {vddd}  416.770n {vddd}  416.970n 0  436.470n 0
+   436.670n {vddd}  458.437n {vddd}  458.637n 0  478.137n 0  478.337n {vddd}  500.104n {vddd}
+   500.304n 0  519.804n 0  520.004n {vddd}  541.771n {vddd}  541.971n 0  561.471n 0
+   561.671n {vddd}  583.438n {vddd}  583.638n 0  603.138n 0  603.338n {vddd}  625.105n {vddd}
+   625.305n 0  644.805n 0  645.005n {vddd}  666.772n {vddd}  666.972n 0  686.472n 0
+   686.672n {vddd}  708.439n {vddd}  708.639n 0  728.139n 0  728.339n {vddd}  750.106n {vddd}
+   750.306n 0  769.806n 0  770.006n {vddd}  791.773n {vddd}  791.973n 0  811.473n 0
+   811.673n {vddd}  833.440n {vddd}  833.640n 0  853.140n 0  853.340n {vddd}  875.107n {vddd}
+   875.307n 0  978.141n 0  978.341n {vddd}  1000.108n {vddd}  1000.308n 0  1019.808n 0
+   1020.008n {vddd}  1041.775n {vddd}  1041.975n 0  1061.475n 0  1061.675n {vddd}  1083.442n {vddd}
+   1083.642n 0  1103.142n 0  1103.342n {vddd}  1125.109n {vddd}  1125.309n 0  1144.809n 0
+   1145.009n {vddd}  1166.776n {vddd}  1166.976n 0  1186.476n 0  1186.676n {vddd}  1208.443n {vddd}
+   1208.643n 0  1228.143n 0  1228.343n {vddd}  1250.110n {vddd}  1250.310n 0  1269.810n 0
+   1270.010n {vddd}  1291.777n {vddd}  1291.977n 0  1311.477n 0  1311.677n {vddd}  1333.444n {vddd}
+   1333.644n 0  1353.144n 0  1353.344n {vddd}  1375.111n {vddd}  1375.311n 0  1394.811n 0
+   1395.011n {vddd}  1416.778n {vddd}  1416.978n 0  1436.478n 0  1436.678n {vddd}  1458.445n {vddd}
+   1458.645n 0  1478.145n 0  1478.345n {vddd}  1500.112n {vddd}  1500.312n 0  1519.812n 0
+   1520.012n {vddd}  1541.779n {vddd}  1541.979n 0  1561.479n 0  1561.679n {vddd}  1583.446n {vddd}
+   1583.646n 0  1603.146n 0  1603.346n {vddd}  1625.113n {vddd}  1625.313n 0  1644.813n 0
+   1645.013n {vddd}  1666.780n {vddd}  1666.980n 0)
vi2intb  i2_intb  0 pwl(
+   0 {vddd}  19.800n {vddd}  20.000n 0  41.767n 0  41.967n {vddd}  61.467n {vddd}
+   61.667n 0  83.434n 0  83.634n {vddd}  103.134n {vddd}  103.334n 0  125.101n 0
+   125.301n {vddd}  144.801n {vddd}  145.001n 0  166.768n 0  166.968n {vddd}  186.468n {vddd}
+   186.668n 0  208.435n 0  208.635n {vddd}  228.135n {vddd}  228.335n 0  250.102n 0
+   250.302n {vddd}  269.802n {vddd}  270.002n 0  291.769n 0  291.969n {vddd}  311.469n {vddd}
+   311.669n 0  333.436n 0  333.636n {vddd}  353.136n {vddd}  353.336n 0  375.103n 0
+   375.303n {vddd}  394.803n {vddd}  395.003n 0  416.770n 0  416.970n {vddd}  436.470n {vddd}
+   436.670n 0  458.437n 0  458.637n {vddd}  478.137n {vddd}  478.337n 0  500.104n 0
+   500.304n {vddd}  519.804n {vddd}  520.004n 0  541.771n 0  541.971n {vddd}  561.471n {vddd}
+   561.671n 0  583.438n 0  583.638n {vddd}  603.138n {vddd}  603.338n 0  625.105n 0
+   625.305n {vddd}  644.805n {vddd}  645.005n 0  666.772n 0  666.972n {vddd}  686.472n {vddd}
+   686.672n 0  708.439n 0  708.639n {vddd}  728.139n {vddd}  728.339n 0  750.106n 0
+   750.306n {vddd}  769.806n {vddd}  770.006n 0  791.773n 0  791.973n {vddd}  811.473n {vddd}
+   811.673n 0  833.440n 0  833.640n {vddd}  853.140n {vddd}  853.340n 0  875.107n 0
+   875.307n {vddd}  978.141n {vddd}  978.341n 0  1000.108n 0  1000.308n {vddd}  1019.808n {vddd}
+   1020.008n 0  1041.775n 0  1041.975n {vddd}  1061.475n {vddd}  1061.675n 0  1083.442n 0
+   1083.642n {vddd}  1103.142n {vddd}  1103.342n 0  1125.109n 0  1125.309n {vddd}  1144.809n {vddd}
+   1145.009n 0  1166.776n 0  1166.976n {vddd}  1186.476n {vddd}  1186.676n 0  1208.443n 0
+   1208.643n {vddd}  1228.143n {vddd}  1228.343n 0  1250.110n 0  1250.310n {vddd}  1269.810n {vddd}
+   1270.010n 0  1291.777n 0  1291.977n {vddd}  1311.477n {vddd}  1311.677n 0  1333.444n 0
+   1333.644n {vddd}  1353.144n {vddd}  1353.344n 0  1375.111n 0  1375.311n {vddd}  1394.811n {vddd}
+   1395.011n 0  1416.778n 0  1416.978n {vddd}  1436.478n {vddd}  1436.678n 0  1458.445n 0
+   1458.645n {vddd}  1478.145n {vddd}  1478.345n 0  1500.112n 0  1500.312n {vddd}  1519.812n {vddd}
+   1520.012n 0  1541.779n 0  1541.979n {vddd}  1561.479n {vddd}  1561.679n 0  1583.446n 0
+   1583.646n {vddd}  1603.146n {vddd}  1603.346n 0  1625.113n 0  1625.313n {vddd}  1644.813n {vddd}
+   1645.013n 0  1666.780n 0  1666.980n {vddd})
vff1in   ff1_in   0 pwl(
+   0 {vddd}  833.440n {vddd}  833.640n 0  978.141n 0  978.341n {vddd})
vff1inb  ff1_inb  0 pwl(
+   0 0  833.440n 0  833.640n {vddd}  978.141n {vddd}  978.341n 0)
vff1vcm  ff1_vcm  0 pwl(
+   0 0  833.440n 0  833.640n {vddd}  958.441n {vddd}  958.641n 0  959.141n 0
+   959.341n {vddd}  977.641n {vddd}  977.841n 0)
vff1vcmb ff1_vcmb 0 pwl(
+   0 {vddd}  833.440n {vddd}  833.640n 0  958.441n 0  958.641n {vddd}  959.141n {vddd}
+   959.341n 0  977.641n 0  977.841n {vddd})
vff2w    ff2_w    0 pwl(
+   0 {vddd}  833.440n {vddd}  833.640n 0  958.441n 0  958.641n {vddd})
vff2wb   ff2_wb   0 pwl(
+   0 0  833.440n 0  833.640n {vddd}  958.441n {vddd}  958.641n 0)
vff2vcm  ff2_vcm  0 pwl(
+   0 0  833.440n 0  833.640n {vddd}  958.441n {vddd}  958.641n 0)
vff2vcmb ff2_vcmb 0 pwl(
+   0 {vddd}  833.440n {vddd}  833.640n 0  958.441n 0  958.641n {vddd})
vi2rx    i2_rx    0 pwl(
+   0 0  959.141n 0  959.341n {vddd}  977.441n {vddd}  977.641n 0)
vi2rxb   i2_rxb   0 pwl(
+   0 {vddd}  959.141n {vddd}  959.341n 0  977.441n 0  977.641n {vddd})
vi2ro    i2_ro    0 pwl(
+   0 0  959.141n 0  959.341n {vddd}  977.641n {vddd}  977.841n 0)
vi2rob   i2_rob   0 pwl(
+   0 {vddd}  959.141n {vddd}  959.341n 0  977.641n 0  977.841n {vddd})
vt4      t4       0 pwl(
+   0 0  0.500n 0  0.700n {vddd}  42.167n {vddd}  42.367n 0  125.501n 0
+   125.701n {vddd}  208.835n {vddd}  209.035n 0  292.169n 0  292.369n {vddd}  375.503n {vddd}
+   375.703n 0  458.837n 0  459.037n {vddd}  542.171n {vddd}  542.371n 0  625.505n 0
+   625.705n {vddd}  708.839n {vddd}  709.039n 0  792.173n 0  792.373n {vddd}  833.840n {vddd}
+   834.040n 0  1000.508n 0  1000.708n {vddd}  1042.175n {vddd}  1042.375n 0  1125.509n 0
+   1125.709n {vddd}  1208.843n {vddd}  1209.043n 0  1292.177n 0  1292.377n {vddd}  1375.511n {vddd}
+   1375.711n 0  1458.845n 0  1459.045n {vddd}  1542.179n {vddd}  1542.379n 0  1625.513n 0
+   1625.713n {vddd})

* ==============================================================================
* Integrators and flash load
* ==============================================================================

xint1    inp inn vrefp vrefn vcm vcmi wp wn t1 t2 t3 t4 t5 t6 t7
+        phi1 phi1b phi2d phi1e phi1eb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+        phi1 phi1b phi2 phi2b bias_ota1 vdd vddd 0 integrator1
xint2    inp inn wp wn vcm vcmi yp yn phi1 phi1b phi1e phi1eb phi2 phi2b
+        i2_int i2_intb ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+        i2_rx i2_rxb i2_ro i2_rob phi1 phi1b phi2 phi2b bias_ota2 vdd 0 integrator2
xflashp  vcmi flashp cap_cmim w=27u l=27u m=1
xflashn  vcmi flashn cap_cmim w=27u l=27u m=1
xfyp     flashp yp   phi1  phi1b  vdd 0 switch m=4
xfyn     flashn yn   phi1  phi1b  vdd 0 switch m=4
xfcp     flashp vcm  phi2d phi2db vdd 0 switch m=4
xfcn     flashn vcm  phi2d phi2db vdd 0 switch m=4

* outputs, summing nodes and CMFB lines start at one rail, every other node at
* ground (uic)
.ic v(wp)={rail} v(wn)={rail} v(yp)={rail} v(yn)={rail}
+   v(xint1.sump)={rail} v(xint1.sumn)={rail} v(xint2.sump)={rail} v(xint2.sumn)={rail}
+   v(xint1.xota.vcmfb)={rail} v(xint1.xota.botp)={rail} v(xint1.xota.botn)={rail}
+   v(xint1.xota.refp)={rail} v(xint1.xota.refn)={rail}
+   v(xint2.xota.vcmfb)={rail} v(xint2.xota.botp)={rail} v(xint2.xota.botn)={rail}
+   v(xint2.xota.refp)={rail} v(xint2.xota.refn)={rail}

.control
save wp wn yp yn vcm

* outputs from the upper rail
tran 0.05n 1666.8n 0 1n uic
let cm1 = 1e3 * abs((v(wp) + v(wn)) / 2 - v(vcm))
let cm2 = 1e3 * abs((v(yp) + v(yn)) / 2 - v(vcm))
meas tran int1_high find cm1 at=1666.78e-9
meas tran int2_high find cm2 at=1666.78e-9

* outputs from ground
alterparam rail = 0
reset
tran 0.05n 1666.8n 0 1n uic
let cm1 = 1e3 * abs((v(wp) + v(wn)) / 2 - v(vcm))
let cm2 = 1e3 * abs((v(yp) + v(yn)) / 2 - v(vcm))
meas tran int1_low find cm1 at=1666.78e-9
meas tran int2_low find cm2 at=1666.78e-9

let int1_cm = max(tran1.int1_high, int1_low)
let int2_cm = max(tran1.int2_high, int2_low)
echo "int1_cm_mv = $&int1_cm"
echo "int2_cm_mv = $&int2_cm"
.endc
.end
