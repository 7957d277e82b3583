PIAZ late hit just before a baseline phase
* A 20 ke- charge arrives 50 ns before AZ rises, and AZ falls 2 us after the charge, the earliest
* the baseline rule allows. The baseline that CAC stores when AZ_IN opens must equal the one that
* follows. CSA_OUT is read just before that opening and again 1 ns before the last strobe of the
* run, because every strobe kicks CSA_OUT through CAC by a few millivolts and the latch sees the
* level between kicks. The drift is taken to the input through the CSA peak per electron of the
* late hit itself. No decision may fire in the quiet window, judged from the fall of its first
* strobe, where piaz_tot takes the decision; until that strobe DISC still holds the decision made
* before AZ rose. Both ranges run; the figures are the worse of the two.
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include spice/piaz_analog.spice
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=0
.param nsettle=4

* Charge at 350 ns, AZ rising at 400 ns and falling at 2.35 us; the sequencer opens AZ_IN two
* edges after AZ falls, AZ_LAT four cycles later, steps the threshold one cycle after that and
* strobes nsettle cycles later
.param tq=350n taz=2400.3n
.csparam topen={taz}
.csparam half={vdd/2}
.csparam tquiet={taz+130n+nsettle*25n}
.csparam tend={taz+330n+nsettle*25n}
vazin azin_s 0 pwl(0 {vdd} 100.3n {vdd} 100.8n 0 400n 0 400.5n {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 pwl(0 {vdd} 200.3n {vdd} 200.8n 0 400n 0 400.5n {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 pwl(0 0 225.3n 0 225.8n {vdd} 400n {vdd} 400.5n 0 {taz+125n} 0 {taz+125.5n} {vdd})
rthen then_s TH_EN 1k
vsen sen_s 0 pwl(0 0 {225.3n+nsettle*25n} 0 {225.8n+nsettle*25n} {vdd} 400n {vdd} 400.5n 0
+ {taz+125n+nsettle*25n} 0 {taz+125.5n+nsettle*25n} {vdd})
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0

* Sensor
xsensor IN piaz_sensor qe=20000 tq={tq} ileak=0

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
let end_time = tend
set end = "$&end_time"
set fired = 0

* Run each range
foreach mode 0 1
  alterparam range = $mode
  reset
  tran 0.2n $end
  meas tran csa_base find v(xdut.csa_out) at=340n
  meas tran csa_peak max v(xdut.csa_out) from=350n to=400n
  meas tran csa_open find v(xdut.csa_out) at=$open
  meas tran last_strobe when v(strobe)=$level rise=last
  let read_time = last_strobe - 1n
  meas tran csa_end find v(xdut.csa_out) at=$&read_time
  meas tran first_strobe when v(strobe)=$level rise=1 td=$quiet
  meas tran first_fall when v(strobe)=$level fall=1 td=$&first_strobe
  let decided = first_fall
  meas tran disc_quiet max v(disc) from=$&decided to=$end
  let per_e = (csa_peak - csa_base) / 20000
  let shift = abs(csa_end - csa_open) / per_e
  set shift_$mode = "$&shift"
  echo "range $mode: read at $&read_time s, first decision at $&decided s, CSA peak $&csa_peak V over $&csa_base V, drift $&shift e- after AZ_IN opens, DISC $&disc_quiet V in the quiet window"
  if disc_quiet gt v(vdd)[0] / 2
    set fired = 1
  end
end
let worst = $shift_0
if $shift_1 gt $shift_0
  let worst = $shift_1
end
echo "shift_e = $&worst"
echo "false_hits = $fired"
.endc
.end
