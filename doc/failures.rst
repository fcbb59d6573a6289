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
