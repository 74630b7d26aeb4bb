* bench supply with remote sense: at the operating point its integrator lifts the source by
* the idle drop, so the pin idles at the waveform's start value; the 1 F hold freezes it for the run
esense src src_set hold 0 1
bsense 0 hold i=1m*(v(src_set)-v(pin))
chold hold 0 1

* 10 ohm source and the terminated ladder
rsup src pin 10
xtermn pin soplar_term
xline pin sec1 sec2 sec3 sec4 sec5 sec6 sec7 sec8 sec9 far soplar_ladder
xtermf far soplar_term
