Design notes
============

Failures met while designing, with their cause and fix. Unless a note says otherwise, figures
come from ``signoff sim signoff/soplar.toml BENCH --corner CORNER``. Runs made before the core
was drawn are marked schematic; later ones simulate the extracted ``soplar_ext`` and
``soplar_st``. Scratch decks, which are not kept in the project, are named as such.

Transmitter
-----------

Pulse 45 to 85% above its specified size
   The 110 ohm sink resistor gave 73.6 mV at the near-end pin at tt and 58.1 mV at ss_hot
   (``link``, schematic), against 40 mV at the weakest corner. ``blk_tx`` at the four corners
   showed 7.2 mA at ss_hot, so the resistor went to 12.6 um (about 170 ohm): ``blk_tx`` then
   gives 5.1 mA and 40.1 mV at the near pin at ss_hot, and ``link`` 42.4 mV (extracted core).
   A node next to the transmitter still sees 135 to 193 mV (``reflection``).

Pulse width follows the corner
   ``blk_tx`` gives 2.7 ns pulses at tt, 3.7 ns at ss_hot, 4.1 ns at ss_cold and 2.1 ns at
   ff_hot: the threshold inverter and the Schmitt trigger behind the RC line add their own delay.
   Not changed in this revision; the receiver's threshold is measured with its own 3 ns pulse.

Slow threshold after the RC delay line
   A Schmitt trigger driven straight from the slow ramp lagged 1.3 ns and gave 4.7 to 4.9 ns
   pulses. A wide threshold inverter driving a minimum stage ahead of it brought the pulse to
   2.9 ns.

Rising and falling pulses of unequal width
   With the ramp capacitor all on vss the widths were 3.22 and 2.83 ns, because the pulse pulls
   vdd down by 0.2 V and moves the threshold. Splitting the capacitor 40/60 between vdd and vss
   gave 2.91 and 2.96 ns.

Level shifter
-------------

Divider ratio stepping inside the pulse band
   In an AC scratch deck of the first shifter loaded by its coupling capacitor, k was 0.60 at
   1 MHz and 0.95 at 300 MHz at ss_cold (0.62 and 0.95 at tt): the two diodes set the low
   frequency ratio and the 36 um shunt capacitor the high one. After a large dip and its
   reflection the shifter's output undershot by 20 mV and crept back over about 10 ns
   (scratch deck: single node through 7.1 ohm, 180 mV dip, 126 mV bump 10 ns later, ss_cold),
   which held the main inverter high and the Schmitt trigger set. An rppd of about 6 kohm
   between the diodes lifts the low-frequency ratio to 0.80 to 0.87, and a 20 um shunt brings
   the high-frequency ratio down to 0.87 to 0.89, so the step is a few percent.

Receiver firing on the droop
   The whole ``signoff run`` of the landed tree (2026-12-24) gave 2 stray edges in ``droop`` at
   tt, ss_cold and ss_hot on the extracted core, and the receiver output stayed high from 327 to
   508 ns, the whole falling edge of the droop. A DC sweep (scratch deck) gave the shifter's
   k as 0.83 to 0.86 against the replica's own tracking of 0.58 to 0.61. On a ramp the coupling
   capacitor then carries C_in (k_ls - k_trip) times the slope, which the feedback rhigh turns
   into an offset of the main inverter. The scratch droop deck (single node, schematic) showed
   33 mV on ``main - ref`` at tt and 49 mV at ss_cold, 65 to 107 mV between the pair outputs,
   above the Schmitt trigger's 57 mV. A shorter feedback resistor or a smaller coupling
   capacitor cut the ramp and the pulse gain almost alike (feedback rhigh from 33 to 12 um took
   the ramp down 2.7 times and raised ``utp_pin_mv`` at ss_hot from 16.9 to 26.4 mV, schematic).
   The shifter's output is now the tap of a 6 um and 9 um rppd string between the diodes, so k
   is 0.57 to 0.58 at low frequency, within 0.03 of the replica at every corner, and a 27 um
   shunt lifts it towards 0.9 above about 30 MHz, where the pulses are. The resistors, not the
   diodes, set the low-frequency k, so it holds over the corners. The scratch droop deck now
   gives 8 to 31 mV between the pair outputs, and ``droop`` has no edge at any corner
   (extracted). The same single-node deck with a 180 mV dip and its reflection releases at the
   same time as before (31.7 ns at ss_cold against 32.3 ns), so the tail that the resistor was
   first added against did not come back.

Ripple caught after a pulse at ss_cold
   Two first versions of the change met ``droop`` but gave 4 edges in ``ripple`` at ss_cold,
   extracted: one untapped with a 1 um rppd and a 40 um shunt, and the tapped one with a 30 um
   shunt. In a copy of the ripple deck with the marker moved earlier (tapped, 30 um), the
   ripple alone swung the pair outputs by 61 mV at ss_cold against a threshold near 66 mV, and
   with the ripple off the marker pulse left a 20 mV overshoot 20 ns later. Together they fired
   a second pulse 27 ns after each marker. An AC scratch deck put the shunt's boost near 50 MHz
   at ss_cold. A 27 um shunt lowers it, and the Schmitt trigger's thresholds now rise when cold
   (below), which met ``ripple`` at every corner.

