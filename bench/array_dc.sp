lusmac array DC transfer of synapse 0 over its 32 codes
* SUM and DUMP are held at VCM (0.30 V) through 500 ohm, as the integrator's virtual ground
* and the DUMP anchor hold them; synapses 1 and 2 stay at code 0

* SUPPLY
vsupply vdd 0 {vdd}
ib vdd ibias 200n

* N REFERENCE
* diode on diode, as in lusmac_bias; the IBIAS node is the N cascode gate line
xrn1 ibias ibias vbn 0 sg13_lv_nmos w=0.5u l=2u m=32   ; cascode replica, 32 units = 200 nA
xrn0 vbn vbn 0 0 sg13_lv_nmos w=0.5u l=4u m=32         ; unit bottom replica

* P REFERENCE
xrn2 nna vbn 0 0 sg13_lv_nmos w=0.5u l=4u m=32         ; cascoded N copy feeds the P stack
xrn3 vbpc ibias nna 0 sg13_lv_nmos w=0.5u l=2u m=32
xrp1 vbpc vbpc vbp vdd sg13_lv_pmos w=0.5u l=2u m=32   ; P cascode replica
xrp0 vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=4u m=32     ; P unit bottom replica

* SUM AND DUMP
vsum sumsrc 0 0.30
rsum sumsrc sum 500
vdump dumpsrc 0 0.30
rdump dumpsrc dump 500

* SYNAPSE 0 CODE
* static levels as lusmac_decode drives them, each behind 500 ohm; set per code below
vup0 up0s 0 0
rup0 up0s s0_up0 500
vup1 up1s 0 0
rup1 up1s s0_up1 500
vup2 up2s 0 0
rup2 up2s s0_up2 500
vup3 up3s 0 0
rup3 up3s s0_up3 500
vdn0 dn0s 0 0
rdn0 dn0s s0_dn0 500
vdn1 dn1s 0 0
rdn1 dn1s s0_dn1 500
vdn2 dn2s 0 0
rdn2 dn2s s0_dn2 500
vdn3 dn3s 0 0
rdn3 dn3s s0_dn3 500
vdn4 dn4s 0 0
rdn4 dn4s s0_dn4 500
* the extra unit's sink is never steered, and synapses 1 and 2 are idle
vidle idles 0 0
ridle idles idle 500

* ARRAY
xarray sum dump
+ idle s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0
+ idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ vbn ibias vbp vbpc vdd 0 lusmac_array

.control
op
set opname = $curplot
let vdd_op = v(vdd)
setplot const
let supply = {$opname}.vdd_op
destroy $opname

* CODE SWEEP
* positive codes steer the sinks of groups code[3:0] onto SUM; negative codes steer the
* sources of groups ~code[3:0] and the extra unit
let codes = vector(32) - 16
let isum = vector(32)
let k = 0
while k < 32
  let code = k - 16
  let positive = code ge 0
  let magnitude = positive * code + (1 - positive) * (-code - 1)
  let b0 = magnitude - 2 * floor(magnitude / 2)
  let b1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let b2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let b3 = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let up0 = supply * positive * b0
  let up1 = supply * positive * b1
  let up2 = supply * positive * b2
  let up3 = supply * positive * b3
  let dn0 = supply * (1 - positive) * b0
  let dn1 = supply * (1 - positive) * b1
  let dn2 = supply * (1 - positive) * b2
  let dn3 = supply * (1 - positive) * b3
  let dn4 = supply * (1 - positive)
  alter vup0 dc = $&up0
  alter vup1 dc = $&up1
  alter vup2 dc = $&up2
  alter vup3 dc = $&up3
  alter vdn0 dc = $&dn0
  alter vdn1 dc = $&dn1
  alter vdn2 dc = $&dn2
  alter vdn3 dc = $&dn3
  alter vdn4 dc = $&dn4
  op
  set opname = $curplot
  * current that the array drives out of its SUM pin
  let out = i(vsum)
  setplot const
  let isum[k] = {$opname}.out
  destroy $opname
  let k = k + 1
end

* BEST-FIT LINE
let xm = mean(codes)
let ym = mean(isum)
let slope = mean((codes - xm) * (isum - ym)) / mean((codes - xm) * (codes - xm))
let fit = ym + slope * (codes - xm)
let span = abs(slope) * 31
let lin_pct = 100 * vecmax(abs(isum - fit)) / span
let iu_na = -slope * 1e9
print isum
echo "lin_pct = $&lin_pct"
echo "iu_na = $&iu_na"
.endc
.end
