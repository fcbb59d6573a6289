Design failures
===============

Each entry gives what failed, the cause and the fix.

Behavioural loop
----------------

Oscillator phase at the operating point
   The behavioural ring did not oscillate, and later started with a phase of 5e11 cycles. The phase integrator had no DC path, and ngspice's ``u(0)`` is 0.5, so the operating point charged the integrator. A 1 TOhm leak and a source gated by ``u(time-1f)`` start the phase at zero.

Divider output high at start
   The loop ran away at once after release. The XSPICE counter starts with its output high when its initial count is below ``high_cycles``, so ``up`` was held for a whole period. The initial count is now ``high_cycles``, and the bench computes the first-edge time from it.

Ideal outputs into kit gates
   ``Timestep too small`` on the behavioural buffer. A tanh with a 20 mV scale driving a ``clkbuf_8`` input made an almost discontinuous edge. The scale is now 0.3 V with 100 Ohm in series.

Repeated time points
   The reader refused a settling run with "time does not increase". ngspice writes a breakpoint twice, one sample on each side of a source corner. Equal times are now kept and only a time that goes back is refused.

Transistor loop too slow
   The first transistor settling run needed about 20 ms a time point with 130 points a ring cycle, which puts 300 reference cycles of the whole core past two hours a corner. The kit flip-flops of the detector are the largest single load, and the events of the behavioural divider set the step count. The split run of the specification serves in CI with a settling run of 150 cycles and KLU, and the whole transistor run is kept as ``make loop-full``.

Pumps started before the bias
   The loop with transistor pumps stayed 2.5 ns off for 30 cycles. The bias takes 0.8 us to start, and the loop was released after 0.3 us. The bench now ties ``bias_en`` high so that the operating point starts the bias, and releases the loop after 0.1 us.

Charge pumps
------------

Dump amplifier at the top of the window
   The dump node sat 80 to 140 mV low at ``vint`` of 1.2 to 1.3 V, and up pulses lost 7 fC near ``vhi``. Regular-Vt PMOS loads needed 1.34 V of gate drive and pushed the NMOS input pair into triode. The loads are now low-Vt.

Native input pair
   A single dump amplifier with native NMOS inputs had over 100 mV of offset, because those devices sat in triode with the output tied back. It was replaced by an NMOS-input and a PMOS-input half in parallel.

Switch timing
   Equal ``up`` and ``dn`` pulses left -5.4 fC a cycle, about 105 ps of static phase offset. One switch pair broke before it made, and the gate counts before turn-on and turn-off differed. Cross-coupled NAND and NOR drivers with matched depth make before they break.

Ringing bench current
   The pump bench read +/-17 uA of ringing, because a voltage source held ``vint`` directly and trap integration rang on it. The node is held through 100 Ohm with ``filt`` as the load.

R_P shunting the ladder
   ``pcal`` could not pull ``vprop`` to ``vcmp``, because R_P to ``vcm`` loaded the ladder section between them. A transmission gate in series with R_P opens while ``pcal`` is set.

Bias and comparators
--------------------

Start-up measure at zero
   The start-up time read 0 at ff, because the measured and the reference current were both zero at the start. The measure now starts later and compares with an enabled copy.

Comparator hysteresis at ff, 1.71 V and 125 C
   The ``vint_lo`` comparator kept 0.30 mV of hysteresis at ff, 1.71 V and 125 C, and 3.8 mV at ss and 125 C with low passives. Its L = 4 um, W = 1 um NMOS loads needed about 0.93 V of gate drive, which pushed the low-Vt PMOS input pair into triode and cancelled the cross-coupled gain. The loads are now L = 2 um at four times the W/L with a cross ratio of 1.15, which gives 8.2 to 10.7 mV at every corner and crossing, and rows ``wcmp_hysteresis_lo_hot`` and ``wcmp_hysteresis_hi_hot`` hold it at ff, 1.71 V and 125 C.

Comparator offset
   The first comparators had 3.6 mV of offset sigma and 5 to 17 mV of hysteresis under mismatch. The input pairs were enlarged four times and the loads lengthened to 4 um.

Comparator delay
   The larger pairs pushed the delay to 140 ns. The tails were doubled and the second-stage devices made small so that they no longer load the latch nodes.

Gate filter and start-up
   A 50 kOhm and 3.3 pF filter on the mirror gates made the start-up 1.37 us, longer than the 64 cycles that the sequencer waits. It is now 30 kOhm and 2 pF, 0.97 us at ss.

PMOS headroom
   A regular PMOS needs about 1.1 V of gate drive at 2.5 uA, too much for the comparator loads. Low-Vt PMOS serve there.

Output buffer
-------------

Control range
   ``vctl`` on the starved-inverter gates squeezed the control into 0.6 to 1.0 V with a steep gain, because the long PMOS threshold is about 1 V. A steering pair against a mid-supply reference sets the currents.

Floating nodes with xhigh poly
   Three of ten mismatch samples at ss stuck at 0 or 100% duty, with nodes at -1e15 V in the operating point. The voltage-dependent model of ``res_xhigh_po`` let nodes that float in standby run away. Every resistor is now ``res_high_po``.

Steering pair in triode
   The steering pair squeezed the range at high ``vctl``, because its diode loads needed 1.3 V. The diodes (2.4/0.3) and the pair (W = 8) were widened.

Slow wake
   For about 10 ns after wake the duty was wrong and ``vctl`` moved the wrong way, because the large pull-up's bias node was slow. The steering current was doubled, the starving devices shortened to 0.3 um, and ``vctl`` is parked at the reference in standby.

Ringing at ss
   The corrector rang, or oscillated, at ss where the skew gain is steepest. Stronger keepers, a 1.4 ns filter and a 600 fF integrator capacitor damp it.