Front-end gain short at ff_hot
   With the 27 um shunt the whole run of 2026-12-24 gave ``frontend_gain`` 2.30 at ff_hot
   against 2.5 and ``utp_pin_sigma`` 1.40 mV against 1.33 (extracted). An AC scratch deck put
   the shifter's k at 0.83 at 100 MHz at tt: the coupling capacitor's load on the tap holds the
   high-frequency ratio below one, and the inverter sees only the part of k above the replica's
   0.58, so a few percent of k are tens of percent of gain. Three sizings were run
   (``signoff sim`` of ``thresholds``, ``frontend`` and ``ripple`` at the four corners, scratch
   copies of the tree):

   1. 38 um shunt alone (schematic): ``frontend`` 3.53 to 5.27, ``utp_pin_mv`` 9.0 to 11.7, and
      ``ripple`` 193 edges at ss_cold, 16 at tt and 8 at ss_hot: the ripple at 50 MHz rises with
      the pulses, and the Schmitt trigger's thresholds had not.
   2. 33 um shunt and 3.3 um of offset rhigh at w=4u (schematic): ``frontend`` 3.18 to 4.82,
      ``utp_pin_mv`` 11.8 to 14.9, ``ripple`` still 4 edges at ss_cold.
   3. 38 um shunt and 5.5 um at w=4u: every short bench met on the schematic (``utp_pin_mv``
      13.6 to 17.1), but the layout script stopped because the resistor and its dummies no
      longer fit beside the tail row. At w=3u, l=4.1u (the same squares) the extracted core
      gave 24.04 mV at ss_hot against 24: the drawn latch nodes cost a narrow pulse 30 to 40%
      more overdrive than the schematic.

   The committed 38 um shunt with w=3u, l=3.1u gives, in the whole ``signoff run`` of commit
   e7fa161 (extracted core): ``utp_pin`` 15.4 to 21.2 mV, ``frontend_gain`` 3.18 to 4.54,
   ``utp_pin_sigma`` 1.04 mV, no edge in ``ripple`` or ``ripple_mismatch``, and
   ``link_30mv`` (stretch) with no error at the four corners, where ff_hot lost 34 bits before.

Threshold spread on a new mismatch draw
   Removing the bias block's monitor unit moved every later device's mismatch draw. At the same
   sizes, ``utp_pin_sigma`` went from 1.04 mV (20 samples, whole run of commit e7fa161) to
   1.47 mV (``.ci/run`` of commit 877af15), against 1.33. Twenty samples leave the sigma with
   about 16% of its own standard error, so the row has too little margin for the draw. With
   the draw of 877af15, a scratch copy with a 45 um shunt and 3.6 um of offset rhigh gave
   1.21 mV (``thresholds``, 20 samples) and 14.7 to 20.5 mV at the corners, with ``droop`` and
   ``ripple`` clean, but ``reflection`` then lost 3 pulses at ff_hot (release 28.1 ns), where
   it loses none. A third copy between the two, a 41 um shunt with 3.35 um of offset rhigh, gave
   1.36 mV on the same draw (15.1 mV at tt) and still lost 3 pulses at ff_hot (release
   27.1 ns). Neither was adopted; the row is listed in ``signoff/pending`` with these three
   attempts (the 38 um shunt above, 45 um and 41 um): every step of pulse gain that lowers the
   pin-referred spread also slows the release after the reflection at ff_hot.

   With the core drawn and extracted as one cell, the extraction numbers the devices in
   another order, and the same sizes give 1.14 mV over the 20 samples (``.ci/run`` of commit
   8e7e21c).
   The row is met on this draw, but with the sigma's own standard error near 16% a later draw
   can miss it again.

Threshold above 24 mV at ss, 85 C with fast passives
   ``make crossings`` (extracted core, commit e7fa161 with the tail copies below) gave
   ``utp_pin_mv`` 24.6 mV at ss_hot_bcs, the only crossing above 24 mV (13.1 to 19.5 mV at
   the others). The chain gain falls there to 4.1 against 5.5 at ss_hot: the fast passives
   lower the feedback rhigh and the capacitors, and the front-end gain falls from 3.63 to 2.74
   (``frontend`` at both). Three attempts, each a scratch copy of the tree with
   ``signoff sim`` of the crossing and of the rows it could break (extracted core):

   1. Offset rhigh 2.9 um in place of 3.1 um: 24.2 mV. The thresholds at that corner move
      little with the resistor, and a shorter one costs the ripple margin at ss_cold.
   2. Feedback rhigh 38 um in place of 33 um: 23.5 mV, ``droop`` and ``ripple`` without an
      edge at the four corners, but ``reflection`` then loses 3 pulses at ff_hot as well
      (release 27.5 ns), where it lost none.
   3. Coupling capacitor 37 um in place of 33 um: 23.3 mV, the same ``droop`` and ``ripple``,
      and again 3 pulses lost at ff_hot (release 27.3 ns).

   Each moved a pending row onto a corner that meets it, so the committed sizes stay and the
   crossing is listed in ``signoff/pending``.

