* clocks: phase timing of the clock generator and switch driver
* ------------------------------------------------------------------------------
* clocks.sp    phase widths, non-overlap and strobe margin
* ------------------------------------------------------------------------------
* Five clock cycles with the controls of an integrating cycle. Edges are
* taken at vddd/2 in the third cycle (from 85.3 ns), after the latches and
* delay capacitors have settled. ffo rises with the fourth CLK rise and falls
* with the fifth, as the controller moves it, to time the feed-forward
* plates. There a gate line counts as switched once it passes 20 % of vddd
* (NMOS lines) or 80 % (PMOS lines).

* ==============================================================================
* Supply, clock and controls
* ==============================================================================

vdigital digital  0        {vddd}
rdigital digital  vddd     1

vclk     clk_s    0  pulse(0 {vddd} 2n 0.2n 0.2n 19n 41.6667n)
rclk     clk_s    clk      50

* controller outputs through a standard-cell output resistance
vlow     low_s    0        0
rrst     low_s    rst      1k
rpre     low_s    pre      1k
vffo     ffo_s    0  pwl(0 0 127.5n 0 127.6n {vddd} 169.2n {vddd} 169.3n 0)
rffo     ffo_s    ffo      1k
rhold    low_s    hold     1k
rres     low_s    res      1k
rshift   low_s    shift    1k
rup      low_s    up       1k

* ==============================================================================
* Clock generator and switch driver
* ==============================================================================

xclock   clk phi1 phi1e phi2 phi2d strobe vddd 0 clock_gen

xdriver  phi1 phi1e phi2 phi2d rst pre ffo hold res shift up
+ i1_top i1_topb i1_int i1_intb i1_rx i1_rxb i1_ro i1_rob
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
+ i2_rx i2_rxb i2_ro i2_rob cf1 cf1b cf2 cf2b
+ dac_phi1 dac_phi1b dac_phi2d mode_c mode_r mode_u mode_d vddd 0 switch_driver

* ==============================================================================
* Loads
* ==============================================================================

* gate of a switch: NMOS on the drive, PMOS on its complement, channel at vcm
.subckt gates on onb vcm vddd vss wn=1u wp=2u
xn vcm on vcm vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp vcm onb vcm vddd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

.subckt inverter a vddd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp y a vddd vddd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

vcm_s    cm_s     0        0.6
rcm      cm_s     vcm      10
ccm      vcm      0        20p

xgtop    i1_top i1_topb vcm vddd 0 gates wn=8u wp=1u
xgint    i1_int i1_intb vcm vddd 0 gates wn=16u wp=1u
xgrx     i1_rx i1_rxb vcm vddd 0 gates wn=4u wp=1u
xgro     i1_ro i1_rob vcm vddd 0 gates wn=4u wp=8u
xg2smp   i2_smp i2_smpb vcm vddd 0 gates wn=4u wp=8u
xg2top   i2_top i2_topb vcm vddd 0 gates wn=4u wp=8u
xg2vcm   i2_vcm i2_vcmb vcm vddd 0 gates wn=4u wp=8u
xg2int   i2_int i2_intb vcm vddd 0 gates wn=4u wp=8u
xgff1i   ff1_in ff1_inb vcm vddd 0 gates wn=4u wp=8u
xgff1v   ff1_vcm ff1_vcmb vcm vddd 0 gates wn=4u wp=8u
xgff2w   ff2_w ff2_wb vcm vddd 0 gates wn=4u wp=8u
xgff2v   ff2_vcm ff2_vcmb vcm vddd 0 gates wn=4u wp=8u
xg2rx    i2_rx i2_rxb vcm vddd 0 gates wn=4u wp=8u
xg2ro    i2_ro i2_rob vcm vddd 0 gates wn=4u wp=8u
xgcf1    cf1 cf1b vcm vddd 0 gates wn=4u wp=8u
xgcf2    cf2 cf2b vcm vddd 0 gates wn=4u wp=8u

