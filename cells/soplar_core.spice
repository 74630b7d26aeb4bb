* drawn core: extractor and schmitt trigger
.subckt soplar_core in nb_ext pb_ext nb_st out vdd vss
xext in nb_ext pb_ext outp outn vdd vss soplar_ext
xst outp outn nb_st out vdd vss soplar_st
.ends
