Niptac datasheet
================

Niptac is a dual-path integer-N charge-pump PLL on SKY130. A 50 MHz reference is multiplied by N = 10 to 13 into a 500 to 650 MHz complementary CMOS clock. The ring oscillator has five current-starved stages following the delay cell with added capacitive-load control of "In-Pixel Time Digital Converter for Time-of-Flight PET Imaging" (section 4.7.1, Fig. 4.14). The integral charge pump drives the starving transconductor through ``vint``, and the proportional pump drives the load-control gates through ``vprop``, so K_I and K_P are set apart. A 15-unit thermometer MIM bank on every stage gives 16 bands. A logic block clocked by the reference (``rtl/niptac_ctrl.sv``) searches the band, measures both oscillator gains by counting and sets the pump trims from them, detects lock, steps the band as the die heats, and runs standby and wake.

Each figure below says where it comes from: the schematic (xschem cells with junction areas and estimated wire loads ``cw*``), the loop model fitted to the schematic's block benches at the corner, or an estimate. Nothing is drawn or extracted yet.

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


Registers
---------

The register port of ``niptac_ctrl`` (``addr[2:0]``, ``wdata[7:0]``, ``write``, ``rdata[7:0]``) is written on the rising reference edge and read combinationally.

.. list-table::
   :header-rows: 1
   :widths: 8 10 62 20

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ``ctrl``
     - bit 0 ``enable``, bit 1 ``standby`` (1 requests standby, 0 wakes), bit 2 ``track``, bit 3 ``manual``
     - 0
   * - 1
     - ``ratio``
     - N in bits 3:0, 10 to 13. Other values are refused, N is kept and ``err`` is set. A valid write re-runs calibration unless ``manual`` is set.
     - 13
   * - 2
     - ``band``
     - band in use. A write takes effect with ``manual`` set or ``enable`` clear.
     - 8
   * - 3
     - ``trim``
     - ``kp`` in bits 2:0, ``ki`` in bits 5:3, written as ``band``
     - ``kp`` 2, ``ki`` 1
   * - 4
     - ``status``
     - bit 0 ``lock``, bit 1 ``lol``, bit 2 ``nofit``, bit 3 ``nostart``, bit 4 ``err`` (bits 1 to 4 sticky, write 1 to clear), bits 7:5 sequencer state
     - 0

Control sequence
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - State
     - Name
     - Outputs and duration
   * - 0
     - off
     - everything off, ``div_rst`` high
   * - 1
     - start
     - bias and ring on, ``vint`` precharged to ``vmid``, 64 cycles. A bias restart holds ``bias_en`` low for 64 cycles.
   * - 2
     - band search
     - pumps off, detector in reset. A binary search from band 8 over windows of 512 cycles (128 counts of ``fbq`` at the target), then the two neighbours, then the end checks at ``vhi`` or ``vlo``.
   * - 3
     - gain count and trim
     - K_I/N with ``vint`` at ``vlo`` and ``vhi`` (512 cycles each), K_P/N with ``vprop`` forced to ``vcm`` + 0.15 V and - 0.15 V (4096 cycles each), then the trim unit (about 35 cycles)
   * - 4
     - closed loop
     - lock detection and drift tracking
   * - 5
     - standby
     - band kept, ring, pumps and detector off, ``div_rst`` high, bias on
   * - 6
     - align
     - divider and detector held for two cycles and released on one reference edge (after calibration, wake or a ``manual`` start)
   * - 7
     - halt
     - after three bias restarts, bias off

A count window waits 64 cycles after a change of band or ``pcal`` and 512 cycles after a change of ``pre``, because the precharge switch and C_I settle with a time constant of about 57 cycles at ss. Calibration takes 14,836 reference cycles (297 us) from the enable write to a closed loop, and lock follows 17 to 124 cycles later (logic bench cold starts). A count under 32 on the fastest band sets ``nostart`` and restarts the bias, three times at most. ``nofit`` is set when the fastest band is too slow at ``vhi`` or the slowest band too fast at ``vlo``, and the nearest band is kept. A ``ratio`` write, a loss of lock, or a wake without a searched band re-runs calibration.

