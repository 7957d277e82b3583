PIAZ idle supply power by block, slow range, 40 MHz strobe, no hits
* Run through signoff so that the kit, the corner and the drawn core come from the configuration:
* signoff sim CONFIG power_breakdown --corner tt, with the bench listed in CONFIG.
* The channel is wired as in piaz_pixel and piaz_analog, with their wire loads, but every block
* has its own supply source so that its share of the power row can be read. The baseline phase
* runs through the sequencer and the average is taken over the same 20 cycles as the power bench.
.include build/logic/piaz_seq.spice
.include build/logic/piaz_tot.spice
.include benches/include/sensor.inc
.include benches/include/clock.inc
.include benches/include/outputs.inc
.include benches/include/pin.inc

.param range=0

* One supply a block, all at VDD
vbias VDD_BIAS 0 {vdd}
vcsa VDD_CSA 0 {vdd}
vinj VDD_INJ 0 {vdd}
vdisc VDD_DISC 0 {vdd}
vseq VDD_SEQ 0 {vdd}
vtot VDD_TOT 0 {vdd}
viref VDD_IREF 0 {vdd}
vss VSS 0 0

* Reference current and static pins
iref VDD_IREF IREF 1u
vvth vth_s 0 {vth}
rvth vth_s VTH 1k
vcalhi VCAL_HI 0 0.6
vcallo VCAL_LO 0 0.6
vinjs inj_s 0 0
rinj inj_s INJ 1k
vrange range_s 0 {range*vdd}
rrange range_s RANGE 1k

* Baseline phase, asynchronous to CLK40
vaz az_s 0 pwl(0 {vdd} 300.7n {vdd} 301.2n 0)
raz az_s AZ 1k

* Sensor without charge
xsensor IN piaz_sensor qe=0 tq=100n ileak=0

* Analog chain
xbias IREF RANGE VCM IPRE IOSC VBP VCP VBN VCN VBK VREF VDD_BIAS VSS piaz_bias
xcsa IN CSA_OUT RANGE VBP VCP VBN VCN VBK VREF CSA_OUT CSA_OUT VDD_CSA VSS piaz_csa
xinj IN INJ VCAL_HI VCAL_LO VDD_INJ VSS piaz_inj
xdisc CSA_OUT VTH VCM IPRE IOSC AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR CLK40 RANGE DISC STROBE BUSY VDD_DISC VSS piaz_disc

* Logic
xseq CLK40 AZ AZ_IN AZ_LAT TH_EN STROBE_EN RST_N VDD_SEQ VSS piaz_seq
xtot CLK40 STROBE DISC BUSY RANGE RST_N HIT COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 BUSY_CLR VDD_TOT VSS piaz_tot

* Wire loads of piaz_analog and piaz_pixel
cw_in IN VSS 5f
cw_csa_out CSA_OUT VSS 4f
cw_vcm VCM VSS 3f
cw_ipre IPRE VSS 3f
cw_iosc IOSC VSS 3f
cw_vbp VBP VSS 3f
cw_vcp VCP VSS 3f
cw_vbn VBN VSS 3f
cw_vcn VCN VSS 3f
cw_vbk VBK VSS 3f
cw_vref VREF VSS 3f
cw_az_in AZ_IN VSS 3f
cw_az_lat AZ_LAT VSS 3f
cw_th_en TH_EN VSS 3f
cw_strobe_en STROBE_EN VSS 3f
cw_busy_clr BUSY_CLR VSS 3f
cw_rst_n RST_N VSS 4f
cw_strobe STROBE VSS 6f
cw_disc DISC VSS 3f
cw_busy BUSY VSS 3f

.control
set num_threads=1
save i(vbias) i(vcsa) i(vinj) i(vdisc) i(vseq) i(vtot) i(viref) v(vdd_bias) v(strobe) v(strobe_en) v(disc)
tran 0.25n 1100n
let vsupply = v(vdd_bias)[0]

* Stop on a short run, because an average past its end reads as zero
let tstop = time[length(time) - 1]
if tstop < 1099n
  echo "power_breakdown: the transient stopped at $&tstop s"
  quit 1
end

* Check that the channel strobes and stays quiet
meas tran strobe_en_level find v(strobe_en) at=600n
meas tran disc_max max v(disc) from=600n to=1100n
meas tran strobe_max max v(strobe) from=600n to=1100n
echo "strobe_en_level = $&strobe_en_level"
echo "disc_max = $&disc_max"
echo "strobe_max = $&strobe_max"

* Print the average power of every supply over 20 idle cycles
let total_uw = 0
foreach block bias csa inj disc seq tot iref
  meas tran current avg i(v$block) from=600n to=1100n
  let power = -current * vsupply * 1e6
  let power_$block = power
  let total_uw = total_uw + power
  echo "power_$block = $&power uW"
end
let logic_uw = power_seq + power_tot
echo "logic_uw = $&logic_uw"
echo "total_uw = $&total_uw"
.endc
.end
