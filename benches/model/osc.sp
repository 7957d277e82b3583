PIAZ model oscillator run, fast range
* The discriminator core with its bias sees a 150 mV step on CSA_OUT, well above threshold, so
* the loop runs at full input from the next CLK40 edge, then a slow fall back through the
* threshold. The run gives the start pulse width, the loop frequency and the decision time
* against the latch input.
.include header.spice
.include cells.spice
.include benches/include/clock.inc
.include benches/include/supplies.inc
.include benches/include/logic_load.inc

.include benches/include/pin.inc
.param range=1
.param taz=50.3n
.param tstep=212n
.param thold=30n
.param tfall=60n
.csparam tstop=330n

* CSA output behind its output resistance
vcsa csa_s 0 pwl(0 0.4 {tstep} 0.4 {tstep+2n} 0.55 {tstep+2n+thold} 0.55 {tstep+2n+thold+tfall} 0.4)
rcsa csa_s CSA_OUT 10k
ccsa CSA_OUT VSS 4f

* Baseline phase as the sequencer steps it, strobing one cycle after the threshold step
vazin azin_s 0 pwl(0 {vdd} {taz} {vdd} {taz+0.5n} 0)
razin azin_s AZ_IN 1k
vazlat azlat_s 0 pwl(0 {vdd} {taz+100n} {vdd} {taz+100.5n} 0)
razlat azlat_s AZ_LAT 1k
vthen then_s 0 pwl(0 0 {taz+125n} 0 {taz+125.5n} {vdd})
rthen then_s TH_EN 1k
vsen sen_s 0 pwl(0 0 {taz+150n} 0 {taz+150.5n} {vdd})
rsen sen_s STROBE_EN 1k
vbusyclr BUSY_CLR 0 0

* Bias and discriminator core with the wire loads of the chain
xbias IREF RANGE VCM IPRE IOSC VBP VCP VBN VCN VBK VREF VDD VSS piaz_bias
xdisc CSA_OUT VTH VCM IPRE IOSC AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR CLK40 RANGE DISC STROBE BUSY VDD VSS piaz_disc
cw_vcm VCM VSS 3f
cw_ipre IPRE VSS 3f
cw_iosc IOSC VSS 3f
cw_vbp VBP VSS 3f
cw_vcp VCP VSS 3f
cw_vbn VBN VSS 3f
cw_vcn VCN VSS 3f
cw_vbk VBK VSS 3f
cw_vref VREF VSS 3f
cw_strobe STROBE VSS 6f
cw_disc DISC VSS 3f
cw_busy BUSY VSS 3f

.control
set num_threads=1
save v(strobe) v(disc) v(busy) v(strobe_en) v(clk40) v(xdisc.latp) v(xdisc.latn) v(xdisc.dec)
set until = "$&tstop"
tran 0.1n $until
let latch_diff = v(xdisc.latp) - v(xdisc.latn)
wrdata osc v(strobe) v(disc) v(busy) v(strobe_en) v(clk40) latch_diff v(xdisc.dec)
.endc
.end
