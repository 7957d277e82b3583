Discriminator core, latch kickback hysteresis in the slow range
* Run from benches/blocks: ngspice -b disc_hysteresis.sp
* For ss or ff, replace the three corner lines below with the kit's corner models, supply and
* temperature of that corner. To simulate the extracted core, comment out the schematic pair of
* lines further down and uncomment the extracted pair, which takes the netlist that signoff extract
* writes into build/extracted and the channel's VTH for that core.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Select the core by its pair of lines; an .if block does not keep ngspice from reading both files
.include ../../spice/piaz_disc.spice
.param vth=0.13
*.include ../../build/extracted/piaz_disc.spice
*.param vth=0.105

* The CSA output ramps slowly up through the threshold and back down, so every decision near the
* threshold follows one of the same sign. The first pass finds the threshold with a 16 uV/ns
* ramp. Its lag through the preamplifier and the strobe period add about 30 e- to the difference
* of the two crossings, so the second pass ramps 2 mV either side of the first pass's crossings
* at 1.3 uV/ns, 0.03 mV (about 1.4 e-) a strobe, and gives the figures.
.param vlow=0.004 vhigh=0.052 tstart=700n tramp=3u

* set supplies and bias references
VDD vdd 0 {vdd}
VCM vcm 0 0.75
VTH vth_s 0 {vth}
RTH vth_s vth 1k
IPRE vdd ipre 1.5u
IOSC vdd iosc 0.5u

* model the CSA output behind its output resistance
VSIG sig 0 pwl(0 0.4 {tstart} 0.4 {tstart+100n} {0.4+vlow} {tstart+100n+tramp} {0.4+vhigh} {tstart+100n+2*tramp} {0.4+vlow})
RSIG sig csa 10k

* drive the baseline phase and strobe enable with real edges through 1 kOhm
VCLK clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
VAZI azi_s 0 pwl(0 {vdd} 300.3n {vdd} 300.8n 0)
VAZL azl_s 0 pwl(0 {vdd} 400.3n {vdd} 400.8n 0)
VTHE the_s 0 pwl(0 0 425.3n 0 425.8n {vdd})
VSEN sen_s 0 pwl(0 0 475.3n 0 475.8n {vdd})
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

* load the strobe and decision nets with their wires to the logic
CSTROBE strobe 0 17f
CDISC disc 0 7f

.control
set num_threads=1
save v(disc) v(strobe) v(sig) v(vdd) v(xdisc.latp) v(xdisc.latn)
let uv_per_e = 24.5e-6
let span = 2m

* Run both passes and find where the decisions change sign on the way up and on the way down
set pass = 1
while $pass < 3
  if $pass = 2
    let vlow_fine = (v_up + v_down) / 2 - 0.4 - span
    let vhigh_fine = vlow_fine + 2 * span
    alterparam vlow = $&vlow_fine
    alterparam vhigh = $&vhigh_fine
    reset
  end
  tran 0.1n 7.8u
  let vhalf = v(vdd)[0] / 2
  meas tran t_up when v(disc)=$&vhalf rise=1 from=800n
  meas tran t_down when v(disc)=$&vhalf fall=1 from=3.8u
  meas tran v_up find v(sig) at=$&t_up
  meas tran v_down find v(sig) at=$&t_down
  echo "disc_hysteresis: pass $pass crosses first at $&v_up V up and $&v_down V down"

  * Find the band in which decisions still change sign, from the last change each way
  meas tran t_up_last when v(disc)=$&vhalf rise=last from=800n to=3.8u
  meas tran t_down_last when v(disc)=$&vhalf fall=last from=3.8u
  meas tran v_up_last find v(sig) at=$&t_up_last
  meas tran v_down_last find v(sig) at=$&t_down_last
  echo "disc_hysteresis: pass $pass decides both ways from $&v_up to $&v_up_last V up and from $&v_down to $&v_down_last V down"
  let pass = $pass + 1
  set pass = "$&pass"
end

* Report the second pass. Near the threshold the kick makes the decisions alternate over a
* band, so each way's crossing is the middle of its band, and the hysteresis is their difference.
let middle_up = (v_up + v_up_last) / 2
let middle_down = (v_down + v_down_last) / 2
let hysteresis_mv = (middle_up - middle_down) * 1e3
let hysteresis_e = (middle_up - middle_down) / uv_per_e
let band_e = ((v_up_last - v_up) + (v_down - v_down_last)) / 2 / uv_per_e
let threshold_e = ((middle_up + middle_down) / 2 - 0.4) / uv_per_e
let up_mv = (middle_up - 0.4) * 1e3
let down_mv = (middle_down - 0.4) * 1e3
echo "threshold_up_mv = $&up_mv"
echo "threshold_down_mv = $&down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_e = $&hysteresis_e"
echo "alternating_band_e = $&band_e"
echo "threshold_dc_e = $&threshold_e"

* measure the kick at the latch input and what is left of it at the next strobe
let vlat = v(xdisc.latp) - v(xdisc.latn)
meas tran t_kick when v(strobe)=$&vhalf rise=1 from=2u
let t_before = t_kick - 1n
let t_after = t_kick + 3n
let t_next = t_kick + 24.5n
meas tran lat_before find vlat at=$&t_before
meas tran lat_after find vlat at=$&t_after
meas tran lat_next find vlat at=$&t_next
let kick_mv = (lat_after - lat_before) * 1e3
let residue_mv = (lat_next - lat_before) * 1e3
echo "kick_mv = $&kick_mv"
echo "kick_residue_mv = $&residue_mv"
.endc
.end
