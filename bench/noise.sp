lusmac noise at the sampled node and at the comparator, by .noise at fixed operating points
* ngspice has no periodic noise analysis and its devices are silent in transient, so the PY
* jitter is estimated from small-signal noise at the operating points that the clocked
* circuit passes through; bench/noise.py combines the spectra written here.
* KLU gives no .noise output at all (the run ends after the operating point), so this deck
* selects the Sparse solver over the configuration's klu
.option sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 200n
xcib ibias 0 cparasitic c=100f
xbias ibias vbn vbp vbpc vcm dump vdd 0 lusmac_bias

* STATIC INPUTS
* every PX and weight pin low behind 500 ohm: zero weights, no input pulse
vlow low_s 0 0
rlow low_s low 500

* CLOCKS
* state parameters, changed by alterparam below: reset = 1 closes the integrator's reset
* (PHI2); the integrator's PHI1 pin stays low so that the mid-scale sink runs to DUMP and its
* current noise, integrated on Cint over the cycle, is counted in bench/noise.py instead of
* as a spectrum that rises without bound at low frequency; the VPC's PHI1 stays high, so its
* sampled node tracks VS
.param reset=0
vphi2 phi2_s 0 {vdd*reset}
rphi2 phi2_s phi2 500
vphi1i phi1i_s 0 0
rphi1i phi1i_s phi1i 500
vphi1v phi1v_s 0 {vdd}
rphi1v phi1v_s phi1v 500

* NEURON CHAIN, wired as lusmac_neuron with the integrator's input and clock brought out
xdec0 low low low low low low s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0 vdd 0 lusmac_decode
xdec1 low low low low low low s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0 vdd 0 lusmac_decode
xdec2 low low low low low low s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0 vdd 0 lusmac_decode
xarray sum dump
+ s0_up4 s0_up3 s0_up2 s0_up1 s0_up0 s0_dn4 s0_dn3 s0_dn2 s0_dn1 s0_dn0
+ s1_up4 s1_up3 s1_up2 s1_up1 s1_up0 s1_dn4 s1_dn3 s1_dn2 s1_dn1 s1_dn0
+ s2_up4 s2_up3 s2_up2 s2_up1 s2_up0 s2_dn4 s2_dn3 s2_dn2 s2_dn1 s2_dn0
+ vbn ibias vbp vbpc vdd 0 lusmac_array
* vinj sits in series with the OTA's non-inverting input; it carries
* no DC and is the input that the integrator's noise is referred to
vinj vcmx vcm dc 0 ac 1
* a current into VCM, for the transfers from VCM to the sampled node and to VREF
iinj 0 vcm dc 0 ac 0
xint sum vint vint vcmx vcm dump phi1i phi2 vbn ibias vbp vbpc vdd 0 lusmac_integrator
xshift vint vcm vs vref vbp vbpc vdd 0 lusmac_shifter
xvpc vs vref phi1v phi2 py vbn ibias vbp vbpc vdd 0 lusmac_vpc
cpy py 0 20f
xcsum sum 0 cparasitic c=20f
xcdump dump 0 cparasitic c=20f
xcvint vint 0 cparasitic c=10f
xcvs vs 0 cparasitic c=15f
xcvref vref 0 cparasitic c=15f
xcvcm vcm 0 cparasitic c=30f

