PIAZ threshold shift with 5 nA of sensor leakage
* Slow range, in-time phase. The threshold is bisected with no leakage and with 5 nA drawn from the
* sensor node, each after its own baseline phase.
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
.param leak=0

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak={leak}

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1

* Step at most 0.25 ns, which gave the same two thresholds as 0.1 ns at tt (1513.7 and 1423.8 e-)
set max_step = 0.25n
save v(disc) v(vdd)

* Keep the loop state in variables, because each run starts a new plot. DISC is judged from
* 15 ns after strobing starts, because it holds its power-up state until the first decision.
let from_time = tstrobe + 15n
set from = "$&from_time"
let until_time = tedge + 50n
set until = "$&until_time"
set index = 0

* Bracket between 0 and 4000 e-, then bisect in 10 steps to 3.9 e-, without and with leakage
foreach current 0 5n
  alterparam leak = $current
  alterparam qe = 0
  reset
  tran $max_step $until
  meas tran disc_end max v(disc) from=$from to=$until
  let below = disc_end lt v(vdd)[0] / 2
  set below = "$&below"
  alterparam qe = 4000
  reset
  tran $max_step $until
  meas tran disc_end max v(disc) from=$from to=$until
  let above = disc_end gt v(vdd)[0] / 2
  set above = "$&above"
  set low = -1
  set high = -1
  if $below = 1
    if $above = 1
      set low = 0
      set high = 4000
      set step = 0
      while $step < 10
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
    end
  end
  if $low < 0
    echo "threshold with $current leakage not bracketed between 0 and 4000 e-"
  end
  let middle = ($low + $high) / 2
  set found_$index = "$&middle"
  let index = $index + 1
  set index = "$&index"
end

* Print the shift only when both thresholds were found
if $found_0 ge 0
  if $found_1 ge 0
    let clean = $found_0
    let leaky = $found_1
    let shift = abs(leaky - clean)
    echo "threshold_e = $&clean"
    echo "threshold_leak_e = $&leaky"
    echo "shift_e = $&shift"
    echo "bisection_step_e = 3.90625"
  end
end
.endc
.end
