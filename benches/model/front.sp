PIAZ model front run, strobing held off
* The chain runs without strobes, so the latch input shows the preamplifier alone. A small hit
* first gives the preamplifier gain and delay, then the large hit gives the CSA gain, discharge
* slope and knee, the swing and recovery at the latch input and the crossings of the threshold.
.include header.spice
.include cells.spice
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param qhit=10000
.param qsmall=500
.param thit=346n
.param tsmall=226n
.csparam tstop=500n
.param taz=50.3n

* Sensor, small hit first
xsensor IN piaz_sensor qe={qsmall} tq={tsmall} qe2={qhit} tq2={thit} ileak=0

* Baseline phase as the sequencer steps it, with strobing held off
vazin azin_s 0 pwl(0 {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 pwl(0 {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 pwl(0 0 {taz+125n} 0 {taz+125.5n} {vdd})
rthen then_s TH_EN 1k
vsen sen_s 0 0
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(xdut.csa_out) v(xdut.xdisc.latp) v(xdut.xdisc.latn)

* Step at most 0.5 ns, because no latch edge falls in this run
set until = "$&tstop"
tran 0.1n $until 0 0.5n
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
wrdata front v(xdut.csa_out) latch_diff
.endc
.end
