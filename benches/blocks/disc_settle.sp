Discriminator core, preamplifier gain and threshold-step settling
* Run from benches/blocks: ngspice -b disc_settle.sp
* For ss or ff, replace the three corner lines below with the kit's corner models, supply and
* temperature of that corner.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/piaz_disc.spice

.param vth=0.13 range=0

* set supplies and bias references
VDD vdd 0 {vdd}
VCM vcm 0 0.75
VTH vth_s 0 {vth}
RTH vth_s vth 1k
IPRE vdd ipre 1.5u
IOSC vdd iosc 0.5u

* hold the CSA output at its baseline behind its output resistance
VSIG sig 0 0.4
RSIG sig csa 10k

* run the baseline phase and step the threshold; strobing stays off so nothing kicks the latch input
VCLK clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
VAZI azi_s 0 pwl(0 {vdd} 300.3n {vdd} 300.8n 0)
VAZL azl_s 0 pwl(0 {vdd} 400.3n {vdd} 400.8n 0)
VTHE the_s 0 pwl(0 0 425.3n 0 425.8n {vdd})
VSEN sen_s 0 0
VBCL bcl_s 0 0
VRNG rng_s 0 {range*vdd}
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
save v(xdisc.latp) v(xdisc.latn) v(xdisc.xpreamp.a) v(xdisc.xpreamp.b) v(xdisc.xpreamp.op) v(xdisc.xpreamp.on)

foreach rng 0 1
  alterparam range = $rng

  * measure the small-signal gain with a 10 mV threshold step
  alterparam vth = 0.01
  reset
  tran 0.1n 900n
  let vin = v(xdisc.xpreamp.a) - v(xdisc.xpreamp.b)
  let vout = v(xdisc.xpreamp.op) - v(xdisc.xpreamp.on)
  meas tran in0 find vin at=420n
  meas tran in1 find vin at=890n
  meas tran out0 find vout at=420n
  meas tran out1 find vout at=890n
  let gain = (out1 - out0)/(in1 - in0)
  echo "range $rng: gain = $&gain"

  * time the 0.13 V threshold step to 2% at the latch input
  alterparam vth = 0.13
  reset
  tran 0.1n 900n
  let vlat = v(xdisc.latp) - v(xdisc.latn)
  meas tran lat0 find vlat at=420n
  meas tran lat1 find vlat at=890n
  meas tran lat_first find vlat at=475.3n
  let band = 0.02*abs(lat1 - lat0)
  let outside = abs(vlat - lat1) - band
  meas tran t_in when outside=0 cross=LAST
  let settle_ns = (t_in - 425.5n)*1e9
  let cycles = ceil(settle_ns/25)
  let step_mv = (lat1 - lat0)*1e3
  let first_mv = (lat_first - lat0)*1e3
  echo "range $rng: step_mv = $&step_mv"
  echo "range $rng: at_two_cycles_mv = $&first_mv"
  echo "range $rng: settle_2pct_ns = $&settle_ns"
  echo "range $rng: settle_cycles = $&cycles"
end
.endc
.end
