PIAZ fast range, 10 ke- with the charge arrival swept over one loop period
* The latch runs as its own oscillator. The first run measures the loop period at this corner, and
* seven more move the arrival in steps of an eighth of it. Each run writes STROBE, DISC, BUSY and
* STROBE_EN around the hit, and the post script takes ToT, loop frequency and count from the edges,
* keeping the worst run. The schematic netlists of the undrawn blocks are included for the
* configuration of the drawn core, which lists piaz_disc alone.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.include build/xschem/piaz_inj.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param qe=10000
.param tpk={60n-31n*range}
.param th_on=1
.param shift=0

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk+shift} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(disc) v(strobe) v(busy) v(strobe_en) v(vdd)
let until_time = tedge + 250n
set until = "$&until_time"
let burst_time = tedge - 10n
set burst = "$&burst_time"

* Measure the loop period inside the burst of the first run
tran 0.1n $until
wrdata fast_run_0 v(strobe) v(disc) v(busy) v(strobe_en)
let level = v(vdd)[0] / 2
meas tran second_rise when v(strobe)=$&level rise=2 td=$burst
meas tran sixth_rise when v(strobe)=$&level rise=6 td=$burst
let period_step = (sixth_rise - second_rise) / 4 / 8
set period_step = "$&period_step"
echo "loop period step $period_step s"

* Sweep the arrival over the rest of one period
set run = 1
while $run < 8
  let offset = $run * $period_step
  set offset = "$&offset"
  alterparam shift = $offset
  reset
  tran 0.1n $until
  wrdata fast_run_$run v(strobe) v(disc) v(busy) v(strobe_en)
  let run = $run + 1
  set run = "$&run"
end
.endc
.end
