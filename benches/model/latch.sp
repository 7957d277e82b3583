PIAZ model latch decision run
* The latch schematic alone with its inputs about the VCM of piaz_bias, as the latch bench
* drives it, at 0.1, 1 and 10 mV. Each overdrive runs four strobes with the sign alternating,
* and the decision time from STROBE rising to DEC rising is the longer of the two signs.
.include header.spice
.include cells.spice
.include build/xschem/piaz_latch.spice
.include benches/include/supplies.inc
.include benches/include/pin.inc

.param range=0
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
save v(strobe) v(dec) v(disc) v(vdd)
foreach overdrive 0.1m 1m 10m
  alterparam overdrive = $overdrive
  reset
  tran 0.01n 75n
  let level = v(vdd)[0] / 2
  meas tran strobe_plus when v(strobe)=$&level rise=2
  meas tran dec_plus when v(dec)=$&level rise=2
  meas tran strobe_minus when v(strobe)=$&level rise=3
  meas tran dec_minus when v(dec)=$&level rise=3
  meas tran disc_plus find v(disc) at=35n
  meas tran disc_minus find v(disc) at=60n
  let plus_ns = (dec_plus - strobe_plus) * 1e9
  let minus_ns = (dec_minus - strobe_minus) * 1e9
  let decision_ns = plus_ns
  if minus_ns gt plus_ns
    let decision_ns = minus_ns
  end
  let right = (disc_plus gt level) and (disc_minus lt level)
  echo "decision $overdrive $&decision_ns $&right"
end
.endc
.end