Correction sign of the in-lock run
   The in-lock run at ss failed its own sign check although the loop corrected. The check took the sign of the net change of ``vint`` over the run, and the phase error crossed zero after four cycles, so the later cycles took back more charge than the first ones gave. The check is now the sign of the sum, over the cycles, of each phase error times the step of ``vint`` across that cycle. On the saved in-lock data it gives +1 at tt and at ss, and a pump of the wrong sign gives -1.

Behavioural ring off frequency at the preset
   The settling run at tt ended 191.8 ps off after 150 cycles, against 40.6 ps at ss. The behavioural ring was a straight line fitted over the whole window, and the tuning curve bends, so at the preset ``vint`` it ran 2.2% slow at tt and 2.4% slow at ff (0.3% at ss) and the integral path had to walk ``vint`` by 29 mV. The fit now meets the measured curve at the preset and takes its local slope there. A 70-cycle settling run at tt with the new fit (the bench's own settling deck, schematic) ended 22 ps off, with at most 40.8 ps over its last 20 cycles.

Settling run at the reference step
   With the ring and divider behavioural, a step limit of 1/50 of the reference period (400 ps) and a relative tolerance of 3e-3, the settling run at tt slipped cycles, with the phase error swinging over +/-9 ns and the correction sign reading -1. The same deck settled at 3e-3 with a 100 ps limit, and at 1e-3 with 400 ps and 100 ps limits, each within 55 ps of a run at 1e-3 with a 30.8 ps limit over the first 70 cycles. The cause was not isolated further. The settling run now uses a relative tolerance of 1e-3 at the 400 ps limit, which takes half the time points of the 3e-3 run at 100 ps.

Oscillator bench read low at three levels
   With ``vint`` stepped by 0.15 vdd from level to level in place of 0.05 vdd, the ``vco`` bench read the middle and top levels 0.4 to 1.4% low (step 7.03% against 6.87% at tt and 27 C). The ring's bias takes 2 to 3 ns to settle after such a step, and the edges were counted from 4 ns. They are now counted from 8 ns, which brings the figures within about 0.1% of the eleven-level bench (single bands held for 60 ns at tt and at ss and -40 C, schematic).

Detector woken one edge early
   The first in-lock run drove ``vprop`` to 0.15 V and the phase error to -6 ns. The divider's first count is one reference period plus its latency, so releasing the detector together with the divider put the release 50 ps before a reference edge, and the detector saw a reference edge with no partner. The detector is now enabled 2 ns after the reference edge before the target edge.

Ring at rest from the operating point
   With ``ring_en`` tied high the transistor ring starts from its balanced operating point. ``ring_en`` now rises at 0.5 ns through a kit buffer, as in the oscillator bench, so the ring starts from a defined state.

Oscillator
----------

Band step spread by corner
   The band step reached 8.72% at ss and -40 C against 4.9% at ff. The MIM units swing with the corner while the node's device load does not, so the first unit's share of the node was 9.1% at ss and 5.0% at ff. The ring inverters were widened 1.4 times so that their own capacitance forms a fixed load of about 47 fF a node, and the bank was regrown for steps of 7.0 to 7.5% at ss.

K_I too high after deeper starving
   With the wider inverters and the same starving current K_I rose to 535 MHz/V at tt. The transconductor resistor was lengthened from 32 to 38 um and the floor current raised, which brought it back to about 476 MHz/V.

Oscillator bench dwell at the new lowest band
   Band 15 at ss and -40 C gave a single edge at one level, because the lowest band now runs near 126 MHz. The dwell of the slow deck at ss was raised to 38 ns.

Ring noise from the shared starving chain
   The first jitter estimate was 33.6 ps at tt and 44.7 ps at ss against 12 ps. Nearly all of it was flicker of the starving masters and the bias cell's ``ib_vco`` current, which reach all five stages at once and add in amplitude, while the ring inverters gave under 2.5 ps. The reference part of the starving bias now passes a 31 kHz RC filter (1 MOhm ``res_xhigh_po`` and a 40 x 40 um MIM), the floor mirror is long and degenerated and sinks into ``vbp`` directly, and a second transconductor resistor triples the master current so that the mirror gain to the stages falls from 1:10 to about 1:4.

Long starving devices sped up the ring
   A first try with the stage starving devices at a longer L ran the ring at 928 MHz at the tt lock point instead of 650 MHz. These devices sit in triode for most of the cycle, so their channel charge adds to the stage's virtual rails. The stage devices kept their sizes and the masters got the current and area instead.

Kicks drifting through the cycle
   The jitter estimate stopped at ss and ff with part of the cycle unsampled by its charge kicks. The kicks are spaced by the expected period over about 50 periods, and a ring a fraction of a percent off drifts their phases. The estimate now reruns at the measured period when the ring is more than 0.1% off.

Standby power over the row
   The core drew 4.656 mW in standby at tt against at most 1 mW (``loop_standby`` bench of commit c92aa51). ``ring_en`` stops stage 0 alone, so the starving chain still draws 3.363 mW with the ring stopped. The row stays in ``signoff/pending`` until ``ring_en`` also stops the chain's output branch and the stage sources, while the chain's reference and its filtered gate stay at their operating point, so that the ring restarts at its frequency.

vco bench CPU against its time points
   The step limit of the ``vco`` bench was still set for the schematic ring, at 56 to 66 points a cycle. Setting it from band 0 at ``vhi`` on the drawn ring cut the time points by 24 to 30% but the CPU time only by 17 to 21%, because longer steps take more iterations and an 8 ns hold took most of each ff deck. The holds now follow each process's measured settling after a ``vint`` step (7, 6 and 5 ns at ss, tt and ff), and each ``vint`` level has its own dwell.

Relock judged on a ring that woke settled
   The ``relock`` row was judged on a model whose ring woke from standby at its settled frequency, while the extracted ring wakes slow: at ss, 125 C, band 0 and ``vint`` at ``vlo`` it ran 0.370% slow 0.12 us after ``ring_en`` rose from 1 ms of standby, and still 0.130% slow at 3.02 us (fit bench of commit 9a8f994). An open bank plate has no DC path but its switch's leakage, so in standby it leaves the level at which its current balances over a running cycle. The fit now times the ring's restart and the model's wake follows it. On those fits relock takes 0.4, 0.4 and 0.5 us at tt, ss and ff against 0.4, 0.4 and 0.48 us without the restart. The ring keeps its floating plates until the held plates of its redesign, and row ``ring_restart`` stays in ``signoff/pending``.

Restart timed at the coarse step
   The fit's first restart runs timed the woken ring over 20 ns windows at 15 steps a cycle against a settled ring at the same step, but there the period wandered 0.5% from one cycle to the next and the settled ring drifted 0.13% within 40 ns (ss, 125 C, band 0). Each point is now timed at 50 steps a cycle in a run seeded from the coarse wake, as the ``vco`` bench times its one point, against the settled ring at the same fine step. A settled ring at a fine step 8% shorter read 0.024% apart, so the two must share their step.

Restart swing run ahead of the ring
   The ff fit stopped with one rising edge of the ring in the swing run, which reads the open plates' waveforms from the last 2.5 periods of its running estimate. The fit gave it band 0's estimate at ``vhi``, which sets its steps, while the ring at ``vlo`` runs at about 0.8 of that. The swing now takes that estimate over 1.7, the most that band 0 spans from ``vlo`` to ``vhi``, and the steps keep the estimate itself.

Drawn oscillator
----------------

Source bars drawn off their fingers
   The first layout script failed DRC with metal1 spacing errors beside every source bar. The transistor procedure added the cell's origin twice to the bar's x extent, so the bar started 0.3 um right of the first source column. The bar now takes the columns' own offsets.

Resistor generator offset
   LVS found seven resistors where four were expected. The kit's resistor generator puts the body's lower left at the cursor, not its centre, so every resistor sat 2 um to 40 um from its connections. The script now offsets the cursor by half the width and half the length plus the contact head.

Notch in a bank plate
   Magic's capm.11 rule (1.34 um from a MIM plate to unrelated metal3) flagged the tab that carried each bank plate to its via. A notch in the plate counts as unrelated metal3 near the plate. Each bottom plate is now a plain rectangle with its via inside the margin on one side.

Wide metal4 beside the spines
   Metal4 spacing errors (met4.5b) stood between each node's spine and the fixed-load capacitor, although the spacing was 0.45 um. In Magic the MIM layer sits on the metal4 plane, so the capacitor counted as wide metal4. The spine was narrowed to 0.3 um and the capacitors moved to leave 0.65 um.

Bank ground through the substrate
   LVS matched, but signoff refused it because the bank's ground lines reached the rest of ``vss`` only through the substrate taps. The bank's left edge line had no via to the ``vss`` rail. A via and, later, a strap to the rail at the right end of the ring (for the well taps below the p devices) join them in metal.

Drawn ring at half speed
   The first extraction ran at 440 MHz at ss and -40 C against 874 MHz on the bare schematic (0.50). Every node carried 28 fF of wiring against the 5 fF estimate, most of it from five full-width node tracks at 0.5 um spacing, the enable line beside the output line, and the bank's bottom plates, which hang on each node through the open switches. The stages were interleaved so that every node runs two slices, the enable line moved away, the plates were cut to the capacitor plus its margin with the band and ground lines outside them, and the starving sources doubled (``xmsp`` 8 and ``xmsn`` 4 units). The ring then reached 774 MHz.

Lowest band too high at ff
   With the faster ring, the lowest band at ff and 125 C sat at 689 MHz against at most 470 MHz. The MIM capacitance of small units runs 1.7 to 1.9 times higher at the high capacitor corner (ss) than at the low one (ff), because the perimeter term falls from 0.35 to 0.03 fF/um, while the gate oxide moves the fixed load the other way. So the bank's share shrinks most at ff, and the drawn ring's extra fixed load made that worse. The bank units were scaled by 1.95 in area, which brings the step at ss and -40 C to 7.4%, and the floor mirror ``xmns`` went from three to two units with the transconductor's degeneration cut to 3/4, so that ``vint`` carries more of the range. The lowest band at ff and 125 C is now 449 MHz.

Proportional gain out of the trim range
   The model bench on the drawn ring set ``kp`` to its top code 7 at every ratio at tt, and the lowest bandwidth fell to 1.33 MHz. K_P was about 0.55 of the bare schematic's at 650 MHz, because the load-control device and its capacitor move a smaller share of the larger node. Both were scaled by 1.7 (``xmlc`` 5.1 um, ``xcl`` 3.2 by 5.43 um), and ``kp`` now lands on codes 2 to 4.

Peaking over the row on the drawn ring
   The first sign-off run on the drawn ring (commit 8284f93) gave 1.538 dB of peaking at ff, in the envelope case of N = 10 calibrated at 125 C and run at -40 C on band 15 with ``vint`` at ``vlo`` and ``kp`` one count off. The drawn ring's K_I rises by about 1.46 times from 125 C to -40 C at ff, so trims set hot leave w_c/w_z low when the die is cold. The rule now aims w_c/w_z at 7 instead of 6.5 (``KI_BASE`` 5131 and ``KI_STEP`` 2443), which gives 1.414 dB at ff (model bench at ff), and the logic bench keeps 0 failures with its highest calibrated w_c/w_z at 7.98 against the plan's 8.

Fit levels too short for the drawn ring
   The fit bench stopped at ss with one edge at band 10. The coarse band 10 of the drawn ring runs near 300 MHz at ss and -40 C, and each level counted edges over 6.2 ns. Levels now count over 9 ns, and the later ``vprop`` levels over 6.7 ns.

Neighbouring bands measured at different step counts
   The ``vco`` bench ran bands 0 to 7 and 8 to 15 in two decks, each with the step limit of its fastest ring, so band 7 ran at up to 1.6 times the steps a cycle of band 8, and the band step between them read about 0.05 points off. Rings in one deck also share every time point, so the decks cost about 20 ms a point. Each band now runs in a deck of its own at 52 to 54 steps a cycle, at 99 to 145 s of CPU a run against 347 s before.


K_I falls across the integral window
   ``kint_ratio_min`` of the ``vco`` bench, K_I at ``vhi`` over K_I at ``vlo``, is 0.085 to 0.26 at tt, ss and ff from -40 to 125 C against at least 0.5 (``signoff sim`` runs of commit aaf91ab). The transconductor ``xmgm`` leaves saturation towards ``vhi`` because the master ``xmpd`` takes most of the supply (design review, finding 53), so at ss and -40 C band 0's curve flattens within 0.1 V of ``vhi``. The fix is headroom for ``xmgm`` in the ring, and the row stays in ``signoff/pending`` until then.

Ring wakes slow after standby
   At ss and 125 C band 0 at ``vlo`` runs 0.157% under its settled frequency 2 us after a 1 ms standby, against at most 0.1% (0.082% at tt and 0.019% at ff, same runs). An open plate floats, and in standby the plates of the stages held high leak from about 1.5 V towards ground (up to 1.3 V in 1 ms at ss). On the wake they are driven below ground, the switch clamps them, and they climb back over tens of microseconds, loading the ring while they do. The fix is to hold the open plates while their switch is open, and the row stays in ``signoff/pending`` until then.

Restart against the loop bench's plate preset
   The first restart runs read -0.36% at ss and 125 C, because they took as settled a ring whose plates started at 0.9 of their node, as the loop bench presets them. That leaves the smallest plates' lowest level 0.17 V above ground, where band 0 at ``vmid`` ran 717.49 MHz against 716.05 MHz with its plates where their leakage balances, 0.08 to 0.10 V below ground. The bench now finds each plate's rest from its waveform and its static current and starts the settled ring and the standby there.

Bank plates in wrdata
   A restart deck stopped with "bad v() syntax" on ``wrdata`` of ``v(xosc0.b0[0])``, because the control language reads the brackets as an index. The restart runs write ascii rawfiles instead.

Bias and vcm
------------

Class-AB follower for vcm
   A diamond follower driving ``vcm`` ran out of headroom at ss, 1.71 V and -40 C (a gate node at 0.09 V), and its offset followed the n and p threshold skew, up to 220 mV at ff and 125 C. It was replaced by a unity-gain feedback amplifier with a class-A output.

vcm impedance peak when hot
   The first buffer peaked at 250 to 490 Ohm near 5 to 10 MHz at 125 C, because its mid-band loop gain was too low. More input-pair and output current, a 27 kOhm and 2 pF shaping network and 57 pF on ``vcm`` bring it under 160 Ohm.

Low-Vt steering pair in the output buffer
   With the steering pair of the duty-cycle corrector on low-Vt devices, the duty at ff with 40% input reached 44.4 to 55.9%. The reference-side device never turned off, so the skew stage lost range. The steering pair is back on standard devices with half the degeneration and a reference of 0.55 vdd, and only the integrator pair is low-Vt.

Integrator reference too high
   With the corrector's reference at 0.6 vdd the integrator saturated at ff and the duty read 47.3%. It is now 0.55 vdd.

Bias currents read on a ringing node
   The rows ``bias_current_low`` and ``bias_current_high`` read each output current at one time point, 10 us into the run, and the enable edge left the diode loads ringing under trap integration, so instance a read 10.059 uA at 20 ns steps, 9.969 uA at 10 ns and 10.008 uA at 50 ns against 10.007 uA from an always-enabled copy. The deck now averages every settled current over the last microsecond before the reading.


Logic
-----

Manual frequency error on a band that locks
   Once calibration kept band 6 at tt, the ``manual_frequency_error`` case wrote band 9 for a steady 20% error, and band 9 can lock inside the window, so the case failed. The case now writes only a band that cannot lock inside the window (band 10, 23.5% off).

Counts one over the ideal at a close choice
   In 3 of the 21 band checks of the logic bench the sequencer's counts were one above the ideal counts, since a window holds the floor of f T edges or one more, and the rule then kept the neighbouring band. The bench reads the sequencer's own counts, requires them to be the ideal ones or one more and the band to be the rule's on them, and prints the count of such cases (``band_edges``). Every band that counts one higher can reach still keeps at least 62 mV of the window over the temperature range.

Count aliasing during the search
   A case whose ring was 1.8 times fast ended the search on band 0 instead of 15. A fast ring on band 0 runs ``fbq`` above half the reference, so its count aliased low. The search now starts at band 8, and band 0 is counted only where the search ends there.

Lock flag one cycle late
   Lock stayed set for a cycle after the pumps or the detector were switched off. The flag is now gated by ``pfd_en``, ``pump_en`` and ``nofit`` directly.

Lock back at once after a loss
   Lock was set again on the cycle after ``lol``. The run of clean cycles now restarts on a loss.

Trim unit timing
   The first trim unit multiplied in one cycle and had -9.5 ns of setup slack at ss (unplaced, kit ss library at 1.6 V). It now works by shift and add over 35 cycles.

Precharge settling before a count
   With the ss fit at N = 10 both gain counts read two low. The precharge switch and C_I have a time constant of about 57 reference cycles, and the count started 64 cycles after ``pre`` changed. A window after a change of ``pre`` now waits 512 cycles.

Temperature ramp with no band step
   On the fits of the first model bench the ramp at N = 13 made no band step at any corner, because calibration leaves ``vint`` near ``vmid`` and the ring moves by only 10 to 16% over the ramp. The ramp scenario now restarts in ``manual`` mode on the band whose lock point sits nearest the window edge that heating drives ``vint`` towards, and runs at N = 13 and N = 10, because at ss and N = 13 the fastest band is already in use at -40 C.

Tracker's last heating step counted as cooling
   With the fits regenerated after the oscillator decks changed (frequencies within 0.05%), the case ``drift_ramp_tt`` failed: the tracker's fifth heating step came 25 cycles after the ramp turned at 125 C, because the loop's lag carried ``vint`` past ``vint_lo`` about 17 cycles after the turn and the comparator is held for 8 cycles, so the case's split at the turn counted a step of +1 among the cooling steps. The case stays as written and is listed as a miss in ``signoff/pending``, which the logic bench reads and prints, and ``drift_ramp_tt_hold`` holds 125 C for 2000 cycles between heating and cooling, so that every heating step is counted as one.


Loop model
----------

Trim rule against an unbuffered vcm
   The first model bench gave a closed-loop bandwidth of 3.2 to 4.8 MHz at every corner. The trim rule assumes R_P alone, and ``vcm`` was a ladder tap of 6.6 to 9.0 kOhm in series with it, so w_c/w_z reached 10 to 29. With the ``vcm`` buffer the bandwidth falls inside 1.2 to 3 MHz.

Proportional pump fault inside the limits
   With the unbuffered ``vcm`` a proportional pump at half its mirror ratio moved the bandwidth into the limits (1.6 to 2.6 MHz) instead of out of them. With the buffer the nominal loop sits where the specification expects, and the fault takes the bandwidth under 1.2 MHz at tt.

Model corrected by a loop run
   The model's step response was compared with the transistor loop after its pump currents were scaled by the pulse charge that the settling run measured, so the rows ``model_agreement``, ``step_zero_cross`` and ``step_overshoot`` judged a model fitted partly to the loop it was compared with (uncorrected, the overshoot differed by 19.47% at tt and 18.76% at ff). The charge of one detector pulse is now measured by a detector-and-pump run in the fit, and the settling run's figures are printed for information only.

Pumps settling after a code change
   The first detector-and-pump run stepped through the eight trim codes in one transient, and after each change the integral pump's down side delivered up to 7 to 9% more charge for over 100 ns, which gave fractions of 1.016 and 0.985 at tt and an overshoot difference of 16.58%. The loop holds its codes for microseconds, so each code now runs from its own operating point (0.980 and 0.937 at tt, 12.52%).

Detector-and-pump step limit and the held capacitor
   With a 20 ps step limit the run stopped with "timestep too small" at tt, and 100 ps and 400 ps read the charge 2% low and 3% high. The run uses 50 ps. ngspice's voltage-controlled switch reads as open in an ac analysis, so C_I came out as 3e-32 F, and the fit deck now holds it through a conductance set by a source.

Hold leakage read at a balance point
   The leakage row read 26.7 pA at tt, ss and ff alike to four digits, because ``vint`` was held at ``vmid`` where both precharge paths balance. The held current read 0.4 us after moving ``vint`` gave 38 pA at ``vlo`` and -5.8 pA at ``vhi``, which were settling transients. The row and the fit now take the droop of a floating ``vint`` from ``vlo``, ``vmid`` and ``vhi``, the largest of the three (28.8 pA at ss and 125 C, from ``vlo``). At 27 and -40 C the droop is about 2 pA, the simulator's floor of junction conductance rather than device leakage.

Trim rule blind to the pulse charge
   Once the model took the detector-and-pump charge, a detector pulse delivered 0.88 to 0.95 of the proportional pump's current over its width and 0.96 to 0.99 of the integral pump's, which the counts do not see, and at ff the envelope gave 1.167 MHz of bandwidth and 1.61 dB of peaking (model bench on the code of the pulse-charge change). The rule now takes shares of 0.93 and 0.975. With w_c/w_z aimed at 7 or 7.5 the envelope's peaking at ff was still 1.519 dB, from a case whose ideal ``ki`` lay just above a whole code (2.004), so that rounding up, which the envelope includes, left w_c/w_z at 4.06 when the loop calibrated at 125 C ran at -40 C with ``vint`` at ``vlo``. The low ``ki`` codes are 8, 13 and 18 units, so a rounding moves w_c/w_z by up to 38%. The aim is now 7.8, where the envelope gives 1.388 dB at ff and stays there for aims from 7.65 to 8.0, and ``ki`` is at least the lowest code that keeps the rule's own w_c/w_z under 7.95, because at 7.8 the nearest code left 8.04 at ss, N = 10 and 125 C, over the plan's 8. Finer ``ki`` steps at the low codes would remove the sensitivity.

Model point bench characterised twice
   The short model bench first ran the whole characterisation at the corner's temperature and then again for the bands that calibration kept (411 s of CPU at tt), because calibration keeps the slowest band that reaches the target or a neighbour, not the nearest band. It now predicts the search's band from the coarse runs and adds one oscillator deck for any lock band left unmeasured.

K_P ratio taken as zero past the measured levels
   The band step's K_P ratio was taken as 0 wherever the step's ``vprop`` span left the measured levels, and the loop held the ring's ``vprop`` curve flat past them. On the committed ff fit a step from band 14 to 15 (N = 11 calibrated and run at -40 C) reached 0.139 V, 61 mV under the lowest level, and set the envelope's least ratio to 0 where the end segment gives 0.031. The end segments are now carried past both outermost levels, in the ratio and in the loop's frequency and phase alike, as the ``vint`` curve's already were, and the least ratio on that fit is 0.0244, from a step of the same bands from ``vlo`` at 125 C. The other figures of the envelope, the calibration, the band steps and the ramp and relock scenarios stayed as they were (model on the fit of the ``model`` bench at ff, which equals ``tests/cases/fit_ff.json``). The row ``vprop_swing`` is still missed (``signoff/pending``).

Loop bench
----------

Manual start before the bias
   With the logic in d_cosim, ``manual`` mode closed the loop two cycles after the enable write while the transistor bias takes about 1.3 us to start, so the pumps gave almost no current. The wrapper now enables the logic in standby and wakes it later.

Loop drifting after the wake
   Woken 80 cycles after the enable, the loop at ss drifted by about 100 ps a cycle for 30 cycles and stood 2.7 ns off when the reference stepped, and it ended 115.9 ps off against 100 ps (``lock_error_ps``, settling run at ss, with ``kp`` = 2 and ``ki`` = 1 at every corner). The bias and the ``vcm`` buffer take 1.3 to 1.5 us to start, and ``vprop`` follows ``vcm`` while it rises. The logic is now woken 120 cycles after the enable, and the bench takes the trims that the trim rule gives for the fitted gains.

Controller clocked twice a cycle
   The RTL counted two edges for each reference edge. A clock edge passing through the in-between region of an adc_bridge reaches Icarus as x, which counts as a rising edge. Every logic input now has a single threshold.

In-lock run that does not settle
   The spur from settled cycles found none at tt: over the 10 cycles of the in-lock run the phase error went from 243 to -643 ps. The preset from the fit's four-point curve left the transistor ring about 0.6% off, and the loop was still correcting it. The preset is now moved by one secant step from the ring's own frequency, and settled cycles are those with a steady change of phase error, but a settled window still needs more cycles than CI holds, so ``ref_spur`` is listed in ``signoff/pending``.

Nan from a fully-on switch in the noise run
   The jitter estimate stopped at ff with a field that is not a number. At ff and -40 C the kit's model gives the channel thermal noise of the fully-on ring enable switches (no drain-source voltage) as nan, and ngspice leaves it out of the device total. Such a term is now left out when the device total is finite, and the run names it.

CI over its 45 minutes
   The clean-clone CI of commit 42acc50 took 3,216 s. The three settling runs (1,033 to 1,109 s of CPU) set the length of the spec rows, and the ``cp_prop_mirror`` fault, which reruns the ``model`` bench at three corners two at a time, added 1,215 s. ngspice lowers ``trtol`` from 7 to 1 in any deck with an XSPICE device, so the bridges and d_cosim alone tripled the time points of a short settling trial (1,549 to 5,649 over 15 cycles). Raising it back (``set xtrtol``) was tried in settling-only trials on the fits of that sign-off run: at 7 the step response lay 23.8% from the model's at tt, and at 3, with the bias held on as below, the detector kept a pump on past the falling reference edge at ff, ``vprop`` reached 1.51 V, and the phase error swung from -1.98 ns to +1.05 ns (agreement 85%), where the same trial at 1 gave 3.5%. The settling run keeps 1. Instead the bench holds ``bias_en`` high through a kit ``or2_2`` from the operating point until just after the wake, so the run no longer spends 120 cycles in standby while the bias starts (the bias start-up has no row yet, see ``signoff/pending``), and it ends about 105 cycles after the step instead of 145 (in the sign-off run of 42acc50 the phase error over cycles 60 to 100 after the step stayed within 24 to 27 ps). The jitter estimate ran its kicked and unkicked pair twice, since the fitted period was never within 0.1% of the ring's; a short unkicked run now measures the period first. Every operating point of the block deck fails its direct attempt and falls back to gmin stepping, so the direct attempt is skipped. The band pick looks at two levels, the in-lock run takes 6 cycles, the codes reach the core without kit buffers, and the ``vco`` decks dwell only as long as two periods of their slowest band need.
   The run of commit 1418ff1, with the same figures, then took 2,791 s: the loop bench's parts took 8 to 31% more CPU than in the run of 1f8a13d (settling runs 647 to 738 s against 551 to 629 s; the other benches were not compared), so 2,497 s did not hold and CI is still over its limit.
   The ``or2_2`` hold was later dropped (see Pumps out of balance after a start from off), so the settling run again spends 131 cycles from ``bias_en`` before the close, at 51,528 to 54,009 time points against 40,098 to 43,090 (settling-only runs of commit c20aab1).
   The fix that held: the changes listed for finding 58 in ``doc/design_review.rst``; the clean-clone run of commit 5ea9162 took 2,855 s on this project's machine, and the landing of commit f7e6451 (same code as 9f3a6b1) passed CI in 2,074 s on the landing machine.

A start-up file beside the loop's decks
   A ``.spiceinit`` with one thread, written beside each of the loop bench's decks, stopped the preset at ss and the settling run at ss and -40 C on a BSIM4 parameter check (``Pclm`` not positive). ngspice reads the start-up file of the working folder in place of the one that signoff names in ``SPICE_USERINIT_DIR``, which already sets one thread, switches the model check off and selects ``ngbehavior=hsa``, so the change was reverted. A deck run by hand outside signoff runs two threads, which is not how CI runs it.


Envelope and calibration
------------------------

Bandwidth and peaking hidden by the calibration point
   Judged at the calibration point only, both rows were met, but after calibration at one end of the temperature range and tracking to the other the linear loop reached 3.4 MHz at ss and peaked 1.60 dB at ff with ``vint`` at ``vlo``. The trims were set once, and ``ki`` came from K_I/N alone, although Ii follows 1/R and C_I the capacitor corner. ``ki`` is now set from a counted ramp of Ii K_I / (C_I N), both counts are stepped with the band, the Ii codes start at 8 units, and both rows are judged on the edge-by-edge model over the envelope.

Integral trim at its lowest code at ff
   With Ii codes from 13 units every calibration at ff set ``ki`` = 0, and the jitter estimate at ff rose to 11.36 ps (model bench at ff). The ideal ``ki`` at ff lay at -0.4 to 0.8 of a code. The base mirror of ``cp_int`` is now 8 units, and the ideal ``ki`` lies at 0.6 to 5.7 over all corners.

Trim target at the edge of the plan
   With w_c/w_z aimed at 7.5 on the ramp count, the rule's own figure reached 8.0 to 8.1 at tt, ss and ff on the regenerated fits, and three cold starts of the logic bench failed the plan's 5 to 8. The ramp reads K_I over the steep lower part of the window, so the rule now aims at 6.5, which puts every calibration at 5.9 to 7.6 and keeps the envelope's peaking at 1.32 dB or less (model on the fits of ``make fits``).

Band step seen only at the reference edges
   The model sampled ``vprop`` once a cycle, so a band step at ff appeared to hold it between 0.86 and 1.44 V. Within the up pulse it falls to 0.39 V, where the load-control devices are off and K_P is 4% of its value at ``vcm``. The ring is now characterised over ``vprop`` to 0.2 V from each rail and used piecewise, and the band step follows ``vprop`` through every model segment. The project row ``vprop_swing`` is still missed (``signoff/pending``).

Block decks costed by elapsed time
   A deck without a transient took its cost from ngspice's analysis time, which follows elapsed time, so the tt block deck was counted at 40.5 s under load against 27.6 s of CPU. It is now costed by its CPU time.

Band step slipping from a moved curve
   The first envelope of band steps moved only the lock band's curve so that it locked at ``vlo`` or ``vhi``, and the step to its unmoved neighbour then slipped in most cases at every corner. A drift moves every band alike, so every band's curve is now moved by the same constant, and the steps from ``vlo`` and ``vhi`` are taken in the tracker's own direction. A step away from the window, which the tracker never makes, still slips, and a step either way from the lock point slipped at ss in 6 of 945 cases (N = 10 calibrated at 27 C and run at -40 C, band 5 to 6); both are printed and neither is a row.

Envelope cases dropped with the band steps
   The filter that skips a band step off either end of the bank was applied to the envelope of bandwidth, peaking and jitter as well, so a lock on band 15 lost its ``vlo`` cases and one on band 0 its ``vhi`` cases. The sign-off run of commit a00ecc3 gave 1.40 dB of peaking at ff where the whole envelope gives 1.414 dB, and five runs of the jitter envelope at ss and ff missed 4 to 20 cases each. The envelope keeps every case again, a test holds it, and the affected runs were repeated.

Calibration band pushed out of the window by temperature
   Calibration kept the band whose count at ``vmid`` was nearest the target, and at ss the curves flatten towards ``vhi``: N = 10 calibrated at 125 C kept band 6, which tops out at 494 MHz at -40 C, so cooling forced a band step, and every band step reaches the link's clock. A choice by the least room at ``vlo`` and ``vhi`` either side of the target, each room divided by a fixed weight for that side's drift, was then tried on the committed fits for every ratio calibrated at every 5 C from -40 to 125 C. With weights of 1:1 to 5:1 for ``vlo`` against ``vhi`` it left the window at ss in 1 to 47 of 136 calibrations, and only a weight of 1.6 held, with 18 mV to spare. The ring drifts 19 to 31% at ``vlo`` and -4 to 10% at ``vhi`` from -40 to 125 C, so the room a band needs on each side depends on where in the range it is calibrated, and a fixed weighting cannot know that. The ratio of a band's counts at ``vlo`` and ``vhi`` rises from about 0.62 at -40 C to 0.75 at 125 C for every band and corner, so the sequencer now reads the die's temperature from it and carries each neighbour's counts to 125 C at ``vlo`` and to -40 C at ``vhi`` before comparing rooms. Every calibration then holds with at least 62 mV to spare (model on the committed fits, ``niptac/trim.py``).

vprop swing in a band step, three attempts
   The project row ``vprop_swing`` asks that K_P keep half its value at ``vcm`` over the ``vprop`` span of a band step, and over the envelope it stays near 0 at every corner. Three changes were tried on the model with the committed fits of the extracted ring, over the envelopes of band steps, bandwidth and peaking, with the trim rule unchanged:

   1. C_P doubled: least K_P ratio 0.018 and 0.001 at tt and ss, the bandwidth rose to 3.22 MHz at ss and the peaking to 1.48 dB at tt.
   2. C_P four times: 0.020, 0.001 and 0.026 at tt, ss and ff, with peaking of 1.81, 2.14 and 1.60 dB and bandwidth up to 3.14 MHz.
   3. ``vcm`` at 1.2 V, the ring at rest with more load: 0 at tt and ff, and at ss the top band at ``vhi`` and -40 C fell from 720 MHz below 650 MHz, so N = 13 no longer locked in the window there.

   The load-control devices keep K_P within half its value at ``vcm`` from about 0.71 to 1.51 V at ss, while a tracked band step takes ``vprop`` from 0.18 to 1.54 V at ff. The swing for each nanosecond of phase error is Ip/C_P = (Ip R_P)/(R_P C_P), which the loop's bandwidth and zero fix, so neither C_P nor ``vcm`` brings it inside that range without moving the bandwidth, the peaking or the tuning range off their rows. The row needs a wider linear range of the load control or smaller band steps, and it stays in ``signoff/pending``.

Transistor runs and start-up
----------------------------

In-lock run started off lock
   The 6-cycle in-lock run started 284 to 843 ps off lock and never settled, so ``ref_spur`` had no figure. The standalone ring's preset missed the ring inside the core, and the release ignored the reference-buffer and divider delays. A pumps-off preset run of the core now sets ``vint`` by one secant step and places the release and the reference from the measured delays, and the first error is 31 to 42 ps.

Ring speeding up after enable
   The all-transistor step run held a flat 130 ps error after the step at tt. The plates of the bank's open switches pump up through their junctions from the stopped ring's operating point, which ran the ring 1 MHz faster over its first microsecond. The transistor decks now start those plates at 0.9 of their stage node's operating-point level, and the ring holds its frequency to 1 kHz over 300 ns.

Ring phase at a tolerance of 3e-3
   The in-lock error jumped 20 ps in two cycles at tt. At a relative tolerance of 3e-3 the integration error moves the ring's phase, so the transistor runs take 1e-3, for 2% more time points.

Model ringing less than the transistor loop
   The all-transistor step overshot 1.12 to 1.17 times the model's at tt and ff. The pumps deliver 0.92 to 0.94 (proportional) and 0.95 to 0.96 (integral) of their fitted current times the pulse width. The loop bench now measures these fractions on the settling run, whose ring is behavioural, and the model of the comparison takes them. At ss the model still overshoots more than the transistors (see ``signoff/pending``).

Manual start closed before the bias
   In ``manual`` mode the sequencer enabled the pumps and divider two cycles after ``bias_en``, while the bias and the ``vcm`` buffer need about 1 us. The bias cell now has a ready flag (``vcm`` against ``vcmn``, gated by ``bias_en``), every start waits 24 cycles after it, and a flag missing for 256 cycles restarts the bias as ``nostart`` does.

Pumps out of balance after a start from off
   With the logic starting the bias from off, the settling run closed 65 cycles after ``bias_en`` at ss and the error ran to -488 ps. The ready flag follows the bias cell, which settles in about 1 us, but the pumps' L = 4 um mirror gates are charged by the 10 uA bias currents alone, and the NMOS side is fed from the PMOS side. At the close both NMOS gates were still off (0.085 and 0.054 V against 0.66 and 0.64 V), so the pumps gave up current only. A manual start now also waits 128 cycles from ``bias_en``, and the loop bench starts the bias from off through the logic (``loop`` bench at ss and tt, commit c20aab1).

Loop bench band grid at ss and -40 C
   The loop bench found no band for 650 MHz at ss, 1.71 V and -40 C (``make crossings``), because it looked at bands 2, 5, 8, 11 and 14 alone and only bands 0 and 1 reach 650 MHz there. Band 0 is now in the grid, and rows ``lock_cold`` and ``lock_flag_cold`` hold the loop at ss and -40 C.

The logic bench ran on stale fits
   The committed fits carried ``r_vcm`` of 7.7, 9.0 and 6.6 kOhm from before the ``vcm`` buffer, and nothing tied them to the cells. ``make fits`` now regenerates them through ``niptac/fits.py`` with a hash of the cell sources, and a test fails on a stale hash.

Jitter
------

Jitter stretch missed at tt and ff
   The estimate at N = 13 gave 10.22 and 9.38 ps at tt and ff against the 9 ps stretch row. The shared starving masters ``xmpd`` and ``xmnd`` gave 6.9 and 4.8 ps of the tt figure. The p side of the chain now runs at three units and ``xmpm`` and ``xmnd`` at twice the size, all at L = 0.3 um.

Longer starving masters moved the band edges
   Scratch runs with ``xmpd`` at L = 0.6 um and ``xmnd`` at L = 0.8 um cut the tt estimate from 8.88 to 6.79 ps, but K_I fell by 17% and the lowest band at ff and 125 C rose from 455 to 505 MHz. A master of another length does not track the L = 0.3 um stage devices over corner and temperature, so the chain was widened at the same length and current density instead.

Chain resistors left out of the jitter estimate
   The device groups of ``niptac/jitter.py`` did not include ``xrgp``, ``xrs``, ``xrb`` and ``xrf``, so their noise was dropped. They are now in the starving and bias groups (``xrgp`` 0.95 ps and ``xrs`` 0.91 ps at tt, N = 13).

Logic flow
----------

Placement padding named the Liberty cell
   Detailed placement stopped with DPL-0039 at the first hook that padded ``conb_1``, because ``set_placement_padding -masters`` was given Liberty cells (``get_lib_cells``) instead of LEF masters. The hook now names the master.

Corner slack hook on an unknown command
   The per-corner slack script stopped on ``sta::corners``, which the OpenSTA of OpenROAD 26Q2 does not have, since it names analysis corners scenes. ``flow/corners.tcl`` uses ``sta::find_scene`` and ``sta::worst_slack_scene`` for each name in ``CORNERS``.

Synchroniser inputs reported as unconstrained
   ``check_setup`` listed the six asynchronous inputs as missing input delays, and their first synchroniser flops as unconstrained endpoints, although the 5 ns maximum delay was timed. A path delay alone gives an unclocked port no start point, so the SDC gives those ports a zero input delay against ``clk``, and the maximum delay replaces the setup requirement.

Unreset netlist copy found no register
   The first gate-level logic run stopped with "no ratio register with its reset on rst_n", because Yosys writes two spaces between an instance name and its pin list and the pattern allowed one. The pattern now takes any white space there, and ``tests/test_logic_gates.py`` reads a real netlist excerpt.
