PIAZ fast-range threshold with the pin held at its typical setting
* Runs from the project's root through signoff sim, which supplies the corner and the cells:
* list it as a [[bench]] in a configuration that includes signoff/piaz.toml.
* The sensor pulse arrives tpk before the CLK40 edge tedge. The default is the phase of the
* fast-range channel decks, while the latch input peaks about 29 ns after the charge, so tpk=29n
* puts the peak at the edge. A hit is DISC set at any strobe.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param qe=3000
.param tpk=45n
.param th_on=1
.csparam strobe_level={vdd/2}

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(disc) v(strobe) v(vdd)

* Judge DISC from 1 ns after the first strobe after strobing starts, found in the first run. DISC
* holds its power-up state until that strobe's decision, 7 to 13 ns after the CLK40 edge.
let start_time = tstrobe
set start = "$&start_time"
let until_time = tedge + 50n
set until = "$&until_time"

* Check both ends of the bracket, 3000 e- being the small hit of the edge channel deck
set low = 1500
set high = 3000
alterparam qe = $low
reset
tran 0.1n $until
meas tran first_fall when v(strobe)=$&strobe_level fall=1 td=$start
let judge_from = first_fall + 1n
set from = "$&judge_from"
meas tran disc_low max v(disc) from=$from to=$until
let hit = disc_low gt v(vdd)[0] / 2
set hit_low = "$&hit"
alterparam qe = $high
reset
tran 0.1n $until
meas tran disc_high max v(disc) from=$from to=$until
let hit = disc_high gt v(vdd)[0] / 2
set hit_high = "$&hit"
echo "hit_1500e = $hit_low"
echo "hit_3000e = $hit_high"

* Move the bracket to 0 or 6000 e- when both ends agree
set bracketed = 1
if $hit_low = 1
  set high = 1500
  set low = 0
  alterparam qe = 0
  reset
  tran 0.1n $until
  meas tran disc_end max v(disc) from=$from to=$until
  let below = disc_end lt v(vdd)[0] / 2
  set bracketed = "$&below"
end
if $hit_high = 0
  set low = 3000
  set high = 6000
  alterparam qe = 6000
  reset
  tran 0.1n $until
  meas tran disc_end max v(disc) from=$from to=$until
  let above = disc_end gt v(vdd)[0] / 2
  set bracketed = "$&above"
end

* Bisect to about 25 e-; print no threshold when the ends do not bracket it
if $bracketed = 1
  set step = 0
  while $step < 6
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam qe = $middle
    reset
    tran 0.1n $until
    meas tran disc_bisect max v(disc) from=$from to=$until
    if disc_bisect gt v(vdd)[0] / 2
      set high = $middle
    else
      set low = $middle
    end
    echo "fast_threshold: $middle e- gives $&disc_bisect V, bracket $low to $high e-"
    let step = $step + 1
    set step = "$&step"
  end
  let threshold = ($low + $high) / 2
  echo "threshold_e = $&threshold"
else
  echo "threshold not bracketed between $low and $high e-"
end
.endc
.end
