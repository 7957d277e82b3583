* PIAZ analog chain

.subckt piaz_analog IN IREF VTH VCAL_HI VCAL_LO INJ CLK40 RANGE AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR DISC STROBE BUSY VDD VSS
xbias IREF RANGE VCM IPRE IOSC VBP VCP VBN VCN VBK VREF VDD VSS piaz_bias
xcsa IN CSA_OUT RANGE VBP VCP VBN VCN VBK VREF CSA_OUT CSA_OUT VDD VSS piaz_csa
xinj IN INJ VCAL_HI VCAL_LO VDD VSS piaz_inj
xdisc CSA_OUT VTH VCM IPRE IOSC AZ_IN AZ_LAT TH_EN STROBE_EN BUSY_CLR CLK40 RANGE DISC STROBE BUSY VDD VSS piaz_disc

* Estimated wire loads until layout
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

* Estimated wires from the drawn core to the logic
cw_strobe STROBE VSS 6f
cw_disc DISC VSS 3f
cw_busy BUSY VSS 3f
.ends piaz_analog