Extractor
---------

Offset from the unit inverter
   The first unit's 0.8 um by 0.13 um NMOS gave about 12 mV of threshold sigma, and 16
   mismatch samples gave 24.8 mV of sigma at the pair outputs. The unit is now 1.2 um by 1 um
   NMOS and 4 um by 0.35 um PMOS (1.8 mV of trip-point sigma by Pelgrom's law on the kit's
   3.9 and 2.2 mV um coefficients) and the pair 16 um by 0.5 um. ``thresholds`` over 20
   samples at tt gave 0.84 mV of sigma at the pin (schematic, before the last threshold trim).

Tail out of saturation
   The first pair (2 um by 0.5 um at 20 uA) needed 0.47 V of Vgs at ss_cold, which left its tail
   74 mV below saturation at the new unit's 0.53 V trip point (scratch operating-point deck).
   The pair now runs in weak inversion (16 um by 0.5 um, 0.34 V) and the tail units are
   10 um by 1 um; ``delay`` gives 19 mV of margin at ss_cold on the extracted core.

PMOS pair tried and dropped
   A PMOS pair would let the inverter lean towards its NMOS, where the trip point tracks the
   supply less and the coupling capacitor's signal is not cancelled by the inverter's own PMOS,
   and the pulse gain of the front end rose from about 1.5 to 3 (``frontend``, schematic). The
   kit's PMOS threshold near 0.5 V at ss, -20 C left the tail 55 mV out of saturation at
   1.08 V (scratch operating-point deck), so the NMOS pair stayed and the coupling capacitor
   grew instead (33 um).

Pair outputs slow after a large dip
   With diode and source loads, the side that turns off rises to vdd, and the pulse after a
   reflection found ``outp - outn`` still at 0.3 to 0.5 V at ss_cold ten nanoseconds later
   (scratch single-node deck). A 100 um rppd between ``outp`` and ``outn`` bounds the swing to
   the source current over it. The pair's pulse gain fell from about 3 to 1.4, which the
   coupling capacitor and the Schmitt trigger's thresholds take up.

Gain lost to the drawn core
   The extraction adds 19 fF on the inverter input, 23 fF on its output and 28 fF on each latch
   node of the Schmitt trigger. With the schematic's sizes the pin-referred threshold went from
   22.4 to 32.1 mV at ss_hot and the front-end gain from 2.62 to 2.38 at ff_hot. The coupling
   capacitor went from 28 to 33 um, the feedback rhigh from 30 to 33 um and the Schmitt
   trigger's offset resistor from 3.7 to 2.2 um,
   after which ``thresholds`` gives 14.3 to 23.5 mV and ``frontend`` 2.60 to 3.38.

Schmitt trigger
---------------

Offset and drift of the first cut
   The first cut's minimum-length loads gave 6.8 mV of threshold sigma, and its thresholds rose
   from 110 to 149 mV between ss_cold and ff_hot. The trigger now has a 2:4 pair of 7 um by
   0.5 um units, an rhigh resistor under the inp side, and 2 um by 0.18 um load units with
   5 kohm of rppd in each source; its static thresholds stay within 56 to 63 mV
   (``thresholds``, extracted).

Thresholds fixed while the gain falls with temperature
   With the tapped shifter and a 25 um shunt, ``thresholds`` gave 16.7 mV at ss_cold and 26.0 mV
   at ss_hot (extracted), a ratio of 1.56 between two corners that differ only in temperature.
   The ripple wants about 16 mV or more at ss_cold and the row allows 24 mV at most, a ratio of
   1.5, so no single gain met both. The Schmitt trigger's tail line now comes from its own
   reference, a quarter-unit current into a tail unit over about 16 kohm of rhigh. The tail
   units then carry more current when cold and less when hot, and ``st_utp_mv`` went from 79.8
   at ss_cold to 59.8 at ss_hot (25 um shunt, extracted), where it had risen from 57.6 to 62.5
   before. The pin-referred spread fell to 1.32, and the 27 um shunt then placed it inside the
   window. The tail margin rows read the tail's saturation voltage from a quarter-width monitor
   unit on the same line.

Schmitt tail out of saturation when cold
   With 12 um of rhigh under the reference the tail units carried 14.5 uA at ss_cold, and a
   scratch deck with a 42 mV dip (schematic core) took the tail's own Vds - Vdsat to -10 mV,
   while the monitor unit read +1.4 mV. The monitor reads 8 to 12 mV less Vdsat than the tail
   unit, so ``st_tail_margin`` overstated the margin by about that much until the
   benches read a copy of the tail unit (see Benches). The rhigh went to
   9 um, which gives 10.2 uA and +21 mV on the tail unit in the same deck. ``thresholds`` then
   gives 16.0 to 22.6 mV and ``ripple`` has no edge at the four corners (``signoff sim`` of both,
   extracted, 2026-12-24).