* seven DAC units: input switches 2u/4u per side, a phi2d inverter each
xgdac    dac_phi1 dac_phi1b vcm vddd 0 gates wn=28u wp=56u
xidac    dac_phi2d vddd 0 inverter wn=3.5u wp=7u

* seven flash slices and the reference lines
xiphi1   phi1 vddd 0 inverter wn=3.5u wp=7u
xiphi2   phi2 vddd 0 inverter wn=3.5u wp=3.5u
xiphi2d  phi2d vddd 0 inverter wn=7.5u wp=11u
xistrobe strobe vddd 0 inverter wn=3.5u wp=7u
ximc     mode_c vddd 0 inverter wn=1u wp=1u
ximr     mode_r vddd 0 inverter wn=1u wp=1u
ximu     mode_u vddd 0 inverter wn=1u wp=1u
ximd     mode_d vddd 0 inverter wn=1u wp=1u

* ==============================================================================
* Measurements
* ==============================================================================

.csparam half = {vddd/2}
.csparam low = {0.2*vddd}
.csparam high = {0.8*vddd}

.control
save digital vdigital#branch clk phi1 phi1e phi2 phi2d strobe i1_top i1_topb i1_int i1_intb
+ i2_smp i2_smpb i2_top i2_topb i2_vcm i2_vcmb i2_int i2_intb
+ cf1 cf1b cf2 cf2b dac_phi1 dac_phi1b dac_phi2d
+ ff1_in ff1_inb ff1_vcm ff1_vcmb ff2_w ff2_wb ff2_vcm ff2_vcmb
tran 1n 180n

* clock generator outputs, third cycle
meas tran clk_rise    when v(clk)=half td=84n rise=1
meas tran clk_fall    when v(clk)=half td=84n fall=1
meas tran phi2_fall   when v(phi2)=half td=84n fall=1
meas tran phi2d_fall  when v(phi2d)=half td=84n fall=1
meas tran phi1e_rise  when v(phi1e)=half td=84n rise=1
meas tran phi1_rise   when v(phi1)=half td=84n rise=1
meas tran phi1e_fall  when v(phi1e)=half td=84n fall=1
meas tran phi1_fall   when v(phi1)=half td=84n fall=1
meas tran strobe_rise when v(strobe)=half td=84n rise=1
meas tran phi2_rise   when v(phi2)=half td=60n rise=1
meas tran phi2d_rise  when v(phi2d)=half td=60n rise=1
meas tran phi2_rise3  when v(phi2)=half td=100n rise=1
meas tran phi2d_rise3 when v(phi2d)=half td=100n rise=1

let phi1_width_ns      = (phi1_fall - phi1_rise) * 1e9
let phi2_width_ns      = (phi2_fall - phi2_rise) * 1e9
let phi2d_width_ns     = (phi2d_fall - phi2d_rise) * 1e9
let gap_phi2_phi1e_ns  = (phi1e_rise - phi2_fall) * 1e9
let gap_phi2d_phi1e_ns = (phi1e_rise - phi2d_fall) * 1e9
let gap_phi2d_phi1_ns  = (phi1_rise - phi2d_fall) * 1e9
let gap_phi1e_phi2_ns  = (phi2_rise3 - phi1e_fall) * 1e9
let gap_phi1_phi2_ns   = (phi2_rise3 - phi1_fall) * 1e9
let phi1_after_phi1e_ns = (phi1_fall - phi1e_fall) * 1e9
let strobe_phi2d_ns    = (phi2d_rise3 - strobe_rise) * 1e9
let phi2_delay_ns      = (phi2_fall - clk_rise) * 1e9
let phi1e_delay_ns     = (phi1e_fall - clk_fall) * 1e9
let phi2d_after_phi2_ns = (phi2d_fall - phi2_fall) * 1e9

