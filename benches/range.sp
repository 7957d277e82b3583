PIAZ range change followed by a baseline phase one orbit later
* RANGE toggles at 1 us with the switches closed and the clock stopped, as outside data taking.
* One orbit later (90.1 us) the clock starts, AZ falls and the sequence runs from the bench, then
* the channel strobes with no charge for 200 ns before a 2000 e- hit. CSA_OUT is read just before
* AZ_IN opens and again 1 ns before the last strobe ahead of the hit, between the kicks that the
* strobes give it through CAC, and the drift is taken to the input through the CSA peak per
* electron of that hit. Any decision in the quiet window, judged from the fall of its first strobe
* (where piaz_tot takes the decision), is a false hit. Both directions run with 0 and 5 nA of
* sensor leakage; the figures are the worst of the four runs.
.include benches/include/sensor.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=0
.param leak=0
.param nsettle=4

* Clock from 90 us on
vclk clk_s 0 pulse(0 {vdd} 90u 0.5n 0.5n 12n 25n)
rclk clk_s CLK40 200

* Supplies, reference current and static pins; RANGE toggles from range to its opposite at 1 us
vdd VDD 0 {vdd}
vss VSS 0 0
iref VDD IREF 1u
vvth vth_s 0 {vth}
rvth vth_s VTH 1k
vcalhi VCAL_HI 0 0.6
vcallo VCAL_LO 0 0.6
vinj inj_s 0 0
rinj inj_s INJ 1k
vrange range_s 0 pwl(0 {range*vdd} 1u {range*vdd} 1.001u {(1-range)*vdd})
rrange range_s RANGE 1k

* Baseline phase ends at 90.1 us
.param taz=90100.3n
.csparam topen={taz}
.csparam half={vdd/2}
.csparam tquiet={taz+130n+nsettle*25n}
.csparam thit={taz+330n+nsettle*25n}
.csparam tend={taz+450n+nsettle*25n}
vazin azin_s 0 pwl(0 {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 pwl(0 {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 pwl(0 0 {taz+125n} 0 {taz+125.5n} {vdd})
rthen then_s TH_EN 1k
vsen sen_s 0 pwl(0 0 {taz+125n+nsettle*25n} 0 {taz+125.5n+nsettle*25n} {vdd})
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0

* Sensor with a 2000 e- hit after the quiet window
xsensor IN piaz_sensor qe=2000 tq={taz+330n+nsettle*25n-60n} ileak={leak}

* Channel without logic
xdut IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS piaz_analog

.control
set num_threads=1
save v(xdut.csa_out) v(disc) v(strobe) v(vdd)
let open_time = topen - 2n
set open = "$&open_time"
let quiet_time = tquiet
set quiet = "$&quiet_time"
let level_value = half
set level = "$&level_value"
let hit_time = thit - 60n
set hit = "$&hit_time"
let end_time = tend
set end = "$&end_time"
let worst = 0
set worst = "$&worst"
set fired = 0

* Run both directions with and without leakage
foreach start 0 1
  foreach current 0 5n
    alterparam range = $start
    alterparam leak = $current
    reset

    * Step at most 20 ns over the whole orbit; at tt a 2 ns limit gave drifts within 7 e- of it
    tran 2n $end 0 20n
    meas tran csa_open find v(xdut.csa_out) at=$open
    meas tran last_strobe when v(strobe)=$level rise=last from=$quiet to=$hit
    let read_time = last_strobe - 1n
    meas tran csa_quiet find v(xdut.csa_out) at=$&read_time
    meas tran csa_peak max v(xdut.csa_out) from=$hit to=$end
    meas tran first_strobe when v(strobe)=$level rise=1 td=$quiet
    meas tran first_fall when v(strobe)=$level fall=1 td=$&first_strobe
    let decided = first_fall
    meas tran disc_quiet max v(disc) from=$&decided to=$hit
    let per_e = (csa_peak - csa_quiet) / 2000
    let drift = abs(csa_quiet - csa_open) / per_e
    if drift gt $worst
      set worst = "$&drift"
    end
    echo "from range $start with $current leakage: read at $&read_time s, first decision at $&decided s, drift $&drift e- after AZ_IN opens, DISC $&disc_quiet V in the quiet window"
    if disc_quiet gt v(vdd)[0] / 2
      let fired = $fired + 1
      set fired = "$&fired"
    end
  end
end
echo "drift_e = $worst"
echo "false_hits = $fired"
.endc
.end
