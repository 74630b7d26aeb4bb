* diode-divider level shifter: presents the supply at mid-rail to the coupling capacitor
.subckt soplar_ls out vdd vss
* wide diode on top, near weak inversion, so out follows vdd
xmp out out vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* about 6 kohm between the diodes holds the divider near 0.85 at low frequency,
* close to the capacitive ratio below; a plain diode pair gave 0.6 against 0.95 there,
* and that step in k left a 10 ns tail after every large dip
xrs out mid vss rppd w=0.5u l=23u
xmn mid mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* shunt across the pmos diode sized so that the divider's capacitive ratio matches its
* resistive one with the coupling capacitor as load
xcsh vdd out cap_cmim w=20u l=20u
cw out vss 5f
.ends