Slow release
   The degenerated latch lets go 6 to 7 ns after its input falls through the lower threshold,
   where the first cut took about 1 ns (block bench at the four corners). The lower threshold
   was raised to 0.9 of the upper one, so the trigger lets go earlier on the decay after a
   large dip; this is the main reason the reflection still catches the next pulse at tt and
   ss_cold.

Reflection from the source end
------------------------------

Second output pulse at nodes away from the source
   Every node but the near end sees each dip a second time as a bump about 0.7 of its height,
   d ns later at section d, reflected from the 8.3 ohm source end. The high-pass front end turns
   the bump's trailing edge into a dip-direction signal, and the receiver gives a second pulse.
   The first circuit's notes blamed the recovery from the dip itself. In a single-node scratch
   deck with a 180 mV dip and a 126 mV bump 10 ns later, ``main - ref`` swings from -0.4 V to
   +0.15 V at the bump's trailing edge, and the second pulse starts there. The decoder now accepts only
   pulses in the half-bit or bit window after the last accepted one, timed on both clock edges,
   so a second pulse up to 18.75 ns after a real one is ignored.

Receiver still high when the next pulse arrives
   The row ``reflection_recovery`` puts a third node at the far end, beside the transmitter, and
   sends edges 25 and 50 ns apart. On the circuit before the edge stage, three attempts were made
   to bring the output low before the next real pulse at tt and ss_cold (``reflection``,
   schematic): a differential clamp and compensated shifter (22.8 ns at tt, 3 pulses lost at
   ss_cold), the feedback resistor split into rhigh and rppd halves (27.5 and 32.5 ns) and the
   Schmitt trigger's thresholds brought to a ratio of 0.9 (29.3 and 33.6 ns). The edge stage
   below replaced that circuit, and the row's attempts on it are listed there.

Schmitt tail below saturation under the dips away from the source
   ``make sections`` read the Schmitt tail's copy 33.7 to 38.7 mV below saturation at ss_cold
   under dips of 141 to 165 mV at sections 2 to 10 (commit 8e7e21c, core extracted as one
   cell), and 34.9 to 39.6 mV after the extractor's dummies (commit 0d1763e). The waveform of a
   scratch copy of ``reflection.sp`` at ss_cold
   (schematic core, node beside the far transmitter, 142 mV dip) shows the cause: the
   diode-loaded pair outputs idle at 0.626 V and follow the supply down to 0.474 V during the
   dip, which leaves the trigger's NMOS pair no room above its tail. Resistor loads to vdd keep
   the trigger's inputs 0.15 V below vdd through a dip (124 mV of tail margin in ``link8`` at
   ss_cold with the edge-stage circuit below), but that circuit was not adopted, so the
   committed circuit keeps the fault and it is listed in ``signoff/pending``. Section 2 and the
   source end still decode every bit.

Edge stage
----------

Release computed before sizing
   The shaping was chosen on recorded waveforms. A scratch copy of ``reflection.sp`` that also
   wrote the far pin, ``main``, ``ref``, ``outp`` and ``outn`` of the node beside the far
   transmitter ran at the four corners on the circuit before the edge stage (schematic core).
   The dips were 167.7 mV (tt), 142.1 mV (ss_cold), 138.4 mV (ss_hot) and 194.6 mV (ff_hot). A
   first-order high-pass was applied in Python to the recorded ``main - ref`` and, for
   comparison, to ``outp - outn``, for each of the six pulses of the bench. A false pulse counts
   from the first time the filtered signal passes 40% of the lone pulse's peak (0.3 V at most)
   in the window 8 to 25 ns after a real pulse, to the last.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Tau
        - Lone pulse
        - Pulse 25 ns after another
        - False pulse
      * - tt
        - 1.0 ns
        - 262 mV
        - 231 mV
        - 14.4 to 16.9 ns
      * - ss_cold
        - 1.0 ns
        - 193 mV
        - 150 mV
        - 15.5 to 19.4 ns
      * - ss_hot
        - 1.0 ns
        - 169 mV
        - 139 mV
        - 15.1 to 18.9 ns
      * - ff_hot
        - 1.0 ns
        - 260 mV
        - 246 mV
        - 13.8 to 15.8 ns
      * - ss_cold
        - 1.5 ns
        - 230 mV
        - 175 mV
        - 15.7 to 21.0 ns
      * - ss_cold
        - 2.0 ns
        - 256 mV
        - 193 mV
        - 15.9 to 21.6 ns

   With a time constant near 1 ns every false pulse starts within 18 ns, the filtered signal is
   low by 19.4 ns at every corner, and a pulse 25 ns after another keeps 78 to 95% of a lone
   one. The same filter after the pair left a pulse 25 ns after another only 38 to 75 mV
   against 105 to 122 mV for a lone one, because the tail of ``main - ref`` (+0.1 to +0.2 V
   from 420 to 428 ns at ss_cold) holds the pair steered to one side. The edge stage therefore
   sits between ``main`` and the pair, with its resistor returned to ``ref``. The calculation
   takes the front end as recorded, so it could not show what the filtered front end then
   does, which the attempts below met.

