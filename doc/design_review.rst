Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show (DR1 to DR11). A second
reading of the plan and the specification added the cases R1 to R4, and a review of the first loop
and the changed plan added DR12 to DR16, and a review of the built design and the plan for fast lock
in every part added DR17 to DR23, and the fourth review, of the search under reference faults, the
reset of a running PLL and the phase race, added DR24 to DR31, and a run of the detector, pump and
filter at the crossing of slow devices with cold and the low supply added DR32. Each line below gives the failing case, its severity, the
fix and the test or run that covers it, with its state today. Logic bench cases are named as the
bench prints them (``python3 bench/characterise.py logic``, see ``doc/logic.md``). "Pending" means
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
     - Logic bench cases ``boundary_half``, ``boundary_one`` and ``boundary_one_half`` (target at
       ±0.5, ±1 and ±1.5 resolutions, 20 seeds each sign): no wrong decision and every band's pull in
       [-ε, step + ε], in the phase race and in both counted races (``_counted128``,
       ``_counted256``). The model asserts that the pull at loop release lies inside the varactor
       window. Met.
   * - DR2
     - The varactor curve is narrow and shifts by 0.11 V at the process corners, so with a fixed
       ``vcal`` Kvco ran from 52 to 171 MHz/V over the pull range and the bandwidth row failed.
       MIM units move +15/-14 %.
     - serious
     - Varactor span of at least five band steps, slices with staggered bias, ``vcal`` from a
       replica of the tank's common mode, Icp·R set on the geometric mean of the measured Kvco.
     - Oscillator bench at every corner prints Kvco at both ends of the pull range and the margin
       to the control limits. The model bench prints ``bandwidth_mhz`` and ``peaking_db`` at both ends
       of the pull range at every corner, with Kvco from the transistor oscillator's tuning and the
       measured pump current, resistor and capacitors. Met at tt, ss and ff.
   * - DR3
     - A transistor loop started from ``vcal`` needs a long run, and a 20-cycle window passed at
       the turn of an undershoot.
     - serious
     - Preset ``vctrl`` and ``vc1`` to the oscillator's own lock voltage in the searched band, start
       1 to 2 ns off, judge lock over the last 40 cycles with a measure that sees a slow drift.
     - Loop bench prints the start error, start frequency offset, run length and CPU time. The lock
       measure's unit tests fail a slow exponential and an undershoot turning point. In the
       two-run form a 4 µs settling run met the row at tt and ff (3.6 ps) and missed it at ss
       (15.8 ps, still drifting). The run is now 5.5 µs, which gives 1.2 ps at ss.
   * - DR4
     - Sampling ``ref`` on ``fb`` freezes in lock, so the reference monitor declared a lost
       reference in normal lock.
     - serious
     - Sample a ref/4 toggle of ``ref`` through two ``fb`` flops.
     - Logic bench ``monitor_sweep``, offset swept over a whole cycle in 25 ps steps with randomly
       resolving synchronisers, and ``status_loss``, reference stopped high and low. Met.
   * - DR5
     - No bench looked at the output clock, which could stick or run at 35/65 into 100 fF.
     - serious
     - Rows for the output swing and duty cycle, and 32 output edges per reference cycle in lock.
     - Oscillator bench (``output_swing``, ``output_duty``) and the loop bench's edge count. Met at
       tt, ss and ff.
   * - DR6
     - A reference lost mid-search left a trial code as the stored band, and with no ``fb`` the
       start handshake hung with ``cal_busy`` high.
     - serious
     - ``band_valid`` set only when a search or override completes, abort on loss, a watchdog of
       2M + 16 reference cycles that ends with ``cal_fail`` and ``fb_missing``.
     - Logic bench ``search_loss`` (reference stopped for 10 µs in bias settling, the settle cycles
       and mid-race in each step) and ``fb_missing``, in every race mode. A loss while a phase
       race's code settles only pauses the search, since nothing runs on ``fb`` then. Met.
   * - DR7
     - Relock at ss took up to 4.18 µs because a divider with only its first stage reset restarted
       up to 10.9 ns off and the pump dumped DN for 62 to 75 ns before the loss was seen.
     - serious
     - Every TSPC stage is reset, with its reset state chosen for the first ``fb`` edge. The
       detector's ``hold`` stops the pump within two ``fb`` periods of the last reference edge.
     - ``hold`` now rises two ``fb`` periods after the last reference edge (``pfd_tb``). The model
       bench takes the divider's release delay at several phases of the 640 MHz clock, the ``hold``
       delay and the held-voltage shift over a loss and a return from transistor runs at the same
       corner, and its relock is the worst of eight 640 MHz phases. Met at tt, ss and ff.
   * - DR8
     - With the reference stopped, status reads need the stopped clock, so a host read ``lock``
       while the oscillator ran 6 to 13 MHz off.
     - serious
     - ``lock``, ``ref_lost``, ``cal_busy`` and ``cal_fail`` are direct outputs, and ``lock`` is
       masked at once by the ``fb``-domain loss flag.
     - Logic bench ``status_loss``: ``ref_lost`` rises 7 ``fb`` cycles after a stop low and 6 after a
       stop high, ``lock`` falls within 8, both recover after relock. The reset test covers the new
       outputs. Met.
   * - DR9
     - A race of 64 needs more pull than the span, and 256 at an end band took cold start to 20.7 µs.
     - serious
     - Race lengths 128 and 256 only. The datasheet gives the longer cold start.
     - Logic bench ``race_length``, ``race_length_counted128`` and ``race_length_counted256``, the
       phase race's ε being the 1.15 ns window of the bench's typical model at M = 16. Met. The
       model bench runs a cold
       start at race 256 with the target in the middle of band 0 and of band 15 at every corner and
       prints ``cold_start_race256_end_high_us`` and ``cold_start_race256_end_low_us`` (model, not
       a row: the cold-start row is judged at the reset value, the phase race). In the CI run of
       b725547 they were 20 to 31 µs.
   * - DR10
     - A self-biased ``res_high_po`` reference moved Icp·R by 0.78 to 1.33 over corners.
     - serious
     - The bias cell's opamp forces a resistor-ratio share of vdd across a ``res_high_po``
       resistor, so Icp·R follows only the supply.
     - The model bench measures the pump current at the nominal code and the ladder's resistance
       at every corner, and its bandwidth uses their product. Met at tt, ss and ff. At the crossing
       corners (one run each, outside CI) Icp·R at codes 38 and 16 was 0.94 of tt at ss and -40 °C,
       0.96 with low passives at ss and 1.05 with high passives at ff, each within 1 % of its supply
       ratio, and 0.99 at ff, 125 °C and 1.71 V, 4 % above its supply ratio because the pump's UP
       current was 5 % above DN there. The pump's PMOS units are now 10/2, which brings that
       mismatch to +1.0 % in the pump deck of the model bench, but the loop still settles at about
       -22 ps there (``crossing-ff-hot`` in ``signoff/pending``).
   * - DR11
     - The budgets left out the slow pole near the zero (0.58 µs), so acquisition to 20 ps takes
       3.5 to 4 µs at the slow corner.
     - minor
     - Budgets restated with the slow tail.
     - Model bench cold start and relock at tt, ss and ff with the target at 2.56 GHz and at both
       ends of the pull range of the searched band (band held by the override register, since the
       noiseless model's search never errs by the count that leaves it there). ``cold_start_us``
       and ``relock_us`` are the worst of the three, and the README's results give each at tt, ss and
       ff. Met.
   * - DR12
     - A ±0.8 ns ``wide`` window with 64 clean cycles lets an oscillator 5 MHz off set ``lock`` once
       every 6.4 µs, and ``lock`` could rise during the search.
     - serious
     - 256 clean cycles set ``lock``, ``wide`` in 4 of any 16 clears it, ``lock`` held clear while
       the pump is off or a loss is flagged.
     - Logic bench ``lock_offset``: no lock 3 and ±5 MHz off, at a control limit, or with a trial
       band 3 MHz off during the search, and lock with 40 ps of static error. The detector's
       ``wide`` window measured by the model bench is 0.98 to 1.08 ns. Met.
   * - DR13
     - When the reference returns, ``hold`` falls with ``fb`` at any phase and the pump ran one to
       three cycles before the sequencer saw the loss, and ``lock`` could read 1 through the relock.
     - serious
     - A sticky ``fb``-domain loss flag forces ``pump_en`` low and masks ``lock`` at once, cleared
       only by the sequencer through a request and acknowledge.
     - Logic bench ``return_phase``: return at every ``fb`` phase in 0.5 ns steps, no pump pulse
       between the return and the release and no lock before 256 cycles after the release. The
       model's relock takes the held shift from a transistor run with both the loss and the
       return. Met.
   * - DR14
     - An outage under 64 ``fb`` cycles during a race was never flagged, so 40 missing edges left a
       band five steps off with ``band_valid`` set.
     - serious
     - A race is void when the toggle is silent for 4 ``fb`` cycles with its gate open, a void
       race is repeated once and a second void ends in ``cal_fail``. The ``fb`` counter has 11 bits.
     - Logic bench ``gate_outage``: 1, 3, 10 and 40 missing edges in each of the four gates. One
       missing edge is too short to void a race and first left a band 31.6 MHz off with
       ``band_valid`` set, so a counted race that reads fast by one count or less is now repeated
       once (``doc/logic.md``). The phase race confirms every step with a second race and a third
       where they differ. ``gate_outage``, ``outage_slow_band`` and ``slow_reference`` run in every
       race mode. Met.
   * - DR15
     - At pump code 32 the bandwidth fell to 1.38 MHz at the low end of the pull range at ff.
     - serious
     - ``icp`` resets to 38 (158 µA).
     - Register reset value in ``rtl/registers.sv`` (checked by the logic bench's ``reset`` case),
       code 38 in every bench, and the model bench's bandwidth and peaking at both ends of the
       pull range at every corner. Met.
   * - DR16
     - A toggle that changes only on every fourth edge gives runs of three unchanged samples, and
       one metastable resolution makes a false ``ref_lost``.
     - serious
     - The toggle changes on every second reference edge (ref/4), margin 6.25 ns, threshold 4.
     - Logic bench ``monitor_sweep`` and ``fast_loop`` (loop held 5 MHz fast for 20 µs), both with
       randomly resolving synchronisers. Met.
   * - DR17
     - Cold start and relock are judged at a phase error under 20 ps, but the detector bench's 8
       mismatch samples gave static errors up to +28 ps at tt and +41 ps at ss, so such a part never
       counts as locked.
     - serious
     - ±10 ps in every part, each term of the static error found and mended at its cause.
     - Rows ``static_error_every_part`` (8 samples at tt, ss and ff, at most 10 ps) and
       ``detector_gain`` (at least 0.8). The model bench runs every cold start and relock again
       with the detector's offset at +10 and -10 ps, rows ``cold_start_every_part`` (20 µs) and
       ``relock_every_part`` (4 µs). In the CI run of 09ec386 the 8 samples lie within -6.1 to
       +3.2 ps at tt, -6.8 to +7.5 ps at ss and -4.7 to +3.8 ps at ff. The ±10 ps is an assumed
       offset, not a bound on every part: at ss, -40 °C and 1.71 V the low end of the pull range
       gives up to +22.0 ps (DR32), which ``signoff/pending`` lists as open. Met at tt, ss and ff.
   * - DR18
     - At ff, 125 °C and 1.71 V the nominal part settled at -22.5 ps, so cold start and relock
       never reached 20 ps there.
     - serious
     - The same mend as DR17, at its cause.
     - Rows ``static_error_hot_low``, ``cold_start_hot_low`` and ``relock_hot_low`` run the
       detector and model benches at ff with 125 °C and 1.71 V in every CI run. In the CI run of
       09ec386 the nominal part there settles at -4.2 ps, its cold start takes 5.49 µs and its
       relock 1.10 µs. Met.
   * - DR19
     - Two extra reference edges in a gate read slow by one, and the search leaves the faster
       neighbour of a band half a resolution above the target.
     - minor
     - No repeat for extra edges, the pull budget of -ε to one step plus ε covers them.
     - Logic bench ``extra_edges``: one and two extra edges in the gate of each step, target at
       ±0.5 and ±1 resolution from the trial band, 3 seeds each, in every race mode. Pull inside
       the budget in every run (within -14 to +44 MHz in the counted race of 128). Met.
   * - DR20
     - The cold-start budget used tt figures, and at ss 2.8 µs must go for 12 µs.
     - serious
     - Bias settling from the measured start-up, fewer settle cycles, a cheaper repeat rule and a
       fast-acquisition window.
     - Bias settling 56 cycles (0.7 µs) against a tail within 2 % of its current after 0.67 µs at
       ss, 4 settle cycles, and the fast-acquisition window (``doc/logic.md``). No cheaper repeat rule
       was found that holds every outage case (``doc/failures.md``). The model bench prints the
       timeline at every corner (ALRIC verification, Cold start and relock). In the CI run of b725547
       the cold start takes 14.02, 13.40 and 11.20 µs at tt, ss and ff, so the 12 µs stretch goal is
       met at ff only and stands in ``signoff/pending`` with its attempts. Every part stays within
       14.25 µs. Open (stretch).
   * - DR21
     - A release centred on zero leaves the held frequency error's tail, so relock at ss is about
       1.9 µs at best, and a loss inside the window holds 63/38 of the usual charge.
     - serious
     - Release placed where the two tails cancel, goal 2 µs.
     - ``tspc_div8`` delays its reset release by about 0.4 ns at tt, so its first ``fb`` edge comes
       from 0.45 ns before to 0.92 ns after one reference period from the release at tt, against
       0.67 ns before to 0.51 ns after without the delay (model bench, eight release phases). The model bench prints the relock at each of the eight 640 MHz
       phases, and row ``relock_fast`` holds it to 2 µs. Logic bench ``window_loss``: a loss
       inside the window, then the relock with a new window. The model scales the held shift by the
       pump code at the loss. In the CI run the worst relock is 1.43, 1.93 and 1.21 µs at tt, ss and ff, within 2 µs,
       and 2.30 µs at ss with -40 °C and 1.71 V, where no row judges it. Met at the three corners.
   * - DR22
     - The replica buffer's offset reaches ``vctrl`` through the capacitance of ``pu`` and ``pd``
       every cycle, whatever the overlap.
     - serious
     - In the budget at 3 ps at three sigma.
     - The detector bench prints each sample's static error split by cause (current mismatch over
       the measured overlap, skew of the UP and DN paths, switching charge, buffer offset on the
       switched capacitance, leakage, and the rest). The buffer's PMOS output device idles well
       below vdd, and the held offset is 0.6 to 2.3 mV at every corner (DC sweep from 0.6 to
       1.1 V). In the CI run of 09ec386 the buffer term is -5.5 to +1.0 ps over the 24 samples and
       -5.7 ps at ff with 125 °C and 1.71 V. The budget's 3 ps is not met as a term, and the net
       static error is what the rows judge (DR17).
   * - DR23
     - The window would run only in the model, and at code 63 the shared DAC cascodes run at
       twice the density that their reference cells copy.
     - serious
     - The settling run drives the codes through the window and its switch-back.
     - Loop bench: the settling run holds codes 63 and 13 for 81 periods from the detector's
       release and switches back on the falling reference edge, as the logic does, and ``step_tb``
       follows it. It prints ``model_error_window_pct`` and the pump's currents at codes 63 and 38.
       The pump bench prints the code-63 currents at every corner. In the CI run the model stays within 14.1, 15.2 and 13.6 % of the settling run over the
       window at tt, ss and ff, and the code-63 current is 1.60 to 1.61 times the code-38 current
       (1.658 for an exact DAC), UP 2 to 3 % below DN. Met.
   * - DR24
     - A runt pulse every 31 reference cycles for the first 15 µs of a cold start left band 3
       instead of 6 with ``band_valid`` set, and the loop then sat at the 0.4 V control limit,
       unlocked, with nothing to start a new search. A relock whose stored band no longer holds
       would sit the same way.
     - serious
     - Lock watchdog in the sequencer: from 1024 reference cycles after each release, a loop
       without ``lock`` whose ``wide`` was high in at least half of a 256-cycle block gets a new
       search without bias settling. After three in a row ``cal_fail`` and the pump off until
       ``recalibrate`` or reset. ``status[6]`` says that the watchdog acted.
     - Logic bench ``runts_cold_start`` (lock 22.1 µs after the runts end), ``watchdog_relock``
       (a reference returned two band steps away, new search, band 8, lock), ``watchdog_fail``
       (runts that never stop, three searches, then ``cal_fail`` and no further search) and
       ``watchdog_quiet`` (a locked loop over several watchdog periods, never disturbed). The model
       bench prints ``cold_start_runts_us`` at each corner, not judged. Met.
   * - DR25
     - An analog timer bypassed the tail filter at start-up and re-armed only after ``en`` had
       been low for about 4 µs, so a shorter reset left the tail 8 to 11 % low for tens of µs.
     - serious
     - The logic's ``tail_fast`` closes the bypass from reset and the bias enable until the
       loop's release. The timer is gone.
     - Tail bench: ``tail_restart_pct`` after 0.5, 1, 3 and 10 µs off at every corner, row
       ``tail_restart`` (at most 2 %): 0.08, 0.49 and 0.11 % at tt, ss and ff in the CI run of b725547,
       worst after 10 µs off at ss. Met.
   * - DR26
     - The counted race resolves one ``fb`` count in M, so the search takes most of the cold start.
     - serious (against the fast-lock goal)
     - Phase race decided at the detector, M = 16, each step decided by two races that agree or by
       a third. The counted race stays as a mode of ``control[4:3]``.
     - Logic bench: every DR1, DR6, DR9, DR14 and DR19 case and the reference range in the phase
       race and both counted races, the reset case with no unknown output (``arm`` included).
       Model bench: the cold start's timeline and ``search_us`` at every corner, rows
       ``search_fast`` and ``cold_start_fast``. In the CI run of 9196a54 the search took 8 races and
       3.26 µs from reset at tt, ss and ff and the cold start 6.27, 7.34 and 5.23 µs, worst of
       three targets (7.65 µs at ss, -40 °C, 1.71 V). The logic bench's 56 cases passed. Met.
   * - DR27
     - A phase race decided inside the logic carries its clock-to-output and clock-tree delays,
       which bias every decision towards slow by 7 to 28 MHz over the corners.
     - serious
     - Release retimed by a kit flop beside the divider on the detector's ``ref`` node, decision
       by a flop at the detector that samples ``up`` on the armed ``fb`` edge. The divider's release
       delay is shortened by the flop's clock-to-output.
     - Model bench: the release error at eight 640 MHz phases from the retimed edge, the sampler's
       offset, the drift over a race, and from them ε and the bias at every corner (``doc/logic.md``).
       CI run of 171b41d: ε 10.5 to 12.7 MHz and bias 1.5 to 9.8 MHz over the corners and
       crossings, ε + bias at most 21.2 MHz, and the model bench widens its pull range to it.
       Detector bench: the sampler's offset. Logic bench: the pull of the searched band inside
       [-ε, step + ε] with ε from a 1.15 ns window that holds the bias. Met.
   * - DR28
     - ``band_valid`` stayed set through a search that the watchdog starts, so a loss inside it
       relocked on a trial code.
     - serious
     - A watchdog search clears ``band_valid``, so a loss inside it takes the cold-start path.
     - Logic bench ``watchdog_loss``: a 10 µs loss in each step of a watchdog search, a new
       search at the return and lock 12.75 to 14.47 µs after it, ``band_valid`` low from the
       watchdog's start until the new search completes. Met.
   * - DR29
     - ``lock`` needs 256 clean cycles, so a loop that tracks through sparse runts never shows it,
       and a watchdog on ``lock`` alone would stop a tracking loop and end in ``cal_fail``.
     - serious
     - The watchdog fires only where ``wide`` was high in at least half of the last 256 cycles.
     - Logic bench ``runts_sparse`` (a runt every 97 cycles that never stops, ``wide`` in 1.0 %
       of cycles, no search and no ``cal_fail``), ``watchdog_reach``, ``lock_offset`` and
       ``fast_loop`` (a loop held out of reach, the watchdog fires 1024 to 1280 cycles after the
       pump starts) and ``watchdog_recalibration`` (a recalibration while the watchdog counts
       restarts its count). Met.
   * - DR30
     - With ``tail_fast`` opened after the bias settling, the rest of the tail's settling decays
       through 370 kΩ into 50 pF and is still about 3 % low at ss at the end of a cold start.
     - minor
     - ``tail_fast`` stays high through the whole search and opens at the loop's release, with
       the pump off and preset high (``tail_fast`` follows ``preset``).
     - Tail bench, as DR25, at the earliest release that the logic allows, 56 bias cycles and the override path. Met.
   * - DR31
     - The plan's 5.5 µs cold start used the unconfirmed search and an acquisition measured
       before the fast-acquisition window.
     - minor
     - Budget restated, with project rows ``search_fast`` (at most 4 µs) and ``cold_start_fast``
       (at most 8 µs) at every corner.
     - Model bench, rows ``search_fast`` and ``cold_start_fast`` at tt, ss and ff, and the stretch
       row ``cold_start`` (12 µs). CI run of 9196a54: 3.26 µs and 6.27, 7.34 and 5.23 µs. Met.
   * - DR32
     - At ss, -40 °C and 1.71 V the pull range reaches 0.49 V, where the static error was 51 ps.
     - serious
     - Buffered detector inputs, minimum-length nmos pump switches.
     - Row ``static_error_slow_cold``, 8 samples: 22.0 ps (CI, 09ec386). Met.
   * - R1
     - A lock detector that counts ``fb`` against ``ref`` over 32 cycles reports lock for a loop
       stuck 44 MHz off.
     - serious
     - Lock from the phase, through the detector's ``wide`` output.
     - Logic bench ``lock_offset``. Met.
   * - R2
     - A band calibrated at ss and 125 °C with the loop near its control limit can run out of
       varactor range when the chip cools to -40 °C, because the relock keeps the band.
     - serious
     - Add temperature drift after calibration to the pull budget and size the span for it.
     - Row ``drift_after_calibration`` of the oscillator bench. Met at tt, ss and ff.
   * - R3
     - Releasing the detector on the same reference edge that the divider aligns to turns a
       0.7 ns lag into an 11.8 ns lead.
     - serious
     - The divider's first ``fb`` edge comes one reference period after the release, and
       ``pfd_rst`` falls on the falling reference edge between.
     - Sequencer (``doc/logic.md``), logic bench ``relock_phase`` over eight phases of the 640 MHz
       clock (first phase error within ±0.73 ns), and the model bench's relock over eight phases.
       Met.
   * - R4
     - A 20 MHz reference made ``ref_monitor`` flag a loss between every pair of toggles, so the
       search restarted for ever and ``cal_fail`` never set.
     - serious
     - ``ref_lost`` only after 64 silent ``fb`` cycles during settling and search.
     - Logic bench ``slow_reference``. Met.
