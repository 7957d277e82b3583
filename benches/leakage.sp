PIAZ threshold shift with 5 nA of sensor leakage
* Slow range, in-time phase. The threshold is bisected with no leakage and with 5 nA drawn from the
* sensor node, each after its own baseline phase.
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
.param leak=0

* Sensor
xsensor IN piaz_sensor qe={qe} tq={600n-tpk} ileak={leak}

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
cdisc DISC 0 5f

.control
set num_threads=1
save v(disc) v(vdd)

* Bisect between 200 and 4000 e-, without and with leakage
foreach current 0 5n
  alterparam leak = $current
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
  let found = ($low + $high) / 2
  if $current = 0
    set clean = "$&found"
  else
    set leaky = "$&found"
  end
end
let shift = abs($leaky - $clean)
echo "threshold_e = $clean"
echo "threshold_leak_e = $leaky"
echo "shift_e = $&shift"
.endc
.end
