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
