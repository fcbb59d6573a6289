Niptac datasheet
================

Niptac is a dual-path integer-N charge-pump PLL on SKY130. A 50 MHz reference is multiplied by N = 10 to 13 into a 500 to 650 MHz complementary CMOS clock. The ring oscillator has five current-starved stages following the delay cell with added capacitive-load control of "In-Pixel Time Digital Converter for Time-of-Flight PET Imaging" (section 4.7.1, Fig. 4.14). The integral charge pump drives the starving transconductor through ``vint``, and the proportional pump drives the load-control gates through ``vprop``, so K_I and K_P are set apart. A 15-unit thermometer MIM bank on every stage gives 16 bands.

Every figure below comes from the schematic (xschem cells with junction areas and estimated wire loads ``cw*``) unless it says otherwise. Nothing is drawn or extracted yet, and the loop model is not built yet.

Core ports
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V
   * - ``ref``
     - in
     - 50 MHz reference, through a kit clock buffer
   * - ``clk_p``, ``clk_n``
     - out
     - output clock, each loaded by a kit ``clkbuf_8`` and 50 fF
   * - ``band_th[14:0]``
     - in
     - thermometer band code, band b has its b lowest bits set, more units give a lower frequency
   * - ``ratio[2:0]``
     - in
     - N - 8
   * - ``kp[2:0]``
     - in
     - proportional pump current, Ip = 75 uA x (0.5 + 1.5 kp / 7)
   * - ``ki[2:0]``
     - in
     - integral pump current, Ii = 50 uA x (0.6 + ki / 7)
   * - ``bias_en``
     - in
     - runs the bias, toggled to restart it
   * - ``ring_en``
     - in
     - runs the ring and the output buffer, low in standby
   * - ``pump_en``
     - in
     - connects both pumps, low tristates them
   * - ``pfd_en``
     - in
     - low holds the detector in reset
   * - ``div_rst``
     - in
     - holds the divider, released on a reference edge
   * - ``pre[1:0]``
     - in
     - ties ``vint`` to ``vlo`` (1), ``vmid`` (2) or ``vhi`` (3)
   * - ``pcal[1:0]``
     - in
     - forces ``vprop`` to ``vcm`` + 0.15 V (1) or ``vcm`` - 0.15 V (2), and opens R_P meanwhile
   * - ``late``, ``wide``, ``fbq``
     - out
     - phase-error levels and fb / 4 for the logic
   * - ``vint_hi``, ``vint_lo``
     - out
     - window comparator outputs

Cells
-----

Each cell is a schematic in ``xschem/`` on the kit's devices, with the reason for each size beside the device. The figures are from ``make bench-NAME`` (``signoff sim signoff/niptac.toml NAME --corner tt``) at tt on the schematic, except where a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cell
     - Circuit
     - Figures (schematic, tt)
   * - ``pfd``
     - Two kit ``dfrtp_1`` flip-flops with D high, NAND reset through a buffer delay, ``late`` from a ``dfrtn_1`` on the falling reference edge, ``wide`` from a ``dfrtp_1`` clocked by the OR of ``up`` and ``dn`` through eight delay buffers.
     - ``up``/``dn`` overlap at least 354 ps (368 ps at zero error). ``late`` set from 9.4 ns lag and 10.3 ns lead, ``wide`` from 1.0 ns lag and 0.9 ns lead. ``up`` is the wider pulse when ``fb`` lags.
   * - ``cp_int``
     - Current-steering pump with L = 4 um mirrors, binary trim units on a 0.6 base, dump node held at ``vint`` by an NMOS-input and a PMOS-input amplifier in parallel, make-before-break switch drivers.
     - Ii at ``ki`` = 3: 51.4 uA up, 51.7 uA down, worst mismatch 0.65% over the window. 30.0 uA at ``ki`` = 0, 80.0 uA at ``ki`` = 7. Hold leakage 0.4 pA.
   * - ``cp_prop``
     - The same pump with reversed polarity on ``vprop``, 7 base units and 3/6/12 trim units of 75/14 uA.
     - Ip 69.2 uA at ``kp`` = 2, 149 uA at ``kp`` = 7, up/down mismatch under 2% from 0.5 to 1.3 V (hand runs at tt and ff, 2.9% at ss and ``kp`` = 7).
   * - ``filt``
     - C_I of 100 pF as ``cap_mim_m3_1`` under ``cap_mim_m3_2``, R_P of 10 kOhm ``res_high_po`` with a series transmission gate at the ``vcm`` end, C_P of 1 pF, precharge and ``pcal`` transmission gates decoded by kit gates.
     - R_P 10.00 kOhm, ``pre`` and ``pcal`` settle on their taps, ``vint`` leakage 18 pA at 125 C (hand runs).
   * - ``vco``
     - Five current-starved stages with load-control NMOS on ``vprop``, starving current from a transconductor on ``vint`` plus a reference part from ``ib_vco``, 15 geometric MIM units with NMOS switches on every stage, output tap buffer.
     - See the ``vco`` rows below.
   * - ``div``
     - Three TSPC 2/3 cells in a modular chain, a TSPC flip-flop that retimes the release on the falling clock edge and loads the chain for a full first count, ``fbq`` from two kit ``dfrbp_1`` toggles.
     - Counts N = 10 to 13 exactly at 300 MHz and 1.4 GHz. First ``fb`` edge 20.30 ns after release at 650 MHz and N = 13 (13.2 periods).
   * - ``bias``
     - Beta multiplier biasing an amplifier that forces ``vmid`` across a 90 kOhm ``res_high_po``, five NMOS mirror outputs behind a 30 kOhm and 2 pF filter, start-up injector, a 31 kOhm ``res_high_po`` ladder.
     - Ladder at 0.35, 0.4167, 0.5, 0.5833 and 0.65 of vdd. Each output 10.01 uA. Start-up 0.82 us after ``bias_en`` rises.
   * - ``wcmp``
     - Two comparators with cross-coupled loads for hysteresis, an NMOS-input one for ``vhi`` and a low-Vt PMOS-input one for ``vlo``, a mirror second stage and two inverters.
     - Trip points +4.9/-5.0 mV (``vint_hi``) and -5.4/+5.5 mV (``vint_lo``) about the thresholds, hysteresis 9.9 and 10.9 mV, delay at most 56 ns, 41.7 uA.
   * - ``outbuf``
     - NAND restore with ``ring_en``, a starved skew stage steered by a degenerated pair, a pass-gate and inverter split into ``clk_p`` and ``clk_n``, drivers, and an amplifier that integrates the difference of the filtered outputs onto ``vctl``.
     - Duty 49.13 to 50.88% with 10 mismatch samples for 40% and 60% input duty at 650 MHz, 0.75 mW with its loads.

