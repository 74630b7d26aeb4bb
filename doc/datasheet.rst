SOPLAR datasheet
================

SOPLAR is a transceiver macro on IHP SG13G2 for active EEG electrode chips. Every node of a
256-electrode cap shares one wire pair for its 1.2 V supply and for 20 Mb/s Manchester data.
The transmitter sinks one 3 ns current pulse from the supply at each transition of its
Manchester stream. The receiver of every other node sees the pulse as a dip on its own supply
pin and turns it into one logic pulse, and the decoder recovers the bits from the spacing of
those pulses.

The receiver couples the pin through a level shifter and a capacitor into a self-biased
inverter amplifier, and compares the amplifier's output with that of a quarter-size replica
whose input is tied to its output. The replica tracks the inverter's trip point over supply,
process and temperature, so the pulse is measured against a moving reference without a large
RC filter on the supply. A differential Schmitt trigger with both thresholds above idle gives
the logic pulse. The extractor and the Schmitt trigger form the drawn core, which is drawn,
checked and extracted as one cell.

Figures are marked by their source: *extracted* (transistors, with the drawn core as one cell
extracted from its layout and the other blocks as schematics), *model* (the link model with
parameters from block runs at the same corner) or *flow* (the encoder and the decoder through
the OpenROAD flow). Unless another run is named, every figure comes from the whole
``signoff run signoff/soplar.toml`` of commit f09ff66 on 2026-12-25, run in a work tree with
no other change. The corners are:

======== ======= ========= =======
corner   process supply    temp
======== ======= ========= =======
tt       tt      1.20 V    27 C
ss_cold  ss      1.08 V    -20 C
ss_hot   ss      1.08 V    85 C
ff_hot   ff      1.32 V    85 C
======== ======= ========= =======

Block diagram
-------------

::

   supply pair ----+----------------------------------------------+---- other nodes
                   | vdd                                          |
      +------------+------------- soplar ------------------------+-------+
      |  soplar_tx:  tx_in -> RC delay -> XNOR -> driver -> NMOS sink --> sink
      |                                                                   |
      |  soplar_rx:  soplar_ls -> C_in -> main inverter ---+              |
      |              (tap and shunt)     rhigh || C_f      +-> pair -> outp, outn
      |                                 replica inverter --+      soplar_ext
      |              soplar_bias (ibias)            soplar_st -> rx_out --+--> soplar_dec
      +-------------------------------------------------------------------+    (160 MHz)
                                                       data valid locked miss frame_done frame_good

Pins
----

The analog node is the subcircuit ``soplar`` (``cells/soplar.spice``). The decoder
``soplar_dec`` (``rtl/soplar_dec.sv``) and the encoder ``soplar_enc`` (``rtl/soplar_enc.sv``)
are standard-cell logic in the same 1.2 V domain, and share the CRC step of
``rtl/soplar_crc.sv``.

========== ========= ======= ================== =============================================
pin        direction domain  range              driven by, and loads
========== ========= ======= ================== =============================================
vdd        supply    vdd     1.08 to 1.32 V     the shared supply pair, droop included. The
                                                receiver draws 267 uA at tt and the
                                                transmitter sinks its pulses from it
vss        supply    vss     0 V                the pair's return
sink       analog    vdd     0 to vdd           drain of the transmitter's NMOS sink through
                                                its rppd; tie to vdd at the node's pin
tx_in      input     vdd     0 or vdd           the node's Manchester stream. Each edge gives
                                                one pulse. The input gate is about 2 fF
ibias      input     vdd     10 uA into the pin a reference current from the node's bias
                                                generator into an NMOS diode
rx_out     output    vdd     0 or vdd           Schmitt trigger output, one pulse a received
                                                pulse; drives one sg13g2_buf_1 in front of
                                                ``pulse``
clk        input     vdd     160 MHz            the node's clock; any phase against the
                                                transmitter's
rst_n      input     vdd     0 or vdd           asynchronous clear, released synchronously to
                                                ``clk``
