* one node: transmitter and receiver
.subckt soplar tx_in sink rx_out ibias vdd vss
xtx tx_in sink vdd vss soplar_tx
xrx ibias rx_out vdd vss soplar_rx
.ends