Results
-------

The rows are the specification's, as locked in ``signoff/niptac.limits.toml``. Every figure below comes from the sign-off run of ``.ci/run`` (``signoff run signoff/niptac.toml``) on a clean clone of commit a38eb9c, which ended SIGNOFF OPEN in 1,655 s on 8 cores. All are schematic.

.. list-table:: Oscillator (fmin MHz, fmax MHz, least overlap %, largest step %)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt, 1.8 V
     - 252.4, 1152, 84.2, 6.90
     - 299.0, 1199, 81.0, 6.81
     - 334.9, 1223, 77.3, 6.72
   * - ss, 1.71 V, passives high
     - 132.1, 858.1, 84.3, 8.72 (step over 8)
     - 181.7, 915.0, 79.1, 8.50 (step over 8)
     - 221.9, 961.4, 73.1, 8.39 (step over 8)
   * - ff, 1.89 V, passives low
     - 433.0, 1586, 84.4, 6.35
     - 475.1 (over 470), 1579, 82.4, 6.22
     - 497.4 (over 470), 1522, 79.7, 6.07

The ``vco`` bench (``niptac/oscillator.py``) steps ``vint`` to 0.35, 0.5 and 0.65 of vdd with ``vprop`` at ``vcm``, with bands 0 to 7 and bands 8 to 15 in two decks of their own step limit, and counts each level's edges after 8 ns of settling. The limits are fmin at most 470 MHz, fmax at least 690 MHz, overlap at least 25% and step at most 8%. K_I of the band nearest 650 MHz is +462 MHz/V at tt and 27 C (``vco`` bench), and K_P of band 8 is -169 MHz/V (``loop`` bench).

.. list-table:: Loop and buffer
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``lock_typical``, ``lock_corners`` (ps)
     - 100
     - 55.1
     - 59.0
     - 51.2
   * - ``ref_spur`` (dBc)
     - -30
     - -51.7
     - -46.6
     - -43.8
   * - ``power`` (mW)
     - 14
     - 2.78
     - 2.16
     - 3.52
   * - ``duty`` (%)
     - 47 to 53
     - 49.13 to 50.88
     - 48.97 to 50.64
     - 48.87 to 51.05

