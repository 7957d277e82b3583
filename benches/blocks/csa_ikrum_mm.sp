IKRUM mirror mismatch over fixed seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vfast fast 0 {vdd}

* Build the amplifier and bias at rest, one copy for each range
.subckt csa_bench range vdd vss
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in out range vbp vcp vbn vcn vbk vref out out vdd vss piaz_csa
cdet in vss 100f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xslow vss vdd vss csa_bench
xfast fast vdd vss csa_bench

.control
set num_threads=1
setplot const
let slow = vector(30)
let fast = vector(30)
let k = 0
while k lt 30
  setseed {$&k + 1}
  reset
  op
  let const.slow[const.k] = @m.xslow.xcsa.xm7.msky130_fd_pr__pfet_01v8[id]
  let const.fast[const.k] = @m.xfast.xcsa.xm7.msky130_fd_pr__pfet_01v8[id]
  setplot const
  let k = k + 1
end

* Report mean and relative sigma of the tail current in each range
let slow_na = mean(slow)*1e9
let fast_na = mean(fast)*1e9
let slow_sigma_pct = 100*sqrt(mean((slow - mean(slow))^2))/mean(slow)
let fast_sigma_pct = 100*sqrt(mean((fast - mean(fast))^2))/mean(fast)
echo ikrum_slow_na = $&slow_na ikrum_slow_sigma_pct = $&slow_sigma_pct
echo ikrum_fast_na = $&fast_na ikrum_fast_sigma_pct = $&fast_sigma_pct
.endc
.end
