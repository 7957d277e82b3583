PIAZ hold of the stored baseline and threshold with the clock stopped
* After the baseline phase and the threshold step, CLK40 stops and strobing never starts, so only
* leakage into the floating nodes (CAC inputs, Caz outputs, CF_MID) moves them. The drift of the
* latch input over one orbit of 89.1 us, from 5 us on, is taken to the input through the signal
* per electron at the latch input, measured in a second run. The first microseconds are left out,
* because the latch's floating tail node is still settling and pulls the inputs through their gate
* capacitance. The quiet circuit allows a 20 ns step; make orbit reruns it with a 2 ns step.
.include benches/include/sensor.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=0
.param qe=0
.param th_on=1
.param step=20n
.csparam tlate=94.1u
.csparam tstep={step}

* Clock stopped
vclk CLK40 0 0

* Sensor, with a charge for the second run only
xsensor IN piaz_sensor qe={qe} tq=1.5u ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

* Baseline phase from the bench: AZ_IN opens at 100 ns, AZ_LAT at 200 ns, the threshold steps at
* 225 ns, and strobing stays disabled
vazin azin_s 0 pwl(0 {vdd} 100.3n {vdd} 100.8n 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 pwl(0 {vdd} 200.3n {vdd} 200.8n 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 pwl(0 0 225.3n 0 225.8n {vdd*th_on})
rthen then_s TH_EN 1k
vsen STROBE_EN 0 0
vbusyclr BUSY_CLR 0 0

.control
set num_threads=1
save v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp_a) v(xdut.xdisc.xpreamp_b) v(xdut.xcsa.cf_mid) v(xdut.csa_out)

* Reload once, so that a step set from the command line takes effect
reset

* Drift of the stored threshold and of each floating node
let late_time = tlate
set late = "$&late_time"
let stop_time = tlate + 10n
set stop = "$&stop_time"
let step_time = tstep
set step = "$&step_time"
tran 1n $stop 0 $step
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
let input_diff = v(xdut.xdisc.xpreamp_a) - v(xdut.xdisc.xpreamp_b)
meas tran latch_early find latch_diff at=5u
meas tran latch_late find latch_diff at=$late
meas tran input_early find input_diff at=5u
meas tran input_late find input_diff at=$late
meas tran mid_early find v(xdut.xcsa.cf_mid) at=5u
meas tran mid_late find v(xdut.xcsa.cf_mid) at=$late
let latch_orbit = latch_late - latch_early
let input_orbit = input_late - input_early
let mid_orbit = mid_late - mid_early
set latch_orbit = "$&latch_orbit"

let input_orbit_mv = input_orbit * 1e3
let mid_orbit_mv = mid_orbit * 1e3
echo "input_drift_mv = $&input_orbit_mv"
echo "cf_mid_drift_mv = $&mid_orbit_mv"

* Signal per electron at the latch input, threshold off, with 2000 e- at 1.5 us
alterparam th_on = 0
alterparam qe = 2000
reset
tran 1n 2.51u 0 1n
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
meas tran latch_base find latch_diff at=1.49u
meas tran latch_peak max latch_diff from=1.5u to=1.8u
let latch_per_e = (latch_peak - latch_base) / 2000
let droop_e = abs($latch_orbit) / latch_per_e
let latch_orbit_mv = $latch_orbit * 1e3
echo "latch_drift_mv = $&latch_orbit_mv"
echo "droop_e = $&droop_e"
.endc
.end
