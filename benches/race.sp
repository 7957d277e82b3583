PIAZ whole channel with its logic, fast range, a start-pulse decision ending at the pulse's fall
* The race bench (scripts/measure/race.tcl) runs this deck through the sign-off header and netlist,
* with the arrival tq of a 4 ke- charge that it finds on benches/race_chain.sp. One baseline phase
* runs through the sequencer, AZ high for 262.9 ns from the start, above the pin's 250 ns minimum,
* and falling 12.9 ns after a CLK40 edge. The sequencer has no reset and comes out of the operating
* point in any state, which the first AZ clears. A quiet window follows, then the hit, whose first
* decision is the one that ends near the fall of the start pulse of the CLK40 edge at 600 ns.
* The logic runs as the kit's transistor netlists (spice/piaz_pixel.spice), so that STROBE and DISC
* reach the counter as they do on silicon. scripts/measure/channel.tcl judges the windows below;
* the bench's arrivals lie from 565 to 608 ns. The run also writes the logic's outputs to the
* switches, the strobe enable and BUSY_CLR, which the chain deck then replays.
* window quiet 0.540e-6 0.565e-6
* window hit 0.565e-6 0.705e-6
.include header.spice
.include cells.spice
.include kit_cells.spice
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/outputs.inc
.include spice/piaz_pixel.spice

.include benches/include/pin.inc
.param range=1
.param qe=4000
.param tq=590n

* Baseline phase, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 262.9n {vdd} 263.4n 0)
raz az_s AZ 1k

* Sensor
xsensor IN piaz_sensor qe={qe} tq={tq} ileak=0

* Channel
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 AZ RANGE HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DISC STROBE VDD VSS piaz_pixel

.control
set num_threads=1
save v(xdut.az_in) v(xdut.az_lat) v(xdut.th_en) v(xdut.strobe_en) v(xdut.busy_clr) v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
* The same step as the chain deck, whose decision times this run repeats
tran 0.1n 710n
wrdata channel.dat v(clk40) v(az) v(strobe) v(disc) v(hit) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
wrdata phases.dat v(xdut.az_in) v(xdut.az_lat) v(xdut.th_en) v(xdut.strobe_en) v(xdut.busy_clr)
.endc
.end
