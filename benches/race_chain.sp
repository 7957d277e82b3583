PIAZ fast range, the arrival at which a start-pulse decision ends at the pulse's fall
* The analog chain of benches/race.sp alone, with the counter's input loads and the channel's
* output loads, which costs little beside the kit's transistor logic; the race bench
* (scripts/measure/race.tcl) runs it through the sign-off header and netlist at the arrivals it
* bisects, then runs benches/race.sp at the arrival found here. The bench writes the phases into
* run/race_phases.inc in the run folder: first the sequence that the logic makes after AZ, then the
* logic's own outputs as the channel run wrote them, start-up included, so that the chain's
* switches, threshold and strobes move exactly as in the channel. A 4 ke- charge, as in the case
* that showed the fault, arrives near the CLK40 edge tref, whose start pulse has a fixed width.
* When the latch input crosses the threshold late in that pulse, its decision ends near the
* pulse's fall, before it or after it.
* Each run is one arrival tq and writes DISC and STROBE until the next CLK40 edge has fired its
* own start pulse.
.include header.spice
.include cells.spice
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc
.include run/race_phases.inc

.include benches/include/pin.inc
.param range=1
.param qe=4000
.param tq=590n
* The CLK40 edge of the reference pulse
.csparam tref=600n

* Output loads of the whole channel on DISC and STROBE, as benches/include/outputs.inc
cdisc DISC 0 5f
cstrobe STROBE 0 5f

* Sensor
xsensor IN piaz_sensor qe={qe} tq={tq} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(clk40) v(strobe) v(disc)
let until_time = tref + 40n
set until = "$&until_time"
tran 0.1n $until
wrdata chain.dat v(clk40) v(strobe) v(disc)
.endc
.end
