PIAZ model comparison run, fast range
* The analog chain without its logic takes one hit, strobed by its own loop, with the phases
* from the bench as in the fast bench. The charge time tq is chosen by the model bench.
.include header.spice
.include cells.spice
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param qe=10000
.param th_on=1
.param tq=404n
.csparam tstop=560n

* Sensor
xsensor IN piaz_sensor qe={qe} tq={tq} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(strobe) v(disc) v(busy) v(strobe_en) v(clk40) v(xdut.xdisc.latp) v(xdut.xdisc.latn)
set until = "$&tstop"
tran 0.1n $until
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
wrdata chain v(strobe) v(disc) v(busy) v(strobe_en) v(clk40) latch_diff
.endc
.end
