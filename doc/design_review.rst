Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading of
the plan and the specification added the cases R1 to R4. Each line below gives the failing case,
its severity, the fix and the test or run that covers it, with its state today. "Pending" means
that the covering bench or part is not built yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, state today
   * - DR1
     - The race started the ``fb`` counter through one synchroniser and stopped it through another,
       so an oscillator exactly on target lost by 25 to 50 ns and the decision sat 40 to 83 MHz high.
     - serious
     - Gated count. A gate of M reference cycles crosses into the ``fb`` domain through one
       synchroniser, so both edges see the same latency and the count is exact to one.
     - Logic bench at target plus and minus 0.5, 1 and 1.5 resolutions, 20 seeds each, and the
       model's check at loop release. Pending (``logic``, ``model``).
   * - DR2
     - The varactor curve is narrow and shifts by 0.11 V at the process corners, so with a fixed
       ``vcal`` Kvco ran from 52 to 171 MHz/V over the pull range and the bandwidth row failed.
       MIM units move +15/-14 %.
     - serious
     - Varactor span of at least five band steps, slices with staggered bias, ``vcal`` from a
       replica of the tank's common mode, Icp·R set on the geometric mean of the measured Kvco.
     - Oscillator bench at every corner prints Kvco at both ends of the pull range and the margin
       to the control limits. Run in CI. The margins are at least 10.5 MHz, but Kvco at the low end
       is 113 MHz/V at tt and 101 MHz/V at ff, outside the plan's ±20 %. The bandwidth and peaking
       rows that judge it wait for the model (``model``).
   * - DR3
     - A transistor loop started from ``vcal`` needs a long run, and a 20-cycle window passed at
       the turn of an undershoot.
     - serious
     - Preset ``vctrl`` and ``vc1`` to the oscillator's own lock voltage in the searched band, start
       1 to 2 ns off, judge lock over the last 40 cycles with a measure that sees a slow drift.
     - Loop bench prints the start error, start frequency offset, run length and CPU time. The lock
       measure's unit tests fail a slow exponential and an undershoot turning point. Run in CI and
       met at tt, ss and ff. A whole transistor run would take over two hours a corner, so the bench
       uses the two-run form with a settling run around a fitted oscillator.
   * - DR4
     - Sampling ``ref`` on ``fb`` freezes in lock, so the reference monitor declared a lost
       reference in normal lock.
     - serious
     - Sample a divide-by-4 toggle of ``ref`` through two ``fb`` flops.
     - Logic bench with the offset swept over a whole cycle. Pending (``logic``).
   * - DR5
     - No bench looked at the output clock, which could stick or run at 35/65 into 100 fF.
     - serious
     - Rows for the output swing and duty cycle, and 32 output edges per reference cycle in lock.
     - Oscillator bench (``output_swing``, ``output_duty``) and the loop bench's edge count. Run in CI
       and met at tt, ss and ff.
   * - DR6
     - A reference lost mid-search left a trial code as the stored band, and with no ``fb`` the
       start handshake hung with ``cal_busy`` high.
     - serious
     - ``band_valid`` set only when a search or override completes, abort on loss, a watchdog of
       2M + 16 reference cycles that ends with ``cal_fail`` and ``fb_missing``.
     - Logic bench with the reference stopped in each phase of the search. Pending (``logic``).
   * - DR7
     - Relock at ss took up to 4.18 µs because a divider with only its first stage reset restarted
       up to 10.9 ns off and the pump dumped DN for 62 to 75 ns before the loss was seen.
     - serious
     - Every TSPC stage is reset, with its reset state chosen for the first ``fb`` edge. The
       detector's ``hold`` stops the pump within two ``fb`` periods of the last reference edge.
     - Both are in the first-cut circuits. In the block testbenches the first ``fb`` edge comes
       12.36 ns after release at tt with a spread of ±0.7 ns, and ``hold`` rises 38 ns after the last
       reference edge, which is three ``fb`` periods and not two. The relock that both feed is
       pending (``model``).
   * - DR8
     - With the reference stopped, status reads need the stopped clock, so a host read ``lock``
       while the oscillator ran 6 to 13 MHz off.
     - serious
     - ``lock``, ``ref_lost``, ``cal_busy`` and ``cal_fail`` are direct outputs, and ``lock`` is
       taken in the ``fb`` domain and gated by ``ref_lost``.
     - Logic bench with a 10 µs loss. Pending (``logic``).
   * - DR9
     - A race of 64 needs more pull than the span, and 256 at an end band took cold start to 20.7 µs.
     - serious
     - Race lengths 128 and 256 only. The datasheet gives the longer cold start.
     - Logic bench at both lengths and the model's cold start at 256. Pending (``logic``, ``model``).
   * - DR10
     - A self-biased ``res_high_po`` reference moved Icp·R by 0.78 to 1.33 over corners.
     - serious
     - The bias cell's opamp forces a resistor-ratio share of vdd across a ``res_high_po``
       resistor, so Icp·R follows only the supply.
     - In the first-cut bias cell, whose testbench gives an output current of 0.501·vdd/R at tt, ss
       and ff. The pump and bias bench that prints Icp·R at every corner is pending
       (``alric:spec:bandwidth``).
   * - DR11
     - The budgets left out the slow pole near the zero (0.58 µs), so acquisition to 20 ps takes
       3.5 to 4 µs at the slow corner.
     - minor
     - Budgets restated with the slow tail.
     - Model cold start and relock at every corner. Pending (``model``).
   * - R1
     - ``lock_detect`` counts ``fb`` against ``ref`` over 32 cycles and accepts ±1, so a loop
       stuck 44 MHz off (vctrl at its limit) reports lock while it slips cycles.
     - serious
     - Lock from phase: set after many consecutive reference cycles with short ``up`` and ``dn``
       pulses, clear on repeated long pulses or a cycle slip.
     - Logic bench with a 5 MHz error. Pending (``review-lock-from-phase``).
   * - R2
     - A band calibrated at ss and 125 °C with the loop near its control limit can run out of
       varactor range when the chip cools to -40 °C, because the tank's common mode rises about
       0.7 mV/K and the relock keeps the band.
     - serious
     - Add temperature drift after calibration to the pull budget and size the span for it.
     - Row ``drift_after_calibration`` of the oscillator bench: the searched band is run at the
       other temperature extreme and 2.56 GHz must stay inside its control range. Run in CI. In a
       first run of the schematic the band searched at ss and 125 °C kept 14.5 MHz to its lower
       control limit at -40 °C, because this oscillator rises by about 8 MHz on cooling.
   * - R3
     - Releasing the detector on the same reference edge that the divider aligns to turns a
       0.7 ns lag into an 11.8 ns lead.
     - serious
     - The divider's reset state puts its first ``fb`` edge one reference period after the
       release, and ``pfd_rst`` is released on the falling reference edge between.
     - The divider's reset state is in the first-cut circuit and the loop bench starts this way.
       The sequencer rule and the relock over several 640 MHz phases are pending
       (``review-release-edge``).
   * - R4
     - A 20 MHz reference makes ``ref_monitor`` flag a loss between every pair of toggles, so the
       search restarts forever and ``cal_fail`` never sets.
     - serious
     - During settling and search, ``ref_lost`` only after 64 silent ``fb`` cycles, since the pump
       is off then. The logic bench gets a 20 MHz reference.
     - Pending (``review-slow-reference``).
