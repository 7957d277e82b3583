PIAZ CSA start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice

* The supply comes from the corner; a .param vdd here can override it

* Ramp the supply from 0 to vdd in 10 us, with the reference current rising alongside
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 10u 1u)
vrange range 0 0

xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in csa_out range vbp vcp vbn vcn vbk vref csa_out csa_out vdd vss piaz_csa

* Load IN with the sensor, CSA_OUT with the next stage and IPRE, IOSC with their diodes
cdet in vss 100f
cac csa_out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp csa_out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save csa_out
echo running the supply ramp
tran 50n 100u 0 100n

* Find the last sample more than 1 mV away from the final value
let final = csa_out[length(csa_out) - 1]
let outside = abs(csa_out - final) gt 1m
let settle = vecmax(time * outside)
let settle_us = settle * 1e6
echo final_baseline_v = $&final
echo settle_us = $&settle_us
.endc
.end
