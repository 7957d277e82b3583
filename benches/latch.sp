PIAZ latch decision time near balance
* The latch schematic alone, its inputs held at the VCM that piaz_bias makes at the corner, with
* 0.1 to 30 mV between them. Each overdrive runs four strobes of the slow range with the sign
* alternating, so that DISC toggles. The decision time runs from STROBE rising to the decision
* flag DEC rising, both at half the supply, and is the longer of the two signs. The extracted
* core's wiring is not in this bench, so its figures are those of the schematic.
.include build/xschem/piaz_latch.spice
.include benches/include/supplies.inc

.param range=0
.include benches/include/pin.inc
.param overdrive=1m

* Bias for the input common mode
xbias IREF RANGE VCM IPRE IOSC VBP VCP VBN VCN VBK VREF VDD VSS piaz_bias
cw_vcm VCM VSS 3f

* Inputs about a copy of VCM, the sign changing between strobes
ecopy vcm_copy 0 VCM 0 1
ep inp_s vcm_copy sign 0 0.5
en inn_s vcm_copy sign 0 -0.5
vsign sign 0 pwl(0 {overdrive} 20n {overdrive} 20.2n {-overdrive} 45n {-overdrive} 45.2n {overdrive}
+ 70n {overdrive} 70.2n {-overdrive})
rinp inp_s INP 100
rinn inn_s INN 100

* Strobe at 40 MHz into the strobe net load
vstrobe strobe_s 0 pulse(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
rstrobe strobe_s STROBE 500
cstrobe STROBE 0 17f

xlatch INP INN STROBE DISC DEC VDD VSS piaz_latch
cdisc DISC 0 8f

.control
set num_threads=1
save v(strobe) v(dec) v(disc) v(vdd) v(vcm)

* Run each overdrive under the label of its figures
foreach index 1 2 3 4 5 6
  if $index = 1
    set label = at_0p1mv
    alterparam overdrive = 0.1m
  end
  if $index = 2
    set label = at_0p3mv
    alterparam overdrive = 0.3m
  end
  if $index = 3
    set label = at_1mv
    alterparam overdrive = 1m
  end
  if $index = 4
    set label = at_3mv
    alterparam overdrive = 3m
  end
  if $index = 5
    set label = at_10mv
    alterparam overdrive = 10m
  end
  if $index = 6
    set label = at_30mv
    alterparam overdrive = 30m
  end
  reset
  tran 0.01n 100n
  let level = v(vdd)[0] / 2
  meas tran strobe_plus when v(strobe)=$&level rise=2
  meas tran dec_plus when v(dec)=$&level rise=2
  meas tran strobe_minus when v(strobe)=$&level rise=3
  meas tran dec_minus when v(dec)=$&level rise=3
  meas tran drive_p find v(inp) at=12n
  meas tran drive_n find v(inn) at=12n
  let drive = drive_p - drive_n
  meas tran vcm_at find v(vcm) at=12n
  echo "drive = $&drive"
  let plus_ns = (dec_plus - strobe_plus) * 1e9
  let minus_ns = (dec_minus - strobe_minus) * 1e9
  let decision_ns = plus_ns
  if minus_ns gt plus_ns
    let decision_ns = minus_ns
  end
  meas tran disc_plus find v(disc) at=35n
  meas tran disc_minus find v(disc) at=60n
  let right = (disc_plus gt level) and (disc_minus lt level)
  echo "decision_ns_$label = $&decision_ns"
  echo "decided_$label = $&right"
end
meas tran input_cm find v(vcm) at=12n
echo "input_cm_v = $&input_cm"
.endc
.end
