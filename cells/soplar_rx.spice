* receiver: level shifter, bias mirrors and core
.subckt soplar_rx ibias rx_out vdd vss
xls ls vdd vss soplar_ls
xbias ibias nb_ext nb_st pb_ext vdd vss soplar_bias
xcore ls nb_ext pb_ext nb_st rx_out vdd vss soplar_core
cwl ls vss 5f
.ends