* switch driver: both gates of one switch open before either of the next closes
meas tran top_off     when v(i1_top)=half td=100n fall=1
meas tran topb_off    when v(i1_topb)=half td=100n rise=1
meas tran int_on      when v(i1_int)=half td=100n rise=1
meas tran intb_on     when v(i1_intb)=half td=100n fall=1
meas tran int_off     when v(i1_int)=half td=84n fall=1
meas tran intb_off    when v(i1_intb)=half td=84n rise=1
meas tran top_on      when v(i1_top)=half td=84n rise=1
meas tran topb_on     when v(i1_topb)=half td=84n fall=1
meas tran smp_off     when v(i2_smp)=half td=100n fall=1
meas tran smpb_off    when v(i2_smpb)=half td=100n rise=1
meas tran vcm_on      when v(i2_vcm)=half td=100n rise=1
meas tran vcmb_on     when v(i2_vcmb)=half td=100n fall=1
meas tran vcm_off     when v(i2_vcm)=half td=84n fall=1
meas tran vcmb_off    when v(i2_vcmb)=half td=84n rise=1
meas tran smp_on      when v(i2_smp)=half td=84n rise=1
meas tran smpb_on     when v(i2_smpb)=half td=84n fall=1
meas tran top2_off    when v(i2_top)=half td=100n fall=1
meas tran top2b_off   when v(i2_topb)=half td=100n rise=1
meas tran int2_on     when v(i2_int)=half td=100n rise=1
meas tran int2b_on    when v(i2_intb)=half td=100n fall=1
meas tran int2_off    when v(i2_int)=half td=84n fall=1
meas tran int2b_off   when v(i2_intb)=half td=84n rise=1
meas tran top2_on     when v(i2_top)=half td=84n rise=1
meas tran top2b_on    when v(i2_topb)=half td=84n fall=1
meas tran cf1_off     when v(cf1)=half td=100n fall=1
meas tran cf1b_off    when v(cf1b)=half td=100n rise=1
meas tran cf2_on      when v(cf2)=half td=100n rise=1
meas tran cf2b_on     when v(cf2b)=half td=100n fall=1
meas tran dac1_off    when v(dac_phi1)=half td=100n fall=1
meas tran dac1b_off   when v(dac_phi1b)=half td=100n rise=1
meas tran dac2d_on    when v(dac_phi2d)=half td=100n rise=1
meas tran dac2d_off   when v(dac_phi2d)=half td=84n fall=1
meas tran dac1_on     when v(dac_phi1)=half td=84n rise=1
meas tran dac1b_on    when v(dac_phi1b)=half td=84n fall=1

let gap_i1_top_int_ns  = (min(int_on, intb_on) - max(top_off, topb_off)) * 1e9
let gap_i1_int_top_ns  = (min(top_on, topb_on) - max(int_off, intb_off)) * 1e9
let gap_i2_smp_vcm_ns  = (min(vcm_on, vcmb_on) - max(smp_off, smpb_off)) * 1e9
let gap_i2_vcm_smp_ns  = (min(smp_on, smpb_on) - max(vcm_off, vcmb_off)) * 1e9
let gap_i2_top_int_ns  = (min(int2_on, int2b_on) - max(top2_off, top2b_off)) * 1e9
let gap_i2_int_top_ns  = (min(top2_on, top2b_on) - max(int2_off, int2b_off)) * 1e9
let gap_cf1_cf2_ns     = (min(cf2_on, cf2b_on) - max(cf1_off, cf1b_off)) * 1e9
let gap_dac_phi1_phi2d_ns = (dac2d_on - max(dac1_off, dac1b_off)) * 1e9
let gap_dac_phi2d_phi1_ns = (min(dac1_on, dac1b_on) - dac2d_off) * 1e9
let top_before_dac_ns  = (min(dac1_off, dac1b_off) - max(top_off, topb_off)) * 1e9
let top2_before_smp_ns = (min(smp_off, smpb_off) - max(top2_off, top2b_off)) * 1e9

