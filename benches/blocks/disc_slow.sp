Discriminator core, slow range, threshold and idle strobing
* Run from benches/blocks: ngspice -b disc_slow.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/piaz_disc.spice
.temp 27
.param vdd=1.8

* VTH for 1500 e- at tt; the capacitor ratio alone would give 0.145 V, but the preamplifier
* passes only about 60% of a near-threshold slow-range pulse
.param vth=0.078

* set the pulse at CSA_OUT: 24.5 uV/e- peak (35 uV/e- times 0.7 of shaping at the strobe), 1.6 mV/ns fall
.param charge=0 uv_per_e=24.5u tpeak=25n slope=1.6e6 tarrive=600n
.param amp='charge*uv_per_e'

* set supplies and bias references
VDD vdd 0 {vdd}
VCM vcm 0 0.75
VTH vth 0 {vth}
IPRE vdd ipre 1.5u
IOSC vdd iosc 0.5u

* model the CSA output behind its output resistance
BSIG sig 0 V = 0.4 + ((time > tarrive) ? ((time - tarrive < tpeak) ? amp*(time-tarrive)/tpeak*exp(1-(time-tarrive)/tpeak) : max(0, amp - slope*(time-tarrive-tpeak))) : 0)
RSIG sig csa 10k

* drive the baseline phase and strobe enable with real edges through 1 kOhm
VCLK clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
VAZI azi_s 0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
VAZL azl_s 0 pwl(0 {vdd} 400n {vdd} 400.5n 0)
VTHE the_s 0 pwl(0 0 425n 0 425.5n {vdd})
VSEN sen_s 0 pwl(0 0 475n 0 475.5n {vdd})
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

.control
set num_threads=1
save v(strobe) v(disc) v(busy) v(vdd) v(xdisc.latp) v(xdisc.latn) i(VDD)

* run without charge: no decision, strobe follows CLK40, supply power
tran 0.1n 750n
meas tran disc_idle max v(disc) from=505n to=750n
meas tran strobe_high find v(strobe) at=512n
meas tran strobe_low find v(strobe) at=522n
meas tran busy_idle max v(busy) from=505n to=750n
meas tran ivdd avg i(VDD) from=500n to=700n
meas tran vsupply avg v(vdd) from=500n to=700n
let supply_uw = -ivdd*vsupply*1e6
let disc_uw = supply_uw - 2e-6*vsupply*1e6
echo "disc_idle = $&disc_idle"
echo "strobe_high = $&strobe_high"
echo "strobe_low = $&strobe_low"
echo "busy_idle = $&busy_idle"
echo "supply_uw = $&supply_uw"
echo "disc_uw = $&disc_uw"

* align the latch-input peak of a 1500 e- pulse with a CLK40 rising edge
alterparam charge=1500
reset
tran 0.1n 750n
let vlat = v(xdisc.latp) - v(xdisc.latn)
meas tran tpeak max_at vlat from=600n to=700n
let tarrive_new = 600n + 25n*ceil(tpeak/25n) - tpeak
set tarrive_new = "$&tarrive_new"
echo "in-time arrival at $tarrive_new s"
alterparam tarrive=$tarrive_new

* check 2000 e- and 1000 e-
alterparam charge=2000
reset
tran 0.1n 750n
meas tran d2000 max v(disc) from=600n to=750n
set hit_2000e = 0
if d2000 > 0.9
  set hit_2000e = 1
end
echo "hit_2000e = $hit_2000e"
alterparam charge=1000
reset
tran 0.1n 750n
meas tran d1000 max v(disc) from=600n to=750n
set hit_1000e = 0
if d1000 > 0.9
  set hit_1000e = 1
end
echo "hit_1000e = $hit_1000e"

* bisect the threshold between 500 and 3000 e-
set low = 500
set high = 3000
set step = 0
repeat 7
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam charge=$mid
  reset
  tran 0.1n 750n
  meas tran dmid max v(disc) from=600n to=750n
  echo "charge $mid e-: disc $&dmid V"
  if dmid > 0.9
    set high = $mid
  else
    set low = $mid
  end
end
let threshold_e = ($low + $high)/2
let threshold_mv = threshold_e*24.5e-3
echo "threshold_e = $&threshold_e"
echo "threshold_mv = $&threshold_mv"
.endc
.end