Lock is set after 16 cycles in a row with ``wide`` clear and both comparators clear. It is cleared and ``lol`` is set after 8 cycles with ``late`` within any 64, and it is cleared without ``lol`` while ``pfd_en`` or ``pump_en`` is low or ``nofit`` is set. Drift tracking runs while the loop is closed with ``track`` set: ``vint_hi`` held for 8 cycles steps to the next faster band and ``vint_lo`` to the next slower one, and another step waits 256 cycles. After a wake it runs once 16 cycles have passed with ``wide`` clear, whatever the lock flag, and calibration re-runs when lock is not set in time. With ``manual`` set the sequencer skips calibration and closes the loop two to three cycles after the enable write, on the band and trims of the registers and without precharging ``vint``.

The trims follow ``niptac/trim.py``, which the logic bench holds the RTL to. ``kp_count`` is the count with ``vprop`` at ``vcm`` - 0.15 V less the count at ``vcm`` + 0.15 V, each over 4096 cycles, so one count is 162.8 kHz/V of abs(K_P)/N. ``ki_count`` is the count at ``vhi`` less the count at ``vlo``, each over 512 cycles, so one count is 723.4 kHz/V of K_I/N at 1.8 V. ``kp`` is the number of thresholds 131, 97, 77, 63, 54, 47 and 42 that ``kp_count`` does not exceed, which rounds to the nearest code for w_c/2pi of 1.55 MHz with R_P of 10 kOhm and Ip = 75 uA x (0.5 + 1.5 ``kp`` / 7). With P = (7 + 3 ``kp``) x ``kp_count``, ``ki`` is the number of j from 0 to 6 with P^2 at least ``ki_count`` x (20763 + 4418 j), which rounds to the nearest code for w_c/w_z of 6.5 with Ii = 50 uA x (0.6 + ``ki`` / 7) and C_I of 100 pF.

Cells
-----

Each cell is a schematic in ``xschem/`` on the kit's devices, with the reason for each size beside the device. The figures come from the block rows of the sign-off run of commit 1f8a13d at tt on the schematic (see Block rows for every corner), except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cell
     - Circuit
     - Figures (schematic, tt)
   * - ``pfd``
     - Two kit ``dfrtp_1`` flip-flops with D high, NAND reset through a buffer delay, ``late`` from a ``dfrtn_1`` on the falling reference edge, ``wide`` from a ``dfrtp_1`` clocked by the OR of ``up`` and ``dn`` through eight delay buffers.
     - ``up``/``dn`` overlap at least 354 ps over a 24 ns sweep. ``late`` set from 9.4 ns lag and ``wide`` from 0.9 ns (``pfd`` bench). ``up`` is the wider pulse when ``fb`` lags.
   * - ``cp_int``
     - Current-steering pump with L = 4 um mirrors, binary trim units on a 0.6 base, dump node held at ``vint`` by an NMOS-input and a PMOS-input amplifier in parallel, make-before-break switch drivers.
     - Ii at ``ki`` = 3 51.3 uA (scaled to 10 uA of bias), up/down mismatch 0.67% over the window, hold leakage 0.025 nA at 125 C.
   * - ``cp_prop``
     - The same pump with reversed polarity on ``vprop``, 7 base units and 3/6/12 trim units of 75/14 uA.
     - Ip at ``vcm`` 37.3 to 37.7, 69.3 to 69.8 and 148.8 to 149.6 uA at ``kp`` = 0, 2 and 7 (scaled to 10 uA of bias), up/down mismatch with both sides on at most 1.83% from 0.5 to 1.3 V.
   * - ``filt``
     - C_I of 100 pF as ``cap_mim_m3_1`` under ``cap_mim_m3_2``, R_P of 10 kOhm ``res_high_po`` with a series transmission gate at the ``vcm`` end, C_P of 1 pF, precharge and ``pcal`` transmission gates decoded by kit gates.
     - R_P 10.01 kOhm, C_P 1.06 pF with wiring, C_I 100.3 pF (``model`` bench fit of the sign-off run at tt).
   * - ``vco``
     - Five current-starved stages with load-control NMOS on ``vprop`` and a 15-unit MIM bank with NMOS switches on every node. The ring inverters (11.2/5.6 um at L = 0.15 um) are wide so that their own capacitance is the node's fixed load, which keeps the step of the smallest MIM unit under 7.5% at ss. The starving current comes from a transconductor on ``vint`` (two ``res_high_po`` resistors in parallel, mirror gain of about 1:4 to the stages) and a floor from ``ib_vco`` through a 31 kHz RC filter and a long, degenerated mirror, because the shared masters' flicker reaches all five stages at once.
     - See the oscillator rows below and ``doc/tuning_curves.png``.
   * - ``div``
     - Three TSPC 2/3 cells in a modular chain, a TSPC flip-flop that retimes the release on the falling clock edge and loads the chain for a full first count, ``fbq`` from two kit ``dfrbp_1`` toggles.
     - Counts N = 10 to 13 exactly from 300 MHz to 1.5 GHz (1.3 GHz at ss, 1.75 GHz at ff). First ``fb`` edge 13.44 periods after release at 1.5 GHz and N = 13.
   * - ``bias``
     - Beta multiplier biasing an amplifier that forces ``vmid`` across a 90 kOhm ``res_high_po``, five NMOS mirror outputs behind a 30 kOhm and 2 pF filter, start-up injector, a 31 kOhm ``res_high_po`` ladder, and a unity-gain buffer that drives ``vcm`` from the ``vmid`` tap (low-Vt NMOS pair, class-A PMOS output sourcing up to about 200 uA against a 110 uA sink, 57 pF stacked MIM on ``vcm``).
     - Ladder at 0.35, 0.4167, 0.5, 0.5833 and 0.65 of vdd. Each output 10.01 uA. ``vcm`` output impedance 32 Ohm at 1 MHz and 81 Ohm at 50 MHz, ``vcm`` moves 0.57 mV for 45 uA through R_P and the ladder under 0.001 mV. The cell draws about 266 uA at tt (hand run of the ``bias`` bench). The ladder stays on while ``bias_en`` is low.
   * - ``wcmp``
     - Two comparators with cross-coupled loads for hysteresis, an NMOS-input one for ``vhi`` and a low-Vt PMOS-input one for ``vlo``, a mirror second stage and two inverters.
     - Offsets of the trip-point pair -0.015 mV (``vint_hi``) and 0.002 mV (``vint_lo``), within -2.0 to 0.8 and -3.2 to 2.1 mV over 8 mismatch samples, hysteresis 9.9 and 10.9 mV, delay at most 59 ns.
   * - ``outbuf``
     - NAND restore with ``ring_en``, a starved skew stage steered by a degenerated pair, a pass-gate and inverter split into ``clk_p`` and ``clk_n``, drivers, and an amplifier on low-Vt devices with 8 um tails that integrates the difference of the filtered outputs onto ``vctl`` against a reference at 0.55 vdd.
     - Duty 48.86 to 51.28% with 10 mismatch samples for 40% and 60% input duty at 650 MHz. At ss, 1.71 V and -40 C the integrator tails sit at 0.20 V and the steering tails at 0.11 to 0.24 V (scratch probe of the ``buffer`` deck).

