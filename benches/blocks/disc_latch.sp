Latch alone, decision time and energy
* Run from benches/blocks: ngspice -b disc_latch.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/piaz_latch.spice
.temp 27
.param vdd=1.8 overdrive=1m

* set the supply and inputs around VCM; the sign alternates every strobe so DISC toggles
VDD vdd 0 {vdd}
VP inp 0 pwl(0 '0.75+overdrive/2' 20n '0.75+overdrive/2' 20.1n '0.75-overdrive/2' 45n '0.75-overdrive/2' 45.1n '0.75+overdrive/2')
VN inn 0 pwl(0 '0.75-overdrive/2' 20n '0.75-overdrive/2' 20.1n '0.75+overdrive/2' 45n '0.75+overdrive/2' 45.1n '0.75-overdrive/2')

* drive the strobe at 40 MHz with real edges into the strobe net load
VS strobe_s 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
RS strobe_s strobe 500
CS strobe 0 17f

XLATCH inp inn strobe disc dec vdd 0 piaz_latch

.control
set num_threads=1
save v(strobe) v(disc) v(dec) i(VDD)
tran 0.05n 100n

* measure strobe-to-decision delays at 1 mV
meas tran vsupply avg v(strobe) from=15n to=24n
let vhalf = vsupply/2
meas tran t_strobe1 when v(strobe)=$&vhalf rise=2
meas tran t_dec1 when v(dec)=$&vhalf rise=2
meas tran t_disc1 when v(disc)=$&vhalf fall=1
meas tran t_strobe2 when v(strobe)=$&vhalf rise=3
meas tran t_disc2 when v(disc)=$&vhalf rise=2
let decision_ns = (t_dec1 - t_strobe1)*1e9
let disc_fall_ns = (t_disc1 - t_strobe1)*1e9
let disc_rise_ns = (t_disc2 - t_strobe2)*1e9
echo "decision_ns = $&decision_ns"
echo "disc_fall_ns = $&disc_fall_ns"
echo "disc_rise_ns = $&disc_rise_ns"

* check that DISC holds while the strobe is low
meas tran disc_hold_min min v(disc) from=65n to=87n
echo "disc_hold_min = $&disc_hold_min"

* measure the supply energy over two strobes with toggling decisions
meas tran qsupply integ i(VDD) from=37.4n to=87.4n
let energy_fj = -qsupply*vsupply/2*1e15
echo "energy_fj = $&energy_fj"
.endc
.end
