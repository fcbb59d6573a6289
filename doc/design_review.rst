Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each finding below was fixed in the plan. The last column names the bench, row or run that shows the fix, or ``pending`` with the part that will bring it. Cases 14 to 18 came from a second reading of the plan and were entered after the first transistor loop.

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
     - pending: rows ``osc_fmax`` and ``drawn_fmax`` need the drawn ring.
   * - 2
     - 16 bands of 6% with a 12% span cannot cover the 1.7 times spread between ss hot and ff cold.
     - high
     - 6.5% bands (at most 7.5% at every corner) and at least 30% span over the window.
     - ``vco`` bench at every corner and at -40, 27 and 125 C (schematic), see the datasheet. In part: the ring covers the window everywhere, but the step reaches 8.72% at ss and -40 C and the lowest band 497.4 MHz at ff and 125 C, both listed in ``signoff/pending``.
   * - 3
     - w_c/w_z spreads from 3.5 to 21 over bands, ratios and corners.
     - high
     - ``kp`` and ``ki`` trims set from counted K_P/N and K_I/N; C_P cut to 1 pF.
     - pending: model rows ``bandwidth`` and ``peaking``, and the logic.
   * - 4
     - Relock misses 2 us when the standby drift reaches 0.6 to 1%.
     - high
     - Drift under 0.3% (hold leakage under 0.5 nA), w_c/w_z of 5 to 8, standby waits 256 cycles after a band step.
     - ``cp_int`` bench ``leak_na``; pending: row ``relock`` (model).
   * - 5
     - The first divided edge after wake lands 2 to 5 ns late.
     - medium
     - The first count makes up the retiming latency.
     - ``div`` bench ``first_edge_ns``; pending: row ``relock``.
   * - 6
     - Lock stays set and tracking runs while the loop is open in standby.
     - high
     - Lock cleared and tracking frozen while ``pfd_en`` or ``pump_en`` is low; lock needs ``wide`` clear and both comparators clear.
     - pending: logic bench.
   * - 7
     - ``up`` and ``dn`` sampled at the rising reference edge read as late for any lag over 0.3 ns.
     - medium
     - ``late`` and ``wide`` are sampled inside the ``pfd`` cell and reach the logic as levels.
     - ``pfd`` bench (``late`` and ``wide`` thresholds against a swept phase error).
   * - 8
     - A lost lock with the wrong band never recovers.
     - high
     - A ``ratio`` write, a loss of lock or a wake without a searched band re-runs calibration.
     - pending: logic bench.
   * - 9
     - A dead bias or ring reads as ``nofit``.
     - medium
     - A count under 32 on the fastest band sets ``nostart`` and restarts the bias, three times at most.
     - pending: logic bench.
   * - 10
     - The divider tops out below the ring at ff and -40 C.
     - medium
     - The divider counts from 300 MHz to the ring's top frequency, at least 1.2 GHz at ss and 1.6 GHz at ff.
     - ``div`` bench at tt, ss and ff.
   * - 11
     - The transistor loop and the oscillator characterisation would take 80 and 45 minutes a corner.
     - medium
     - 50 steps a cycle, all bands in one deck, step rate measured and the split run planned where needed.
     - ``loop`` and ``vco`` benches, step counts and CPU times from the sign-off run in the datasheet. The whole transistor loop would take about 1.7 hours a corner, so the split run serves, and the whole ``.ci/run`` took 1,655 s on 8 cores.
   * - 12
     - Ip R_P follows mobility when the currents come from a self-biased reference.
     - medium
     - Pump and ring currents are a ladder voltage across poly of R_P's type.
     - ``bias`` cell; pending: rows ``bandwidth`` and ``peaking``.
   * - 13
     - The transistor loop cannot lock from reset within 300 cycles.
     - medium
     - ``manual`` start from register codes, without precharge.
     - ``loop`` bench starts from preset codes; pending: ``lock_flag`` with the logic.
   * - 14
     - Locked with ``vint`` at 0.62 VDD, then standby while the die heats by 50 C. On wake the held band needs ``vint`` near 0.67 VDD, so ``vint_hi`` stays set, lock is never set, drift tracking (which runs only while locked) never steps the band, and ``late`` never sets ``lol``. The loop sits unlocked with no flag.
     - high
     - Drift tracking runs after 16 cycles with ``wide`` clear whatever the lock flag, and calibration is re-run when lock is not set within a fixed time after wake.
     - pending: logic bench case of standby with a 50 C temperature change.
   * - 15
     - At ff, -40 C and N = 10 the slowest band, counted at ``vmid``, reads 129 or 130 against 128, so the search sets ``nofit`` although 500 MHz lies inside that band's window. The same happens at ss, 125 C and N = 13 for a ring that just reaches 690 MHz at ``vhi``.
     - high
     - ``nofit`` is set only when the fastest band is too slow at ``vhi`` or the slowest band too fast at ``vlo``.
     - pending: logic bench cold starts at N = 10 on the ff model and N = 13 on the ss model.
   * - 16
     - At the largest ``kp`` a band step moves ``vprop`` by up to 0.9 V from ``vcm``, past the range where the proportional pump and the load transistor act, so the path corrects only part of a 7.5% step and lock can drop.
     - medium
     - Budget the ``vprop`` swing at the largest ``kp``, and fit the proportional pump current and the oscillator frequency over that whole swing for the ramp model.
     - open: ``cp_prop`` stays in saturation from 0.5 to 1.3 V and K_P is monotonic from 0.6 to 1.2 V (schematic, tt), but the band-step excursion needs the model; listed in ``signoff/pending``.
   * - 17
     - At N = 13 forcing ``vprop`` by 0.15 V moves the ring by about 5 counts of 512 cycles, so a count error of one sets ``kp`` 15% low, and with trim rounding the peaking reaches 1.55 dB.
     - medium
     - Count K_P over 4096 reference cycles, and judge bandwidth and peaking at both extremes of count error and trim rounding.
     - pending: logic and model.
   * - 18
     - Locked at 650 MHz in ``manual`` mode, a band ten codes slower leaves the ring 20% slow. The phase error wraps, so ``late`` is set for only two or three cycles in a row and lock stays set at the wrong frequency.
     - high
     - Lock is cleared and ``lol`` set after 8 late cycles within any 64.
     - pending: logic bench case with a steady 20% frequency error.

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
     - pending: the ``vcm`` buffer in ``bias`` and its bench row, rows ``bandwidth``, ``peaking`` and ``model_agreement``.
   * - 20
     - The clean-clone CI took 89.5 minutes of its 120 with a third of the benches, the settling run alone 2,109 to 3,472 s of CPU a corner.
     - high
     - Settling run with a phase-integrating behavioural oscillator and divider that emits ``fb``, ``vco`` bench cut to the levels its rows need, whole CI under 45 minutes.
     - Sign-off run of ``.ci/run`` on a clean clone of commit a38eb9c: 1,655 s on 8 cores, bench times in the datasheet. In part: the model, logic, layout, flow and faults are not built yet and will add to it.
   * - 21
     - At ss and 1.71 V the ``outbuf`` integrator and steering tails sit at 0.07 to 0.12 V, and the pairs' linear range is under the ripple they integrate.
     - medium
     - Headroom for the pairs (low-Vt inputs or wider tails).
     - pending: ``outbuf`` revision, ``buffer`` bench with mismatch at ss and -40 C and at the crossings.
   * - 22
     - Ip and its mismatch come from hand runs, so a halved mirror or a mismatch over 10% reaches no row.
     - medium
     - A ``cp_prop`` bench at every corner, which the model fits.
     - pending: ``cp_prop`` bench and its row, fault on the ``cp_prop`` mirror through ``bandwidth``.
   * - 23
     - Lowest band 475.3 MHz at ff and 27 C and 497.5 MHz at 125 C, band step 8.71% at ss and -40 C.
     - medium
     - Bank and fixed load resized for a step of at most 7.5% and a lowest band of at most 440 MHz at ff and -40 C.
     - pending: ``vco`` rows at every corner and temperature, listed in ``signoff/pending`` with their figures.
   * - 24
     - ``spur_dbc`` is taken over 6 cycles of an in-lock run that is still correcting a 0.3 ns start.
     - low
     - Spur from settled cycles only, with their count stated.
     - pending: row ``ref_spur`` on settled cycles.
   * - 25
     - Ring noise is set by flicker, and the stage inverters are at L = 0.15 um.
     - low
     - Decide from the jitter estimate by device, and lengthen where the top band keeps its margin.
     - pending: row ``jitter`` with phase noise by source.
   * - 26
     - A step limit of 1/50 of the 650 MHz period costs at least 97,500 points over 150 cycles, whatever the oscillator is.
     - high
     - Step limit at 50 a reference cycle in the settling run, edges left to the simulator's step control.
     - ``loop`` bench, settling run of 300 cycles: 30,794 to 36,059 time points and 516 to 774 s of CPU a corner in the sign-off run of commit a38eb9c (datasheet, Benches).
   * - 27
     - The model bench would repeat the whole oscillator characterisation, 38 to 41 minutes a corner, and the ``cp_prop`` fault reruns it at every corner.
     - high
     - Only the bands it fits, on a coarse grid, slow and fast bands in separate decks, under 8 minutes a corner.
     - pending: ``model`` bench.
   * - 28
     - With the logic releasing ``div_rst`` on a reference edge, the start error shrinks to 0.06 to 0.4 ns, and the lock rows judge a run that never left lock.
     - high
     - The bench steps its own reference phase by 2 ns once the logic has closed the loop, and the model gets the same step.
     - pending: the logic in d_cosim in the ``loop`` bench. Until then the bench releases the divider 2 ns late against the reference.
   * - 29
     - ``signoff run`` runs only benches that a row reads, so the block benches run by hand only, and the ``vcm`` case should be 45 uA out of ``vcm``, not 20 uA into it.
     - medium
     - A project row in ``signoff/niptac.toml`` for each block figure the plan relies on, judged at every corner, and ``vcm``'s move for +/-45 uA.
     - pending: block rows for ``pfd``, ``div``, ``cp_int``, ``cp_prop``, ``bias`` and ``wcmp``.
   * - 30
     - Once the ring is drawn every bench simulates the extracted ``vco``, so a schematic patch to the bank changes nothing and the fault check fails.
     - high
     - The second circuit fault is the duty-cycle corrector integrating with the wrong sign in ``outbuf``, caught by ``duty``.
     - pending: ``[[fault]]`` on ``outbuf`` through ``duty``.