pulse      input     vdd     0 or vdd           ``rx_out`` through the buffer; toggles a
                                                capture flip-flop
data       output    vdd     0 or vdd           the decoded bit, settled when ``valid`` falls
valid      output    vdd     0 or vdd           one pulse a decoded bit
locked     output    vdd     0 or vdd           high from the lock in the preamble through
                                                the frame's last bit
miss       output    vdd     0 or vdd           a mid-bit pulse did not come in time
frame_done output    vdd     0 or vdd           one cycle at the end of each frame, and with
                                                ``miss`` when a frame breaks off after the
                                                start of its data
frame_good output    vdd     0 or vdd           with ``frame_done``: every bit received, no
                                                ``miss``, and the CRC matched in the CRC mode;
                                                without the CRC, blind to a lost pulse
                                                between two equal bits
load       input     vdd     0 or vdd           encoder: sends ``word`` when ``busy`` is low
word       input     vdd     32 bits            encoder: the data, most significant bit first
busy       output    vdd     0 or vdd           encoder: high through the frame and the two
                                                idle bits after it, and after a reset
tx_out     output    vdd     0 or vdd           encoder: the Manchester line level, to
                                                ``tx_in`` through one sg13g2_buf_1
========== ========= ======= ================== =============================================

Operating conditions
--------------------

===================================== ============================================
supply at the pins, droop included     1.08 to 1.32 V
temperature                            -20 to 85 C
bit rate                               20 and 40 Mb/s with the receiving node at
                                       the source end or section 2. Farther
                                       receiving nodes lose frames at tt, ss_cold
                                       or ss_hot (see the application note on
                                       node position).
decoder clock                          160 MHz, both edges used
bias reference                         10 uA
pulse at the receiving pin             40 mV least, at the transmitter's weakest
                                       corner (ss, 1.08 V, 85 C) and 44 mV most
frame                                  preamble 10101011, 32 data bits, 16 CRC
                                       bits in the CRC mode, then two idle bits
                                       least before the next frame
===================================== ============================================

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the four corners. Limits are the specification's or,
where marked *own*, the project's (a ceiling for the upper threshold, a floor for the front-end
gain, a ceiling for the threshold spread, and the model's eye and spread). The bit error rate
with the release term is certain at tt, ss_cold and ss_hot, because the node beside the
far-end transmitter lets go too late there (see the link model below), so its minimum is
ff_hot's and its typical and maximum are 0.

============================== ======= ======= ======= ============ ========= ==========
characteristic                 min     typ     max     limit        unit      source
============================== ======= ======= ======= ============ ========= ==========
bit errors, 40-bit frame       0       0       0       0            bits      extracted
bit errors, 30 mV pulses       0       0       0       stretch      bits      extracted
bit errors, 40 Mb/s            0       0       0       stretch      bits      extracted
pulse at the near-end pin      42.1    52.3    58.5    40 least     mV        extracted
receiver delay                 2.02    2.23    3.54    8 most       ns        extracted
pin-referred upper threshold   15.4    15.4    21.0    24 most own  mV        extracted
threshold spread (20 samples)          0.88            1.33 own     mV        extracted
front-end pulse gain           3.27    4.41    4.77    2.5 own      V/V       extracted
receiver current at idle               267             400 most     uA        extracted
loop phase margin              72.9    76.2    76.9    45 least     deg       extracted
start-up                       51      100     309     1000 most    ns        extracted
bit errors, CRC frame, tt              0               0 own        bits      extracted
log10 bit error rate, 40 mV    -29.9   0       0       -9 most      log10     model
log10 BER, eye terms, 40 mV    -141.2  -125.4  -93.6   -9 most own  log10     model
least error-free amplitude             15.7                         mV        schematic
least error-free amplitude             20.9                         mV        extracted
model agreement, schematic, tt         4.8             25 most      %         model
model agreement, extracted, tt         4.1             25 most own  %         model
model threshold spread, tt             20.8            25 most own  %         model
============================== ======= ======= ======= ============ ========= ==========

