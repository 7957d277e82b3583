PIAZ fast range, 10 ke- with the charge arrival swept over one loop period
* The latch runs as its own oscillator. Each run writes STROBE and DISC around the hit, and the
* post script takes ToT, loop frequency and count from the edges, keeping the worst run.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

.param vdd=1.8
.param vth=0.13
.param range=1
.param qe=10000
.param tpk={60n-15n*range}
.param th_on=1
.param shift=0

* Sensor
xsensor IN piaz_sensor qe={qe} tq={600n-tpk+shift} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(disc) v(strobe) v(busy)

* Sweep the arrival over one loop period, about 4 ns
set run = 0
foreach offset 0 0.8n 1.6n 2.4n 3.2n
  alterparam shift = $offset
  reset
  tran 0.1n 760n
  wrdata fast_run_$run v(strobe) v(disc) v(busy)
  let run = $run + 1
  set run = "$&run"
end
.endc
.end
