CSA baseline recovery after a large hit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vss vss 0 0
vfast fast 0 {vdd}

* Build the amplifier with its own bias, the sensor on IN and the next stage on CSA_OUT
.subckt csa_bench range out vdd vss q=0
iref vdd iref 1u
xbias iref range vcm ipre iosc vbp vcp vbn vcn vbk vref vdd vss piaz_bias
xcsa in out range vbp vcp vbn vcn vbk vref out out vdd vss piaz_csa
cdet in vss 100f
isig in vss pwl(0 0 20u 0 20.0002u {q/1n} 20.001u {q/1n} 20.0012u 0)
cac out pa 37f
cpa pa vss 20f
rpa pa vss 1g
cbp out vss 4f
xpre ipre ipre vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xosc iosc iosc vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Draw 20 ke- from IN at 20 us in each range
xs vss s vdd vss csa_bench q=3.204f
xf fast f vdd vss csa_bench q=3.204f

.control
set num_threads=1
save s f xs.xcsa.comp xf.xcsa.comp
echo running 20 ke- in both ranges
tran 1n 30u 0 5n

* Report the error of CSA_OUT and COMP 2 us and 2.43 us after the hit, as the baseline phase sees it
meas tran comp_s_base find v(xs.xcsa.comp) at=19.99u
meas tran comp_s_open find v(xs.xcsa.comp) at=22u
meas tran comp_f_base find v(xf.xcsa.comp) at=19.99u
meas tran comp_f_open find v(xf.xcsa.comp) at=22u
let comp_s_mv = (comp_s_open - comp_s_base) * 1e3
let comp_f_mv = (comp_f_open - comp_f_base) * 1e3
echo COMP 2 us after the hit: $&comp_s_mv mV in the slow range, $&comp_f_mv mV in the fast range
foreach node s f
  meas tran base find v($node) at=19.99u
  meas tran peak max v($node) from=20u to=20.5u
  meas tran out_open find v($node) at=22u
  meas tran out_late find v($node) at=22.43u
  meas tran out_end find v($node) at=30u
  let per_e = (peak - base) / 20000
  let error_open_mv = (out_open - base) * 1e3
  let drift_e = (out_late - out_open) / per_e
  let end_mv = (out_end - base) * 1e3
  echo range $node: CSA_OUT $&error_open_mv mV from the baseline 2 us after the hit, drift $&drift_e e- in the next 430 ns, $&end_mv mV at 10 us
end
.endc
.end
