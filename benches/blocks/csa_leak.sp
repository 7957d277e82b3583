CSA with 5 nA of sensor leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vfast fast 0 {vdd}

* Build the amplifier with its own bias, the sensor on IN and the next stage on CSA_OUT
.subckt csa_bench range out vdd vss q=0 leak=0
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in out range vbp vcp vbn vcn vbk vref out out vdd vss piaz_csa
cdet in vss 100f
ileak in vss {leak}
isig in vss pwl(0 0 20u 0 20.0002u {q/1n} 20.001u {q/1n} 20.0012u 0)
cac out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Draw 1500 e- at 20 us, without and with 5 nA of leakage, in each range
xs0 vss s0 vdd vss csa_bench q=0.2403f
xs5 vss s5 vdd vss csa_bench q=0.2403f leak=5n
xf0 fast f0 vdd vss csa_bench q=0.2403f
xf5 fast f5 vdd vss csa_bench q=0.2403f leak=5n

.control
set num_threads=1
save s0 s5 f0 f5
tran 0.2n 20.5u 0 1n

* Measure baseline, peak, peaking time and the width 20 mV above baseline
foreach node s0 s5 f0 f5
  meas tran base find v($node) at=19.99u
  meas tran peak max v($node) from=20u to=20.5u
  meas tran tpeak when v($node)=peak-1u rise=1 from=20u
  let level = base + 0.02
  meas tran tup when v($node)=level rise=1 from=20u
  meas tran tdown when v($node)=level fall=1 from=20u
  meas tran floor min v($node) from=20u to=20.5u
  let amp_mv = (peak - base)*1e3
  let tpeak_ns = (tpeak - 20u)*1e9
  let width_ns = (tdown - tup)*1e9
  let under_mv = (base - floor)*1e3
  echo $node baseline_v = $&base amp_mv = $&amp_mv tpeak_ns = $&tpeak_ns width_20mv_ns = $&width_ns undershoot_mv = $&under_mv
end
.endc
.end
