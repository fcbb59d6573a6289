Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below was fixed in the plan. The last column names the bench, row or run that shows the fix, or ``pending`` with the part that will bring it. Cases 14 to 18 came from a second reading of the plan and were entered after the first transistor loop, cases 31 to 43 from a review of the logic, the model and the corners, cases 44 to 48 from the crossings and the envelope runs before release, and cases 49 to 63 from a review of the drawn ring, the envelope and the routed logic, and of the plan for the modes that followed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A drawn ring at 0.45 to 0.8 of its schematic speed misses 690 MHz at ss and 125 C.
     - high
     - Top band at least 865 MHz at ss and 125 C on the schematic with wire loads; the first extraction re-checks it.
     - Row ``drawn_fmax`` of ``signoff/vco.toml`` at every corner and temperature on the extracted ring, and ``osc_fmax`` on the same ring in ``signoff/niptac.toml``, in the sign-off run of commit 2476720 (722.3 MHz or more, at ss and -40 C). The first extraction ran at 0.50 of the schematic, and the ring was changed before the rest of the loop was rerun (``doc/failures.rst``, Drawn oscillator).
   * - 2
     - 16 bands of 6% with a 12% span cannot cover the 1.7 times spread between ss hot and ff cold.
     - high
     - 6.5% bands (at most 7.5% at every corner) and at least 30% span over the window.
     - Rows ``osc_fmin``, ``osc_fmax``, ``band_overlap`` and ``band_step`` at every corner and at -40, 27 and 125 C on the extracted ring in the sign-off run of commit 2476720 (at most 448.7 MHz, at least 721.5 MHz, at least 76.2%, at most 7.39%).
   * - 3
     - w_c/w_z spreads from 3.5 to 21 over bands, ratios and corners.
     - high
     - ``kp`` and ``ki`` trims set from counted K_P/N and K_I/N; C_P cut to 1 pF.
     - Rows ``bandwidth`` and ``peaking`` for every ratio and both trim extremes at every corner (``model`` bench), and the logic bench's cold starts at N = 10 and 13 on the fits of tt, ss and ff, in the sign-off run of commit 1f8a13d.
   * - 4
     - Relock misses 2 us when the standby drift reaches 0.6 to 1%.
     - high
     - Drift under 0.3% (hold leakage under 0.5 nA), w_c/w_z of 5 to 8, standby waits 256 cycles after a band step.
     - Rows ``cp_int_leakage`` (at 125 C) and ``relock`` at every corner, and the logic bench case ``standby_after_step``, in the sign-off run of commit 1f8a13d.
   * - 5
     - The first divided edge after wake lands 2 to 5 ns late.
     - medium
     - The first count makes up the retiming latency.
     - ``div`` bench ``first_edge_ns`` and row ``relock`` in the sign-off run of commit 1f8a13d.
   * - 6
     - Lock stays set and tracking runs while the loop is open in standby.
     - high
     - Lock cleared and tracking frozen while ``pfd_en`` or ``pump_en`` is low; lock needs ``wide`` clear and both comparators clear.
     - Logic bench cases ``standby_timing``, ``wake_hot`` and the lock invariant that every case checks (lock never set while ``pfd_en`` or ``pump_en`` is low), and row ``relock``, in the sign-off run of commit 1f8a13d.
   * - 7
     - ``up`` and ``dn`` sampled at the rising reference edge read as late for any lag over 0.3 ns.
     - medium
     - ``late`` and ``wide`` are sampled inside the ``pfd`` cell and reach the logic as levels.
     - ``pfd`` bench (``late`` and ``wide`` thresholds against a swept phase error).
   * - 8
     - A lost lock with the wrong band never recovers.
     - high
     - A ``ratio`` write, a loss of lock or a wake without a searched band re-runs calibration.
     - Logic bench cases ``ratio_write_locked``, ``standby_during_search`` and ``wake_recalibrates`` in the sign-off run of commit 1f8a13d.
   * - 9
     - A dead bias or ring reads as ``nofit``.
     - medium
     - A count under 32 on the fastest band sets ``nostart`` and restarts the bias, three times at most.
     - Logic bench case ``dead_ring`` (``nostart`` and three restarts) in the sign-off run of commit 1f8a13d.
   * - 10
     - The divider tops out below the ring at ff and -40 C.
     - medium
     - The divider counts from 300 MHz to the ring's top frequency, at least 1.2 GHz at ss and 1.6 GHz at ff.
     - Rows ``div_count`` (to 1.5, 1.3 and 1.75 GHz at tt, ss and ff) and ``div_count_cold`` in the sign-off run of commit 1f8a13d.
   * - 11
     - The transistor loop and the oscillator characterisation would take 80 and 45 minutes a corner.
     - medium
     - 50 steps a cycle, all bands in one deck, step rate measured and the split run planned where needed.
     - ``loop`` and ``vco`` benches, step counts and CPU times from the sign-off run in the datasheet. The whole transistor loop would take about 1.7 hours a corner, so the split run serves, and the whole ``.ci/run`` took 2,497 s on 8 cores (sign-off run of commit 1f8a13d).
   * - 12
     - Ip R_P follows mobility when the currents come from a self-biased reference.
     - medium
     - Pump and ring currents are a ladder voltage across poly of R_P's type.
     - ``bias`` cell, rows ``cp_int_current`` and ``cp_prop_current_kp*`` (scaled to 10 uA of bias), and rows ``bandwidth`` and ``peaking`` in the sign-off run of commit 1f8a13d.
   * - 13
     - The transistor loop cannot lock from reset within 300 cycles.
     - medium
     - ``manual`` start from register codes, without precharge.
     - ``loop`` bench: the logic in d_cosim closes the loop in ``manual`` mode from the register codes, row ``lock_flag`` in the sign-off run of commit 1f8a13d; logic bench cases in ``manual`` mode.
   * - 14
     - Locked with ``vint`` at 0.62 VDD, then standby while the die heats by 50 C. On wake the held band needs ``vint`` near 0.67 VDD, so ``vint_hi`` stays set, lock is never set, drift tracking (which runs only while locked) never steps the band, and ``late`` never sets ``lol``. The loop sits unlocked with no flag.
     - high
     - Drift tracking runs after 16 cycles with ``wide`` clear whatever the lock flag, and calibration is re-run when lock is not set within a fixed time after wake.
     - Logic bench cases ``wake_hot`` and ``wake_high_vint`` (1 ms of standby with a 50 C change) in the sign-off run of commit 1f8a13d.
   * - 15
     - At ff, -40 C and N = 10 the slowest band, counted at ``vmid``, reads 129 or 130 against 128, so the search sets ``nofit`` although 500 MHz lies inside that band's window. The same happens at ss, 125 C and N = 13 for a ring that just reaches 690 MHz at ``vhi``.
     - high
     - ``nofit`` is set only when the fastest band is too slow at ``vhi`` or the slowest band too fast at ``vlo``.
     - Logic bench cold starts at N = 10 on the ff fit and N = 13 on the ss fit, and cases ``nofit`` and ``nofit_edges``, in the sign-off run of commit 1f8a13d.
   * - 16
     - At the largest ``kp`` a band step moves ``vprop`` by up to 0.9 V from ``vcm``, past the range where the proportional pump and the load transistor act, so the path corrects only part of a 7.5% step and lock can drop.
     - medium
     - Budget the ``vprop`` swing at the largest ``kp``, and fit the proportional pump current and the oscillator frequency over that whole swing for the ramp model.
     - The ``model`` bench fits the ring over eight ``vprop`` levels and both proportional currents from 0.2 V to VDD - 0.2 V, and prints ``band_step_excursion_ns`` and ``vprop_kp_ratio_min`` (datasheet, Standby and band steps); rows ``ramp_phase_error`` and ``ramp_lock_drops`` in the sign-off run of commit e63a59b. The band step still takes ``vprop`` to where the load-control devices turn off (row ``vprop_swing``, ``signoff/pending``).
   * - 17
     - At N = 13 forcing ``vprop`` by 0.15 V moves the ring by about 5 counts of 512 cycles, so a count error of one sets ``kp`` 15% low, and with trim rounding the peaking reaches 1.55 dB.
     - medium
     - Count K_P over 4096 reference cycles, and judge bandwidth and peaking at both extremes of count error and trim rounding.
     - The sequencer counts K_P over 4096 cycles; ``bandwidth`` and ``peaking`` include both trim extremes of ``niptac.trim.extremes`` over the envelope in the sign-off run of commit e63a59b, and the logic bench checks the RTL's trims against ``niptac.trim`` on 14,047 count pairs and band-step chains.
   * - 18
     - Locked at 650 MHz in ``manual`` mode, a band ten codes slower leaves the ring 20% slow. The phase error wraps, so ``late`` is set for only two or three cycles in a row and lock stays set at the wrong frequency.
     - high
     - Lock is cleared and ``lol`` set after 8 late cycles within any 64.
     - Logic bench cases ``manual_frequency_error`` (22% error) and ``late_window`` (7 late cycles in 64 keep lock, 8 clear it) in the sign-off run of commit 1f8a13d.