* feed-forward plates: both lines of the opening pair off before either line of the closing pair moves
meas tran ff1in_off    when v(ff1_in)=low td=127n fall=1
meas tran ff1inb_off   when v(ff1_inb)=high td=127n rise=1
meas tran ff1vcm_on    when v(ff1_vcm)=low td=127n rise=1
meas tran ff1vcmb_on   when v(ff1_vcmb)=high td=127n fall=1
meas tran ff2w_off     when v(ff2_w)=low td=127n fall=1
meas tran ff2wb_off    when v(ff2_wb)=high td=127n rise=1
meas tran ff2vcm_on    when v(ff2_vcm)=low td=127n rise=1
meas tran ff2vcmb_on   when v(ff2_vcmb)=high td=127n fall=1
meas tran ff2vcm_off   when v(ff2_vcm)=low td=169n fall=1
meas tran ff2vcmb_off  when v(ff2_vcmb)=high td=169n rise=1
meas tran ff2w_on      when v(ff2_w)=low td=169n rise=1
meas tran ff2wb_on     when v(ff2_wb)=high td=169n fall=1
meas tran ff1vcm_off   when v(ff1_vcm)=low td=169n fall=1
meas tran ff1vcmb_off  when v(ff1_vcmb)=high td=169n rise=1
meas tran ff1in_on     when v(ff1_in)=low td=169n rise=1
meas tran ff1inb_on    when v(ff1_inb)=high td=169n fall=1
let gap_ff1_in_vcm_ns  = (min(ff1vcm_on, ff1vcmb_on) - max(ff1in_off, ff1inb_off)) * 1e9
let gap_ff2_w_vcm_ns   = (min(ff2vcm_on, ff2vcmb_on) - max(ff2w_off, ff2wb_off)) * 1e9
let gap_ff2_vcm_w_ns   = (min(ff2w_on, ff2wb_on) - max(ff2vcm_off, ff2vcmb_off)) * 1e9
let gap_ff1_vcm_in_ns  = (min(ff1in_on, ff1inb_on) - max(ff1vcm_off, ff1vcmb_off)) * 1e9

* supply power over the third cycle, loads included
meas tran idd avg i(vdigital) from=85.33n to=127n
let power_uw = -idd * v(digital)[0] * 1e6

echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "phi2d_width_ns = $&phi2d_width_ns"
echo "gap_phi2_phi1e_ns = $&gap_phi2_phi1e_ns"
echo "gap_phi2d_phi1e_ns = $&gap_phi2d_phi1e_ns"
echo "gap_phi2d_phi1_ns = $&gap_phi2d_phi1_ns"
echo "gap_phi1e_phi2_ns = $&gap_phi1e_phi2_ns"
echo "gap_phi1_phi2_ns = $&gap_phi1_phi2_ns"
echo "phi1_after_phi1e_ns = $&phi1_after_phi1e_ns"
echo "strobe_phi2d_ns = $&strobe_phi2d_ns"
echo "phi2_delay_ns = $&phi2_delay_ns"
echo "phi1e_delay_ns = $&phi1e_delay_ns"
echo "phi2d_after_phi2_ns = $&phi2d_after_phi2_ns"
echo "gap_i1_top_int_ns = $&gap_i1_top_int_ns"
echo "gap_i1_int_top_ns = $&gap_i1_int_top_ns"
echo "gap_i2_smp_vcm_ns = $&gap_i2_smp_vcm_ns"
echo "gap_i2_vcm_smp_ns = $&gap_i2_vcm_smp_ns"
echo "gap_i2_top_int_ns = $&gap_i2_top_int_ns"
echo "gap_i2_int_top_ns = $&gap_i2_int_top_ns"
echo "gap_cf1_cf2_ns = $&gap_cf1_cf2_ns"
echo "gap_dac_phi1_phi2d_ns = $&gap_dac_phi1_phi2d_ns"
echo "gap_dac_phi2d_phi1_ns = $&gap_dac_phi2d_phi1_ns"
echo "top_before_dac_ns = $&top_before_dac_ns"
echo "top2_before_smp_ns = $&top2_before_smp_ns"
echo "gap_ff1_in_vcm_ns = $&gap_ff1_in_vcm_ns"
echo "gap_ff2_w_vcm_ns = $&gap_ff2_w_vcm_ns"
echo "gap_ff2_vcm_w_ns = $&gap_ff2_vcm_w_ns"
echo "gap_ff1_vcm_in_ns = $&gap_ff1_vcm_in_ns"
echo "power_uw = $&power_uw"
.endc
.end