The thresholds are for a trapezoidal test pulse at the pin (1 ns edges, 2 ns flat top, 7.1 ohm
source). The transmitter's own pulse, received over the ladder, is narrower at tt and ff_hot
and needs a deeper dip there.

The 40 Mb/s row is the source end's, at ss_cold, ss_hot and ff_hot from ``make sections40``
on commit f09ff66. The least error-free amplitudes and the model agreements are from
``signoff sim signoff/soplar.toml sensitivity --corner tt`` and ``sensitivity_extracted`` on
commit e105a44, and the link model section below gives their method. The threshold spread is over 20 fixed-seed mismatch samples at tt. It meets its limit on the
draw of the core extracted as one cell, but its own standard error is near 16%, and an earlier
draw of the same sizes gave 1.47 mV. At ss, 85 C and 1.08 V with best-case passives, a crossing
outside CI (``make crossings`` on commit 0d1763e), the upper threshold reaches 24.6 mV against
its 24 mV ceiling. The receiver shows no output edge under a
150 mV, 1 us droop or under 5 mV of 50 MHz ripple at any corner, nor under the ripple in any of
10 mismatch samples at tt. The loop phase margin is taken from the closed-loop response of the
extracted receiver from the pin to the inverter's output against the replica: its -3 dB
bandwidth around the peak gives the Q of a second-order band-pass, and the damping 1/(2Q) the
margin. Two equal real poles give Q of 0.5 and read 76 degrees, and wider-spaced ones read
more, so the 73 to 77 degrees here mean poles close to equal, slightly complex at tt and the
slow corners. The whole response, the level shifter's pole included, is taken as second order,
so the figure is an estimate. A node away from the source end sees the source's reflection of
every dip, and the application note below gives what that does at each node position.

Application note: node position
-------------------------------

Every node but the source end sees each dip twice: once directly and, d ns later at section d,
as a positive bump about 0.7 of its height reflected from the 8.3 ohm source end. Away from the
source end the dip is 138 to 216 mV. The table gives the link from the far-end transmitter
with the receiving node at each position (``make sections`` on commit 0d1763e, extracted
core): bit errors on the 40-bit frame, the deepest dip at the receiving pin, the latest start of a false pulse behind the real pulse before it, and the longest time that
``rx_out`` stays high. The decoder ignores a pulse up to 18.75 ns behind an accepted one, so a
false pulse that starts later is taken for a half bit, and a false pulse still high 25 ns after
the real one hides the next real pulse. Either loses the frame.

.. list-table::
   :header-rows: 1

   * - Receiving node
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - source end
     - 0, 52 mV, none, 4.6 ns
     - 0, 44 mV, none, 6.5 ns
     - 0, 42 mV, none, 6.4 ns
     - 0, 59 mV, none, 3.8 ns
   * - section 2
     - 0, 183 mV, none, 4.0 ns
     - 0, 151 mV, none, 5.4 ns
     - 0, 143 mV, none, 5.5 ns
     - 0, 205 mV, none, 3.7 ns
   * - section 5
     - 0, 189 mV, 14.6 ns, 12.4 ns
     - 34, 164 mV, 19.6 ns, 11.5 ns
     - 33, 153 mV, 19.5 ns, 11.5 ns
     - 0, 216 mV, 16.3 ns, 9.0 ns
   * - section 8
     - 28, 194 mV, 12.8 ns, 17.0 ns
     - 28, 161 mV, 16.5 ns, 15.0 ns
     - 28, 151 mV, 15.9 ns, 15.4 ns
     - 0, 215 mV, 13.6 ns, 11.5 ns
   * - section 10, far end
     - 28, 165 mV, 14.6 ns, 14.9 ns
     - 28, 141 mV, 17.3 ns, 15.2 ns
     - 28, 138 mV, 16.8 ns, 15.2 ns
     - 0, 192 mV, 14.0 ns, 10.2 ns

The source end and section 2 decode at every corner, and ff_hot decodes at every position.
From section 5 on at ss_cold and ss_hot, and from section 8 on at tt, one of the two mechanisms
loses the frame (rows ``link_section8`` and ``reflection_recovery``, listed in ``signoff/pending``).
A product that must listen at every position needs the receiver that the design notes describe
as the next step.