The first transistor loop was read again as netlists, lock transient and datasheet, and checked by short simulations at tt and ss. Cases 19 to 30 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - R_P returns to a ladder tap of about 7.7 kOhm, so it acts as 17.7 kOhm, w_c is 1.77 and w_c/w_z about 3 times the design figures, and up to 20 uA through R_P during a band step moves the comparator thresholds by about 0.1 V.
     - high
     - ``vcm`` from a buffer in ``bias``, under 200 Ohm to 50 MHz.
     - Rows ``bias_vcm_impedance``, ``bias_vcm_impedance_50mhz``, ``bias_vcm_impedance_peak``, ``bias_vcm_move`` and ``bias_ladder_move`` (+/-45 uA through R_P), and rows ``bandwidth``, ``peaking`` and ``model_agreement``, in the sign-off run of commit 1f8a13d.
   * - 20
     - The clean-clone CI took 89.5 minutes of its 120 with a third of the benches, the settling run alone 2,109 to 3,472 s of CPU a corner.
     - high
     - Settling run with a phase-integrating behavioural oscillator and divider that emits ``fb``, ``vco`` bench cut to the levels its rows need, whole CI under 45 minutes.
     - The sign-off run of commit 2476720 on a clean clone took 2,247 s on 8 cores with the extracted ring in every bench, the logic flow and the gate-level logic runs (spec rows 1,494 s, faults 711 s, ``signoff/vco.toml`` about 20 s), with each bench's CPU time against its budget in the datasheet (Benches), where the ``vco``, ``model`` and ``loop`` benches run over some of their budgets.
   * - 21
     - At ss and 1.71 V the ``outbuf`` integrator and steering tails sit at 0.07 to 0.12 V, and the pairs' linear range is under the ripple they integrate.
     - medium
     - Headroom for the pairs (low-Vt inputs or wider tails).
     - Row ``duty`` with 10 mismatch samples at tt, ss and ff, and row ``duty_cold`` at ss and -40 C, in the sign-off run of commit 1f8a13d, and both rows with 10 mismatch samples at the four crossings (``make crossings``, ``doc/crossings.rst``), 48.70 to 52.00% in all and 48.89 to 51.19% at ss, 1.71 V and -40 C.
   * - 22
     - Ip and its mismatch come from hand runs, so a halved mirror or a mismatch over 10% reaches no row.
     - medium
     - A ``cp_prop`` bench at every corner, which the model fits.
     - Rows ``cp_prop_current_kp0``, ``_kp2``, ``_kp7``, ``cp_prop_mismatch`` and ``cp_prop_mismatch_samples``, and the ``[[fault]]`` ``cp_prop_mirror`` through ``bandwidth``, in the sign-off run of commit 1f8a13d.
   * - 23
     - Lowest band 475.3 MHz at ff and 27 C and 497.5 MHz at 125 C, band step 8.71% at ss and -40 C.
     - medium
     - Bank and fixed load resized for a step of at most 7.5% and a lowest band of at most 440 MHz at ff and -40 C.
     - ``vco`` rows at every corner and temperature in the sign-off run of commit 1f8a13d (schematic).
   * - 24
     - ``spur_dbc`` is taken over 6 cycles of an in-lock run that is still correcting a 0.3 ns start.
     - low
     - Spur from settled cycles only, with their count stated.
     - The ``loop`` bench counts settled cycles (phase error changing by a steady amount within 10 ps) and gives no spur figure with fewer than five. Row ``ref_spur`` over 31 to 32 settled cycles of the 32-cycle in-lock run at tt, ss and ff in the sign-off run of commit 2476720, and ``make loop-full`` of commit e87c568 over 23 to 215 settled cycles of 300 (-60.8 to -61.8 dBc).
   * - 25
     - Ring noise is set by flicker, and the stage inverters are at L = 0.15 um.
     - low
     - Decide from the jitter estimate by device, and lengthen where the top band keeps its margin.
     - Row ``jitter`` (estimate) with phase noise by source in the sign-off run of commit 1f8a13d (``doc/phase_noise.png``). The ring inverters add under 2 ps, so they stay at L = 0.15 um; the shared starving chain dominated and was redesigned (``doc/failures.rst``).
   * - 26
     - A step limit of 1/50 of the 650 MHz period costs at least 97,500 points over 150 cycles, whatever the oscillator is.
     - high
     - Step limit at 50 a reference cycle in the settling run, edges left to the simulator's step control.
     - ``loop`` bench, settling run of 150 cycles with the logic in d_cosim: 38,279 to 41,332 time points and 551 to 629 s of CPU a corner in the sign-off run of commit 1f8a13d (datasheet, Benches); the ring and divider are behavioural and the step limit is 1/50 of the reference period.
   * - 27
     - The model bench would repeat the whole oscillator characterisation, 38 to 41 minutes a corner, and the ``cp_prop`` fault reruns it at every corner.
     - high
     - Only the bands it fits, on a coarse grid, slow and fast bands in separate decks, under 8 minutes a corner.
     - ``model`` bench CPU at every corner, with the ``cp_prop_mirror`` fault too, in the sign-off run of commit 1f8a13d (datasheet, Benches). It characterises only the lock bands of the four ratios and their neighbours on a four-level grid, with slow and fast bands in decks of their own, in 239 to 356 s a corner, and the whole bench takes 420 to 583 s (see Benches).
   * - 28
     - With the logic releasing ``div_rst`` on a reference edge, the start error shrinks to 0.06 to 0.4 ns, and the lock rows judge a run that never left lock.
     - high
     - The bench steps its own reference phase by 2 ns once the logic has closed the loop, and the model gets the same step.
     - ``loop`` bench: the bench's reference steps by 2 ns 30 cycles after the logic closed the loop, and the model runs the same step; rows ``lock_typical``, ``lock_corners`` and ``model_agreement`` in the sign-off run of commit 1f8a13d.
   * - 29
     - ``signoff run`` runs only benches that a row reads, so the block benches run by hand only, and the ``vcm`` case should be 45 uA out of ``vcm``, not 20 uA into it.
     - medium
     - A project row in ``signoff/niptac.toml`` for each block figure the plan relies on, judged at every corner, and ``vcm``'s move for +/-45 uA.
     - Project rows for ``pfd``, ``div``, ``cp_int``, ``cp_prop``, ``bias`` and ``wcmp``, with mismatch samples where matching matters, at tt, ss and ff in the sign-off run of commit 1f8a13d.
   * - 30
     - Once the ring is drawn every bench simulates the extracted ``vco``, so a schematic patch to the bank changes nothing and the fault check fails.
     - high
     - The second circuit fault is the duty-cycle corrector integrating with the wrong sign in ``outbuf``, caught by ``duty``.
     - ``[[fault]]`` ``duty_sign`` through ``duty``, and the layout fault ``band_gate_open`` (a band-switch gate left unconnected in a copy of ``layout/vco.tcl``) through ``lvs`` of ``signoff/vco.toml``, both caught in the sign-off run of commit 2476720.
   * - 31
     - The model is compared with its own ring: the settling run's ring and divider come from the same fit as the model's step response, so ``model_agreement`` judges only the detector, pumps and filter.
     - high
     - An all-transistor run takes the same 2 ns reference step from lock beside the settling run, and the model takes it from the same state. Project rows hold the zero crossing and the overshoot, model against transistors, each within 20%.
     - Rows ``model_agreement``, ``step_zero_cross`` and ``step_overshoot`` at tt, ss and ff in the sign-off run of commit e63a59b (2.29, 1.6, 1.76 %, 0.629, 2.48, 0.398 % and 7.2, 19.2, 11.1 %).
   * - 32
     - The transistor spur has no figure, because the 6-cycle in-lock run starts 284 to 843 ps off lock.
     - high
     - ``vint`` preset from a pumps-off run of the core, release and reference placed from the measured delays, spur from settled cycles with their count.
     - Row ``ref_spur`` at tt, ss and ff in the sign-off run of commit e63a59b (-65.4, -67.8, -69.6 dBc).
   * - 33
     - Bandwidth and peaking are judged at the calibration point only, while tracking carries the loop across temperature and the integral window (3.4 MHz at ss, 1.60 dB at ff in the linear loop).
     - high
     - Both rows from the edge-by-edge model over N = 10 to 13, calibration at -40, 27 and 125 C, operation at each of those on the band that tracking holds, ``vint`` at ``vlo``, the lock point and ``vhi``, and the trim extremes, with ``ki`` from the counted ramp and both counts stepped with the band.
     - Rows ``bandwidth`` and ``peaking`` at tt, ss and ff in the sign-off run of commit e63a59b (1.45 to 2.51; 1.39 to 2.78; 1.30 to 2.59 MHz, at most 1.21, 1.20, 1.32 dB), with every case in the model bench's ``envelope.json``.
   * - 34
     - The model cannot saturate ``vprop``: K_P is one slope about ``vcm``, yet a band step carries ``vprop`` far from it.
     - medium
     - The ring is characterised at eight ``vprop`` levels from 0.2 V to VDD - 0.2 V for every fitted band and temperature, and both proportional currents over that span, used piecewise; the band-step excursion is re-derived and a project row holds the swing.
     - ``ramp_phase_error`` (6.03, 5.86, 6.2 ns), the band-step excursion at the calibration point (6.03, 6.31, 7.05 ns) and over the envelope (6.69, 7.98, 6.63 ns, no slip, row ``band_step_slips``) in the sign-off run of commit 2476720; project row ``vprop_swing`` is missed (least K_P ratio 0, 0.0009, 0 over the envelope against 0.5, ``signoff/pending``, three attempts in ``doc/failures.rst``).
   * - 35
     - A manual start closes the loop before the bias is up.
     - medium
     - A ready flag in ``bias``; every start waits 24 cycles after it, with a time-out that restarts the bias, and a manual start also waits 128 cycles from ``bias_en`` for the pumps' mirrors; bias start-up rows at every corner and on a slow supply ramp.
     - Logic cases ``manual_bias_wait``, ``manual_frequency_error`` (no close before 128 cycles after ``bias_en``) and ``bias_never_ready``, the ten ``bias_*`` project rows at tt, ss and ff, and the ``loop`` bench's settling run, which starts the bias from off through the logic and fails unless it does, in the sign-off run of commit 2476720.
   * - 36
     - The logic bench runs on stale fits.
     - medium
     - Fits regenerated by ``make fits`` from the current cells and stamped with a hash of their sources.
     - ``tests/test_fits.py`` on the committed fits, in the test run of ``.ci/run``.
   * - 37
     - Jitter is estimated at N = 13 alone, and the shared starving chain dominates it.
     - medium
     - Estimate at N = 10 and 13 on each ratio's lock band, the worst judged; the chain's p side at three units and its mirrors doubled, at the stage devices' length and current density.
     - Rows ``jitter`` and ``jitter_stretch`` at tt, ss and ff in the sign-off run of commit 2476720 on the extracted ring (5.97, 5.28, 7.29 ps).
   * - 38
     - The model's wake ignores the release latency.
     - low
     - The relock scenario adds the loop bench's 0.5 ns logic latency ahead of the fitted first-edge delay.
     - Row ``relock`` at tt, ss and ff in the sign-off run of commit e63a59b (0.4, 0.4, 0.48 us).
   * - 39
     - The ``ki`` rule misses the integral path's corner spread.
     - high
     - ``ki`` from the ramp count of Ii K_I / (C_I N); Ii codes from 8 units; ``kp`` and ``ki`` re-derived from both stepped counts at every band step.
     - Logic cases ``cold_*`` at tt, ss and ff and ``drift_ramp``, ``drift_ramp_tt`` (a listed miss in ``signoff/pending`` since the fits of commit 145d821, see Failures) and ``drift_ramp_tt_hold``; the trim test of the logic bench; rows ``bandwidth`` and ``peaking`` in the sign-off run of commit e63a59b.
   * - 40
     - A 10% settling time cannot judge the model, because 10% of the step lies inside the overshoots.
     - medium
     - Zero crossing (interpolated) and overshoot, each within 20%, over 30 cycles after the step.
     - Rows ``step_zero_cross`` and ``step_overshoot`` in the sign-off run of commit e63a59b.
   * - 41
     - The planned work breaks the CI budget.
     - high
     - A CPU budget for each bench, the characterisation's decks three at a time, the all-transistor runs as processes beside the settling run, the jitter estimate sharing its runs between the two ratios.
     - The CI logs of the sign-off runs of commits d25e182, e63a59b, 4128b39, a00ecc3 and 2476720 against the budget table of the datasheet (1,147, 1,178, 1,639, 2,081 and 2,247 s on 8 cores).
   * - 42
     - The range budget is at the wrong temperatures: the ring is slowest at ss and -40 C and fastest at ff and 125 C.
     - high
     - Budgets at those temperatures; the range kept in K_I and the window, and the integral gain set by the Ii codes.
     - Rows ``osc_fmax`` and ``drawn_fmax`` at ss and -40 C (721.5 and 722.3 MHz) and ``osc_fmin`` at ff and 125 C (448.7 MHz) on the extracted ring in the sign-off run of commit 2476720. The plan's 865 and 440 MHz margins were for the schematic and are not met by the drawn ring, which meets the rows by 4.6% and 4.5%.
   * - 43
     - A met row may not move to the pending list.
     - high
     - The envelope landed with the design that meets it, and ``ref_spur`` returned to met.
     - Rows ``bandwidth``, ``peaking`` and ``ref_spur`` met at tt, ss and ff in the sign-off run of commit 2476720. ``peaking`` missed at ff in the run of commit 8284f93 on the drawn ring and was brought back by the trim rule's aim, before the change landed (``doc/failures.rst``).
   * - 44
     - At ff, 1.71 V and 125 C the ``vint_lo`` comparator keeps 0.3 mV of hysteresis, so it can chatter on a slow ``vint``.
     - medium
     - Comparator loads at L = 2 um and four times the W/L, cross ratio 1.15.
     - Rows ``wcmp_hysteresis_lo_hot`` and ``wcmp_hysteresis_hi_hot`` (at least 5 mV at ff, 1.71 V and 125 C) in the sign-off run of commit 2476720, and the ``wcmp`` bench at the four crossings (``doc/crossings.rst``).
   * - 45
     - At ss and -40 C only bands 0 and 1 reach 650 MHz, and the loop bench's band grid leaves both out, so the loop is never run there.
     - medium
     - Band 0 in the grid.
     - Rows ``lock_cold`` and ``lock_flag_cold`` at ss and -40 C in the sign-off run of commit 2476720.
   * - 46
     - The ready flag rises before the pumps' L = 4 um mirrors are charged, so a manual start closes on pumps that give up current only.
     - high
     - A manual start also waits 128 cycles from ``bias_en``, and the loop bench starts the bias from off through the logic.
     - The ``loop`` bench at tt, ss and ff, and logic case ``manual_frequency_error``, in the sign-off run of commit 2476720.
   * - 47
     - The band step and its ``vprop`` swing are judged at the calibration point of N = 13 alone, while the tracker steps from the ends of the window at every ratio and temperature.
     - medium
     - The model bench steps the band from every lock of the envelope, in the tracker's direction from ``vlo`` and ``vhi``, with trims one count either side.
     - Project row ``band_step_slips`` and ``vprop_swing`` over the envelope in the sign-off run of commit 2476720; ``vprop_swing`` is missed (``signoff/pending``, three attempts in ``doc/failures.rst``).
   * - 48
     - The jitter is estimated at the lock points of N = 10 and 13 alone.
     - medium
     - The estimate over the envelope at three temperatures, outside CI.
     - ``make jitter-envelope`` (datasheet, Loop model): at most 10.28 ps against 12 ps, at ss and -40 C with ``vint`` at ``vlo``.
   * - 49
     - Calibration keeps the band whose count at ``vmid`` is nearest the target, and the temperature range then pushes ``vint`` out of the window (at ss, N = 10 calibrated at 125 C keeps band 6, which tops out at 493.9 MHz at -40 C), so the tracker steps the band, and each step throws the link's clock 4.4 to 7.4% off for a reference cycle.
     - high
     - Of the search's band and its two neighbours the sequencer keeps the one whose counts at ``vlo`` and ``vhi`` leave the most room once carried to 125 C and -40 C by the drift of the fits, with the die's temperature read from the ring's own ratio of the two counts (``rtl/niptac_band.sv``, ``niptac/trim.py``). A fixed weighting of the two rooms was tried first and fails (``doc/failures.rst``).
     - Row ``calibration_band_steps`` (0 at tt, ss and ff, every ratio calibrated at every 5 C and carried to -40 and 125 C, statically and in 24 edge-by-edge ramps a corner, least room 64 mV at ss) in the ``model`` bench; logic cases ``band_choice_tt``, ``band_choice_ss``, ``band_choice_ff`` and the cold starts, which hold the RTL's band to ``trim.calibrate`` at -40, 27 and 125 C on each corner's fit, in the sign-off run named in the README. The link figures of a tracker's step (``band_step_first_cycle_pct``, ``band_step_off_us``) are in the datasheet.
   * - 50
     - An open bank plate floats, so the ring wakes 0.6% off its own frequency, and the loop bench hides it with a plate preset.
     - high
     - Open plates held at a fixed level.
     - row ``ring_restart`` (``vco`` bench, ``restart_error_pct`` at 125 C from the real standby state), ``pending`` until the ring redesign (``signoff/pending``). Row ``relock`` takes the ring's own restart, which the fit times on the extracted ring at 125 C and the model's wake follows (datasheet, Loop model).
   * - 51
     - ``ring_en`` stops stage 0 alone, so standby keeps about 4.3 of 6.66 mW at tt.
     - medium
     - ``ring_en`` also stops the starving chain's output branch and the stage sources.
     - row ``standby_power`` (``loop`` bench's standby run at tt, ``standby_power_mw``, with each block's share), ``pending`` until the ring redesign (``signoff/pending``).
   * - 52
     - The load control has 0.15 to 0.2 V of range below ``vcm``, so a step to a slower band leaves K_P under a tenth of its value, and the model calls K_P zero past its measured levels.
     - high
     - A load control centred on ``vcm``; the model extends its fit past the measured levels.
     - The model's part by the tests of ``kprop_span`` past the top and bottom levels in ``tests/test_model.py`` and by the ``model`` bench's ``vprop_kp_ratio_slower`` and ``vprop_kp_ratio_faster``; ``pending``: row ``vprop_swing`` is missed (``signoff/pending``) until the ring redesign.
   * - 53
     - ``xmgm`` leaves saturation at ``vhi``, so K_I falls about three times across the window.
     - medium
     - Headroom for the transconductor, K_I at ``vhi`` at least half of K_I at ``vlo``.
     - row ``kint_ratio`` (``vco`` bench, ``kint_ratio_min``), ``pending`` until the ring redesign (``signoff/pending``); supply pushing at 600 MHz printed as ``pushing_mhz_per_v``.
   * - 54
     - The rows that compare the model with the transistor loop judge a model whose pump currents were scaled by the settling run's own pulse charge.
     - medium
     - The charge that each pump delivers in one detector pulse comes from a detector-and-pump run in the fit, at codes 0 and 7 and on a line between them; the loop run's fractions are printed for information only, and the trim rule takes the pulses' share.
     - Rows ``model_agreement``, ``step_zero_cross`` and ``step_overshoot`` at tt, ss and ff on the fit alone, and ``bandwidth`` and ``peaking`` over the envelope with the same pulse charge, in the sign-off run named in the README.
   * - 55
     - The ramp's lock-drop count passes when lock is never set, because it counts falls of the flag from whatever it is after the hold.
     - medium
     - Reference cycles with lock low are counted from the ramp's first cycle to its last.
     - ``tests/test_logic_figures.py`` (an all-zero record counts every cycle and fails the row); row ``ramp_lock_drops`` at tt, ss and ff.
   * - 56
     - The hold-leakage row reads a floor: with ``vint`` held at ``vmid`` both precharge paths balance, so the leakage is the same to four digits at every corner.
     - low
     - The droop of a floating ``vint`` on C_I from ``vlo``, ``vmid`` and ``vhi``, the largest of the three, in the row and in the fit.
     - Row ``cp_int_leakage`` at 125 C at tt, ss and ff (``benches/cp_int.sp``), in the sign-off run named in the README.
   * - 57
     - Figures name the wrong run, and the worst envelope cases sit on bands extrapolated from measured ones.
     - low
     - Each figure names its run; the fit measures both ends of the band span that calibration reaches for N = 13 and N = 10 at every temperature, one band beyond each and bands at most four apart between, so no band in use is extrapolated, and the bench prints whether each worst case's band was measured.
     - README, datasheet and this table; ``*_measured`` figures of the ``model`` bench.
   * - 58
     - CI runs over its budget: the ``vco`` runs still have the schematic ring's step limit, and the ``cp_prop_mirror`` fault reruns the whole ``model`` bench at three corners.
     - medium
     - Step limits and holds from the drawn ring; the fault aimed at project row ``bandwidth_point`` of the short ``model_point`` bench and the ``duty_sign`` fault at ``duty_point``; a CPU budget for each bench, held against the CI log by ``doc/bench_costs.py``.
     - ``doc/bench_costs.rst`` from the clean-clone run of commit 5ea9162, and the datasheet's Benches section. That run took 2,855 s on this project's machine, with the loop bench at ff last to end and most benches over their budgets on the loaded machine; the landing of commit f7e6451 passed CI in 2,074 s on the landing machine, under its 2,700 s but not under the 1,800 s aim.
   * - 59
     - With spread spectrum, step codes of 8 and 9 tenths make a cycle a whole period short.
     - high
     - ``div`` counts round(y/10) and ``phsel`` moves by -2 to +1 tenths at one instant.
     - ``pending``: spread spectrum is not built (``signoff/pending``).
   * - 60
     - The ring's ten phases are unevenly spaced by 0.75 to 1.27 of T/10.
     - high
     - Each position within 2% of T/10.
     - ``pending``: rows ``phsel_position`` and ``phsel_position_samples`` (``signoff/pending``).
   * - 61
     - The modulator's jitter is over budget at N = 10.
     - high
     - The bandwidth lowered by the trims with spread spectrum on.
     - ``pending``: row ``ssc_jitter`` (``signoff/pending``).
   * - 62
     - Stopping the whole starving chain in standby breaks the restart, whose filtered gate takes 18 to 19 us to return.
     - high
     - Only the output branch and the stage sources stop.
     - rows ``ring_restart`` (``vco`` bench, from the 1 ms standby state) and ``standby_power`` (``loop`` bench's standby run), both ``pending`` until the ring redesign (``signoff/pending``).
   * - 63
     - An even split of the window's room either side still leaves the window after a cold calibration (at ss, N = 10 calibrated at -40 C keeps band 2).
     - medium
     - Each side's room is taken against the drift still to come on that side, from the temperature the ring's counts read (see 49).
     - Row ``calibration_band_steps`` from calibrations at every 5 C from -40 to 125 C for every ratio at tt, ss and ff, with ramps from -40, -15, 27 and 125 C, in the sign-off run named in the README.
