CSA with the injection cell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.include build/xschem/piaz_inj.spice
.param vdd=1.8 vhi=0.9 vlo=0.8

vdd vdd 0 {vdd}
vss vss 0 0
vrange range 0 0
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in csa_out range vbp vcp vbn vcn vbk vref csa_out csa_out vdd vss piaz_csa
xinj in inj vcal_hi vcal_lo vdd vss piaz_inj

* Drive the calibration levels, and INJ through 1 kOhm with 0.5 ns edges
vhi vcal_hi 0 {vhi}
vlo vcal_lo 0 {vlo}
vinj inj_src 0 pulse(0 {vdd} 20u 0.5n 0.5n 2u 10u)
rinj inj_src inj 1k

* Load IN with the sensor and CSA_OUT with the next stage
cdet in vss 100f
cac csa_out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp csa_out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save csa_out in
echo running the injection step
tran 0.2n 23u 0 1n

* Measure rising INJ (electrons) and falling INJ (the same charge of the other sign)
meas tran base find v(csa_out) at=19.99u
meas tran peak max v(csa_out) from=20u to=20.5u
meas tran base2 find v(csa_out) at=21.99u
meas tran trough min v(csa_out) from=22u to=22.5u
let amp_mv = (peak - base)*1e3
let neg_mv = (base2 - trough)*1e3
echo inj_amp_mv = $&amp_mv
echo inj_neg_mv = $&neg_mv
.endc
.end