Results
-------

The rows are the specification's, as locked in ``signoff/niptac.limits.toml``, and the project's own block rows in ``signoff/niptac.toml``. Every figure in this section comes from the sign-off run of ``.ci/run`` (``signoff run signoff/niptac.toml``) on a clean clone of commit 1f8a13d, which ended SIGNOFF OPEN in 2,497 s on 8 cores.

.. list-table:: Oscillator (fmin MHz, fmax MHz, least overlap %, largest step %), schematic
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt, 1.8 V
     - 258.5, 1037, 83.51, 6.808
     - 290.1, 1091, 82.56, 6.688
     - 315.8, 1123, 81.48, 6.529
   * - ss, 1.71 V, passives high
     - 164.1, 767.9, 81.87, 7.447
     - 191.3, 835.3, 80.51, 7.337
     - 218, 891.2, 78.64, 7.244
   * - ff, 1.89 V, passives low
     - 411.7, 1426, 84.41, 6.307
     - 443.6, 1452, 83.66, 6.172
     - 455.1, 1390, 82.67, 5.96

The ``vco`` bench (``niptac/oscillator.py``) steps ``vint`` to 0.35, 0.5 and 0.65 of vdd with ``vprop`` at ``vcm``, with bands 0 to 7 and bands 8 to 15 in two decks of their own step limit, and counts each level's edges after 8 ns of settling. The limits are fmin at most 470 MHz, fmax at least 690 MHz, overlap at least 25% and step at most 8%, and the plan's margins are a step of at most 7.5%, a lowest band of at most 440 MHz at ff and -40 C, and a top band of at least 865 MHz at ss and 125 C. Note that the ring speeds up when hot, so the top band is slowest at ss and -40 C, where it runs at 767.9 MHz. K_I of the band nearest 650 MHz at ``vmid`` is +465.7 MHz/V at tt and 27 C (band 7 at 630.3 MHz; band 6, at 669.8 MHz, gives +491 MHz/V). ``doc/tuning_curves.png`` shows every band at every corner and temperature of that run.

