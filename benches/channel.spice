* bench channel with a whole node at each end
.include benches/supply.spice

* near node receives; its transmitter idles
xnear tx_idle pin rx_near ib_near pin 0 soplar
rtxidle tx_idle 0 50
ibn pin ib_near dc 10u
rbn pin ib_near 20meg
xbufn rx_buf rx_near pin 0 sg13g2_buf_1
cbufn rx_buf 0 5f

* far node transmits; ratt sets the pulse amplitude where a bench needs it
.param ratt=1m
xfar tx_in far_sink rx_far ib_far far 0 soplar
ratten far far_sink {ratt}
rtx tx_src tx_in 50
ibf far ib_far dc 10u
rbf far ib_far 20meg
xbuff rx_buf_far rx_far far 0 sg13g2_buf_1