The lock rows come from the settling run and the spur and power from the in-lock run (see Loop run). The power row is judged at tt alone. The in-lock run counted exactly 13 ring edges a divided period and corrected with the right sign at all three corners. The band and preset ``vint`` were band 8 at 0.923 V (tt), band 2 at 0.687 V (ss) and band 14 at 0.965 V (ff). After the 2 ns start the phase error first fell under 0.2 ns after 6 cycles at tt, 4 at ss and 7 at ff. At tt it then sat near -100 ps for about 100 cycles while ``vint`` walked back the charge of the start, and stayed between -55 and -24 ps over the last 40 cycles (``doc/lock_transient.png``, made by ``python3 -m niptac.plots`` from that run's folder).

``lock_flag``, ``model_agreement``, the model rows and the logic rows have no figure yet and are listed in ``signoff/pending``.

Loop run
--------

The ``loop`` bench (``niptac/loop.py``) first characterises five bands (2, 5, 8, 11 and 14) of the transistor oscillator at the corner, with the bias cell, over the integral window and at ``vcm`` plus or minus 0.15 V. It picks the band whose tuning curve crosses 650 MHz nearest the middle of the window and presets ``vint`` there. Static codes come from a kit ``conb_1``, ``ring_en``, ``div_rst`` and ``pfd_en`` from kit buffers, and the reference from a pulse source with 50 ps edges through 50 Ohm and a kit ``clkbuf_2``. Each output drives a kit ``clkbuf_8`` and 50 fF. The trims are ``kp`` = 2 (Ip 69.6 uA) and ``ki`` = 1 (Ii 37 uA).

With the gains that the bench measured at tt (K_I of +455 MHz/V and K_P of -169 MHz/V on band 8) and R_P of 10 kOhm, these trims give w_c/2pi of 1.44 MHz and w_c/w_z of 6.3. ``vcm`` is still a bare ladder tap of about 7.7 kOhm in series with R_P, so the loop runs at w_c/2pi of 2.55 MHz and w_c/w_z of 20 until ``vcm`` gets its buffer, and the integral path settles with a time constant of about 1.2 us (60 reference cycles). These are hand calculations from the bench's measured gains, not model figures.

A whole transistor run of 300 reference cycles would take far longer than 30 minutes a corner (see Benches), so the split run of the specification serves:

1. The settling run has every block as transistors except the oscillator, the divider and the output buffer. The behavioural oscillator of ``spice/behav/vco.sp`` is fitted at the corner to the characterised band (its frequency and local K_I at the preset ``vint``, and K_P about ``vcm``) and puts its frequency on the ``ring`` node as a level. The behavioural divider of ``spice/behav/div.sp`` integrates that frequency into the ring phase and emits ``fb`` and ``fbq`` from it, so no node switches at the ring frequency and the output buffer is behavioural too. The run starts from a 2 ns lag and runs 300 reference cycles. ``lock_error_ps`` is the largest phase error at the detector over its last 40 cycles.
2. The in-lock run has every block as transistors. It starts 0.3 ns late and runs 10 reference cycles. It must show exactly N = 13 ring edges between divided edges and a correction of the right sign (``vint`` rises while ``fb`` lags), or the bench fails. ``spur_dbc`` and ``power_mw`` come from this run, over its last 6 cycles.

Both runs use trap integration and KLU. The settling run has a step limit of 1/50 of the reference period (400 ps) and a relative tolerance of 1e-3, and the simulator's own step control finds the detector's and pumps' edges. The in-lock run has a step limit of 1/50 of the 650 MHz period and a relative tolerance of 3e-3. ``make loop-full`` runs the whole transistor core for 300 cycles from 2 ns instead, outside CI.

Standby and band steps
----------------------

Standby keeps the band code, clears ``pump_en`` and ``ring_en``, and holds ``div_rst`` and the detector reset. On wake the ring restarts, and two reference cycles later ``div_rst`` and the detector reset are released on the same reference edge. The divider makes up its retiming latency in the first count, so the first divided edge comes N ring periods and a fixed delay after the release (``first_edge_ns`` of the ``div`` bench). The standby controller belongs to the logic, which is not built yet, so the standby timing has not been simulated and the relock time has no figure.

The phase excursion at a band step needs the loop model with the proportional path's swing. It is not computed yet. The proportional pump stays in saturation over ``vprop`` of 0.5 to 1.3 V (``cp_prop`` hand runs at tt, ss and ff), which is the swing that bounds the correction of a band step.

Benches
-------

CPU times and time points are those that the benches printed in the sign-off run of commit a38eb9c, where up to eight runs shared the 8 cores. Every run uses one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Time points
     - CPU
   * - ``vco``, 16 bands in a fast and a slow deck, 3 control levels
     - each corner and temperature
     - 6,155 to 7,908 (11,053 at ff and 27 C, where the slow deck ran twice)
     - 243 to 439 s
   * - ``loop``, characterisation of 5 bands at 9 control levels
     - tt, ss, ff
     - 8,778, 7,822, 10,788
     - 196, 168, 258 s
   * - ``loop``, settling run, 300 cycles
     - tt, ss, ff
     - 32,307, 30,794, 36,059
     - 552, 516, 774 s
   * - ``loop``, in-lock run, every block as transistors, 10 cycles
     - tt, ss, ff
     - 7,468, 7,468, 7,764
     - 226, 224, 335 s
   * - ``buffer``, one mismatch sample
     - ``make bench-buffer``
     -
     - about 33 s
   * - ``div``, ``pfd``
     - ``make bench-div``, ``make bench-pfd``
     -
     - about 5 and 2.5 minutes

The ``loop`` bench at ff is the longest run of the sign-off, about 23 minutes of CPU, and sets its length. The in-lock run gives the rate of the whole transistor core: 33 time points a nanosecond at about 30 ms each. 300 reference cycles (6 us) would therefore take about 200,000 time points and 1.7 hours a corner, so the whole transistor loop passes 30 minutes and the split run serves in CI. The settling run used to carry a behavioural ring that switched at 650 MHz with a step limit of 1/50 of its period, which cost 116,000 to 146,000 time points and 2,100 to 3,500 s of CPU for 150 cycles in the first clean-clone sign-off run. With the phase-integrating ring and divider and a step limit of 1/50 of the reference period it takes about 110 time points a reference cycle, at 17 to 22 ms each.
