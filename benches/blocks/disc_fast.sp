Discriminator core, fast range, 10 ke-
* Run from benches/blocks: ngspice -b disc_fast.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/piaz_disc.spice
.temp 27
.param vdd=1.8

* VTH for 1500 e- at tt; the capacitor ratio alone would give 0.145 V, but the preamplifier
* passes only about 60% of a near-threshold slow-range pulse
.param vth=0.078

* set the charge and the pulse at CSA_OUT (35 uV/e- peak after 25 ns, then a linear fall)
.param charge=10000 uv_per_e=35u tpeak=25n slope=6.5e6 tarrive=600n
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
VRNG rng_s 0 {vdd}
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
save v(strobe) v(disc) v(busy)
tran 0.1n 800n

* check that the clock-started strobes before the hit decide below
meas tran disc_idle max v(disc) from=505n to=600n

* measure the time over threshold from the first to the last above decision
meas tran tdisc_on when v(disc)=0.9 rise=1 from=600n
meas tran tdisc_off when v(disc)=0.9 fall=1 from=600n
let tot_ns = (tdisc_off - tdisc_on)*1e9
echo "tot_ns = $&tot_ns"

* measure the loop frequency over four periods after the start strobe
let tfrom = tdisc_on
meas tran ta when v(strobe)=0.9 rise=1 from=$&tfrom
meas tran tb when v(strobe)=0.9 rise=5 from=$&tfrom
let osc_mhz = 4/(tb-ta)/1e6
echo "osc_mhz = $&osc_mhz"

meas tran busy_end find v(busy) at=790n
echo "disc_idle = $&disc_idle"
echo "busy_end = $&busy_end"
.endc
.end
