Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by reading and arithmetic. The findings that held are kept below with the fix
and the run that covers each. "Covered" names a run that exists in the project now; "later"
names the work that will cover it, and the matching row stays in ``signoff/pending`` until then.
Figures quoted here come from the schematic, in the whole ``signoff run signoff/soplar.toml`` that
``.ci/run`` made on 2026-12-23.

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
       ``frontend_gain``). Later: the crossings.
   * - R3
     - The UTP window was narrower than the chain-gain spread times the trigger's drift, so
       no threshold met both the ripple floor at ss_cold and the 40 mV ceiling at ff_hot.
     - high
     - Retention 0.75 and a 4 mV offset budget widen the window to about 12 to 24 mV. The
       Schmitt tail shares the extractor's bias. The front-end gain is set by the ratio of
       ``C_in`` to a feedback cap_cmim.
     - Later: the model's UTP and LTP at every corner, and ``ber``.
   * - R4
     - With k = 0.2 and a PMOS-heavy inverter, the coupling path and the inverter's own PMOS
       gate capacitance to vdd cancel, leaving about 0.12 of the pin dip at the input.
     - medium
     - Level shifter with a strong PMOS on top and a cap_cmim across it (k = 0.88 at pulse
       frequencies at tt), its output impedance far below ``C_in``'s reactance at 300 MHz.
     - Covered: ``frontend`` prints ``k_ls`` and ``g_in``.
   * - R5
     - The droop edge leaves a plateau after the high-pass filter that the UTP floor omitted,
       and the source's lead-lag network softened the droop at the pin.
     - medium
     - High-pass corner 20 MHz least; the droop source is pre-compensated so that the pin sees
       150 mV with 200 ns edges; the bench prints depth and slope.
     - Covered: ``droop`` at every corner (148 mV, 0.74 mV/ns at tt). Later: droop over the
       mismatch samples.
   * - R6
     - A receiver that cannot hear a pulse passes droop, ripple, mismatch and start-up, because
       a silent output has no transitions.
     - medium
     - Two marker pulses end each droop and ripple run, one ends start-up; a marker without
       exactly one output pulse counts as a failure.
     - Covered: pytest case with a flat trace through the markers. Later: the planted fault
       that grounds the extractor's tail bias.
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
     - Covered: ``link`` and ``delay`` print ``pin_idle_v`` and both tails' least Vds - Vdsat.
       The extractor tail sits at about 0 at tt, so this finding is still open at ss_cold.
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
     - The decoder ignores any pulse within two clock cycles (12.5 to 18.75 ns) of the last
       accepted one, at 20 Mb/s on one clock edge; a half bit is three cycles or more.
     - Covered: row ``link_section8`` (receiver at the eighth section, every corner). Met at tt
       and ff_hot; at ss_cold and ss_hot that node gives a second output pulse of another
       cause (see the design notes), so the row stays in ``signoff/pending``.
   * - 2
     - With k = 0.85 and m = 0.6 the coupling leaves little signal, and capacitance from the
       gate to ground subtracts more, so the open-loop inverter would need a pulse gain near 17.
     - medium
     - The front end is a capacitive amplifier: its pulse gain is set by ``C_in`` over the
       feedback cap_cmim beside rhigh, and the shifter's PMOS diode is shunted by a cap_cmim.
     - Covered: row ``frontend_gain`` (2.5 least, every corner). Met at tt and ss_hot; 2.31 at
       ss_cold and 2.43 at ff_hot, so the row stays in ``signoff/pending``.
   * - 3
     - The link, delay, droop and ripple rows must hold with the extracted core, but the
       configuration of kind models simulates the schematic, so a core whose parasitics add
       1 ns would pass.
     - high
     - ``signoff/core.toml`` (kind analog) will run ``link``, ``delay``, ``droop``, ``ripple``
       and ``ripple_mismatch`` with the extracted ``soplar_core`` inside the schematic macro,
       at the same corners and limits.
     - Later: the drawn core. The rows are in ``signoff/pending`` until then.
