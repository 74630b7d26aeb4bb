* bench channel for amplitude searches: one receiving node at the source end, the far
* transmitter alone; the including deck sets ratt, the series resistance at the far sink
.include benches/supply.spice

xrx ib_near rx_near pin 0 soplar_rx
ibn pin ib_near dc 10u
rbn pin ib_near 20meg
xbufn rx_buf rx_near pin 0 sg13g2_buf_1
cbufn rx_buf 0 5f

xtx tx_in far_sink far 0 soplar_tx
ratten far far_sink {ratt}
rtx tx_src tx_in 50