High-pass after the diode-loaded pair
   A first cut put the high-pass between the old pair and the Schmitt trigger (scratch copy,
   ``reflection`` at tt, schematic). The trigger's input reached only 60 to 130 mV through the
   high-pass and the real pulse at 400 ns gave no output at all.

Diode loads that turn off
   With the edge stage before the pair but the old loads (a diode beside a current source), the
   false pulse at tt lasted from 416.5 to 427 ns (scratch copy, ``reflection``, schematic): the
   source's current exceeds the side's, the diode turns off and its node creeps back. Plain
   resistor loads cut it to 422.3 ns and lost no pulse at any corner (7.3 kohm loads, tau near
   0.75 ns), but the pin-referred threshold rose to 29.3 mV at tt (``thresholds``, schematic),
   because the chain gain fell from about 5.5 to 1.5.

Gain lost in the edge stage
   For a 40 mV pulse at tt, ``main - ref`` peaks at 136 mV but ``ga - ref`` only at 34 to 50 mV
   (scratch copy of ``frontend.sp`` that also saved ``ga``, tau 0.9 to 1.3 ns). ``main`` ramps
   over the whole pulse, because the inverter is slow at its self-biased current, so the
   high-pass passes the ramp's slope times tau. Sources beside the load resistors (three 4/2 um
   units per side) added only 10%, because they sit in triode at 0.15 V, and an 80 uA tail took
   the extractor's tail 9.7 mV out of saturation at ss_cold (``delay``, schematic). A flat
   resistor-loaded stage after the pair restores the gain: chain gain 4.1 to 7.6 against 1.5 to
   2.3 (``thresholds`` at ss_hot and ss_cold, schematic).

Release against threshold at the slow corners
   With the flat stage, every change that shortens the false pulse at ss_cold and ss_hot also
   lowers the gain for the near-end pulse by about as much (scratch copies, ``reflection`` and
   ``thresholds`` at both corners, schematic):

   .. list-table::
      :header-rows: 1

      * - Change
        - Threshold at ss_hot
        - Pulses lost at ss_cold, ss_hot
      * - tau 1.3 ns
        - 18.1 mV
        - 3, 3
      * - tau 1.0 ns
        - 22.4 mV
        - 3, 3
      * - tau 0.75 ns
        - 28.0 mV
        - 2, 0
      * - tau 1.0 ns, balanced trigger output stage
        - 28.9 mV
        - 0, 0
      * - both stages at twice the current, half the load
        - 22.3 mV
        - 0, 0
      * - 100 fF feedback capacitor beside rhigh
        - 40.0 mV
        - 0, 0
      * - 13 kohm from ``main`` to ``ref``
        - 38.4 mV
        - 0, 0
      * - flat stage degenerated by 3.9 kohm
        - 39.8 mV
        - 0, 0

   The waveform of the balanced-output copy at ss_cold shows why: after the bump ``main`` climbs
   from -0.42 V at 414 ns back through zero at 419 ns at about 0.08 V/ns, and the edge stage
   passes that slope as a level that holds both stages saturated until 424 ns. The trigger then
   lets go within about 1 ns. The slope belongs to the inverter's own slow recovery at its
   self-biased current, so neither the edge stage nor the trigger can separate it from a pulse.

Faster trigger for the edge-stage circuit
   A resized Schmitt trigger for the edge-stage circuit's input common mode (vdd - 0.15 V
   through 7.3 kohm) was tried in a scratch copy: equal 12 um2 pairs, a bypassed rhigh offset,
   a source-follower level shift and 4:5 cross mirrors. Its block bench let go 1.4 to 1.8 ns
   after its input fell through the lower threshold, against the 1 ns aimed at, because the
   latch node carries 40 to 55 fF at about 10 uA of overdrive current. With its output stage
   skewed towards release, a 3 ns pulse needed 42.6 to 63.8 mV at the pin (``thresholds`` at
   tt, ss_hot and ss_cold, schematic) and ``ripple`` at ss_cold missed both marker pulses. It
   was not kept: the release in the reflection runs is held by the front end's recovery, not
   by the trigger.

Edge-stage circuit on the extracted core
   The edge stage (8 um cmim, 0.5/17 um rppd to ``ref``), the resistor-loaded pair and the
   flat stage were drawn into ``soplar_core`` (DRC and LVS clean) and simulated from its
   extraction with ``signoff sim`` at the four corners. These are the three recorded attempts
   on that circuit for ``reflection_recovery`` and ``link_section8``:

   1. Tau 1.3 ns, trigger offset resistor 3.1 um (``reflection``, ``link8``, ``thresholds``):
      section 8 decodes and no reflected pulse is lost at tt and ff_hot, where the landed
      circuit loses 28 bits and 3 pulses at tt. At ss_cold and ss_hot 28 bits and 3 pulses are
      still lost (release 31.1 and 31.7 ns), and the pin-referred threshold reaches 29.2 mV at
      ss_hot and 28.1 mV at ff_hot, because the chain gain spreads from 2.9 (ff_hot) to 6.3
      (ss_cold) and the extraction raises the threshold of a narrow pulse.
   2. The same with a 2.3 um offset resistor (``thresholds``, ``ripple``, ``droop``): 13.8 to
      23.9 mV, but the 50 MHz ripple gives 4 edges at ss_cold and ss_hot. The edge stage passes
      50 MHz about as well as it passes the pulse, so it does not lower the threshold's floor.
   3. Both stages at twice the current and half the load (schematic only, ``reflection`` and
      ``thresholds`` at ss_cold and ss_hot): no pulse lost and 22.3 mV at ss_hot, less than the
      20% that the extraction took from the first attempt's gain. It was not drawn, and its
      current (about 80 uA more) and its other rows were not run.

   No size met the threshold row, the ripple row and the reflection rows together on the
   extracted core, so the edge-stage circuit was not adopted and the landed circuit stays. The
   next step is a front end whose recovery after a large dip is fast at its own bias, with more
   current in the inverter, before any edge stage.

