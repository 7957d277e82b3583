PIAZ fast range, STROBE low phase through a 20 ke- hit
* Run through signoff so that the corner and the drawn core come from the configuration:
* signoff sim CONFIG disc_strobe_low --corner ss, with the bench listed in CONFIG.
* The analog chain runs with piaz_tot as the load of STROBE, DISC and BUSY, its reset released
* before strobing starts, and the sequencer's phases from the bench. Every low phase of STROBE
* inside the burst is measured: its width below 10% of VDD, its width at half VDD and its lowest
* level. The low phases after clock-started strobes last most of a CLK40 cycle and are skipped.
.include benches/include/sensor.inc
.include benches/include/phases.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include build/xschem/piaz_bias.spice
.include build/xschem/piaz_csa.spice
.include build/xschem/piaz_inj.spice
.include build/logic/piaz_tot.spice

.include benches/include/pin.inc
.param range=1
.param qe=20000
.param tpk=45n
.param th_on=1

* Sensor
xsensor IN piaz_sensor qe={qe} tq={taz-0.3n+225n+nsettle*25n-tpk} ileak=0

* Channel with the counter, whose watchdog output is left open
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog
xtot CLK40 STROBE DISC BUSY RANGE RST_N HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 BUSY_CLR_TOT VDD VSS piaz_tot
vrst rst_s 0 pwl(0 0 {taz+150n} 0 {taz+150.5n} {vdd})
rrst rst_s RST_N 1k

.control
set num_threads=1
save v(disc) v(strobe) v(busy) v(vdd)
let until_time = tedge + 250n
set until = "$&until_time"
let start_time = tstrobe
set start = "$&start_time"
tran 0.1n $until 0 0.05n
wrdata strobe_low v(strobe) v(disc) v(busy)

* Set the levels from this corner's supply
let vsupply = v(vdd)[0]
let low_level = 0.1 * vsupply
let half_level = 0.5 * vsupply
let min_width_low = 1
let min_width_half = 1
let max_floor = 0
let phases = 0

* Measure every low phase after the start strobe
let k = 1
while k < 120
  meas tran fall_half when v(strobe)=$&half_level fall=$&k td=$start
  if fall_half < 0
    break
  end
  meas tran rise_half when v(strobe)=$&half_level rise=1 td=$&fall_half
  if rise_half < 0
    break
  end
  meas tran floor min v(strobe) from=$&fall_half to=$&rise_half
  let width_half = rise_half - fall_half
  let width_low = 0
  if floor < low_level
    meas tran fall_low when v(strobe)=$&low_level fall=1 td=$&fall_half
    meas tran rise_low when v(strobe)=$&low_level rise=1 td=$&fall_low
    let width_low = rise_low - fall_low
  end

  * Judge only the low phases inside the burst; the clock-started strobes idle for a cycle
  if width_half < 5n
    let phases = phases + 1
    if width_half < min_width_half
      let min_width_half = width_half
    end
    if width_low < min_width_low
      let min_width_low = width_low
    end
    if floor > max_floor
      let max_floor = floor
    end
    let fall_ns = fall_half * 1e9
    let width_ns = width_low * 1e9
    let half_ns = width_half * 1e9
    echo "low phase $&phases at $&fall_ns ns: floor $&floor V, below 10% $&width_ns ns, at half $&half_ns ns"
  end
  let fall_half = -1
  let rise_half = -1
  let k = k + 1
end

let strobe_low_min_ns = min_width_low * 1e9
let strobe_half_min_ns = min_width_half * 1e9
let strobe_floor_max = max_floor
echo "strobe_phases = $&phases"
echo "strobe_low_min_ns = $&strobe_low_min_ns"
echo "strobe_half_min_ns = $&strobe_half_min_ns"
echo "strobe_floor_max = $&strobe_floor_max"
.endc
.end
