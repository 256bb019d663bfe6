* dac_timing: DAC unit switching on a slow flash decision
* ------------------------------------------------------------------------------
* dac_timing.sp    w error from a 0.5 mV decision against a fast one
* ------------------------------------------------------------------------------

.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/flash_slice.spice
.include $ROOT/spice/flash.spice

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

vsupply  supply   0        {vdd}
rsupply  supply   vdd      1
vdigital digital  0        {vddd}
rdigital digital  vddd     1
vrefp_s  refp_s   0        1.0
rrefp    refp_s   vrefp    10
xdrefp   vrefp    0        cap_cmim w=70u l=70u m=3
vrefn_s  refn_s   0        0.2
rrefn    refn_s   vrefn    10
xdrefn   vrefn    0        cap_cmim w=70u l=70u m=3
vcm_s    cm_s     0        0.6
rcm      cm_s     vcm      10
xdcm     vcm      0        cap_cmim w=70u l=70u m=3
iref     vdd      ibias    10u
rref     vdd      ibias    10meg
xbias    ibias vcmi bias_ota1 bias_ota2 bias_p vdd 0 bias

* u = 0 through the source resistance
vin_p    in_p_s   0        0.6
rin_p    in_p_s   inp      1k
vin_n    in_n_s   0        0.6
rin_n    in_n_s   inn      1k

* ==============================================================================
* Clock, phases and controls
* ==============================================================================

vclk     clk_s    0  pulse(0 {vddd} 20.833n 0.2n 0.2n 18.8n 41.667n)
rclk     clk_s    clk      50
vzero    zero_s   0        0
rzero    zero_s   zero     1k
xclock   clk phi1 phi1e phi2 phi2d strobe vddd 0 clock_gen
xdriver  phi1 phi1e phi2 phi2d zero zero zero zero zero zero zero
+ i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb i2_rx i2_rxb i2_ro i2_rob
+ cf1 cf1b cf2 cf2b dac_phi1 dac_phi1b dac_phi2d mode_c mode_r mode_u mode_d vddd 0 switch_driver

* ==============================================================================
* Slice j = 0 deciding on y, and the first integrator
* ==============================================================================

* y is -20 mV in the first decision and {overdrive} above the ideal threshold in
* the second, so the unit that the slice drives swings the other way on a slow
* decision.
.param overdrive=0.5m
vyp      yp_s     0  pwl(0 0.59 70n 0.59 71n {0.6 + overdrive / 2})
ryp      yp_s     yp       1k
vyn      yn_s     0  pwl(0 0.61 70n 0.61 71n {0.6 - overdrive / 2})
ryn      yn_s     yn       1k
xlines   mode_c mode_r mode_u mode_d phi2d
+ c_lo c_hi r_lo r_hi u_lo u_hi d_lo d_hi vrefp vrefn vddd 0 ref_lines
xslice   yp yn vcm vcmi phi1 phi2 phi2d strobe c_lo c_hi r_lo r_hi u_lo u_hi d_lo d_hi
+ vrefn bias_p t4 vdd vddd 0 flash_slice_p0

* the other six units fixed, three high
xint1    inp inn vrefp vrefn vcm vcmi wp wn vddd vddd vddd t4 0 0 0
+ dac_phi1 dac_phi1b dac_phi2d i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ cf1 cf1b cf2 cf2b bias_ota1 vdd vddd 0 integrator1

* the second integrator's sampling and feed-forward capacitors as the load
xloadp   wp       0  cap_cmim w=18u l=18u m=2
xloadn   wn       0  cap_cmim w=18u l=18u m=2

.ic v(wp)=0.6 v(wn)=0.6 v(xint1.sump)=0.32 v(xint1.sumn)=0.32 v(vcmi)=0.32
+ v(xint1.xota.vcmfb)=0.317 v(xint1.xota.botp)=0.317 v(xint1.xota.botn)=0.317
+ v(xint1.xota.vbnr)=0.317 v(xint1.xota.refp)=0.6 v(xint1.xota.refn)=0.6

* ==============================================================================
* Runs
* ==============================================================================

* The slice's own trip point is found first, by bisection over 8 runs from
* -8 mV to +8 mV at y (to 62.5 uV), so that 0.5 mV past it is a slow decision
* at every corner: the slice's offset may exceed 0.5 mV. The latch holds each decision
* to the end of the cycle, where it is read. Then the DAC runs on a decision
* 0.5 mV past the trip point and on one 50 mV past it. The second phase 2 ends
* at about 104.6 ns; w is read just before.
.csparam half = {vddd / 2}

.control
save wp wn t4 strobe dac_phi2d
let low = -8m
let high = 8m
repeat 8
  let middle = (low + high) / 2
  alterparam overdrive = $&middle
  reset
  tran 0.2n 104.4n 0 0.2n uic
  meas tran decided find v(t4) at=104n
  if decided > half
    let high = middle
  else
    let low = middle
  end
end
let trip_mv = 1e3 * high
echo "trip_mv = $&trip_mv"

let slow_drive = high + 0.5m
alterparam overdrive = $&slow_drive
reset
tran 0.2n 104.4n 0 0.2n uic
let w = v(wp) - v(wn)
meas tran w_slow find w at=104.3n
meas tran decided_s when v(t4)=$&half rise=1 td=80n
meas tran strobe_s when v(strobe)=$&half rise=1 td=80n
meas tran phi2d_s when v(dac_phi2d)=$&half rise=1 td=80n
let decision_ns = 1e9 * (decided_s - strobe_s)
let margin_ns = 1e9 * (phi2d_s - decided_s)
set slow = "$&w_slow"
set decision = "$&decision_ns"
set margin = "$&margin_ns"

let fast_drive = high + 50m
alterparam overdrive = $&fast_drive
reset
tran 0.2n 104.4n 0 0.2n uic
let w = v(wp) - v(wn)
meas tran w_fast find w at=104.3n
let w_error_uv = 1e6 * ($slow - w_fast)
echo "w_error_uv = $&w_error_uv"
echo "decision_ns = $decision"
echo "margin_ns = $margin"
.endc
.end