Benches
-------

Inner names lost in extraction
   The drawn cells' devices are renumbered by the extraction, so ``@n...xmt1...[vdss]`` no
   longer exists. The decks first read the bias diode (``xbias.xmref``) for the extractor and a
   quarter-width monitor unit in the bias block (``xbias.xmsmon``) for the Schmitt trigger.
   The monitor read 8 to 12 mV less Vdsat than the tail unit (review finding T3), so
   ``st_tail_margin`` overstated the margin by that much. The decks now place
   ``benches/tails.spice`` on the receiving node: one tail unit of each tail, whose gate and
   drain follow the real unit's through voltage-controlled sources that draw nothing from the
   receiver. In a scratch copy of ``delay`` that read both (schematic core, ss_cold and tt), the
   copies gave the tail units' own margins to the digit (11.39 mV and 8.89 mV at ss_cold). The
   monitor unit left the bias block.

Schmitt block bench biased at 2.5 times its current
   ``blk_st`` at the crossings gave no output pulse at any of them (extracted), because its
   bias diode was still 4 um wide against the 10 um tail units: 125 uA in the tail and a
   threshold beyond the bench's 300 mV pulse with the longer offset rhigh. The diode is now one
   tail unit; ``blk_st`` gives 45.7 uA, 3.66 ns and an 84 mV upper threshold at ss_cold.

Variables in device names
   ngspice does not expand ``$node.xrx...`` inside a vector name, so the shared link body takes
   each full name from the deck that includes it.

Extracted runs are slower
   A link run takes about 15 minutes with the extracted core against 7 minutes with the first
   schematic, and the reflection bench 1.7 minutes against 1 minute with the new schematic.

CI over its 30 minutes
   The spec check took 37 minutes on 8 cores, 70% of it in the extracted link runs. In scratch
   copies of ``link.sp`` at tt (extracted core, one thread each, run side by side), the largest
   step of 50 ps, none, or 200 ps all took 760 to 774 s, so the step was held by the tolerance,
   not by the limit. ngspice's default reltol of 1e-3 took 341 s and gave the same 0 errors and
   32 bits, 52.25 mV of pulse against 52.68 mV, and tail margins within 0.4 mV. The
   configuration now runs every bench at 1e-3, except the thresholds search, which keeps 1e-4
   in its own decks for its 0.25 mV steps. ``.ci/run`` of commit 877af15 then took 30.8
   minutes, 28 of them in the spec check, whose last 4 minutes ran the section-8 link alone:
   it is the first own row, so it starts after every locked one. Without its 20 ps largest
   step, ``delay`` gave the same figures to the digit at tt and ss_cold (2.209 and 2.946 ns)
   in 111 s against 160 s (scratch copy); ``ripple`` and ``droop`` without their 50 ps limit
   took as long as with it. That comparison kept the 50 ps print step, which ngspice also takes
   as the largest step when none is given, so it compared 50 ps with 50 ps (see below).

CI over its 30 minutes with the model and the decoder
   With the model, the sensitivity bisection, the decoder's benches and their faults, ``.ci/run``
   of commit 9ba0ec9 took 34 minutes: 28.2 in the spec check (210 minutes of runs on 8 cores)
   and 5.1 in the faults. ``ripple`` alone took 55 of those minutes over its 14 runs, and its
   log held 44047 points for 2.2 us, one every 50 ps: the step was held by the limit, not by
   the tolerance. With a 200 ps limit on ``ripple``, ``droop``, ``startup`` and ``reflection``
   and 100 ps on ``delay``, the ten runs at tt and ss_cold took 63 s on 8 cores (scratch copy)
   and gave the same counts and figures: ripple 5.002 mV at the pin and no edge, start-up
   100.2 and 309.8 ns against 100.4 and 309.8, release 30.87 and 36.33 ns against 30.9 and
   36.3, delay 2.19 and 2.93 ns against 2.21 and 2.95, tail margins within 0.25 mV. The link
   decks keep 50 ps: with 200 ps the decoder's co-simulation rejected steps ("XSPICE time is
   behind vtime") and the link at tt had reached only 1.45 us after 9 minutes. The model
   bench shares its calibration between its runs, and the link30 search steers its first burst
   with a run through the preamble, whose overlapping pulses made the first bursts 0.8 to
   0.9 mV deeper than their 30 mV target.

