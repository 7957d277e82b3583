PIAZ supply power, 40 MHz strobe, no hits
* The whole channel with its logic runs its baseline phase through the sequencer, then strobes
* with no charge. Power is averaged over 20 clock cycles after the sequence is done. The slow range
* is the row; the fast range, whose CSA and preamplifier take more current, is printed beside it.
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel.spice

.include benches/include/pin.inc
.param range=0

* Baseline phase, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 300.7n {vdd} 301.2n 0)
raz az_s AZ 1k

* Sensor without charge
xsensor IN piaz_sensor qe=0 tq=100n ileak=0

* Channel
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS piaz_pixel

.control
set num_threads=1
save i(vdd) v(vdd)

* Run the slow range, then the fast range
tran 0.25n 1100n
meas tran supply_current avg i(vdd) from=600n to=1100n
let supply_uw = -supply_current * v(vdd)[0] * 1e6
echo "supply_uw = $&supply_uw"
alterparam range = 1
reset
tran 0.25n 1100n
meas tran supply_current avg i(vdd) from=600n to=1100n
let supply_fast_uw = -supply_current * v(vdd)[0] * 1e6
echo "supply_fast_uw = $&supply_fast_uw"
.endc
.end
