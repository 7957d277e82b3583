CSA baseline across a RANGE change
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8 leak=0

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in csa_out range vbp vcp vbn vcn vbk vref csa_out csa_out vdd vss piaz_csa

* Switch RANGE to fast at 40 us and back to slow at 80 us, through 1 kOhm with 0.5 ns edges
vrng rng_src 0 pwl(0 0 40u 0 40.0005u {vdd} 80u {vdd} 80.0005u 0)
rrng rng_src range 1k

cdet in vss 100f
ileak in vss {leak}
cac csa_out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp csa_out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save csa_out
foreach current 0 5n
  alterparam leak = $current
  reset
  echo running RANGE steps with $current of leakage
  tran 20n 120u 0 50n
  meas tran slow0 find v(csa_out) at=39.9u
  meas tran fast1 find v(csa_out) at=79.9u
  meas tran slow1 find v(csa_out) at=119.9u
  meas tran peak_fast max v(csa_out) from=40u to=80u
  meas tran peak_slow max v(csa_out) from=80u to=120u
  meas tran fast_1us find v(csa_out) at=41u
  meas tran fast_5us find v(csa_out) at=45u
  meas tran slow_1us find v(csa_out) at=81u
  meas tran slow_5us find v(csa_out) at=85u
  let step_mv = (fast1 - slow0)*1e3
  let spike_fast_mv = (peak_fast - slow0)*1e3
  let spike_slow_mv = (peak_slow - fast1)*1e3
  let fast_1us_mv = (fast_1us - fast1)*1e3
  let fast_5us_mv = (fast_5us - fast1)*1e3
  let slow_1us_mv = (slow_1us - slow1)*1e3
  let slow_5us_mv = (slow_5us - slow1)*1e3
  echo leak $current baseline_step_mv = $&step_mv spike_to_fast_mv = $&spike_fast_mv spike_to_slow_mv = $&spike_slow_mv
  echo leak $current to_fast_error_1us_mv = $&fast_1us_mv to_fast_error_5us_mv = $&fast_5us_mv to_slow_error_1us_mv = $&slow_1us_mv to_slow_error_5us_mv = $&slow_5us_mv
end
.endc
.end
