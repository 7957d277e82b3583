Discriminator core, stored preamplifier offset against its linear range, with mismatch
* Run from benches/blocks: ngspice -b disc_offset_mm.sp
* Slow corner (ss devices, res and cap high, 1.62 V, -30 C) with the kit's mismatch switched on
* through MC_MM_SWITCH. Each of 30 samples gets its own seed and is reloaded with mc_source.

.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.temp -30
.param vdd=1.62

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/piaz_disc.spice

* set supplies and bias references
VDD vdd 0 {vdd}
VCM vcm 0 0.75
VTH vth_s 0 0.13
RTH vth_s vth 1k
IPRE vdd ipre 1.5u
IOSC vdd iosc 0.5u

* sweep the CSA output down and up after the baseline phase to trace the transfer of the preamplifier
VSIG sig 0 pwl(0 0.4 500n 0.4 1.5u 0.32 3.5u 0.48)
RSIG sig csa 10k

* run the baseline phase with the threshold and strobing off
VCLK clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
VAZI azi_s 0 pwl(0 {vdd} 300.3n {vdd} 300.8n 0)
VAZL azl_s 0 pwl(0 {vdd} 400.3n {vdd} 400.8n 0)
VTHE the_s 0 0
VSEN sen_s 0 0
VBCL bcl_s 0 0
VRNG rng_s 0 0
RCLK clk_s clk 1k
RAZI azi_s azi 1k
RAZL azl_s azl 1k
RTHE the_s the 1k
RSEN sen_s sen 1k
RBCL bcl_s bcl 1k
RRNG rng_s rng 1k

XDISC csa vth vcm ipre iosc azi azl the sen bcl clk rng disc strobe busy vdd 0 piaz_disc

CSTROBE strobe 0 17f
CDISC disc 0 7f

.control
set num_threads=1
let offsets = vector(30)
let margins = vector(30)
let gains = vector(30)
let sample = 0
while sample < 30

  * draw the sample
  let seed = sample + 1
  setseed $&seed
  mc_source
  save v(xdisc.xpreamp.a) v(xdisc.xpreamp.b) v(xdisc.xpreamp.op) v(xdisc.xpreamp.on)
  tran 10n 3.5u 0 0.5n
  linearize v(xdisc.xpreamp.a) v(xdisc.xpreamp.b) v(xdisc.xpreamp.op) v(xdisc.xpreamp.on)

  * take the offset that the baseline phase stores on Caz
  let vin = v(xdisc.xpreamp.a) - v(xdisc.xpreamp.b)
  let vout = v(xdisc.xpreamp.op) - v(xdisc.xpreamp.on)
  meas tran stored find vout at=399n

  * find the incremental gain along the upward sweep, its centre and the span within 20% of it
  meas tran t_zero when vin=0 rise=1 from=1.6u
  let gain = deriv(vout)/deriv(vin)
  let inner = gain + 1e3*(abs(vout) ge 0.5)
  meas tran gain_stored find gain at=$&t_zero
  meas tran gain_center min inner from=1.6u to=3.4u
  let edge = 1.2*gain_center
  meas tran t_low when inner=$&edge cross=1 from=1.6u
  meas tran t_high when inner=$&edge cross=2 from=1.6u
  meas tran lin_low find vout at=$&t_low
  meas tran lin_high find vout at=$&t_high
  let above = stored - lin_low
  let below = lin_high - stored
  let margin = above*(above le below) + below*(below lt above)
  let offsets[sample] = stored*1e3
  let margins[sample] = margin*1e3
  let gains[sample] = gain_stored
  let stored_mv = stored*1e3
  let low_mv = lin_low*1e3
  let high_mv = lin_high*1e3
  echo "sample $&seed: stored_offset_mv = $&stored_mv linear_mv = $&low_mv to $&high_mv gain = $&gain_stored"
  destroy all
  let sample = sample + 1
end

* summarise the run
let mean_mv = mean(offsets)
let sigma_mv = sqrt(mean((offsets - mean_mv)^2))
let worst_mv = vecmax(abs(offsets))
let worst_margin = vecmin(margins)
let least_gain = vecmin(gains)
echo "offset_mean_mv = $&mean_mv"
echo "offset_sigma_mv = $&sigma_mv"
echo "offset_worst_mv = $&worst_mv"
echo "gain_least = $&least_gain"
echo "linear_margin_worst_mv = $&worst_margin"
.endc
.end
