* diode-divider level shifter: presents the supply at mid-rail to the coupling capacitor
.subckt soplar_ls out vdd vss
* diodes
xmp top top vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn bot bot vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tapped rppd between the diodes
* the tap follows the supply with k near 0.58 at low frequency, the replica's own tracking,
* so a slow droop leaves the inverter's input and trip point together. The resistors,
* not the diodes, set k and the tap's impedance, so both hold over the corners.
xra top out vss rppd w=0.5u l=6u
xrb out bot vss rppd w=0.5u l=9u

* shunt
* lifts k to 0.75 to 0.82 at 30 MHz and 0.89 to 0.95 at 100 MHz, where the pulses are; at 27 um
* it gave 0.83 at 100 MHz and left the front-end gain at ff_hot below 2.5
xcsh vdd out cap_cmim w=38u l=38u
cw out vss 5f
.ends