.. list-table:: Loop model, fitted at each corner (model; jitter is an estimate)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``bandwidth``
     - 1.2 to 3 MHz
     - 1.858 to 2.443
     - 1.61 to 2.627
     - 1.787 to 2.299
   * - ``peaking``
     - at most 1.5 dB
     - 0.7944 to 1.049
     - 0.6111 to 0.7788
     - 1.047 to 1.382
   * - ``jitter``
     - at most 12 ps
     - 10.22
     - 8.036
     - 9.383
   * - ``jitter_stretch``
     - at most 9 ps
     - 10.22
     - 8.036
     - 9.383
   * - ``ramp_phase_error``
     - at most 12 ns
     - 4.309
     - 4.937
     - 4.089
   * - ``ramp_slips``
     - at most 0
     - 0
     - 0
     - 0
   * - ``ramp_lock_drops``
     - at most 0
     - 0
     - 0
     - 0
   * - ``relock``
     - at most 2 us
     - 0.4
     - 0.4
     - 0.4
   * - ``relock_stretch``
     - at most 1 us
     - 0.4
     - 0.4
     - 0.4

.. list-table:: Transistor loop and buffer (schematic)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``lock_typical``
     - at most 100 ps
     - 24.86
     - not judged
     - not judged
   * - ``lock_corners``
     - at most 100 ps
     - 24.86
     - 62.9
     - 27.45
   * - ``lock_flag``
     - at least 1
     - 1
     - 1
     - 1
   * - ``ref_spur``
     - at most -30 dBc
     - no figure
     - no figure
     - no figure
   * - ``power``
     - at most 14 mW
     - 4.468
     - not judged
     - not judged
   * - ``model_agreement``
     - at most 20 %
     - 3.832
     - 5.577
     - 3.543
   * - ``duty``
     - 47 to 53 %
     - 48.86 to 51.28
     - 48.44 to 51.3
     - 48.81 to 51.28
   * - ``duty_cold``
     - 47 to 53 %
     - not judged
     - 49.22 to 51.27
     - not judged

.. list-table:: Logic (RTL in Icarus against the loop model)
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - ``logic_failures``
     - at most 0
     - 0
   * - ``logic_cases``
     - at least 8
     - 24

Block rows
----------

.. list-table:: Project rows of the block benches (schematic)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``bias_vcm_impedance``
     - at most 200 Ohm
     - 32.11
     - 69.69
     - 16.38
   * - ``bias_vcm_impedance_50mhz``
     - at most 200 Ohm
     - 81.45
     - 60.97
     - 82.92
   * - ``bias_vcm_impedance_peak``
     - at most 200 Ohm
     - 103.6
     - 157.9
     - 79.53
   * - ``bias_vcm_move``
     - at most 9 mV
     - 0.5684
     - 0.9699
     - 0.3821
   * - ``bias_ladder_move``
     - at most 2 mV
     - 0
     - 0.0001
     - 0
   * - ``pfd_overlap``
     - at least 150 ps
     - 354
     - 494
     - 242
   * - ``div_count``
     - at most 0
     - 0
     - 0
     - 0
   * - ``div_count_cold``
     - at most 0
     - 0
     - 0
     - not judged
   * - ``cp_int_current``
     - 38.6 to 64.3 uA
     - 51.33
     - 51.32
     - 51.4
   * - ``cp_int_mismatch``
     - at most 5 %
     - 0.6676
     - 0.4501
     - 1.276
   * - ``cp_int_mismatch_samples``
     - at most 5 %
     - 0.9152 to 2.154
     - samples at tt only
     - samples at tt only
   * - ``cp_int_leakage``
     - at most 0.5 nA
     - 0.02468
     - 0.02156
     - 0.02618
   * - ``cp_prop_current_kp0``
     - 28.1 to 46.9 uA
     - 37.31 to 37.69
     - 37.36 to 37.77
     - 37.28 to 37.75
   * - ``cp_prop_current_kp2``
     - 52.2 to 87.1 uA
     - 69.26 to 69.77
     - 69.34 to 69.94
     - 69.19 to 69.92
   * - ``cp_prop_current_kp7``
     - 112.5 to 187.5 uA
     - 148.8 to 149.6
     - 149.1 to 149.8
     - 149.2 to 149.6
   * - ``cp_prop_mismatch``
     - at most 10 %
     - 1.825
     - 1.831
     - 2.055
   * - ``cp_prop_mismatch_samples``
     - at most 10 %
     - 1.607 to 3.141
     - samples at tt only
     - samples at tt only
   * - ``wcmp_offset_hi``
     - -10 to 10 mV
     - -0.01526
     - 0.002123
     - -0.02276
   * - ``wcmp_offset_lo``
     - -10 to 10 mV
     - 0.001746
     - 0.05866
     - 0.02753
   * - ``wcmp_offset_hi_samples``
     - -10 to 10 mV
     - -1.982 to 0.7796
     - samples at tt only
     - samples at tt only
   * - ``wcmp_offset_lo_samples``
     - -10 to 10 mV
     - -3.177 to 2.099
     - samples at tt only
     - samples at tt only

