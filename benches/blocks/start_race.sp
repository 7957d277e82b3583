PIAZ fast range, a start-pulse decision ending near the pulse's fall
* Runs from the project's root through signoff sim, which supplies the corner and the cells:
* list it as a [[bench]] in a configuration that includes signoff/piaz.toml.
* The latch input peaks at the CLK40 edge tedge, whose start pulse decides on it. Near the
* fast-range threshold that decision slows without bound, so the charge is bisected towards the
* threshold and every run prints how long after the start pulse's fall DISC rose (negative: before
* it). A run with DISC still low 2 ns after the fall counts as below, and one with DISC already
* high at the edge as above.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param qe=3000
.param tpk=29n
.param th_on=1
.csparam level={vdd/2}

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(disc) v(strobe)
let until_time = tedge + 14n
set until = "$&until_time"
let edge_time = tedge - 0.5n
set edge = "$&edge_time"

* Bisect the charge between a below and an above decision of the start pulse
set low = 1000
set high = 8000
set step = 0
set closest = 100
while $step < 14
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam qe = $middle
  reset
  tran 0.05n $until
  meas tran pulse_fall when v(strobe)=$&level fall=1 td=$edge
  let judge_time = pulse_fall + 2n
  meas tran disc_judge find v(disc) at=$&judge_time
  meas tran disc_before find v(disc) at=$edge
  if disc_before gt level
    set high = $middle
    echo "charge $middle e-: above before the edge"
  end
  if disc_before lt level
  if disc_judge gt level
    set high = $middle
    meas tran disc_rise when v(disc)=$&level rise=1 td=$edge
    let after_ns = (disc_rise - pulse_fall) * 1e9
    echo "charge $middle e-: DISC rose $&after_ns ns after the fall"
    if abs(after_ns) lt abs($closest)
      set closest = "$&after_ns"
    end
  else
    set low = $middle
    echo "charge $middle e-: below"
  end
  end
  let step = $step + 1
  set step = "$&step"
end
echo "threshold_e = $middle"
echo "closest_after_fall_ns = $closest"
.endc
.end
