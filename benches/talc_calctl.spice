.subckt talc_calctl VDD VSS CLK RSTN CALEN PD COMP FTRIM3 FTRIM2 FTRIM1 FTRIM0 CODE3 CODE2 CODE1 CODE0
+ TESTP TESTN SIDE FAST SAMPLE STROBE CALDONE
AIN [CLK RSTN CALEN PD COMP FTRIM3 FTRIM2 FTRIM1 FTRIM0] [DCLK DRSTN DCALEN DPD DCOMP DF3 DF2 DF1 DF0] logic_in
ALOGIC [DCLK DRSTN DCALEN DPD DCOMP DF3 DF2 DF1 DF0]
+ [DC3 DC2 DC1 DC0 DTESTP DTESTN DSIDE DFAST DSAMPLE DSTROBE DCALDONE] logic_rtl
AOUT [DC3 DC2 DC1 DC0 DTESTP DTESTN DSIDE DFAST DSAMPLE DSTROBE DCALDONE]
+ [CODE3 CODE2 CODE1 CODE0 TESTP TESTN SIDE FAST SAMPLE STROBE CALDONE] logic_out

* BRIDGES
* One threshold at half the supply. Two thresholds would put an unknown between them, and Icarus
* counts 0 to X and X to 1 as two rising clock edges.
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
* The bench compiles rtl/talc_calctl.sv with its wrapper into the run folder under this name.
.model logic_rtl d_cosim simulation="ivlng" sim_args=["talc_calctl_cosim"]
.ends talc_calctl