Currents are scaled to 10 uA of bias current, because the bias current follows 1/R of the poly by design and the plan budgets Ip R_P, a ratio of like resistors. The mismatch rows read up and down with both sides on, as in lock. Rows with samples are judged over 8 fixed-seed mismatch samples at tt.

Loop run
--------

A whole transistor run of 300 reference cycles would take far longer than 30 minutes a corner (see Benches), so the split run of the specification serves. The ``loop`` bench (``niptac/loop.py``) first looks at five bands (2, 5, 8, 11 and 14) of the transistor oscillator at two ``vint`` levels (0.35 and 0.65 of the supply) and picks the band whose curve crosses 650 MHz nearest the middle of the window. It then characterises that band and a neighbour with the model's own fit (``niptac/fit.py``), presets ``vint`` at the fitted lock point, and takes ``kp`` and ``ki`` from the trim rule on the fitted gains, as calibration would. The reference is a PWL source with 50 ps edges through 50 Ohm and a kit ``clkbuf_2``. In the in-lock run each output drives a kit ``clkbuf_8`` and 50 fF; the settling run's behavioural output buffer drives no load.

1. The settling run has every block as transistors except the oscillator, the divider and the output buffer. The behavioural oscillator of ``spice/behav/vco.sp`` is fitted at the preset to the characterised band (its frequency and local K_I, and K_P about ``vcm``) and puts its frequency on the ``ring`` node as a level. The behavioural divider of ``spice/behav/div.sp`` integrates that frequency into the ring phase, is cleared while ``div_rst`` is high, and emits ``fb`` and ``fbq``, so no node switches at the ring frequency. ``niptac_ctrl`` runs in Icarus through d_cosim (``benches/loop_ctrl.sv`` writes ratio 13, the band and the trims, then ``enable`` with ``manual`` and ``standby``, and wakes 10 cycles later). The bench holds ``bias_en`` high through a kit ``or2_2`` from the operating point until 20 cycles, after the wake, so the bias and ``vcm`` are settled when the logic closes the loop; the start-up of the bias from standby is not part of this run (``bias_startup_row`` in ``signoff/pending``). The enables and ``div_rst`` reach the core through dac_bridges and kit buffers, the codes, set once, straight from their dac_bridges, and ``late``, ``wide``, ``fbq``, ``vint_hi`` and ``vint_lo`` come back through adc_bridges. Thirty cycles after the logic closes the loop, the reference steps 2 ns later, and the run ends 150 cycles after its start, about 105 cycles after the step. ``lock_error_ps`` is the largest phase error over the last 40 cycles and ``lock_flag`` is the RTL's ``lock`` at the end.
2. The model runs the same 2 ns step from the same fit, band, trims and ``vint`` (``niptac.model.step_response``). ``agreement_pct`` is the largest difference of the two phase-error traces after the step, each taken from its last value before the step, in percent of the transistor run's peak.
3. The in-lock run has every block as transistors and static codes. ``vint`` is first moved by one secant step from the transistor ring's own frequency at the preset (a single-band ``vco`` deck), and the run starts 0.3 ns behind lock with ``vprop`` at the fitted ``vcm``. It runs 6 reference cycles and must show exactly 13 ring edges between divided edges and a correction of the right sign (``vint`` rises while ``fb`` lags), or the bench fails. ``power_mw`` comes from this run. ``spur_dbc`` is taken only over settled cycles, those over which the phase error changes by a steady amount within 10 ps from cycle to cycle (a steady frequency offset, which the spur fit takes out with the mean period), and only when there are at least five; ``spur_cycles`` gives their count.

