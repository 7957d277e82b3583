CSA output noise and ENC estimate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8 rng=0

vdd vdd 0 {vdd}
vss vss 0 0
vrange range 0 {rng*vdd}
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in csa_out range vbp vcp vbn vcn vbk vref csa_out csa_out vdd vss piaz_csa

* Load IN with the sensor and a 1500 e- test pulse, CSA_OUT with the next stage
cdet in vss 100f
isig in vss dc 0 ac 1 pwl(0 0 10u 0 10.0002u 0.2403u 10.001u 0.2403u 10.0012u 0)
cac csa_out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp csa_out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* Integrate the output noise from 10 kHz, above the auto-zero repetition, to 1 GHz
echo running the noise analysis
noise v(csa_out) isig dec 20 10k 1G
setplot noise2
let vnoise_uv = onoise_total*1e6
set vnoise = $&vnoise_uv
echo csa_out_noise_uv = $vnoise

* Take the signal per electron at the peak of 1500 e-
echo running the 1500 e- pulse
save csa_out
tran 0.2n 10.3u 0 1n
meas tran base find v(csa_out) at=9.99u
meas tran peak max v(csa_out) from=10u to=10.3u
let uv_per_e = (peak - base)/1500*1e6
let enc = $vnoise/uv_per_e
echo uv_per_e = $&uv_per_e
echo enc_csa_e = $&enc
echo ENC is an estimate from .noise at CSA_OUT, before the preamplifier
.endc
.end
