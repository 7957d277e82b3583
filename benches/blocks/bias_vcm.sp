PIAZ bias VCM level and supply current
* Runs through signoff sim so that the corner and piaz_bias come from the configuration.
* IPRE and IOSC are loaded by the diodes that piaz_disc gives them, and VCM by the eight reset
* switches' junctions, which draw no DC current.

vdd VDD 0 {vdd}
vss VSS 0 0
viref VDD iref_top 0
iref iref_top IREF 1u
vrange RANGE 0 0
xbias IREF RANGE VCM IPRE IOSC VBP VCP VBN VCN VBK VREF VDD VSS piaz_bias
xpre IPRE IPRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xosc IOSC IOSC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vcm VCM VSS 3f

.control
set num_threads=1
save v(vcm) v(vref) i(vdd) i(viref)

* Settle from power-up, then read the levels
tran 10n 20u
let cell = -i(vdd) - i(viref)
meas tran vcm find v(vcm) at=19.9u
meas tran vref find v(vref) at=19.9u
meas tran supply_current find cell at=19.9u
.endc
.end