The settling run uses trap integration, KLU, a step limit of 1/50 of the reference period and a relative tolerance of 1e-3, and the simulator's step control finds the detector's and pumps' edges. ngspice lowers the truncation-error factor ``trtol`` from 7 to 1 in any deck that holds an XSPICE device, the bridges and d_cosim here, and the run keeps 1: at 3 the detector kept a pump on past the falling reference edge at ff in a trial, and at 7 the step response drifted from the model's (see Failures). The in-lock run has a step limit of 1/50 of the 650 MHz period and a relative tolerance of 3e-3. ``make loop-full`` runs the whole transistor core for 300 cycles instead, outside CI.

.. list-table:: Loop runs of the sign-off run (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, preset ``vint``
     - 5, 0.796 V
     - 2, 0.805 V
     - 11, 0.859 V
   * - fitted K_I, K_P at the preset (MHz/V)
     - +580, -192
     - +494, -228
     - +612, -133
   * - ``kp``, ``ki`` from the trim rule
     - 2, 2
     - 1, 1
     - 3, 0
   * - phase error before the step, just after it (ps)
     - 27, -1974
     - 87, -1923
     - 26, -1978
   * - ``lock_error_ps``, ``lock_flag``
     - 24.9, 1
     - 62.9, 1
     - 27.5, 1
   * - ``agreement_pct``
     - 3.8
     - 5.6
     - 3.5
   * - in-lock run: ring edges a divided period, correction sign
     - 13, +1
     - 13, +1
     - 13, +1
   * - in-lock run: phase error at the start and end (ps), settled cycles
     - 521, -58, 1
     - 843, 304, 1
     - 284, -207, 1
   * - ``power_mw`` (in-lock run)
     - 4.47
     - 3.67
     - 5.75

The logic closed the loop on edge 15 of the reference at every corner, and the reference stepped on edge 45. ``doc/lock_transient.png`` shows the tt run with the model's trace on the same step. At ss the step overshoots to about 220 ps and the integral path's tail is still inside the last 40 cycles, which begin 65 cycles after the step, so ``lock_error_ps`` is 62.9 ps there; the model's trace follows it within 5.6%. The in-lock runs start further from lock than the intended 0.3 ns (0.28 to 0.84 ns), and none of them settles within its 6 cycles, so there is no ``spur_dbc`` (see ``signoff/pending``). The power is the core's supply current at 650 MHz with the outputs driving kit ``clkbuf_8`` inputs; it rose from 2.78 mW in the earlier sign-off run of a38eb9c because of the ``vcm`` buffer and the quieter starving chain.

Loop model
----------

The model (``niptac/model.py``) is an edge-by-edge loop. Between events it integrates the oscillator phase from the fitted f(band, ``vint``, ``vprop``, T), and it solves for the reference, divided and reset edges exactly. The detector has the fitted reset pulse and dead zone, the pumps the fitted up and down currents of each trim code at the temperature, and the filter R_P in series with the measured ``vcm`` output impedance, C_P and C_I. In hold ``vint`` leaks at the fitted rate, ``pre`` and ``pcal`` force their taps, and the divider restarts with its fitted first-edge latency. The ``model`` bench (``niptac/model_bench.py``) fits it at each corner from the corner's own block runs (``niptac/fit.py``): the ring's frequency on a four-level ``vint`` grid and at ``vcm`` plus or minus 0.15 V for the lock bands of the four ratios and their neighbours at -40, 27 and 125 C (other bands are filled geometrically from the measured ones and marked so), both pumps' currents at four codes and over their swing, the detector's reset pulse, the hold leakage at 125 C, the ``vcm`` impedance and the divider latency. The fits of the three corners are committed as ``tests/cases/fit_tt.json``, ``fit_ss.json`` and ``fit_ff.json``, which the logic bench reads. Each names the command and commit that made it. They were made before the bank resize, the quieter starving chain and the ``vcm`` buffer, so the logic bench closes its loops around an earlier ring, while the ``model`` bench fits afresh in every run.

``bandwidth_mhz`` and ``peaking_db`` are the closed-loop -3 dB frequency and peak of the linear loop with the fitted gains, for each ratio at its lock band, with the trims of the trim rule and at both extremes of one count of error and of rounding. The bench prints the lowest and highest under the row's name. The ramp and relock run the RTL in Icarus through cocotb against the model (``python3 -m niptac.logic --scenario``). The ramp locks at -40 C, restarts in ``manual`` mode on the band whose lock point sits nearest the window edge that heating drives ``vint`` towards, and heats to 125 C over 2 ms with tracking on, at N = 13 and N = 10, because at ss the fastest band is already in use at -40 C for N = 13. Relock is counted from the wake request after 1 ms of standby at 125 C to the later of lock and the last cycle with a phase error over 200 ps.

.. list-table:: Fitted loop at each corner (model bench of the sign-off run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band at N = 10, 11, 12, 13
     - 11, 9, 8, 6
     - 6, 5, 4, 3
     - 15, 15, 14, 12
   * - w_c/w_z after trim, N = 10 to 13
     - 5.6 to 6.9
     - 8.1 to 9.2
     - 4.0 to 4.7
   * - ``vcm`` output impedance at low frequency (Ohm)
     - 54
     - 112
     - 28
   * - bandwidth (MHz), peaking (dB)
     - 1.86 to 2.44, 0.79 to 1.05
     - 1.61 to 2.63, 0.61 to 0.78
     - 1.79 to 2.30, 1.05 to 1.38
   * - band-step excursion (ns)
     - 5.73
     - 5.96
     - 4.94
   * - ramp: largest phase error (ns), slips, lock drops
     - 4.31, 0, 0
     - 4.94, 0, 0
     - 4.09, 0, 0
   * - relock after 1 ms of standby at 125 C (us)
     - 0.4
     - 0.4
     - 0.4

The trim rule holds the bandwidth inside the specification's 1.2 to 3 MHz and the peaking under 1.5 dB at every corner, but w_c/w_z leaves the plan's 5 to 8 at ss (up to 9.2) and at ff (down to 4.0): the trim rule assumes Ip R_P of the typical corner, and at ff ``ki`` already sits at its lowest code. The ``cp_prop_mirror`` fault (the proportional pump at half its mirror ratio) takes the bandwidth under 1.2 MHz at tt (1.175 MHz in a ``signoff sim`` run at tt of commit eaabf5d with the patch).

``jitter_ps`` is an estimate, not a noise simulation (``niptac/jitter.py``). A short unkicked run first measures the ring's period at the lock band; then twenty 3 fC charge kicks, spaced 2.618 of those periods, in one transient of the transistor ring, against an unkicked run with the same time points, give the impulse sensitivity function at a ring node. ``.noise`` at 16 bias points of one cycle gives each device's white and flicker current noise into that node. A device of one stage adds in power and a shared device adds in amplitude over the five stages. The ring's phase noise is high-passed by the loop and the reference (-140 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor), pump (2qI over their on time) and detector noise low-passed, and the sum is integrated from 10 kHz to 25 MHz. At ff and -40 C the kit's model gives the channel thermal term of the fully-on ring enable switches as nan, and these terms are left out and named in the run's ``jitter.json``. ``doc/phase_noise.png`` plots the estimate by source at tt from that run.

.. list-table:: Jitter estimate by source, 10 kHz to 25 MHz, ps rms (model bench of the sign-off run)
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - starving chain and transconductor
     - 9.75
     - 7.46
     - 9.04
   * - bias cell (``ib_vco``)
     - 2.25
     - 1.38
     - 1.81
   * - ring NMOS, ring PMOS
     - 1.56, 0.60
     - 1.80, 0.73
     - 1.54, 0.49
   * - ``vprop`` (R_P and ``vcm``), load control
     - 1.12, 0.19
     - 1.67, 0.33
     - 0.58, 0.09
   * - pumps, detector and divider, reference
     - 0.44, 0.04, 0.24
     - 0.49, 0.05, 0.25
     - 0.38, 0.03, 0.25
   * - total (``jitter_ps``)
     - 10.22
     - 8.04
     - 9.38
   * - Gamma_rms, Gamma_dc of the ring node
     - 1.10, 0.16
     - 1.00, 0.19
     - 1.15, 0.12

The starving chain dominates at every corner, and the ring inverters add under 2 ps, so they stay at L = 0.15 um, where the top band keeps its margin (at L = 0.3 um the top band at ss and 125 C falls to 436 MHz in a scratch run). The estimate meets the 12 ps row at every corner and misses the 9 ps stretch at tt and ff.

Standby and band steps
----------------------

A standby request is taken on a reference edge, and with no band step in the last 256 cycles ``pump_en``, ``pfd_en`` and ``ring_en`` fall and ``div_rst`` rises on the next edge. Otherwise the request waits until 256 cycles after the step (257 cycles in the ``standby_after_step`` case). On wake ``ring_en`` rises on the next edge, and two edges later ``div_rst`` falls and ``pfd_en`` and ``pump_en`` rise together, on the same edge (logic bench, ``standby_timing`` case). The divider makes up its retiming latency in the first count, so the first divided edge comes N ring periods and a fixed delay after the release. Relock after 1 ms of standby at 125 C takes 0.4 us at every corner (model), which is the lock detector's own delay, because the wake error is already under 200 ps.

A band step is a frequency step of the oscillator of about 6 to 7.5%. With ``vprop`` free over the proportional pump's whole fitted swing, a one-band step at N = 13 moves the phase at the detector by at most 5.96 ns (model, ``band_step_excursion_ns``), under the 10 ns of ``late`` and the 12 ns of the ramp row. In the ramp the band steps gave at most 4.94 ns.

Benches
-------

CPU times and time points are those that the benches printed in the sign-off run of commit 1f8a13d, where up to eight runs shared the 8 cores. Every run uses one ngspice thread. The deck benches of the blocks print their time points, and their CPU times were read from ngspice's own ``rusage`` in runs of ``signoff sim`` (``pfd``, ``div``, ``cp_prop``) or are not printed (``cp_int``, ``wcmp``, ``bias_vcm``, ``buffer``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Time points
     - CPU a run
   * - ``vco``, 16 bands in a fast and a slow deck, 3 control levels
     - 9 (each corner at -40, 27 and 125 C)
     - 5,496 to 6,693
     - 234 to 311 s
   * - ``model``, characterisation of the lock bands at three temperatures, pumps, detector, leakage, ``vcm`` and divider
     - 3, and 3 more under the ``cp_prop_mirror`` fault
     - 29,148, 32,462, 21,425
     - 338, 356, 239 s
   * - ``model``, jitter estimate (a period probe, two ring transients and 16 ``.noise`` points)
     - as above
     - 29,809
     - 88 to 112 s
   * - ``model``, ramp at N = 13 and 10 and relock (cocotb and Icarus, reference cycles)
     - as above
     - 231,800 and 66,000 cycles
     - 67 to 92 s and 11 to 16 s
   * - ``model``, whole bench
     - as above
     - 51,234 to 62,271
     - 520, 583, 420 s at tt, ss, ff (626, 672, 428 s under the fault)
   * - ``loop``, band pick (5 bands, 2 levels) and fit of the lock band
     - 3
     - 13,515, 14,179, 16,462
     - 178, 165, 218 s
   * - ``loop``, settling run, 150 cycles with the logic in d_cosim
     - 3
     - 39,977, 38,279, 41,332
     - 585, 551, 629 s
   * - ``loop``, preset check and in-lock run, 6 cycles on transistors
     - 3
     - 6,660, 6,633, 6,936
     - 178, 161, 268 s
   * - ``logic``, reset test, trim rule and 22 cocotb cases
     - 1, and 1 more under the ``drift_direction`` fault
     - 494,381 reference cycles
     - 129 s
   * - ``buffer``, one mismatch sample
     - 30 for ``duty``, 10 for ``duty_cold``, 30 more under the ``duty_sign`` fault
     - about 4,600
     - 18 to 40 s, 1,007 s in all
   * - ``pfd``, ``div``, ``cp_int``, ``cp_prop``, ``wcmp``, ``bias_vcm``
     - 3 to 14 each (corners, samples, temperatures)
     - 1,500 to 30,900
     - 6 to 224 s (run folders' times), 1,450 s in all

The whole ``.ci/run`` took 2,497 s (41.6 minutes) on 8 cores, under the 45 minutes that CI must hold. The spec rows took 1,418 s: the eight first ``vco`` runs hold every core for 236 to 313 s, the ``loop`` runs get cores from 258 s on, and the one at ff, started at 296 s, takes 1,114 s and sets that length. The faults then took 1,059 s: signoff runs the three together with two jobs each, and the ``cp_prop_mirror`` fault reruns the whole ``model`` bench at three corners, two at a time, so tt and ff run one after the other. In the sign-off run of commit 42acc50 CI took 3,216 s; the changes that brought it down are in Failures (CI over its 45 minutes). A second clean-clone run, of commit 1418ff1, which changes only comments and the order of one computation, gave the same figures in every table of Results but took 2,791 s (spec rows 1,603 s, faults 1,169 s), over 45 minutes: the loop bench's parts took 8 to 31% more CPU (the settling runs 647 to 738 s; the other benches were not compared), so CI sits within that spread of its limit and needs further cuts. The whole transistor core runs at about 33 time points a nanosecond and 30 ms a point, so 300 reference cycles of it would take about 1.7 hours a corner, and the split run serves in CI.
