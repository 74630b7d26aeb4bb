Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by reading and arithmetic. The findings that held are kept below with the fix
and the run that covers each. "Covered" names a run that exists in the project now; "later"
names the work that will cover it, and the matching row stays in ``signoff/pending`` until then.
The first two tables quote the schematic of the first circuit, from the whole ``signoff run``
of 2026-12-23; the third quotes the reworked circuit with its drawn core extracted, from the
runs it names.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A capture flop cleared by its own synchronised pulse stays clear for 3 to 4 clock
       periods, so a half-bit pulse landing near the release is lost; at 40 Mb/s every
       repeated bit is lost. A link bench with pulses exactly 4 periods apart hides it.
     - high
     - Toggle capture cleared only by ``rst_n``, three synchronising flops, XOR of the last two.
       The link benches run the transmitter 0.4% fast. ``RATE`` = 40 times pulses on both
       clock edges.
     - Covered: ``link`` at tt (arrivals sweep the clock period within the frame),
       ``link40`` at tt. Later: the decoder's own bench sweeping arrival in 50 ps steps.
   * - R2
     - Diode pair loads at equal current give a pair gain near 1, and the self-biased inverter
       loses most of its current at ss_cold, so a 40 mV pulse no longer crosses UTP there.
     - high
     - Pair loads are a PMOS diode with a mirror source beside it carrying two thirds of the
       side's current (pair gain 3.5 at tt). Gains are budgeted as pulse responses.
     - Covered: ``frontend`` prints ``fe_gain`` and ``pair_gain`` at every corner (row
       ``frontend_gain``), and ``make crossings`` runs it at the crossings. The pair's loads
       now carry half the side's current beside a clamp resistor (finding C2).
   * - R3
     - The UTP window was narrower than the chain-gain spread times the trigger's drift, so
       no threshold met both the ripple floor at ss_cold and the 40 mV ceiling at ff_hot.
     - high
     - Retention 0.75 and a 4 mV offset budget widen the window to about 12 to 24 mV. The
       Schmitt tail shares the extractor's bias. The front-end gain is set by the ratio of
       ``C_in`` to a feedback cap_cmim.
     - Covered: ``thresholds`` prints the pin-referred UTP and LTP at every corner (row
       ``utp_pin``). Later: the model's ``ber``.
   * - R4
     - With k = 0.2 and a PMOS-heavy inverter, the coupling path and the inverter's own PMOS
       gate capacitance to vdd cancel, leaving about 0.12 of the pin dip at the input.
     - medium
     - Level shifter with a wide PMOS diode on top, an rppd between the diodes and a cap_cmim
       across the PMOS, whose ratio matches the resistive one, so k stays near 0.85 from low
       frequency to 300 MHz (``k_ls`` 0.81 to 0.87 for a 3 ns pulse).
     - Covered: ``frontend`` prints ``k_ls`` and ``g_in``.
   * - R5
     - The droop edge leaves a plateau after the high-pass filter that the UTP floor omitted,
       and the source's lead-lag network softened the droop at the pin.
     - medium
     - High-pass corner 20 MHz least; the droop source is pre-compensated so that the pin sees
       150 mV with 200 ns edges; the bench prints depth and slope.
     - Covered: ``droop`` at every corner (148 mV, 0.74 mV/ns at tt), and ``make mismatch``
       runs it over the ten mismatch samples.
   * - R6
     - A receiver that cannot hear a pulse passes droop, ripple, mismatch and start-up, because
       a silent output has no transitions.
     - medium
     - Two marker pulses end each droop and ripple run, one ends start-up; a marker without
       exactly one output pulse counts as a failure.
     - Covered: pytest case with a flat trace through the markers, and the planted fault
       ``ext_tail_grounded`` (the extractor's tail bias on vss), which ``droop`` must catch at
       every corner.
   * - R7
     - Start-up timed from the pin reaching 95% of vdd measured the terminations' 700 ns creep.
     - medium
     - Timed from the end of the source ramp until the main inverter is within 5 mV of the
       replica and ``rx_out`` is low; the marker must then be received.
     - Covered: ``startup`` at every corner. Later: the slowed start (rhigh ten times larger)
       as a check run.
   * - R8
     - The bench's IR drop put the idle pin 10 mV low, and with a 45 mV pulse the pair tails
       left saturation.
     - medium
     - The bench supply has a remote sense that lifts the source by the idle drop, so the pin
       idles at vdd (``pin_idle_v``); every stack is budgeted at 1.035 V.
     - Covered: ``link`` and ``delay`` print ``pin_idle_v`` and both tails' least Vds - Vdsat;
       rows ``ext_tail_margin`` and ``st_tail_margin`` (finding C5).
   * - R9
     - The sensitivity bisection ran about eight link-sized runs in series.
     - medium
     - The bracket starts about a set amplitude and widens while both ends agree; one
       receiving node and the far transmitter alone; two short runs fit the attenuator, so
       each step is one burst run.
     - Covered: the bench run times are recorded in the README.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A receiver away from the source sees the source's reflection of each pulse about 8 ns
       later and gives a second output pulse, which a decoder treating short intervals as
       errors never locks through.
     - high
     - The decoder accepts a pulse only in the half-bit or bit window after the last accepted
       one, timed on both clock edges, which rejects any pulse up to 18.75 ns after a real one
       (the two-cycle blanking of the first circuit held only to 12.5 ns).
     - Row ``link_section8`` at every corner and row ``reflection_recovery``; see finding C2.
   * - 2
     - With k = 0.85 and m = 0.6 the coupling leaves little signal, and capacitance from the
       gate to ground subtracts more, so the open-loop inverter would need a pulse gain near 17.
     - medium
     - The front end is a capacitive amplifier: its pulse gain is set by ``C_in`` over the
       feedback cap_cmim beside rhigh, and the shifter's PMOS diode is shunted by a cap_cmim.
     - Row ``frontend_gain`` (2.5 least, every corner), now met on the extracted core; see
       finding C4.
   * - 3
     - The link, delay, droop and ripple rows must hold with the extracted core, but the
       configuration of kind models simulates the schematic, so a core whose parasitics add
       1 ns would pass.
     - high
     - ``signoff/core.toml`` (kind analog) will run ``link``, ``delay``, ``droop``, ``ripple``
       and ``ripple_mismatch`` with the extracted ``soplar_core`` inside the schematic macro,
       at the same corners and limits.
     - Covered: ``soplar_ext`` and ``soplar_st`` are drawn, and ``signoff/soplar.toml`` gives them
       their layouts, so every bench there, ``link``, ``delay``, ``droop``, ``ripple`` and
       ``ripple_mismatch`` included, simulates the extracted cells. ``signoff/core.toml`` holds
       DRC, LVS, extraction and the ``core_delay_ns`` row on the core alone.

Review of the first circuit
---------------------------

The first circuit was read as netlists, benches and waveforms, and its benches were run at the
four corners and at crossings outside them, with a copy whose transmitter gave the specified
pulse. Six findings held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The 110 ohm sink resistor gave 58 to 74 mV at the near-end pin, where the specification
       sizes it for 40 mV at the weakest corner, so every row was met at a larger pulse than
       specified.
     - high
     - The resistor is about 170 ohm (12.6 um of rppd): 40 to 44 mV at ss_hot.
     - Rows ``pulse_least`` (40 mV least, every corner) and ``pulse_most`` (44 mV most at
       ss_hot) on ``link``.
   * - C2
     - At the eighth section the reflection of each dip from the source end returns as a bump;
       its trailing edge gives a second output pulse that can cover the next real one. The
       first notes gave the wrong cause.
     - high
     - Decoder windows timed on both clock edges; compensated level shifter and a clamp across
       the pair outputs, so the receiver recovers faster. The output is still high 25 ns after
       the largest dips at tt and ss_cold: three attempts are recorded in the design notes.
     - Row ``link_section8`` (every corner), own row ``reflection_recovery`` (node beside the
       transmitter), and the recorded ``make sections`` run at sections 2, 5 and 10.
   * - C3
     - The unit inverter's small NMOS left about 25 mV of sigma at the pair outputs, 8.4 mV at
       three sigma at the pin against 4 mV.
     - high
     - Unit, pair and Schmitt trigger sized from Pelgrom's law on the kit's coefficients; the
       Schmitt trigger's load units have source resistors.
     - Own row ``utp_pin_sigma``: sigma of ``thresholds`` over 20 fixed-seed samples at tt,
       1.33 mV most.
   * - C4
     - The chain gain for a 40 mV pulse ran from 6.3 at ff_hot to 11 at ss_cold, so the
       pin-referred threshold at ff_hot reached 25 to 30 mV against a 24 mV ceiling.
     - high
     - The Schmitt trigger's thresholds are held within about 12% over the corners by an rhigh
       drop against a current ratio, and the coupling capacitor sets the front-end gain.
     - Own row ``utp_pin`` (24 mV most, every corner) on the ``thresholds`` bisection; row
       ``frontend_gain``.
   * - C5
     - The extractor's tail sat below saturation at ss_cold at idle and during pulses, and the
       Schmitt trigger's tail reached it at ss, 85 C with fast passives.
     - medium
     - Pair in weak inversion (16 um by 0.5 um) and 10 um by 1 um tail units.
     - Own rows ``ext_tail_margin`` and ``st_tail_margin`` (0 least, every corner) on
       ``delay``; ``make crossings``.
   * - C6
     - The three link decks repeated one body.
     - low
     - ``benches/link.spice`` holds the shared body; each deck names its receiving node.
     - Read.

Review of the tapped shifter and the Schmitt reference
------------------------------------------------------

The tapped level shifter and the Schmitt trigger's own tail reference change the plan's front
end (finding R4 no longer holds: k is 0.57 to 0.58 at low frequency and rises through the pulse
band). A reviewer with no part in the change worked cases through it with scratch decks on the
extracted core from the run that it names, with the Schmitt reference at 12 um of rhigh. Five
findings held. Link, link8 and droop at the crossings, mismatch away from tt, noise and the
model were not checked.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The lower pulse gain raises every offset referred to the pin: 20 samples at tt gave
       1.37 mV of threshold sigma against 1.33, where the previous tree gave 0.99 mV.
     - high
     - The trim to 9 um gave 1.40 mV. The shifter's shunt went from 27 to 38 um, which lifts
       k to about 0.9 at 100 MHz, and the Schmitt trigger's offset rhigh from 2.2 um (w=4u) to
       3.1 um (w=3u) to keep the ripple out: 1.04 mV in the whole run of commit e7fa161, but
       1.47 mV on the draw that followed the removal of the bias block's monitor unit
       (``.ci/run`` of commit 877af15). A 45 um shunt gave 1.21 mV on that draw and a 41 um
       one 1.36 mV; both lost reflection pulses at ff_hot.
     - Own row ``utp_pin_sigma``, listed in ``signoff/pending``; ``frontend_gain`` 3.18 least,
       met.
   * - T2
     - The step in k inside the pulse band (0.68 at 30 MHz, 0.83 at 100 MHz at tt) lets the
       shifter undershoot by 21.5 mV after a 180 mV dip and its reflection at ss_cold, against
       11.3 mV before, and ``reflection`` now loses 3 pulses at ss_hot as well.
     - high
     - Not mended. The 38 um shunt moved the step lower (k 0.66 at 10 MHz, 0.77 at 30 MHz,
       0.91 at 100 MHz at tt, AC scratch deck) and ``droop`` still has no edge, but
       ``reflection`` still loses 3 pulses at tt, ss_cold and ss_hot (run of commit e7fa161).
     - Own row ``reflection_recovery`` and row ``link_section8``, listed in
       ``signoff/pending``.
   * - T3
     - With 12 um of rhigh the Schmitt tail carried 14.5 uA at ss_cold and its Vds - Vdsat
       reached -10 mV under a 42 mV dip, while the monitor unit read +1.4 mV, because the
       monitor reads 8 to 12 mV less Vdsat than the tail unit at every corner.
     - medium
     - Degeneration cut to 9 um: the same scratch deck gives +21 mV on the tail unit itself
       (schematic core) at 10.2 uA. The monitor unit is gone: the benches place a copy of one
       tail unit whose gate and drain follow the real unit's through controlled sources, and
       read the same margin as the unit to the digit (scratch copy of ``delay``, schematic).
     - Own rows ``st_tail_margin`` and ``ext_tail_margin`` on ``delay``, read from the
       copies.
   * - T4
     - ``utp_pin_mv`` at the crossing ff_hot_low reached 24.28 mV against 24 mV.
     - medium
     - The trim to 9 um lowered the thresholds at the four corners by 0.7 to 2.1 mV. After the
       later shunt and offset resistor change, ff_hot_low gives 19.2 mV, but ss_hot_bcs gives
       24.6 mV, where the fast passives cut the chain gain to 4.1.
     - ``make crossings`` (README); ss_hot_bcs is listed in ``signoff/pending``.
   * - T5
     - The comments gave k near 0.9 above 30 MHz and a 10 uA tail at 27 C.
     - low
     - Comments corrected.
     - Read.

Review of the whole circuit
---------------------------

The whole circuit, with its drawn core extracted, was read as netlists, layout and waveforms,
its benches were run one at a time outside CI, and the decoder ran against frames written apart
from its bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A node beside the far transmitter sees a 151 mV dip, the source end's reflection as a
       +114 mV bump 10 ns later and the line's next round trip (-9 to -13 mV). The inverter
       runs open loop above its 30 MHz corner, with a gain of 20 to 25 for slow signals, so
       ``main - ref`` stays at +43 to +56 mV (tt) and +107 to +183 mV (ss_cold) for about
       10 ns, one diode load turns off, and the trigger lets go 30.9 to 36.3 ns after the real
       pulse, over the next one.
     - high
     - Not mended. An edge stage, resistor-loaded pair and flat stage were designed, drawn and
       run extracted; they decode section 8 at tt and ff_hot but not at ss_cold and ss_hot,
       and no size also kept the threshold and ripple rows (design notes, Edge stage).
     - Rows ``reflection_recovery`` and ``link_section8``, listed in ``signoff/pending``;
       ``make sections``.
   * - D2
     - LVS of the assembled core: its vdd Metal4 join crossed the Schmitt trigger's tail link,
       because the assembly avoided only the extractor's Metal4 rows. The core was signed off
       as two cells, so no check saw the short.
     - high
     - ``soplar_core`` is the one drawn cell in both configurations, its blocks unlisted, and
       the assembly tests every join against the Metal4 of both blocks.
     - ``signoff/core.toml`` (DRC and LVS of ``soplar_core``) and the layout key of
       ``signoff/soplar.toml``.
   * - D3
     - The extractor's pair and loads have no dummies (drain areas 10.88 against 6.68 um2),
       and a vdd strap runs 0.3 um beside ``main`` and ``ref``, so the received pulse couples
       unequally into the compared nodes.
     - medium
     - The committed extractor's pair and diode loads are closed by off dummies that share
       their outer drains (two per output, listed in the schematic), the bias units by dummies
       on their rails, and the vdd strap stands outermost, a spare pitch from the signal
       straps. ``main`` and ``ref`` now carry 3.7 and 2.4 fF to vdd, where they carried 8.6
       and 8.0 fF.
     - LVS of ``soplar_core`` (``signoff run signoff/core.toml``) and the extracted
       capacitances in the datasheet; ``thresholds`` and every other row in the CI run.
   * - D4
     - Frames sent back to back with one mid-bit pulse lost: the decoder raises ``miss``, then
       locks inside the payload, because with sink-only pulses 10101011 and 01010100 are the
       same pulse train, and 3 of the next 5 frames come out short with no flag.
     - high
     - Frames are separated by two idle bits least, which the encoder (``rtl/soplar_enc.sv``)
       keeps after every frame and after a reset. The decoder's CRC mode checks CRC-16/CCITT
       over the data and gives ``frame_done`` and ``frame_good``. With the gap, every frame
       after a lost pulse, a false pulse or a reset decodes in the decoder's bench, in both
       modes. Back to back, 65 of the 84 lost-pulse cases still lose a later frame, and they
       are printed as outside the framing rule.
     - Rows ``decoder_bench`` and ``decoder_good_wrong`` (in the CRC mode, no frame ends good
       with data not sent), ``encoder_bench`` with the planted gap fault, and ``link_crc``
       through the transistors.
   * - D5
     - At 40 Mb/s the half-bit window (3 to 5 units) takes every reflection that lags by
       6.25 ns or more, and a window one unit shorter passed the bench, so no case held the
       windows. RATE 40 was never synthesised.
     - medium
     - No window at 40 Mb/s separates a reflection from a real half bit, which measures 3 to 5
       units, so the datasheet states the node positions at which 40 Mb/s holds: the source
       end and section 2 decode at every corner, section 5 loses the frame (``make
       sections40``). The bench runs reflections of 0 to 8 ns at RATE 40; the 8 ns cases are
       listed misses. A window one unit shorter at either end now fails 488 cases. Both
       designs go through the flow at RATE 40.
     - ``decoder_bench``; rows ``link_40m``, ``dec40_*`` and ``enc40_*``; ``make sections40``.
   * - D6
     - ``ber`` equalled the re-arm term at every corner, took 0.94 mV of offset sigma where the
       threshold search measured 1.47 mV, had no term for a receiver still high when the next
       pulse comes, and gave no frame error rate, although one lost boundary pulse inverts the
       bits after it.
     - high
     - The offset sigma comes from the same 20 seeds as ``utp_pin_sigma``, the noise holds the
       Schmitt trigger's pair (referred to its input through its AC gain), and a timing term
       takes the reflection bench's release at the same corner: a pulse half a bit after
       another is lost when the release comes later than half a bit plus the rise lag, with a
       Gaussian tail over the noise divided by the trigger input's fall rate. The sum is clamped
       at 1, and a frame error rate is printed for 40 and 56-bit frames. At tt, ss_cold and
       ss_hot the timing term is certain, as the transistors lose those pulses, so ``ber`` is
       missed there and listed with the reflection rows.
     - Rows ``ber`` (listed) and ``ber_eye`` (the eye terms alone, where the planted
       level-shifter fault is aimed).
   * - D7
     - ``model_agreement`` passed with the model's noise at 1 uV and at 0.3 mV, and the offset
       was forced to zero in its burst search, so no row moved when the noise or offset was
       wrong.
     - medium
     - An own row compares the model's spread of the pin-referred threshold over seeds 1 to 20
       with single-pulse bisections on the same samples. With the model's offset forced to zero
       or doubled it misses (100% and 58%). Noise can't be compared this way, because devices
       are silent in transient.
     - Row ``model_sigma``.
   * - D8
     - The bench's reflections sat 12 to 20 ns behind a pulse, while the line's reach the
       decoder 0 to 16 ns behind, and its reference model restated the RTL cycle by cycle.
     - low
     - Reflections of 0 to 20 ns (a reflection closer than 4 ns widens its pulse), and a
       reference (``tb/soplar_dec_ref.sv``) that states each frame's outcome from the line code
       and the framing rule. Every frame of a case is judged, with the latency from a pulse to
       ``valid`` held to 12.5 to 18.75 ns.
     - ``decoder_bench``.
   * - D9
     - ``soplar/amplitude.py``, ``model.py`` and ``blocks.py`` imported each other in a
       circle.
     - low
     - ``soplar/model.py`` holds the equations over a record of parameters and imports only
       the shared bisection. Block runs (``blocks``, ``thresholds``, ``bursts``) sit below it,
       and the searches above it: ``corner`` gathers the parameters and is the model bench,
       ``mismatch`` is the sigma bench, and ``amplitude`` runs the bursts. A test reads the
       imports and finds no circle.
     - ``tests/test_model.py``.
   * - E3
     - In the CRC mode, frames back to back with a pulse lost at bit 10: about 21% of lost
       pulses let the decoder lock inside the payload, and the false frame's 48 bits swallow
       the next preamble, so that frame never ends.
     - medium
     - The same two idle bits, kept by the encoder in both modes. The decoder's bench runs the
       lost-pulse cases back to back in the CRC mode too: later frames are lost, but none ends
       good with data not sent.
     - ``decoder_bench``, ``decoder_good_wrong``.
   * - D10
     - ``make typical`` stopped before printing the decoded frame, because ``signoff sim``
       judged ``pulse_most`` at tt although the row's only corner is ss_hot.
     - high
     - ``make typical`` prints the frame and its error count whatever the sim's exit status,
       and says why. The tool's behaviour is a pending row starting with ``tool:``.
     - ``make typical`` in a clean clone with an empty HOME.
   * - D11
     - Pending reasons cited attempts made on an earlier circuit, and the README named another
       commit than the tree it described.
     - low
     - Every pending reason names the circuit that its attempts were made on, and every figure
       names its run.
     - Read.
   * - E1
     - A gain set by a capacitor ratio needs a ratio of 11 to 21, so the loop gain is 1 to 2
       and closing the loop halves the pin gain.
     - high
     - Confirmed: a 100 fF feedback capacitor halved the chain gain for half the tail. The
       edge-stage circuit took its gain from a flat resistor-loaded stage instead.
     - Design notes, Edge stage.
   * - E2
     - Even an ideal flat front end with one 30 MHz pole leaves the input above the lower
       threshold until 25 to 26 ns, so a level detector cannot let go in time.
     - high
     - The edge stage answered the pulse's edge, and its release was computed on recorded
       waveforms before sizing, but the inverter's own slow recovery after the bump passes it
       as a slope (design notes). Not mended in the committed circuit.
     - Rows ``reflection_recovery`` and ``link_section8``, listed.
   * - E4
     - A flat extraction has no inner subcircuit at which the loop bench can break the loop.
     - medium
     - ``loop`` gives the phase margin from the closed-loop response of the extracted receiver
       from the pin to ``main - ref``, and prints the schematic loop gain's margin beside it.
     - Row ``loop_stability``.
   * - D12
     - ``model_agreement`` set the model against the extracted core, where the row names the
       schematic.
     - high
     - Its block runs and bisection now simulate the core's schematic. The extracted
       comparison is an own row.
     - Rows ``model_agreement``, ``model_agreement_extracted``.
   * - D13
     - The datasheet gave 20 Mb/s at every node, ``frame_good`` as complete without the CRC,
       and thresholds without their test pulse.
     - medium
     - Each now states its limit.
     - None; documents only.

Review of the edge stage
------------------------

Before it was drawn, the edge-stage plan was read by one reviewer who had no part in it and got
only the specification and the plan, and who worked the cases by arithmetic and ideal filters.
Each finding was then checked on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The 4/2 um load sources beside 14.6 kohm resistors see only 0.15 V and sit in triode, so
       the load is still about 7.3 kohm.
     - high
     - Confirmed: the chain gain rose only 10%. The sources were dropped for a flat stage.
     - ``thresholds``, schematic (design notes).
   * - G2
     - The pair's offset reaches the trigger at the pair's gain while its pin referral goes
       through the edge stage's small gain, so the pin-referred sigma exceeds 1.33 mV.
     - high
     - Confirmed in the model's mismatch samples: 3.7 mV of offset sigma with a chain gain of
       1.4 to 2; most of it is the trigger's own threshold spread.
     - ``model``, schematic and extracted scratch runs (design notes).
   * - G3
     - After the bump, ``main`` recovers at tens of mV/ns and the edge stage passes the slope,
       so the trigger lets go at 24 to 33 ns.
     - high
     - Confirmed at ss_cold and ss_hot on the extracted core (31.1 and 31.7 ns). No fix found
       inside the threshold and ripple rows.
     - ``reflection_recovery``, listed.
   * - G4
     - 50 MHz ripple passes the edge stage about as well as the pulse, so the floor is not
       lowered.
     - medium
     - Confirmed: 4 edges at ss_cold and ss_hot with the trigger's offset resistor at 2.3 um.
     - ``ripple`` on the extracted edge-stage core (design notes).
   * - G5
     - The edge stage passes 0.38 of a 1 ns edge at most, and less of a ramp.
     - medium
     - Confirmed: 34 to 50 mV at ``ga`` for 136 mV of ``main - ref``.
     - Scratch copy of ``frontend.sp`` (design notes).
   * - G6
     - The chain gain at ss_hot was not budgeted.
     - medium
     - Measured at every corner in each attempt.
     - ``thresholds`` (design notes).
   * - G7
     - ``ref`` is not stiff, so the edge resistor's current moves it.
     - medium
     - A split bypass capacitor on ``ref`` raised ``ga - ref`` by 3%, so it was not kept.
     - Scratch copy of ``frontend.sp``, schematic.
   * - G8
     - At a common mode of vdd - 0.15 V the trigger's input devices may leave saturation at
       their drains.
     - low
     - Not examined, since the circuit was not adopted.
     - None.