Drawn core
----------

vdd shorted to the Schmitt trigger's tail
   LVS of the assembled core reported vdd joined to an rhigh end and two NMOS terminals. The
   core's vdd join on Metal4 (y 9.75 to 10.05 um) overlapped the Schmitt trigger's tail link
   (y 9.90 to 10.20 um), because the assembly kept a list of taken Metal4 rows for the
   extractor only. No check saw it while the two blocks were signed off as separate cells. The
   assembly now tests each join against the Metal4 of both cells, and ``soplar_core`` is the
   one drawn cell in ``signoff/core.toml`` and ``signoff/soplar.toml``, so DRC, LVS and
   extraction cover the wires between the blocks (LVS match of ``soplar_core``,
   ``signoff run signoff/core.toml``).

Dummies shorted to the pair outputs
   The first dummies of the extractor's pair and diode loads shared their outer drains and had
   gate, drain and source all on that drain, so each output carried two more diffusions and
   gates. The chain gain fell from 7.44 to 7.06 at tt and from 5.50 to 5.24 at ss_hot, and the
   pin-referred threshold rose from 15.4 to 16.3 mV (tt) and from 21.2 to 22.1 mV (ss_hot)
   (``signoff sim signoff/soplar.toml thresholds``, extracted core, against the CI run of
   8e7e21c). The dummies are now off devices listed in the schematic: each shares one drain of
   its side and has its gate and far diffusion on the rail (vss for the pair, vdd for the
   loads), two on each output, at the ends for one side and between the halves for the other.
   The same bench then gives 15.4 mV at tt and 21.0 mV at ss_hot, with chain gains 7.43 and
   5.58. Moving the vdd strap outermost, beyond a spare pitch, took ``main`` from 8.6 to 3.7 fF
   and ``ref`` from 8.0 to 2.4 fF to vdd (``signoff extract signoff/core.toml soplar_core``,
   wiring capacitance summed per net).

Inner names of the assembled extraction
   The extraction of the whole core names the blocks' inner nets by path with an underscore
   (``xext_main``, ``xext_tail``, ``xst_tail``), where the schematic core gives
   ``xext.main``. The decks use the extracted names, and the thresholds search takes the
   trigger's static thresholds from its schematic, since the trigger alone is no longer an
   extracted cell.

Decoder and co-simulation
-------------------------

Co-simulation cannot be restarted
   An operating point, a parameter change and a reset before the transient left Icarus with
   "This VVP simulation has already run". The benches with the decoder run one transient only,
   and the bench supply has a remote sense (an integrator frozen by a 1 F hold) that lifts the
   source by the idle drop at the operating point.

Icarus time reversal
   With a 1 ps time unit, every rejected ngspice step of up to 10 ps was reported as a time
   reversal, which voids the run. The wrapper has a 100 ps precision, above the 50 ps largest
   step; the clock comes from ngspice, so only the moment an input is seen is rounded.

Reflection rejected only to 18.75 ns
   Both ends of an interval land on a 3.125 ns grid, so a real half bit can measure 7 units and
   so can a pulse 19 ns after a real one. The windows (7 to 9 and 15 to 17 units) reject every
   pulse up to 18.75 ns. In the self-checking bench (``signoff sim signoff/soplar.toml rtl``),
   73 of its 249 reflection cases fail, every one with a reflection 19 or 20 ns behind its
   pulse: at 19 ns when the pulse lands within 0.25 ns before a clock edge, at 20 ns within
   1.25 ns. The shortest real half bit (1% fast, 0.5 ns jitter, 23.75 ns) also measures 7
   units, so no window on this grid separates the two. While hunting, the false half bits break
   the three full bits that lock the phase; once locked, they give a wrong bit or ``miss``.
   Not mended: it needs a finer time base than both edges of 160 MHz, or a decision that waits
   for the next pulse. The frame-level bench with the CRC mode (``python3 -m soplar.logic
   bench``) fails 153 of its 942 reflection cases at 20 Mb/s in the same way, and passes every
   reflection of 0 to 16 ns, the line's own. At 40 Mb/s the same grid lets a reflection 8 ns
   behind measure 3 units, the half-bit window's low end, in 44 of 390 cases. The cases stay in
   ``tb/known_misses.txt`` and the row ``decoder_reflection_lag`` in ``signoff/pending``.

Reset never applied in the first sanity bench
   ``rst_n`` was set low where it was declared, which gives no falling edge, so the
   asynchronous reset never fired. The bench drives it low after a short delay.

Encoder clock root over its fanout
   With a clock buffer every 100 um along the tree's wire, the encoder's routed design met
   timing, but its root buffer drove all 16 leaf buffers, twice the fanout of 8 that the
   library allows; only the flow's paths report showed it (``bash flow/run.sh soplar_enc 20``).
   At 50 um the worst clock buffer drives 5 in the encoder and 7 in the decoder. The decoder
   takes the same setting, which cost it 2 cells and 0.07 mW of estimated power.