Link model
----------

``soplar/model.py`` computes the bit error rate from the eye at the pin and from the release
of the output before the next pulse. The pulse reaching the Schmitt trigger is the pin
amplitude times the chain's pulse gain. The eye margin is the amplitude times its retention
(the weakest frame pulse's chain response against that of a lone pulse), less the
pin-referred upper threshold and a 3-sigma untrimmed offset. A bit fails when either of its
pulses is missed, when the trigger stays high because the offset and noise hold it above its
lower threshold, when noise at idle crosses the upper threshold, or when the output is still
high from the pulse before, or from that pulse's reflection, at the moment the next pulse
would raise it. The timing margin is half a bit plus the rise lag (the delay from a transmitter
edge to the output's rise) less the release (the latest fall of the output after an edge), and
its spread is the noise at the trigger's input over that input's fall rate at the release.
Each term is a Gaussian tail, and the rate is their sum, at most 1. A lost boundary pulse
inverts the bits after it, so a frame of N bits fails with probability 1 - (1 - BER)^N, given
for the 40-bit frame and the 56-bit CRC frame.

The ``model`` bench (``python3 -m soplar.corner``) takes every parameter from block runs of the
extracted core at the same corner: the thresholds and chain gain from the single-pulse bisection, the retention from
the far transmitter's preamble through the ladder below threshold, the hysteresis from the
Schmitt trigger's schematic alone (the drawn core is one extracted cell), the offset from the
same 20 fixed-seed mismatch samples as ``utp_pin_sigma`` (the idle level and the trigger's
static threshold of each), the release and rise lag from the reflection deck at a node beside
the far-end transmitter, and the noise from ``.noise`` at the idle point over 1 MHz to 1 GHz.
The noise is taken at the trigger's pair outputs and referred to its input through the pair's
AC gain, so the pair's own noise is included. The extractor and trigger are switched by the
signal, so the noise is an estimate, and the rhigh and rppd resistors are checked to contribute
to it.

Model figures by corner, extracted core:

=================================== ======= ======= ======= =======
figure                              tt      ss_cold ss_hot  ff_hot
=================================== ======= ======= ======= =======
chain pulse gain (V/V)              7.43    8.04    5.58    4.89
retention                           0.842   0.929   0.889   0.869
upper threshold at the pin (mV)     15.4    16.7    21.0    18.8
lower threshold at the pin (mV)     9.4     10.0    11.1    11.7
hysteresis at the pin (mV)          0.82    1.29    1.11    0.71
offset sigma, 20 samples (mV)       0.69    0.79    0.89    0.92
noise at the pin, estimated (mV)    0.31    0.30    0.41    0.40
eye margin at 40 mV (mV)            16.2    18.1    11.9    13.2
release after a pulse (ns)          31.0    36.3    36.3    26.9
rise lag (ns)                       3.25    3.94    4.30    2.21
timing margin (ns)                  -2.76   -7.40   -6.96   0.31
timing sigma (ps)                   27      24      57      27
log10 BER, eye terms, 40 mV         -125.4  -141.2  -93.6   -110.4
log10 BER, 40 mV                    0       0       0       -29.9
log10 frame error rate, 56 bits     0       0       0       -28.2
least error-free amplitude (mV)     20      19      25      23
=================================== ======= ======= ======= =======

At tt, ss_cold and ss_hot the node beside the far-end transmitter lets go after the next pulse
is due, so the model gives certain errors there, as the ``reflection`` bench does on the
transistors (three pulses lost at each). The ``ber`` row is missed at those corners and listed
in ``signoff/pending``. The eye terms alone hold the ``ber_eye`` row with more than 90 decades
to spare. At ff_hot the margin is 0.31 ns, about 11.5 timing sigmas.

The least error-free amplitude is the model's answer to the transistors' 1 mV bisection on
32-bit bursts: the least amplitude at which the burst is more likely free of errors than not,
with no random offset, as in the nominal circuit that the transistors simulate. The bursts are
received at the source end, so only the eye terms apply. The specification compares the model
with the schematic, so the ``sensitivity`` bench (row ``model_agreement``) runs the model's
block runs and the bisection on the core's schematic. The ``sensitivity_extracted`` bench (own
row ``model_agreement_extracted``) runs both on the extracted core. At tt
(``signoff sim signoff/soplar.toml sensitivity --corner tt`` and ``sensitivity_extracted`` on
commit e105a44, four bursts each):

============================================ ========= =========
figure at tt                                 schematic extracted
============================================ ========= =========
upper threshold at the pin, model (mV)       12.0      15.4
chain pulse gain, model (V/V)                8.09      7.43
retention, model                             0.876     0.842
noise at the pin, model, estimated (mV)      0.30      0.31
least error-free amplitude, model (mV)       15        20
least error-free amplitude, transistors (mV) 15.7      20.9
model against transistors (%)                4.8       4.1
============================================ ========= =========

The extraction raises the upper threshold by 3.4 mV and lowers the chain gain, and the model
follows it on either side within 5%.

The ``sigma`` bench (``python3 -m soplar.mismatch``) compares the model's offset with the
transistors on the same 20 samples: the model's estimate spreads by 0.69 mV, and single-pulse
bisections to 0.25 mV on the same samples spread by 0.88 mV, an error of 20.8% (own limit 25%,
row ``model_sigma``). The two correlate by 0.77 over the samples. The model's estimate leaves
out the mismatch of the chain's pulse gain and of the trigger's dynamic threshold, so it reads
low. With the offset doubled or set to zero the row misses (58% and 100%, scratch runs at tt).
Noise can't be compared this way, because devices are silent in transient.

Current and area
----------------

Current is the ``blk_current`` bench at tt (``signoff sim signoff/soplar.toml blk_current --corner tt`` on commit 9ba0ec9), with each block of the receiver
on its own ammeter; the sum equals the ``rx_current`` row. The drawn core's area is its cell's
boundary (``signoff run signoff/core.toml``, commit 0d1763e). The schematic blocks' areas are
estimates, twice the area of their devices with contacted diffusion (``python3 -m soplar.area``).

================ ============= ========= ===================
block            current at tt area      area source
================ ============= ========= ===================
soplar_ls        32.0 uA       2930 um2  estimate
soplar_bias      24.7 uA       810 um2   estimate
soplar_core      210.5 uA      7620 um2  drawn, one cell
soplar_tx        not measured  1120 um2  estimate
soplar_dec       0.77 mW       11431 um2 flow, core area
soplar_enc       1.25 mW       15747 um2 flow, core area
================ ============= ========= ===================

The logic's figures are the flow's power estimates at the fast library with default activity,
at 20 Mb/s in the CRC mode.

The compared nodes of the drawn core carry this wiring capacitance in its extraction
(``signoff extract signoff/core.toml soplar_core`` on commit 0d1763e, capacitance only, summed
per net; gate and junction capacitance excluded):

============ ========= ============== ================================================
node         total     to vdd         imbalance
============ ========= ============== ================================================
main         17.4 fF   3.7 fF         5.1 fF more than ref, 1.3 fF more to vdd
ref          12.3 fF   2.4 fF
outp         28.3 fF   5.5 fF         3.4 fF less than outn, 1.2 fF less to vdd
outn         31.7 fF   6.7 fF
============ ========= ============== ================================================

The pair and the diode loads are closed by off dummies that share their outer drains, two on
each output, and the vdd strap stands outermost, a spare pitch from the signal straps, because
vdd carries the received pulse here.

Encoder, framing and decoder
----------------------------

The encoder sends a frame when ``load`` is high at a rising clock edge and ``busy`` is low: the
preamble 10101011, the 32 bits of ``word`` and, in the CRC mode (parameter ``CRC`` = 1), 16 CRC
bits, each most significant bit first. A bit is sent as its complement in its first half and
its value in its second half, so the line idles low and a one rises at mid-bit, and each
transition becomes one transmitter pulse. The line then stays low for two whole bits before
the encoder takes the next load, and it keeps the same two idle bits after a reset. The CRC is
CRC-16/CCITT (polynomial 0x1021, initial value 0xFFFF, no reflection, no final XOR) over the
32 data bits. The ASCII string "123456789" gives 0x29B1.

========================= ============ ============ ============ ============
encoder timing, clocks    20 Mb/s      20 Mb/s, CRC 40 Mb/s      40 Mb/s, CRC
========================= ============ ============ ============ ============
load to first tx_out edge 4            4            2            2
frame                     320          448          160          224
frames back to back       336          464          168          232
========================= ============ ============ ============ ============

Framing rule: frames on the line are separated by two idle bits or more, in both modes. A node
whose transmitter is driven by ``soplar_enc`` keeps the rule by itself.

The decoder's capture flip-flop toggles on each receiver pulse, and three flip-flops of the
160 MHz domain synchronise it on both clock edges, so intervals are timed in 3.125 ns units.
The preamble locks the bit phase and its final 11 marks the start of data. A pulse inside the
half-bit window or the bit window after the last accepted one is taken, and any other pulse is
ignored. A mid-bit pulse that does not arrive inside the bit window raises ``miss``, and the
decoder hunts for the next preamble.

============== ========== ========== ============================================
RATE           half bit   bit        reflection always ignored when it lags by
============== ========== ========== ============================================
20             7 to 9     15 to 17   18.75 ns or less
40             3 to 5     7 to 9     less than 6.25 ns
============== ========== ========== ============================================

To the host, ``valid`` marks each of the 32 data bits of a frame with ``data`` (the CRC bits
are not given out), 12.5 to 18.75 ns after the rising edge at ``pulse`` of the mid-bit pulse
that decides the bit, counted to the clock edge that raises ``valid``. ``frame_done`` comes one
cycle at the end of every frame whose data had started, with the same latency after the last
bit's mid-bit pulse. A frame is to be used only when ``frame_good`` is high with
``frame_done``. Without the CRC, a lost pulse between two equal bits raises no ``miss`` and
inverts the later bits of a frame that still ends good, so only the CRC mode detects it. After
``miss`` the decoder can lock inside the rest of the damaged frame and give bits and further
bad frame ends before the idle bits, so bits since the last frame end must be dropped unless
the frame ends good. Without the idle bits, a lost pulse can also cost
the frames that follow.

At 40 Mb/s no window separates a reflection that lags by 6.25 ns or more from a real half bit,
which measures 3 to 5 units. ``make sections40`` ran the 40 Mb/s link with the receiving node
at the source end, section 2 and section 5 at the four corners (extracted core, commit
f09ff66): the source end and section 2 decode the frame with no error at every corner, and
section 5 loses it at every corner (false pulses 8.7 to 10.5 ns behind the real ones at tt and
ff_hot, and ``rx_out`` high for up to 16.4 ns at the slow corners). 40 Mb/s is therefore stated only for nodes within two sections of the
source end.

The decoder's testbench (``tb/soplar_dec_tb.sv``) runs both rates in both modes and judges
every frame of a case against a frame-level reference (``tb/soplar_dec_ref.sv``), which states
each frame's outcome from the line code and the framing rule: a whole frame decodes exactly and
ends good, a frame that loses a mid-bit pulse raises ``miss``, keeps its bits up to the lost
one and never ends good, and every later frame two idle bits behind a lost pulse, a false
pulse or a reset decodes. The cases cover PRBS7, all-zeros, all-ones and alternating data, a
transmitter 1% slow and fast, arrival phases over a clock period, jitter, lost and false pulses,
reflections 0 to 20 ns behind every pulse at 20 Mb/s and 0 to 8 ns at 40 Mb/s, and reset in
mid-frame. Of its 3616 cases none fails outside the list of known misses
(``tb/known_misses.txt``), and in the CRC mode no frame ends good with data other than the
frame sent. 197 cases are listed misses: at 20 Mb/s a reflection 19 or 20 ns behind its pulse
can measure 7 units, as the shortest real half bit does, and at 40 Mb/s one 8 ns behind can
measure 3 units. With frames back to back, 65 of its 84 lost-pulse cases lose a later frame;
they are printed as outside the framing rule. The encoder's testbench (``tb/soplar_enc_tb.sv``)
reads 236 frames from ``tx_out`` alone at both rates and in both modes, against its own CRC,
with loads back to back, loads while busy and resets in mid-frame, and finds every frame and
gap right. The reset tests find no output of either block unknown after reset.

A CRC frame also crosses the transistors (row ``link_crc``): the encoder, through d_cosim and
one sg13g2_buf_1, drives the far-end transmitter, and the near-end receiver and the decoder in
the CRC mode take the frame. It decodes all 32 bits with one good frame end at every corner
(``make crc_corners`` on commit f09ff66, extracted core; CI runs it at tt).

The flow (``flow/run.sh DESIGN RATE``) takes each block, in the CRC mode, through the kit's
stock OpenROAD flow at 160 MHz in sg13g2_stdcell, and times the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries one at a time, with a 5% derate and
re-extracted parasitics (*flow*):

===================================== ========== ========== ========== ==========
figure                                dec 20     dec 40     enc 20     enc 40
===================================== ========== ========== ========== ==========
route violations                      0          0          0          0
worst setup slack (ns)                0.48       0.50       1.82       2.13
worst hold slack (ns)                 0.13       0.14       0.12       0.13
power, fast library (mW)              0.77       0.76       1.25       1.97
cells (fill excluded)                 317        339        499        472
core area (um2)                       11431      11685      15747      14922
===================================== ========== ========== ========== ==========

The clock tree puts a buffer every 50 um along its wire, because at 100 um the encoder's root
buffer drove 16 leaf buffers, twice the fanout that the library allows.

The constraints treat ``pulse`` as a clock of 5 ns, the closest spacing of a reflection and
the next pulse, and bound the capture flip-flop's paths into the synchroniser at 1 ns with no
hold check (``flow/dec.sdc``). The encoder has its clock alone (``flow/enc.sdc``). ``rst_n``
is timed against ``clk``, because neither block has a reset synchroniser of its own, so the
integrating design must release it synchronously. Parasitics are extracted from the routed
database with the kit's nominal rules, with capacitance scaled by 1.12 at the slow library and
0.88 at the fast one. The power uses OpenSTA's default activity and counts ``pulse`` as a
200 MHz clock, which overstates the one flip-flop that it drives. The flow's LVS and a DRC of
its GDS were not run; the violation count is the detailed router's own.

The decoder's own switching current is not simulated in the link benches, because d_cosim
logic draws none. Its 160 MHz content reaches the receiver's pin like ripple. The receiver was
shown to ignore 5 mV of 50 MHz ripple, so the decoder's supply current must be kept off the
receiving pin, or filtered, to below 5 mV there.

Curves
------

Generated by ``make plots`` (``soplar/plots.py``) from the run's ``spec/values.csv``, the
delay bench's waveforms and the model bench's parameters. The threshold chart was redrawn from
the clean-clone CI run of commit 65eeaec, whose figures equal the f09ff66 run's; the other two
drawn from that run are byte-identical to those committed.

.. figure:: plots/pulse.png

   The first pulse of the delay bench at every corner: the far transmitter's dip at the
   near-end pin, the Schmitt trigger's differential input and ``rx_out``.

.. figure:: plots/thresholds.png

   Pin-referred upper threshold of the trapezoidal test pulse (transistors) and the lower
   threshold (the Schmitt trigger's static one over the chain gain, model).

.. figure:: plots/ber.png

   Bit error rate against pulse amplitude at the pin, model, every corner, with a 3-sigma
   untrimmed offset: the eye terms alone (solid) and with the release term (dashed), which is
   certain at tt, ss_cold and ss_hot and lies near -30 at ff_hot.

.. figure:: layout.png

   The drawn core, one cell: the extractor (left) and the Schmitt trigger (right).
