PIAZ threshold with the pin held at its typical setting
* Slow range. The sensor pulse arrives tpk before the CLK40 edge at 600 ns, so that the latch
* input peaks at that strobe. The baseline phase runs first, from the bench.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice

.param vdd=1.8
.param vth=0.13
.param range=0
.param qe=2000
.param tpk=60n
.param th_on=1

* Sensor
xsensor IN piaz_sensor qe={qe} tq={600n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(disc) v(vdd)

* Check the two rows: a hit is DISC set at any strobe after strobing starts
alterparam qe=2000
reset
tran 0.1n 800n
meas tran disc_2000 max v(disc) from=480n to=800n
let hit_2000 = disc_2000 gt v(vdd)[0] / 2
set hit_2000 = "$&hit_2000"
alterparam qe=1000
reset
tran 0.1n 800n
meas tran disc_1000 max v(disc) from=480n to=800n
let hit_1000 = disc_1000 gt v(vdd)[0] / 2
set hit_1000 = "$&hit_1000"

* Bisect the threshold between 200 and 4000 e-
set low = 200
set high = 4000
set step = 0
while $step < 7
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam qe = $middle
  reset
  tran 0.1n 800n
  meas tran disc_bisect max v(disc) from=480n to=800n
  if disc_bisect gt v(vdd)[0] / 2
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end
let threshold = ($low + $high) / 2
echo "hit_2000e = $hit_2000"
echo "hit_1000e = $hit_1000"
echo "threshold_e = $&threshold"
.endc
.end
