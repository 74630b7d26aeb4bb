* diode-divider level shifter: presents the supply at mid-rail to the coupling capacitor
.subckt soplar_ls out vdd vss
* strong diode on top so that out follows vdd
xmp out out vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* long weak diode below, about 40 uA at 0.6 V
xmn out out vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* shunt across the pmos diode: holds k near 1 at pulse frequencies and keeps the
* output impedance far below the coupling capacitor's reactance at 300 MHz
xcsh vdd out cap_cmim w=36u l=36u
cw out vss 5f
.ends