Two Icarus instances in one ngspice run
   The first CRC link deck gave the encoder and the decoder a d_cosim instance each. The second
   one stopped with "This VVP simulation has already run and can not be reused" (a scratch
   deck of two toggle flip-flops showed the same), since the ivlng shim holds one VVP run per
   process. Both now share one image, ``rtl/soplar_link_cosim.sv``, each with its own clock and
   reset.

First CRC frame never sent
   In the first ``link_crc`` run (``signoff sim signoff/soplar.toml link_crc --corner tt``)
   the pin showed no dip (``pulse_mv`` 0) and ``rx_out`` never rose. The load came at 170 ns,
   while the encoder still held ``busy`` for its two idle bits after the reset released at
   101 ns (until about 201 ns), so it was ignored as the encoder's ports say. The load now comes
   at 230 ns, and the frame decodes with one good frame end.

Cut frames end more than once
   The first frame-level reference wanted exactly one frame end from a frame that lost a
   mid-bit pulse, and none when the pulse was lost in the preamble. 131 of the 336 lost-pulse
   cases failed that (83 frames ended twice, and 48 cut in the preamble ended once). After
   ``miss`` the decoder hunts in the rest of the damaged frame, can lock on its payload and
   ends that false frame badly when the gap raises ``miss`` again. That is the framing as
   designed, so the reference now wants no good end, and at least one bad end once the data had
   started. No false frame ended good, in either mode, with two idle bits behind it.

A reset that runs into the next frame
   At 40 Mb/s a 40-cycle reset near the end of a frame (bits 37 and 53) lasted until the next
   frame's preamble had started, so the later frame missed its lock (three cases in each mode).
   The encoder keeps its two idle bits after a reset as well, so the bench now starts the later
   frame two bits after the later of the frame's end and the reset's release.

Reset test read known outputs as unknown
   With the CRC instances added, the reset test read every output unknown right after the
   reset, although each was 0. Icarus's ``$isunknown`` returned 1 for a variable bit select of
   a known vector, as it does for a concatenation. Each output bit is now compared with 0 and 1.
   With the reset of ``state`` left out of a copy of the decoder, the test counts 4 unknown
   outputs, so it can fail. The decoder's state ``case`` lost its default arm for the same
   reason: the arm turned an unknown state into HUNT in simulation and hid a missing reset.

Model
-----

Planted fault that silenced the receiver
   The first fault aimed at ``ber`` drew the level shifter's shunt capacitor 12 um square. The
   chain's gain fell so far that the thresholds search found no output pulse up to 96 mV at tt
   and ss_hot, so the model bench stopped with an error, which is no catch. At 20 um the search
   finds 27.3 mV at tt and 33.3 mV at ss_hot and ``ber_log10`` is 0.3, well above -9 (scratch
   copy). A half-unit Schmitt reference mirror (``xmps`` 2 um) gave 0.03 at ss_hot but -17 at
   tt, so the capacitor fault was kept.

Offset from mismatch samples below the threshold spread
   Over 16 fixed-seed samples at tt the static threshold of the Schmitt trigger less the idle
   level at its input, over the chain gain, spreads by 0.94 mV (``model``), while the full
   threshold search over its own 20 samples spreads by 1.47 mV (``thresholds``, the
   ``utp_pin_sigma`` row). The search also holds the mismatch of the chain's pulse gain and of
   the trigger's dynamic threshold. Not changed in the model then; with 1.47 mV the eye at
   40 mV still holds more than 24 noise sigmas at every corner. The model now draws the same
   seeds (1 to 20) as the row, and the ``sigma`` bench runs both on them: 0.69 mV from the
   model against 0.88 mV from single-pulse bisections, 21% low, correlated by 0.77 over the
   samples (``signoff run`` of commit f09ff66).

Model blind to the release
   The model's error rate held the eye, re-arm and idle terms only, so it gave -102 at tt while
   the ``reflection`` bench lost three pulses there. A term for the output still being high when
   the next pulse would raise it now takes the release and rise lag from the reflection deck at
   the same corner. Its margin is -2.8 ns at tt, -7.4 and -7.0 ns at ss_cold and ss_hot, and
   0.31 ns at ff_hot, where the transistors lose nothing, so the ``ber`` row is missed at three
   corners for the reason that ``reflection_recovery`` is. The level-shifter fault is aimed at
   the new ``ber_eye`` row, which holds the eye terms alone, since a fault must make a met row
   fail.

Resistor noise figure took in transistors
   The model bench matched .noise's device totals to the rhigh and rppd instances by name
   prefix, so the rppd instance ``x2`` of the extractor also took ``x21`` to ``x29``, and
   ``x1`` and ``x5`` of the Schmitt trigger took MOS devices too. ``noise_rppd_uv`` read
   1838.7 uV at tt (CI run of commit b54c7af); with whole instance names it reads 849.5 uV
   (``signoff sim signoff/soplar.toml model --corner tt``, commit bb48d44). rhigh, the noise
   total and every other figure are unchanged, and both resistor kinds still contribute.