* INTEGRATING LEVEL
* With the reset open nothing sets VINT at DC. A noiseless 1 GH inductor in series with a
* source across Cint holds VINT at SUM + hold (the zero-weight level at the sampling edge,
* 549 ns of PY at 0.248 mV/ns in the sign-off run's zero-weight sample 1) and is open above
* its 5 Hz resonance with Cint; with the reset closed the source is set to 0
.param hold=0.136
lhold vint hold_n 1e9
vhold hold_n sum dc {hold*(1-reset)}

* COMPARATOR CHAIN
* its own bias and shifter; VS comes from a bench source referred to VCM behind 500 ohm, so
* that VCM's slow noise reaches both comparator inputs as it does in the neuron; the
* offset is set below to the comparator's trip point. PHI1 high keeps the sampled node on VS
xbiasb ibiasb vbnb vbpb vbpcb vcmb dumpb vdd 0 lusmac_bias
ibb vdd ibiasb 200n
xcibb ibiasb 0 cparasitic c=100f
xshiftb vcmb vcmb vsf vrefb vbpb vbpcb vdd 0 lusmac_shifter
xcvsf vsf 0 cparasitic c=15f
.param offset=0.35
vsb vsb_s vcmb dc {offset} ac 1
rsb vsb_s vsb 500
vphi1b phi1b_s 0 {vdd}
rphi1b phi1b_s phi1b 500
vphi2b phi2b_s 0 0
rphi2b phi2b_s phi2b 500
xvpcb vsb vrefb phi1b phi2b pyb vbnb ibiasb vbpb vbpcb vdd 0 lusmac_vpc
cpyb pyb 0 20f
xcvrefb vrefb 0 cparasitic c=15f

* ONE UNIT
* a unit of the array with its sink steered to usum, which a bench source holds at VCM
* through a noiseless 1 Mohm, so the noise voltage across it is the sink's noise current
* times 1 Mohm; its source runs to DUMP as in an idle unit. The unit's schematic: the
* extracted array has no unit subcircuit
.include ../cells/lusmac_unit.spice
vupb upb_s 0 {vdd}
rupb upb_s uup 500
xunit usum dumpb uup low vbnb ibiasb vbpb vbpcb vdd 0 lusmac_unit
vus usrc vcmb dc 6.25m ac 1
rus usrc usum 1meg noisy=0

.control
set wr_singlescale
set wr_vecnames

* INTEGRATING STATE
op
print v(vint)-v(sum) v(xvpc.vc)-v(vref) v(vcm) v(sum)-v(vcm) v(usum)-v(vcmb)
wrdata op_unit.dat i(vus)
* noise gain of the integrator, from the OTA's non-inverting input to VINT
ac dec 20 1k 100meg
wrdata gain_int.dat v(vint,vcm)
* VCM to the sampled node and to VREF
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 10g
wrdata vcm_paths.dat v(vcm) v(xvpc.vc) v(vref)
alter @iinj[acmag] = 0
alter @vinj[acmag] = 1
noise v(xvpc.vc) vinj dec 20 1k 10g
setplot previous
wrdata noise_vc.dat onoise_spectrum
noise v(vcm) vinj dec 20 1k 10g
setplot previous
wrdata noise_vcm.dat onoise_spectrum
noise v(usum,usrc) vus dec 20 1k 10g
setplot previous
wrdata noise_unit.dat onoise_spectrum

* RESET STATE
alterparam reset=1
reset
op
print v(vint)-v(sum) v(sum)-v(vcm)
noise v(sum,vcm) vinj dec 20 1k 10g
setplot previous
wrdata noise_reset_sum.dat onoise_spectrum
noise v(vint,sum) vinj dec 20 1k 10g
setplot previous
wrdata noise_reset_cint.dat onoise_spectrum

* COMPARATOR TRIP POINT
* VS against VREF is swept by 20 mV about the replica's offset; the trip is where the
* preamplifier's output crosses half-way between its two levels
op
let start = v(vrefb) - v(vcmb) - 0.01
let stop = start + 0.02
dc vsb $&start $&stop 0.05m
let nx_mid = (vecmax(v(xvpcb.nx)) + vecmin(v(xvpcb.nx))) / 2
let trip = -1
meas dc trip when v(xvpcb.nx)=nx_mid cross=1
if trip < 0
  echo "error: no trip point of the comparator in the sweep"
  quit 2
end
alter vsb dc = $&trip
op
print v(vsb)-v(vrefb) v(xvpcb.nx)
ac dec 20 1k 1g
wrdata gain_cmp.dat v(xvpcb.nx)
noise v(xvpcb.nx) vsb dec 20 1k 10g
setplot previous
wrdata noise_cmp.dat onoise_spectrum
.endc
.end
