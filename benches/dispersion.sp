PIAZ threshold dispersion after auto-zero, one mismatch sample
* Slow range, in-time phase. The threshold is bisected twice: once after the normal baseline phase,
* and once with the latch-side switches held open, so that the output offset is never stored on Caz
* and the figure shows the threshold before compensation.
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
.param azlat_on=1
.param th_on=1

* Sensor
xsensor IN piaz_sensor qe={qe} tq={600n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(disc) v(vdd)

* Bisect between 0 and 4000 e-, first with auto-zero and then without it
foreach mode 1 0
  alterparam azlat_on = $mode
  set low = 0
  set high = 4000
  set step = 0
  while $step < 8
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
  let found = ($low + $high) / 2
  if $mode = 1
    set compensated = "$&found"
  else
    set raw = "$&found"
  end
end
echo "threshold_e = $compensated"
echo "threshold_raw_e = $raw"
.endc
.end
