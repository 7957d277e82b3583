PIAZ threshold dispersion after auto-zero, one mismatch sample
* Slow range, in-time phase. The threshold is bisected after the normal baseline phase. The figure
* before compensation adds back the preamplifier output offset that auto-zero stored on Caz, taken
* at the input through the signal per electron at the latch input, measured with the threshold off.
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
save v(disc) v(vdd) v(xdut.xdisc.latp) v(xdut.xdisc.latn) v(xdut.xdisc.xpreamp_op) v(xdut.xdisc.xpreamp_on)

* Keep the loop state in variables, because each run starts a new plot. DISC is judged from
* 15 ns after strobing starts, because it holds its power-up state until the first decision.
let from_time = tstrobe + 15n
set from = "$&from_time"
let until_time = tedge + 50n
set until = "$&until_time"
let stored_at_time = tstrobe - 2n
set stored_at = "$&stored_at_time"
let base_at_time = tedge - 70n
set base_at = "$&base_at_time"
let peak_from_time = tedge - 60n
set peak_from = "$&peak_from_time"

* Measure the stored offset and the signal per electron with the threshold off
alterparam th_on = 0
alterparam qe = 1000
reset
tran $max_step $until
let stored = v(xdut.xdisc.xpreamp_op) - v(xdut.xdisc.xpreamp_on)
let latch_diff = v(xdut.xdisc.latp) - v(xdut.xdisc.latn)
meas tran stored_offset find stored at=$stored_at
meas tran latch_base find latch_diff at=$base_at
meas tran latch_peak max latch_diff from=$peak_from to=$until
let latch_per_e = (latch_peak - latch_base) / 1000
set stored_offset = "$&stored_offset"
set latch_per_e = "$&latch_per_e"

* Bracket the threshold between 0 and 4000 e-
alterparam th_on = 1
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

* Bisect in 7 steps, about 30 e-; print no threshold when the ends do not bracket it
if $below = 1
  if $above = 1
    set low = 0
    set high = 4000
    set step = 0
    while $step < 7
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
    let offset_e = $stored_offset / $latch_per_e
    let raw = threshold - offset_e
    echo "threshold_e = $&threshold"
    echo "offset_stored_e = $&offset_e"
    echo "threshold_raw_e = $&raw"
  end
end
if $below = 0
  echo "threshold not bracketed: DISC fires at 0 e-"
end
if $above = 0
  echo "threshold not bracketed: no hit at 4000 e-"
end
.endc
.end
