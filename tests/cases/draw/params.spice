* sizes given by .param names
.param lcap=2u
.subckt PARAMS A VDD VSS
.param mcap=3
XN1 A A VSS VSS sg13_lv_nmos w=0.5u l={lcap/2} ng=1 m={mcap}
XN2 VSS A VSS VSS sg13_lv_nmos w=0.5u l={lcap} ng=1 m='mcap*2'
.ends PARAMS
