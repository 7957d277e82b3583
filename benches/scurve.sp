PIAZ S-curve repeats with seeded input noise
* Slow range, timed as benches/threshold.sp: the baseline phase, then one charge qe that arrives
* tpk before the CLK40 edge tedge. A hit is DISC set at any strobe from 15 ns after strobing starts.
* The S-curve bench (scripts/measure/scurve_run.tcl) writes run/scurve_noise.inc, which holds one
* seeded noise current at the sensor node for each repeat, switched on by its source noise_on_N.
* Repeat 0 runs without noise. Every repeat is a transient of its own from the operating point, so
* it has its own baseline phase. With strobing=0 the latch is never strobed, for the noise-only
* calibration runs.
.include header.spice
.include cells.spice
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc
.include run/scurve_noise.inc

.include benches/include/pin.inc
.param range=0
.param qe=1500
.param tpk=60n
.param th_on=1
.csparam first=0
.csparam last=0
.csparam strobing=1
.csparam until=475n
.csparam latch_open={taz+100.5n}

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
set max_step = 0.25n
save v(disc) v(xdut.csa_out) v(xdut.xdisc.latp) v(xdut.xdisc.latn)

* Write the phase times for the bench
echo "$&tstrobe $&tedge $&latch_open" > scurve_times

* Keep the loop state in variables, because each run starts a new plot
let value = until
set until = "$&value"
let value = first
set pick = "$&value"
let value = last
set last = "$&value"
let value = strobing
set strobing = "$&value"

* Move the start of strobing past the end of the run
if $strobing = 0
  alterparam nsettle = 400
  reset
end

* Run each repeat with its own noise source alone
while $pick <= $last
  alter vnoise_on_$pick dc = 1
  tran $max_step $until
  let latch = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
  wrdata scurve_$pick v(disc) v(xdut.csa_out) latch
  alter vnoise_on_$pick dc = 0
  let value = $pick + 1
  set pick = "$&value"
end
.endc
.end
