PIAZ threshold with the pin held at its typical setting
* Slow range. The sensor pulse arrives tpk before the CLK40 edge tedge, so that the latch input
* peaks at that strobe. The baseline phase runs first, from the bench. A hit is DISC set at any
* strobe after strobing starts.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=0
.param qe=2000
.param tpk=60n
.param th_on=1

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak=0

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1

* Step at most 0.25 ns, which gives the same thresholds as 0.1 ns within one bisection step
set max_step = 0.25n
save v(disc) v(vdd)

* Keep the loop state in variables, because each run starts a new plot. DISC is judged from
* 15 ns after strobing starts, because it holds its power-up state until the first decision.
let from_time = tstrobe + 15n
set from = "$&from_time"
let until_time = tedge + 50n
set until = "$&until_time"

* Check the two rows
alterparam qe = 2000
reset
tran $max_step $until
meas tran disc_2000 max v(disc) from=$from to=$until
let hit = disc_2000 gt v(vdd)[0] / 2
set hit_2000 = "$&hit"
alterparam qe = 1000
reset
tran $max_step $until
meas tran disc_1000 max v(disc) from=$from to=$until
let hit = disc_1000 gt v(vdd)[0] / 2
set hit_1000 = "$&hit"
echo "hit_2000e = $hit_2000"
echo "hit_1000e = $hit_1000"

* Bracket the threshold: the two rows give it when they differ, else try 0 or 4000 e-
set low = 1000
set high = 2000
set bracketed = 1
if $hit_1000 = 1
  set low = 0
  set high = 1000
  alterparam qe = 0
  reset
  tran $max_step $until
  meas tran disc_end max v(disc) from=$from to=$until
  let below = disc_end lt v(vdd)[0] / 2
  set bracketed = "$&below"
end
if $hit_2000 = 0
  set low = 2000
  set high = 4000
  alterparam qe = 4000
  reset
  tran $max_step $until
  meas tran disc_end max v(disc) from=$from to=$until
  let above = disc_end gt v(vdd)[0] / 2
  set bracketed = "$&above"
end

* Bisect to about 30 e-; print no threshold when the ends do not bracket it
if $bracketed = 1
  set step = 0
  while $step < 5
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam qe = $middle
    reset
    tran $max_step $until
    meas tran disc_bisect max v(disc) from=$from to=$until
    if disc_bisect gt v(vdd)[0] / 2
      set high = $middle
    else
      set low = $middle
    end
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
