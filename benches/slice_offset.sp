* slice_offset: input-referred offset of flash slice j = +1
* ------------------------------------------------------------------------------
* slice_offset.sp    offset of one flash slice at y
* ------------------------------------------------------------------------------

.include $ROOT/spice/flash_slice.spice
.include $ROOT/spice/flash.spice

* ==============================================================================
* Supplies and references
* ==============================================================================
vsupply   vdd_src    0  {vdd}
rsupply   vdd_src    vdd   1
vdigital  vddd_src   0  {vddd}
rdigital  vddd_src   vddd  1

vrefp     vrefp_src  0  1.0
rrefp     vrefp_src  vrefp 10
crefp     vrefp      0  20p
vrefn     vrefn_src  0  0.2
rrefn     vrefn_src  vrefn 10
crefn     vrefn      0  20p
vcm       vcm_src    0  0.6
rcm       vcm_src    vcm   10
ccm       vcm        0  20p
vcmi      vcmi_src   0  0.33
rcmi      vcmi_src   vcmi  10
ccmi      vcmi       0  20p

* bias diode of the bias block
ibias     bias_p     0  10u
xbias     bias_p     bias_p vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1

* ==============================================================================
* Input y through 1 kohm per side
* ==============================================================================
vyp       yp_src     0  0.6
ryp       yp_src     yp    1k
vyn       yn_src     0  0.6
ryn       yn_src     yn    1k

* ==============================================================================
* Phases of one cycle, CLK rising at 1 ns and falling at 20 ns
* ==============================================================================
vphi2     phi2_src   0  pwl(0 {vddd} 1.1n {vddd} 1.3n 0 20.8n 0 21n {vddd})
rphi2     phi2_src   phi2   100
vphi2d    phi2d_src  0  pwl(0 {vddd} 1.3n {vddd} 1.5n 0 23.1n 0 23.3n {vddd})
rphi2d    phi2d_src  phi2d  100
vphi1     phi1_src   0  pwl(0 0 1.8n 0 2n {vddd} 20.3n {vddd} 20.5n 0)
rphi1     phi1_src   phi1   100
* The strobe is held low from the start, not from 1.9 ns, so the latch
* begins in reset.
vstrobe   strobe_src 0  pwl(0 0 20.1n 0 20.3n {vddd})
rstrobe   strobe_src strobe 100

vmodec    mode_c     0  0
vmoder    mode_r     0  {vddd}
vmodeu    mode_u     0  0
vmoded    mode_d     0  0

* ==============================================================================
* Slice and its lines
* ==============================================================================
xlines    mode_c mode_r mode_u mode_d phi2d
+         c_lo c_hi r_lo r_hi u_lo u_hi d_lo d_hi vrefp vrefn vddd 0 ref_lines
xdut      yp yn vcm vcmi phi1 phi2 phi2d strobe c_lo c_hi r_lo r_hi u_lo u_hi d_lo d_hi
+         vrefn bias_p t vdd vddd 0 flash_slice_p1
cload     t          0  5f

* the set-reset latch starts reset
.ic v(xdut.xslice.xlatch.state)=0

.control
save v(t) v(xdut.xslice.inp) v(xdut.xslice.inn)
let logic = @vdigital[dc]
let vcm_level = 0.6

* search window of 40 mV each side, 12 halvings to 0.02 mV
let unit = 0.8/56
let window = 0.04

* residue mode, threshold at one unit
alter vmoder dc = $&logic
alter vmodec dc = 0
let ideal = unit
let low = ideal - window
let high = ideal + window
let bracket = 0

* window ends
foreach end 0 1
  let y = low + $end*(high - low)
  let side_p = vcm_level + y/2
  let side_n = vcm_level - y/2
  alter vyp dc = $&side_p
  alter vyn dc = $&side_n
  tran 20p 23n
  let last = length(time) - 1
  if time[last] < 22.99e-9
    echo "error: transient stopped at $&time[last]"
    quit 1
  end
  if v(t)[last] > logic/2
    let bracket = bracket + $end
  else
    let bracket = bracket + 1 - $end
  end
  destroy all
end
if bracket < 2
  echo "error: decision does not flip within +-40 mV"
  quit 1
end

* halving
let count = 0
while count < 12
  let y = (low + high)/2
  let side_p = vcm_level + y/2
  let side_n = vcm_level - y/2
  alter vyp dc = $&side_p
  alter vyn dc = $&side_n
  tran 20p 23n
  let last = length(time) - 1
  if time[last] < 22.99e-9
    echo "error: transient stopped at $&time[last]"
    quit 1
  end
  if v(t)[last] > logic/2
    let high = y
  else
    let low = y
  end
  destroy all
  let count = count + 1
end
let offset = 1000*((low + high)/2 - ideal)
echo "offset_mv = $&offset"

* C_in share from a 10 mV step of y, read just before the strobe
let top = vector(2)
foreach end 0 1
  let y = unit + 0.01*($end - 0.5)
  let side_p = vcm_level + y/2
  let side_n = vcm_level - y/2
  alter vyp dc = $&side_p
  alter vyn dc = $&side_n
  tran 20p 20n
  let last = length(time) - 1
  if time[last] < 19.99e-9
    echo "error: transient stopped at $&time[last]"
    quit 1
  end
  let top[$end] = v(xdut.xslice.inp)[last] - v(xdut.xslice.inn)[last]
  destroy all
end
let attenuation = (top[1] - top[0])/0.01
echo "attenuation = $&attenuation"
.endc

.end
