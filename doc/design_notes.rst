Design notes
============

Failures met while designing, with their cause and fix. Figures come from the schematic, from
``signoff sim signoff/soplar.toml BENCH --corner tt`` or from the block's own bench at tt, unless a
note names the whole ``signoff run`` of 2026-12-23.

Extractor
---------

Front-end gain of 1.25 with a 60 fF feedback capacitor
   The first cut set the pulse gain by ``C_in`` over a 60 fF ``C_f``, expecting about 2.8. The
   inverter's own gain at 150 MHz is only about 10, so the loop gain was near 1 and the closed
   loop gave half the ratio. ``C_f`` went down to 17 fF (3.3 um square) and rhigh up to 100 um
   to keep the corner near 30 MHz; ``fe_gain`` is 2.56 and the chain gain 9.0.

Pair tail at the edge of saturation
   The extractor tail's least Vds - Vdsat during received pulses is -3 mV at tt, -63 mV at
   ss_cold and -85 mV at ss_hot (``ext_tail_margin_v`` in ``link``, whole ``signoff run`` of
   2026-12-23, schematic). The replica output, and with it the tail, drops by m times the pin
   dip. The link still decodes at every corner. Still open: the fix (a wider bias unit or a
   lower pair Vgs) belongs to closing the corners.

Front-end gain below 2.5 at ss_cold and ff_hot
   ``fe_gain`` is 2.31 at ss_cold and 2.43 at ff_hot (2.56 at tt, 2.58 at ss_hot), from the
   same run. The inverter's own pulse gain at the slow and the hot fast corner is too low for
   the 17 fF feedback capacitor to set the gain by the ratio alone. Still open, first attempt.

Second output pulse at the eighth section
   At ss_cold the node eight sections from the source sees 214 mV pulses and gives a second
   output pulse, about 15 ns wide, some 14 ns after each real one (``link8`` at ss_cold,
   ``receiver.dat``). That falls at the edge of the decoder's two-cycle blanking, so the frame is
   lost (32 errors, also at ss_hot). At tt and ff_hot the row is met. The cause is the front
   end's recovery from a dip that takes the supply to 0.87 V, not the source reflection that
   the blanking was made for. Still open, first attempt.

Untrimmed offset above its budget
   The ripple mismatch run gives a standard deviation of 7.2 mV between the main inverter and
   the replica, about 2.8 mV at the pin, against the 4 mV three-sigma budget. The replica's
   short NMOS (0.8 um by 0.13 um, chosen for the trip point's headroom) dominates. Still open
   for the mismatch work; the ten samples receive without error.

Transmitter
-----------

Slow threshold after the RC delay line
   A Schmitt trigger driven straight from the slow ramp lagged 1.3 ns and gave 4.7 to 4.9 ns
   pulses. A wide threshold inverter driving a minimum stage ahead of it brought the pulse to
   2.9 ns.

Rising and falling pulses of unequal width
   With the ramp capacitor all on vss the widths were 3.22 and 2.83 ns, because the pulse pulls
   vdd down by 0.2 V and moves the threshold. Splitting the capacitor 40/60 between vdd and vss
   gave 2.91 and 2.96 ns.

Schmitt trigger
---------------

Slow first cut
   4u by 0.5u input devices loaded the 40 kohm sources with up to 20 fF (2.45 ns delay). A
   3u by 0.3u pair with minimum-length loads and a 2x output mirror gave 1.34 ns.

Small pulses lost to gate-drain coupling
   The latch swing coupled back through the input devices into the 40 kohm sources and cut a
   150 mV input below threshold. Half-size neutralising devices cross-connected to the latch
   nodes cancel it.

Decoder and benches
-------------------

Co-simulation cannot be restarted
   An operating point, a parameter change and a reset before the transient left Icarus with
   "This VVP simulation has already run". The benches with the decoder now run one transient
   only, and the bench supply has a remote sense (an integrator frozen by a 1 F hold) that lifts
   the source by the idle drop at the operating point.

Icarus time reversal
   With a 1 ps time unit, every rejected ngspice step of up to 10 ps was reported as a time
   reversal, which voids the run. The wrapper now has a 100 ps precision, above the 50 ps
   largest step; the clock comes from ngspice, so only the moment an input is seen is rounded.

Start-up pin level
   The start-up bench prints ``pin_idle_v`` = 1.133 V at tt near the marker, 1.1 us after the
   ramp: the pin is still creeping up through the terminations' 700 ns time constant. The
   receiver has settled 55 ns after the ramp, and the marker is received.

RATE = 40 blanking
   At 40 Mb/s a false pulse 11 ns after a real one is 3.5 half-cycle units, inside the half-bit
   window (3 to 5), so the blanking does not cover it. The stretch link at 40 Mb/s decodes at tt.

Reset never applied in the first sanity bench
   ``rst_n`` was set low where it was declared, which gives no falling edge, so the
   asynchronous reset never fired. The bench drives it low after a short delay.
