Niptac datasheet
================

Niptac is a dual-path integer-N charge-pump PLL on SKY130. A 50 MHz reference is multiplied by N = 10 to 13 into a 500 to 650 MHz complementary CMOS clock. The ring oscillator has five current-starved stages following the delay cell with added capacitive-load control of "In-Pixel Time Digital Converter for Time-of-Flight PET Imaging" (section 4.7.1, Fig. 4.14). The integral charge pump drives the starving transconductor through ``vint``, and the proportional pump drives the load-control gates through ``vprop``, so K_I and K_P are set apart. A 15-unit thermometer MIM bank on every stage gives 16 bands. A logic block clocked by the reference (``rtl/niptac_ctrl.sv``) searches the band, measures both oscillator gains by counting and sets the pump trims from them, detects lock, steps the band as the die heats, and runs standby and wake.

Each figure below says where it comes from: the schematic (xschem cells with junction areas, and estimated wire loads ``cw*`` in every cell but ``vco``), the extracted layout of the ``vco`` cell, which every bench simulates in place of its schematic, the loop model fitted at the corner to block benches of those cells, or an estimate.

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
     - integral pump current, Ii = 50 uA x (8 + 5 ki) / 35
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
   * - ``bias_ready``
     - out
     - high once the bias currents and ``vcm`` are up, low while ``bias_en`` is low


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
     - bias and ring on, ``vint`` precharged to ``vmid`` (not in ``manual`` mode). The state ends once ``bias_ready`` has been high for 24 cycles after its synchroniser, and in ``manual`` mode not before ``bias_en`` has been high for 128 cycles. Without the flag for 256 cycles ``nostart`` is set and the bias restarts, with ``bias_en`` low for 64 cycles.
   * - 2
     - band search
     - pumps off, detector in reset. A binary search from band 8 over windows of 512 cycles (128 counts of ``fbq`` at the target) with ``vint`` at ``vmid``, the end checks at ``vhi`` or ``vlo`` when it ends on band 0 or 15, then the band choice: the search's band and its two neighbours are counted with ``vint`` at ``vhi`` and then at ``vlo``, and one band is kept (see below).
   * - 3
     - gain count and trim
     - the integral ramp (a count over 2048 cycles with ``vint`` at ``vlo``, 40 cycles of the integral pump open loop, a second count over 2048 cycles), K_P/N with ``vprop`` forced to ``vcm`` + 0.15 V and - 0.15 V (4096 cycles each), then the trim unit (about 35 cycles)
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

A count window waits 64 cycles after a change of band or ``pcal`` and 512 cycles after a change of ``pre``, because the precharge switch and C_I settle with a time constant of about 57 cycles at ss. Calibration takes 20,298 reference cycles (406 us) from the enable write to a closed loop, or 20,746 when the search ends on band 15, and lock follows 43 to 121 cycles later (logic bench cold starts of the sign-off run, which set ``kp`` from 2 to 6 and ``ki`` from 1 to 5, with w_c/2pi of 1.42 to 1.59 MHz and w_c/w_z of 6.92 to 7.94 on the counts). A count under 32 on the fastest band sets ``nostart`` and restarts the bias, three times at most. ``nofit`` is set when the fastest band is too slow at ``vhi`` or the slowest band too fast at ``vlo``, and the nearest band is kept. A ``ratio`` write, a loss of lock, or a wake without a searched band re-runs calibration.

Lock is set after 16 cycles in a row with ``wide`` clear and both comparators clear. It is cleared and ``lol`` is set after 8 cycles with ``late`` within any 64, and it is cleared without ``lol`` while ``pfd_en`` or ``pump_en`` is low or ``nofit`` is set. Drift tracking runs while the loop is closed with ``track`` set: ``vint_hi`` held for 8 cycles steps to the next faster band and ``vint_lo`` to the next slower one, and another step waits 256 cycles. After a wake it runs once 16 cycles have passed with ``wide`` clear, whatever the lock flag, and calibration re-runs when lock is not set in time. With ``manual`` set the sequencer skips calibration and closes the loop on the band and trims of the registers, without precharging ``vint``, once ``bias_ready`` has held for 24 cycles and ``bias_en`` has been high for 128 cycles (logic cases ``manual_bias_wait``, ``manual_frequency_error`` and ``bias_never_ready``). The second wait covers the pumps' mirrors, whose L = 4 um gates the 10 uA bias currents charge for 2 to 3 us after the start, well after the flag.

The band choice follows ``niptac/trim.py`` (``calibrate``), which the logic bench holds the RTL (``rtl/niptac_band.sv``) to. The ring drifts far more at ``vlo`` than at ``vhi`` over temperature (19 to 31% of frequency from -40 to 125 C at ``vlo`` and -4 to 10% at ``vhi``, committed fits of tt, ss and ff), so the ratio of a band's counts at ``vlo`` and ``vhi`` rises with the die's temperature, from about 0.62 at -40 C to 0.75 at 125 C, nearly alike for every band and corner. The search band's ratio gives a heat level from 0 (cold) to 7, through the thresholds 644, 662, 681, 699, 717, 735 and 754 against 1024 x ``count_lo`` / ``count_hi``. Each candidate's count at ``vlo`` is then carried to 125 C by a hot gain (1280 down to 1024 in 1024ths over the levels, a drift of 0.25 taken over what is left of the range) and its count at ``vhi`` to -40 C by a cold gain (1024 down to 952, a drift of 0.07), and the kept band is the one with the most room, the lesser of 128 less the carried ``vlo`` count and the carried ``vhi`` count less 128; a tie keeps the search's band, then the faster neighbour. A fixed weighting of the two rooms was tried first and fails at ss (see Failures). The counts, the heat level and the margins take 26 cycles of one shared multiplier.

The trims follow ``niptac/trim.py``, which the logic bench holds the RTL to, and ``python3 -m niptac.trim`` prints every constant. ``kp_count`` is the count with ``vprop`` at ``vcm`` - 0.15 V less the count at ``vcm`` + 0.15 V, each over 4096 cycles, so one count is 162.8 kHz/V of abs(K_P)/N. ``ramp_count`` is the integral path's whole product: with ``vint`` tied to ``vlo`` ``fbq`` is counted over 2048 cycles, then the precharge is released, the divider held so that the detector holds ``up``, and the integral pump runs at ``ki`` = 3 for exactly 40 cycles, after which the pumps are tristated and ``fbq`` is counted again over 2048 cycles. The difference of the two counts is Ii(3) K_I / (C_I N) in units of 1.2207e11 Hz/s, so it follows the resistor corner of Ii and the capacitor corner of C_I, which a count of K_I alone does not see.

``kp`` is the number of thresholds 136, 101, 80, 66, 56, 49 and 43 that ``kp_count`` does not exceed, which rounds to the nearest code for w_c/2pi of 1.50 MHz with R_P of 10 kOhm and Ip = 75 uA x (0.5 + 1.5 ``kp`` / 7). A detector pulse delivers less than the pump's current over its width, 0.88 to 0.95 of it for the proportional pump and 0.96 to 0.99 for the integral pump (detector-and-pump runs of the fits of tt, ss and ff, falling with the code), and the counts see only the DC currents, so the rule takes shares of 0.93 and 0.975. With P = (7 + 3 ``kp``) x ``kp_count``, ``ki`` is the larger of the number of j from 0 to 6 with P^2 at least ``ramp_count`` x (6445 + 3069 j), which rounds to the nearest code for w_c/w_z of 7.8 on the ramp's K_I with Ii = 50 uA x (8 + 5 ``ki``) / 35, and the number of j with P^2 over ``ramp_count`` x (5005 + 3128 j), the lowest code that keeps the rule's own w_c/w_z under 7.95. The low codes are 8, 13 and 18 units, so the nearest code alone can leave w_c/w_z a third over the aim, and the plan keeps it within 5 to 8. The ramp reads K_I over the lower part of the window, where it is steepest, so w_c/w_z at the lock point runs above the rule's own figure, and a loop calibrated hot and run cold with ``vint`` at ``vlo`` sees it fall to about two thirds of it. At every band step the trim unit rescales both counts, ``kp_count`` by 1/8 and ``ramp_count`` by 1/16 of itself (up for a faster band, down for a slower one, one step at a time), and sets both codes again, because K_P changes by 12 to 15% a band.

Cells
-----

Each cell is a schematic in ``xschem/`` on the kit's devices, with the reason for each size beside the device. The figures come from the block rows of the sign-off run of commit 2476720 at tt on the schematic, whose cells but ``vco`` are unchanged since (see Block rows for every corner of the run named under Results), except where another run is named, and the ``vco`` cell is drawn and extracted (see Layout).

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cell
     - Circuit
     - Figures (schematic, tt)
   * - ``pfd``
     - Two kit ``dfrtp_1`` flip-flops with D high, NAND reset through a buffer delay, ``late`` from a ``dfrtn_1`` on the falling reference edge, ``wide`` from a ``dfrtp_1`` clocked by the OR of ``up`` and ``dn`` through eight delay buffers.
     - ``up``/``dn`` overlap at least 354 ps over a 24 ns sweep. ``late`` set from 9.4 ns lag and ``wide`` from 0.9 ns on the kit's standard-cell netlists, which carry no layout parasitics (``pfd`` bench). The laid-out cells are slower, so on the chip ``wide`` sets at a larger error and lock can be declared with a larger error than this. ``up`` is the wider pulse when ``fb`` lags.
   * - ``cp_int``
     - Current-steering pump with L = 4 um mirrors, binary trim units of 5, 10 and 20 on an 8-unit base (units of 50/35 uA), dump node held at ``vint`` by an NMOS-input and a PMOS-input amplifier in parallel, make-before-break switch drivers.
     - Ii at ``ki`` = 3 32.82 uA (scaled to 10 uA of bias), up/down mismatch 1.39% over the window, hold leakage 0.0263 nA at 125 C.
   * - ``cp_prop``
     - The same pump with reversed polarity on ``vprop``, 7 base units and 3/6/12 trim units of 75/14 uA.
     - Ip at ``vcm`` 37.3 to 37.7, 69.3 to 69.8 and 148.8 to 149.6 uA at ``kp`` = 0, 2 and 7 (scaled to 10 uA of bias), up/down mismatch with both sides on at most 1.83% from 0.5 to 1.3 V.
   * - ``filt``
     - C_I of 100 pF as ``cap_mim_m3_1`` under ``cap_mim_m3_2``, R_P of 10 kOhm ``res_high_po`` with a series transmission gate at the ``vcm`` end, C_P of 1 pF, precharge and ``pcal`` transmission gates decoded by kit gates.
     - R_P 10.01 kOhm, C_P 1.06 pF with wiring, C_I 100.3 pF (``model`` bench fit of the sign-off run at tt).
   * - ``vco``
     - Five current-starved stages with load-control NMOS on ``vprop`` and a 15-unit MIM bank with NMOS switches on every node. The ring inverters are 11.2/5.6 um at L = 0.15 um. The stage sources ``xmsp`` and ``xmsn`` are 8 and 4 units of 10 um at L = 0.3 um, twice their size before the ring was drawn, because the drawn nodes carry about 26 fF of wiring (see Layout). The bank units run from 1.40 to 2.40 um on a side, which holds the largest step under 7.5% at ss while the lowest band reaches 449 MHz at ff, where the MIM perimeter term is smallest. The load control is 5.1 um at L = 0.35 um with a 3.2 by 5.43 um MIM. The starving current comes from a transconductor on ``vint`` (mirror gain of 2.7 from the master to each stage, degenerated by 14.25 and 28.5 um ``res_high_po_0p69`` three each) and a floor from ``ib_vco`` through a 31 kHz RC filter and a two-unit degenerated mirror. The shared master ``xmpd`` is three units and ``xmpm`` and ``xmnd`` 40 units, all at L = 0.3 um, because the shared masters' flicker reaches all five stages at once.
     - See the oscillator rows below, ``doc/tuning_curves.png`` and Layout.
   * - ``div``
     - Three TSPC 2/3 cells in a modular chain, a TSPC flip-flop that retimes the release on the falling clock edge and loads the chain for a full first count, ``fbq`` from two kit ``dfrbp_1`` toggles.
     - Counts N = 10 to 13 exactly from 300 MHz to 1.5 GHz (1.3 GHz at ss, 1.75 GHz at ff). First ``fb`` edge 13.44 periods after release at 1.5 GHz and N = 13.
   * - ``bias``
     - Beta multiplier biasing an amplifier that forces ``vmid`` across a 90 kOhm ``res_high_po``, five NMOS mirror outputs behind a 30 kOhm and 2 pF filter, start-up injector, a 31 kOhm ``res_high_po`` ladder, a unity-gain buffer that drives ``vcm`` from the ``vmid`` tap (low-Vt NMOS pair, class-A PMOS output sourcing up to about 200 uA against a 110 uA sink, 57 pF stacked MIM on ``vcm``), and a ready flag from a small pair comparing ``vcm`` with ``vcmn``, whose tail is a quarter of an output mirror and whose output is gated by ``bias_en``. ``vcm`` is pulled to ground while ``bias_en`` is low, so a restart takes as long as a first start.
     - Ladder at 0.35, 0.4167, 0.5, 0.5833 and 0.65 of vdd. Each output 10.01 uA. ``vcm`` output impedance 32 Ohm at 1 MHz and 81 Ohm at 50 MHz, ``vcm`` moves 0.57 mV for 45 uA through R_P and the ladder under 0.001 mV. The cell draws about 266 uA at tt (hand run of the ``bias`` bench before the ready flag). The ladder stays on while ``bias_en`` is low. Start-up, restart and supply-ramp figures are in Block rows.
   * - ``wcmp``
     - Two comparators with cross-coupled loads for hysteresis, an NMOS-input one for ``vhi`` and a low-Vt PMOS-input one for ``vlo``, a mirror second stage and two inverters.
     - Offsets of the trip-point pair -0.018 mV (``vint_hi``) and 0.007 mV (``vint_lo``), within -0.79 to 0.90 and -2.79 to 3.60 mV over 8 mismatch samples, hysteresis 9.9 and 10.3 mV (6.7 and 8.3 mV at ff, 1.71 V and 125 C), delay at most 59 ns.
   * - ``outbuf``
     - NAND restore with ``ring_en``, a starved skew stage steered by a degenerated pair, a pass-gate and inverter split into ``clk_p`` and ``clk_n``, drivers, and an amplifier on low-Vt devices with 8 um tails that integrates the difference of the filtered outputs onto ``vctl`` against a reference at 0.55 vdd.
     - Duty 48.81 to 51.47% with 10 mismatch samples for 40% and 60% input duty at 650 MHz. At ss, 1.71 V and -40 C the integrator tails sit at 0.20 V and the steering tails at 0.11 to 0.24 V (scratch probe of the ``buffer`` deck).

Layout
------

The ``vco`` cell is the one drawn block. ``layout/vco.tcl`` is a Magic script on the kit's devices, which ``make layout`` runs into ``build/layout/vco.gds``, and ``doc/vco_layout.png`` is drawn from that GDS by ``doc/layout_png.py``. The five stages stand side by side in slices of 5 um, p devices over n devices, in the order 0, 4, 1, 3, 2, so that every node runs two slices. Every node wire is drawn 12.71 um long on metal3 in a channel between the p and n rows, the shorter ones with a stub, and ``n[0]`` adds the tap buffer's input line. Below its slice each node has a metal4 spine over a column of its 15 bank units, one a row, with the switch beside each bottom plate and the band and ground lines in the gap between rows, outside the plates. The fixed loads, a p-tap guard row and the ground rail separate the bank from the stages, and an n-tap row runs under the p devices. The bias, transconductor, filter capacitor (four 20 um MIM units) and resistors sit to the left. Every port is labelled on metal in the top cell.

The extraction is of capacitance only, and every bench of ``signoff/niptac.toml`` and ``signoff/vco.toml`` simulates it in place of the schematic's ``vco``. The schematic keeps junction areas but no wire loads, since the extraction brings them.

.. list-table:: Drawn ring (extracted layout; schematic where named)
   :header-rows: 1

   * - Figure
     - Value
   * - size, area
     - 97.1 by 171.1 um, 16,613 um2
   * - DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), sign-off run of commit 2476720
     - no violation, 208 devices and 22 ports match
   * - layout fault ``band_gate_open`` (a band-switch gate left open)
     - caught by ``lvs`` of ``signoff/vco.toml``
   * - wiring in all (``pex`` of the sign-off run)
     - 1,046 fF
   * - wiring on each stage node, ``n[0]`` to ``n[4]``
     - 28.2, 26.0, 26.2, 26.0, 26.2 fF
   * - wiring estimate on each stage node before the ring was drawn (``cw3``)
     - 5 fF
   * - largest other stage nets: ``sp[0]``, ``sn[0]``, ``cs[0]``
     - 17.6, 10.0, 4.9 fF

The wiring figures are the sum of the extracted capacitors on each net from ``signoff extract`` of the final layout. ``n[0]`` carries the tap buffer besides its stage. The bank's bottom plates add to each node through the open switches, 1.5 to 2.4 fF a plate to the substrate and lines.

.. list-table:: Top band against the schematic at the same sizes without wire loads (``drawn_fmax`` bench, MHz)
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt, 1.8 V
     - 970.7, 1754, 0.553
     - 991.8, 1756, 0.565
     - 995.4, 1761, 0.565
   * - ss, 1.71 V, passives high
     - 722.3, 1295, 0.558
     - 756.5, 1344, 0.563
     - 780.3, 1393, 0.560
   * - ff, 1.89 V, passives low
     - 1306, 2406, 0.543
     - 1289, 2324, 0.555
     - 1249, 2125, 0.588

Each entry gives the extracted ring, the schematic and their ratio. The extracted figures come from the ``drawn_fmax`` row of the sign-off run of commit 2476720, and the schematic ones from ``signoff sim signoff/vco.toml vco --schematic`` at each corner on the same cells. The drawn ring runs at 0.54 to 0.59 of the schematic without wire loads, within the 0.45 to 0.8 seen for drawn rings on this process. ``drawn_fmax`` is met at every corner and temperature, with 722.3 MHz at ss and -40 C against at least 690 MHz.

Results
-------

The rows are the specification's, as locked in ``signoff/niptac.limits.toml`` and ``signoff/vco.limits.toml``, and the project's own rows in ``signoff/niptac.toml``. Every figure in this section comes from the run of ``.ci/run`` on a clean clone of commit 5ea9162 (with an empty ``HOME``), which passed in 2,855 s, unless the text names another run. Every bench simulated the extracted ``vco`` in place of its schematic. A range gives the least and greatest value over the row's temperatures, samples or, for ``bandwidth``, the envelope.

.. list-table:: Oscillator (fmin MHz, fmax MHz, least overlap %, largest step %), extracted ring
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt, 1.8 V
     - 242, 969.6, 83.89, 6.89
     - 276.4, 991.2, 81.6, 6.762
     - 308.1, 994.9, 77.88, 6.639
   * - ss, 1.71 V, passives high
     - 152.4, 721.1, 83.33, 7.434
     - 180.7, 755.7, 80.72, 7.322
     - 210.5, 779.8, 76.5, 7.241
   * - ff, 1.89 V, passives low
     - 386, 1304, 84.18, 6.294
     - 421.9, 1288, 81.74, 6.178
     - 448.2, 1248, 78.12, 6.02

The ``vco`` bench (``niptac/oscillator.py``) steps ``vint`` to 0.35, 0.5 and 0.65 of vdd with ``vprop`` at ``vcm``, with each band in a deck of its own, on the extracted ring, because rings in one deck share every time point and two rings cost about three and a half times one. The limits are fmin at most 470 MHz, fmax at least 690 MHz, overlap at least 25% and step at most 8%. Every row is met, with 448.2 MHz at ff and 125 C, 721.1 MHz at ss and -40 C and a largest step of 7.434% at ss and -40 C. Its step limits and holds follow the drawn ring: band 0's from its own estimate at ``vhi`` at the corner and temperature with 5% margin, and every other band's from the band above it as measured, with a dwell for each ``vint`` level that gives the band three periods, a start of 12, 11 and 9 ns and a hold after each ``vint`` step of 7, 6 and 5 ns at ss, tt and ff, as measured on the drawn ring. The plan's margins of 440 and 865 MHz were set for the schematic before the ring was drawn, and the drawn ring meets neither (see Layout). The ``drawn_fmax`` row of ``signoff/vco.toml`` runs band 0 alone at ``vhi`` (``--fmax``) and gives 970.7, 991.8, 995.4 MHz at tt, 722.3, 756.5, 780.3 MHz at ss and 1306, 1289, 1249 MHz at ff, at -40, 27 and 125 C, against at least 690 MHz. ``doc/tuning_curves.png`` shows every band at every corner and temperature of the sign-off run of commit 2476720, whose ring is the same.

.. list-table:: Oscillator gain shape, supply pushing and restart, extracted ring (``signoff sim`` runs of commit aaf91ab)
   :header-rows: 1

   * - Figure
     - Limit
     - Corner
     - -40 C
     - 27 C
     - 125 C
   * - ``kint_ratio_min``
     - at least 0.5
     - tt, ss, ff
     - 0.0984, 0.0848, 0.105
     - 0.150, 0.138, 0.146
     - 0.261, 0.258, 0.241
   * - ``pushing_mhz_per_v``
     - none
     - tt, ss, ff
     - 426.2, 553.4, 324.6
     - 384.8, 496.5, 292.7
     - 341.0, 439.7, 259.0
   * - ``restart_error_pct``
     - at most 0.1
     - tt, ss, ff
     -
     -
     - 0.0818, 0.157, 0.0192

The bench now also steps ``vint`` to 0.33, 0.37, 0.63 and 0.67 of vdd, in rising order with the other levels, and prints three more figures. ``kint_ratio_min`` (row ``kint_ratio``) is the least over the bands of K_I at ``vhi`` over K_I at ``vlo``, each taken as a central difference over 0.02 of vdd either side. One level at each end would give only a one-sided difference, which on a sweep of band 0 at ss and -40 C in steps of 0.02 of vdd read K_I at ``vhi`` 38% high, against 5% for the central difference, because the curve flattens sharply there. The ring is still recovering from its start while the levels run (see below), and band 0's K_I at ``vhi`` at ss and -40 C read 6% over the sweep's central difference. The four levels take the bench's decks from 76 to 80 s of CPU a run to 149 to 153 s at ss (on this machine), and 163 to 212 s at tt and ff. The ratio misses its row at every corner and temperature because ``xmgm`` runs out of headroom at ``vhi`` (see Failures), and the least ratio sits on band 0, 1 or 3.

``pushing_mhz_per_v`` is the supply pushing at a lock point of 600 MHz, positive where the ring speeds up with the supply. The bench takes the band whose curve crosses 600 MHz nearest ``vmid`` (bands 1 to 3 at ss, 6 to 8 at tt and 13 at ff), holds ``vint`` where it crosses, puts ``vprop`` at half the supply as ``vcm`` is, and runs the ring with the supply 25 mV below and above the corner's, each from its own operating point so that the bias and the starving chain's filter start settled. The two runs take 5 to 8 s.

``restart_error_pct`` (row ``ring_restart``) runs at 125 C alone, on band 0 with ``vint`` at ``vlo``. Band 0 leaves all 75 plates of the bank floating, and at ``vlo`` the ring runs the fewest cycles in the 2 us (0.152, 0.135 and 0.138% at ``vlo``, ``vmid`` and ``vhi`` at ss in hand runs). Its reference is the ring with every open plate where its own leakage balances, which a ring reaches after tens of microseconds of running. The bench finds that rest from each plate's waveform in a short run started with no plate conducting and from the plate's static current in a DC sweep with the ring stopped, 0.08 to 0.13 V below ground at 125 C, and starts the settled ring there with ``.ic``. Its frequency comes from a 20 ns window after another of the same length that starts at twice the ring's start time (24 ns at ss), and the two must agree within 0.01% (at ss the ring held 593.51 to 593.56 MHz over 1 us in a hand run). The standby run starts from the same state with ``ring_en`` low and runs 1 ms at a step limit of 5 us. Its last node voltages seed the wake through ``.ic``, which runs at 15 steps a cycle to 10 ns before 2 us after ``ring_en`` rises, and a run at 50 steps a cycle seeded from its end reads the frequency over the 20 ns from 2 us. At ss with ``vint`` at ``vmid``, a wake at 50 steps a cycle throughout read 714.888 MHz where the split run read 714.881. The restart runs take 104 to 159 s. The ring wakes slow at every corner, and ss misses the row (see Failures). A whole run of the bench took 155 to 217 s of CPU at -40 and 27 C and 264 to 335 s at 125 C, against the budget of 150 s in Benches.

Every level of the bench is read within about 100 ns of the ring's start from its operating point, where the open plates of the stages held high sit at ground and the ring runs slow while they pump up. Band 0 at ``vmid`` at ss and 125 C read 713.0 MHz in the bench against 716.0 MHz with its plates at rest (-0.42%), so fmin, fmax and the tuning curves of this section carry that start.

.. list-table:: Loop model, fitted at each corner to the schematic cells and the extracted ring (model; jitter is an estimate)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``bandwidth``
     - 1.2 to 3 MHz
     - 1.391 to 2.646
     - 1.445 to 2.707
     - 1.329 to 2.505
   * - ``peaking``
     - at most 1.5 dB
     - 1.308
     - 1.178
     - 1.383
   * - ``jitter``
     - at most 12 ps
     - 5.965
     - 5.639
     - 6.494
   * - ``jitter_stretch``
     - at most 9 ps
     - 5.965
     - 5.639
     - 6.494
   * - ``ramp_phase_error``
     - at most 12 ns
     - 4.824
     - 5.332
     - 6.345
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
     - 0.48
   * - ``relock_stretch``
     - at most 1 us
     - 0.4
     - 0.4
     - 0.48
   * - ``calibration_band_steps``
     - at most 0
     - 0
     - 0
     - 0
   * - ``vprop_swing``
     - at least 0.5
     - 0.02669
     - 0.0005393
     - 0
   * - ``band_step_slips``
     - at most 0
     - 0
     - 0
     - 0
   * - ``bandwidth_point``
     - 1.2 to 3 MHz
     - 1.762 to 2.084
     - 1.899 to 2.167
     - 1.789 to 1.999
   * - ``peaking_point``
     - at most 1.5 dB
     - 0.7083 to 0.7612
     - 0.5862 to 0.9068
     - 0.7632 to 0.9345

``vprop_swing`` is missed and listed in ``signoff/pending``. ``bandwidth_point`` and ``peaking_point`` are project rows of the short ``model_point`` bench (``niptac/model_point.py``), which fits the lock bands, pumps, detector and divider at the corner's own temperature alone and runs the edge-by-edge loop at each ratio's calibration point, so that the ``cp_prop_mirror`` fault can rerun a model row cheaply.

.. list-table:: Transistor loop and buffer (schematic cells and the extracted ring; the step rows compare the model with it)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - ``lock_typical``
     - at most 100 ps
     - 30.26
     - not judged
     - not judged
   * - ``lock_corners``
     - at most 100 ps
     - 30.26
     - 23.86
     - 49.76
   * - ``lock_flag``
     - at least 1
     - 1
     - 1
     - 1
   * - ``ref_spur``
     - at most -30 dBc
     - -54.9
     - -66.35
     - -64.44
   * - ``power``
     - at most 14 mW
     - 6.704
     - not judged
     - not judged
   * - ``model_agreement``
     - at most 20 %
     - 2.571
     - 2.322
     - 1.61
   * - ``step_zero_cross``
     - at most 20 %
     - 3.001
     - 0.009937
     - 1.611
   * - ``step_overshoot``
     - at most 20 %
     - 15.87
     - 11.75
     - 5.619
   * - ``lock_cold``
     - at most 100 ps
     - not judged
     - 40
     - not judged
   * - ``lock_flag_cold``
     - at least 1
     - not judged
     - 1
     - not judged
   * - ``duty``
     - 47 to 53 %
     - 48.81 to 51.47%
     - 48.38 to 51.34% (48.89 to 51.19% at -40 C)
     - 48.89 to 51.45%
   * - ``duty_cold``
     - 47 to 53 %
     - not judged
     - 48.89 to 51.19%
     - not judged
   * - ``duty_point``
     - 47 to 53 %
     - 49.67 to 50.5
     - 49.33 to 50.41
     - 49.72 to 50.49

.. list-table:: Logic (RTL and synthesised netlist in Icarus against the loop model, routed logic from the flow)
   :header-rows: 1

   * - Row
     - Limit
     - Figure
   * - ``logic_failures``
     - at most 0
     - 0
   * - ``logic_cases``
     - at least 8
     - 60
   * - ``setup_slack``
     - at least 0 ns
     - 2.402
   * - ``hold_slack``
     - at least 0 ns
     - 0.1435
   * - ``route_violations``
     - at most 0
     - 0

Block rows
----------

The figures of this table come from the sign-off run of commit 2476720, except ``cp_int_leakage``, which comes from the run named under Results with its new deck. The cells have not changed since, and the run named under Results met every row of the table.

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
     - 81.61
     - 60.98
     - 83.29
   * - ``bias_vcm_impedance_peak``
     - at most 200 Ohm
     - 103.9
     - 158
     - 79.83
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
     - 350.8
     - 491
     - 251.9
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
     - 24.6 to 41.1 uA
     - 32.82
     - 32.82
     - 32.86
   * - ``cp_int_mismatch``
     - at most 5 %
     - 1.394
     - 0.7534
     - 1.613
   * - ``cp_int_mismatch_samples``
     - at most 5 %
     - 1.113 to 2.39
     - not judged
     - not judged
   * - ``cp_int_leakage``
     - at most 0.5 nA
     - 0.02889
     - 0.02878
     - 0.02902
   * - ``cp_prop_current_kp0``
     - 28.1 to 46.9 uA
     - 37.31 to 37.69
     - 37.35 to 37.77
     - 37.28 to 37.75
   * - ``cp_prop_current_kp2``
     - 52.2 to 87.1 uA
     - 69.26 to 69.77
     - 69.34 to 69.93
     - 69.19 to 69.92
   * - ``cp_prop_current_kp7``
     - 112.5 to 187.5 uA
     - 148.8 to 149.6
     - 149.1 to 149.8
     - 149.2 to 149.6
   * - ``cp_prop_mismatch``
     - at most 10 %
     - 1.826
     - 1.833
     - 2.054
   * - ``cp_prop_mismatch_samples``
     - at most 10 %
     - 1.195 to 2.567
     - not judged
     - not judged
   * - ``wcmp_offset_hi``
     - -10 to 10 mV
     - -0.0182
     - -0.00925
     - -0.02519
   * - ``wcmp_offset_lo``
     - -10 to 10 mV
     - 0.006604
     - -0.0001979
     - -0.001638
   * - ``wcmp_offset_hi_samples``
     - -10 to 10 mV
     - -0.786 to 0.8987
     - not judged
     - not judged
   * - ``wcmp_offset_lo_samples``
     - -10 to 10 mV
     - -2.787 to 3.598
     - not judged
     - not judged
   * - ``wcmp_hysteresis_lo_hot``
     - at least 5 mV
     - not judged
     - not judged
     - 8.254
   * - ``wcmp_hysteresis_hi_hot``
     - at least 5 mV
     - not judged
     - not judged
     - 6.71
   * - ``bias_start``
     - at most 2.56 us
     - 0.8653
     - 1.033
     - 0.7199
   * - ``bias_ready``
     - at most 2.56 us
     - 0.6572
     - 0.717
     - 0.5581
   * - ``bias_ready_wait``
     - at most 0.48 us
     - 0.208
     - 0.316
     - 0.1618
   * - ``bias_ready_low``
     - at most 10 %
     - 0.002867
     - 0.003858
     - 0.003313
   * - ``bias_restart``
     - at most 2.56 us
     - 0.8736
     - 1.025
     - 0.7171
   * - ``bias_ready_restart``
     - at most 2.56 us
     - 0.6435
     - 0.7206
     - 0.5479
   * - ``bias_current_low``
     - at least 7 uA
     - 10.01
     - 7.994
     - 12.52
   * - ``bias_current_high``
     - at most 13 uA
     - 10.01
     - 7.994
     - 12.52
   * - ``bias_ramp_current``
     - -1 to 1 %
     - -0.003997
     - -0.01535
     - -7.988e-05
   * - ``bias_ramp_ready``
     - at least 90 %
     - 100
     - 100
     - 100

Currents are scaled to 10 uA of bias current, because the bias current follows 1/R of the poly by design and the plan budgets Ip R_P, a ratio of like resistors. The mismatch rows read up and down with both sides on, as in lock. Rows with samples are judged over 8 fixed-seed mismatch samples at tt.

Loop run
--------

A whole transistor run of 300 reference cycles would take far longer than 30 minutes a corner (see Benches), so the split run of the specification serves: a settling run with the oscillator and divider behavioural gives the lock rows, and runs with every block as transistors give the spur, the power and the comparison with the model. The ``loop`` bench (``niptac/loop.py``) first looks at six bands (0, 2, 5, 8, 11 and 14) of the transistor oscillator at two ``vint`` levels (0.35 and 0.65 of the supply), each band in a deck of its own and three at a time, and picks the band whose curve crosses 650 MHz nearest the middle of the window. It then characterises that band and a neighbour with the model's own fit (``niptac/fit.py``), with the detector-and-pump runs from ``vint`` near the lock point, presets ``vint`` at the fitted lock point, and takes ``kp`` and ``ki`` from the trim rule on the fitted gains, as calibration would. The reference is a PWL source with 50 ps edges through 50 Ohm and a kit ``clkbuf_2``. Three ngspice processes then run side by side, each in its own folder.

1. The settling run has every block as transistors except the oscillator, the divider and the output buffer. The behavioural oscillator of ``spice/behav/vco.sp`` is fitted at the preset to the characterised band and puts its frequency on the ``ring`` node as a level, and the behavioural divider of ``spice/behav/div.sp`` integrates it into the ring phase and emits ``fb`` and ``fbq``, so no node switches at the ring frequency. ``niptac_ctrl`` runs in Icarus through d_cosim: ``benches/loop_ctrl.sv`` writes ratio 13, the band and the trims, then ``enable`` with ``manual`` and ``standby``, and wakes 10 cycles later. The logic starts the bias from off and closes the loop 131 cycles after ``bias_en``, once ``bias_ready`` from the bias cell has held for 24 cycles and the start-up time has passed. A close probe in Icarus predicts that edge, and the run must close on it. At ss the proportional pump's NMOS mirror is still 44 mV short at the close, which raises the error after it to about 190 ps against 102 ps with the bias held, and it settles before the step. Thirty cycles after the close the reference steps 2 ns later, and the run ends 105 cycles after the step. ``lock_error_ps`` is the largest phase error over the last 40 cycles and ``lock_flag`` is the RTL's ``lock`` at the end. Over the 10 cycles after the step the bench also prints the charge that each transistor pump delivered in a pulse, as a fraction of its fitted current times the detector's pulse width, for information; no model parameter is taken from it.
2. A pumps-off run of the whole transistor core (58 ns, ``pump_en`` and ``pfd_en`` low) measures the ring's frequency inside the core, the reference buffer's delay, the divider's first edge and ``vprop``, and one secant step on the fitted K_I sets ``vint``. The plates of the bank's open switches start at 0.9 of their stage node's operating-point level, because from the stopped ring's operating point they pump up through their junctions for microseconds and speed the ring up (a preset that the ring redesign removes, see ``signoff/pending``).
3. The in-lock run and the step run have every block as transistors and static codes, with each output driving a kit ``clkbuf_8`` and 50 fF. Both start in lock, with the release and the reference placed from the measured delays, and last 32 cycles, and the step run's reference steps 2 ns later after 2 cycles. The in-lock run must show exactly 13 ring edges between divided edges, and the step run a correction of the right sign, or the bench fails. ``power_mw`` and ``spur_dbc`` come from the in-lock run, the spur only over settled cycles, those over which the phase error changes by a steady amount within 10 ps from cycle to cycle, and ``spur_cycles`` gives their count.
4. The transistor step response is the step run's phase error less the in-lock run's, edge by edge, so that the leftover start error and preset offset cancel. The model runs the same 2 ns step from the same band, trims and ``vint`` on its own fit, the pulse charge of the fit's detector-and-pump runs included (``niptac.model.step_response``). ``agreement_pct`` is the largest difference of the two responses in percent of the transistor run's peak, and ``zero_cross_diff_pct`` and ``overshoot_diff_pct`` compare the first zero crossing (interpolated between comparisons) and the overshoot past zero, in percent of the transistor figures.

5. At tt, the corner of the ``standby_power`` row, a fourth run gives the core's supply power in standby. A standby probe in Icarus runs the logic as the settling run does, asks for standby 20 cycles after the close (parameter ``SLEEP`` of ``benches/loop_ctrl.sv``), and reads every code and control pin over 8 edges in the standby state, where they must hold: ``bias_en`` high, ``ring_en``, ``pump_en`` and ``pfd_en`` low, ``div_rst`` high, ``pre`` and ``pcal`` at 0, and the band, ratio and trims of the lock. The run drives the core's pins at those levels, the enables through the kit buffers of the settling run, starts from the operating point with ``vint`` held at the fitted lock point, and runs the reference. Each block is supplied through a zero-volt source of its own, in a copy of ``spice/niptac_core.sp`` that the bench writes. ``standby_power_mw`` is the supply power averaged over reference cycles 7 to 12, and it is printed only if cycles 2 to 7 give the same within 0.2%, the ring gives no edge and ``bias_ready`` stays high. ``standby_op_mw`` (the operating point, with the reference low), ``standby_first_window_mw`` and each block's power over the last window (``standby_vco_mw`` and the like) are printed with it. Only the reference switches, so the step limit is its period and the step control finds its edges.

At ss and -40 C, outside the locked corners, the rows ``lock_cold`` and ``lock_flag_cold`` read the settling run alone (bench ``loop_settle``, ``python3 -m niptac.loop --settle-only``), which leaves out the transistor runs and the comparison with the model. ``python3 -m niptac.loop --standby-only`` (bench ``loop_standby``, which no row reads) runs the band look, the fit and the standby run alone, and with ``--band``, ``--vint``, ``--kp`` and ``--ki`` the standby run alone.

The settling run uses trap integration, KLU, a step limit of 1/50 of the reference period and a relative tolerance of 1e-3, and the simulator's step control finds the detector's and pumps' edges. ngspice lowers the truncation-error factor ``trtol`` from 7 to 1 in any deck that holds an XSPICE device, and the run keeps 1 (see Failures). The transistor runs have a step limit of 1/50 of the 650 MHz period and a relative tolerance of 1e-3, the same in all three, because the ring's frequency moves by 0.2% with the step limit. ``make loop-full`` runs the whole transistor core for 300 cycles instead, outside CI.

.. list-table:: Loop runs of the sign-off run (schematic cells and the extracted ring; model where named)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
   * - band, ``kp``, ``ki``
     - 5, 3, 3
     - 0, 2, 5
     - 11, 4, 1
     - 0, 2, 4
   * - ``lock_error_ps``, ``lock_flag``
     - 30.26, 1
     - 23.86, 1
     - 49.76, 1
     - 40, 1
   * - pulse charge of the integral and proportional pumps, fit (detector-and-pump runs)
     - 0.980, 0.927
     - 0.967, 0.918
     - 0.981, 0.918
     - not run (settling run alone)
   * - the same from the settling run, for information
     - 0.962, 0.930
     - 0.951, 0.918
     - 0.964, 0.937
     - not run (settling run alone)
   * - ``spur_dbc`` (``spur_cycles``)
     - -54.9 (32)
     - -66.35 (30)
     - -64.44 (31)
     - not run (settling run alone)
   * - ``power_mw``
     - 6.704
     - 4.986
     - 8.909
     - not run (settling run alone)
   * - zero crossing, transistors and model (ns)
     - 208.8, 215
     - 197.8, 197.8
     - 246.9, 242.9
     - not run (settling run alone)
   * - overshoot, transistors and model (ps)
     - 189.2, 159.2
     - 160.8, 179.7
     - 201.4, 190.1
     - not run (settling run alone)
   * - ``agreement_pct``, ``zero_cross_diff_pct``, ``overshoot_diff_pct``
     - 2.571, 3.001, 15.87
     - 2.322, 0.009937, 11.75
     - 1.61, 1.611, 5.619
     - not run (settling run alone)
   * - the same with the pumps at their DC currents
     - 5.78, overshoot 23.84
     - 5.724, overshoot 1.058
     - 5.078, overshoot 15.59
     - not run (settling run alone)

The in-lock runs settle, so the spur is taken over 30 to 32 of their cycles. With the trim rule's pulse share, the bench sets ``kp`` one code higher at tt and ss than before it, and the lock errors are 24 to 50 ps. At ss and -40 C (rows ``lock_cold`` and ``lock_flag_cold``) the bench picks band 0 and runs the settling run alone. Its in-lock run there gave a spur of -45.56 dBc over 20 settled cycles in the sign-off run of commit a6cd61b, the least margin of the spur figures, and it is no longer part of CI. ``doc/lock_transient.png`` shows the tt settling run of the sign-off run of commit 2476720, before the band choice and the pulse charge, with the model's trace on the same step.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

``make loop-full`` runs the settling run with every block as transistors, the extracted ring and the divider included, for 300 reference cycles from the start, close and 2 ns step of the settling run, at tt, ss and ff side by side, outside CI. Its step limit is 1/50 of the 650 MHz period and its relative tolerance 3e-3. The figures below come from ``make loop-full`` on commit e87c568, beside the split run of the sign-off run of commit 4128b39. Both held ``bias_en`` from the operating point and closed on edge 33 with the step on edge 63, as the bench then did, and both picked the same bands. The spur is taken over the settled cycles of the whole run.

.. list-table:: Whole transistor loop against the split run
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, ``kp``, ``ki``
     - 5, 2, 2
     - 2, 2, 5
     - 11, 4, 1
   * - ``lock_error_ps``, whole run (split run)
     - 29.55 (51.8)
     - 23.42 (85.6)
     - 28.72 (49.9)
   * - ``lock_flag`` at the end, divide count
     - 1, 13 of 13
     - 1, 13 of 13
     - 1, 13 of 13
   * - ``spur_dbc`` (settled cycles), whole run (split run)
     - -60.82 over 209 (-55.98 over 32)
     - -61.79 over 215 (-54.48 over 32)
     - -61.37 over 23 (-65.89 over 31)
   * - ``power_mw``, whole run (split run's in-lock run)
     - 6.67 (6.662)
     - 5.894 (5.869)
     - 8.906 (8.909)
   * - error at the step (ps)
     - -578.5
     - -254.2
     - -714.2
   * - model against the run: largest difference, zero crossing, overshoot (%)
     - 27.96, 25.25, 68.19
     - 11.61, 3.695, 29.05
     - 35.07, 32.78, 73.63
   * - CPU of the 300-cycle run (time points)
     - 3,285 s (319,304)
     - 2,335 s (227,982)
     - 3,966 s (364,039)

The lock error, the lock flag, the count, the spur and the power agree with the split run at every corner, the lock error with more margin. The comparison with the model does not, because the whole run steps the reference only 30 cycles after the close, while the loop still corrects the error left from the close (up to -714 ps at ff), and it has no in-lock run to subtract, while the model starts the step from lock. The split run's comparison subtracts its in-lock run and meets the rows.

Loop model
----------

The model (``niptac/model.py``) is an edge-by-edge loop. Between events it integrates the oscillator phase from the fitted f(band, ``vint``, ``vprop``, T), and it solves for the reference, divided and reset edges exactly. The detector has the fitted reset pulse and dead zone, the pumps the fitted up and down currents of each trim code at the temperature, and the filter R_P in series with the measured ``vcm`` output impedance, C_P and C_I. In hold ``vint`` leaks at the fitted rate, ``pre`` and ``pcal`` force their taps, and the divider restarts with its fitted first-edge latency. The ``model`` bench (``niptac/model_bench.py``) fits it at each corner from the corner's own block runs (``niptac/fit.py``): the ring's frequency on a four-level ``vint`` grid, and at eight ``vprop`` levels from 0.2 V to VDD - 0.2 V with ``vint`` at ``vmid``, for both ends of the band span that calibration can keep for N = 13 and N = 10 at any temperature, one band beyond each end and bands at most four apart between, at -40, 27 and 125 C (the bands between are filled geometrically from the measured ones, and the bench prints whether each worst case's band was measured), both pumps' currents at four codes and over their swing, the charge that each pump delivers in one detector pulse, the detector's reset pulse, the hold leakage, the ``vcm`` impedance and the divider latency. The pulse charge comes from a detector-and-pump run for each of the end codes 0 and 7 (ref and fb through their own kit buffers, fb leading and lagging by 0.25 to 2 ns, ``vint`` near the lock point, ``vprop`` at ``vcm``), as the step of ``vint`` on C_I and of ``vprop`` with the charge through R_P against the fitted currents over the up and down widths, and the codes between are taken on a line, which came within 0.0063 of a run at code 3 on the committed fits of tt, ss and ff. The model gives each pump that share of its current within a detector pulse, and its whole current while the divider is held (the integral ramp of calibration). The hold leakage is the largest droop of a floating ``vint`` on C_I from ``vlo``, ``vmid`` and ``vhi``, as in standby. The model uses K_P as one slope over ``vcm`` plus or minus 0.15 V, which is what the trim counts, and the measured ``vprop`` levels piecewise beyond that, with the end segments carried past the outermost levels as the ``vint`` curve's are. The independent decks of the characterisation run three at a time. The fits of the three corners are committed as ``tests/cases/fit_tt.json``, ``fit_ss.json`` and ``fit_ff.json``, which the logic bench reads. ``make fits`` writes them through ``niptac/fits.py`` (the ``fit`` bench, which no row reads), and each carries a hash of the cell sources and characterisation code it came from, which ``tests/test_fits.py`` checks.

The fit also times the ring's restart after standby at 125 C, the temperature of the ``relock`` row, with the ``vco`` bench's restart runs (``restart_error_pct``, described with the oscillator's results): band 0 with ``vint`` at ``vlo``, where all 75 plates of the bank float in standby, the settled ring with every open plate where its leakage balances, and 1 ms with ``ring_en`` low and the bias on. Where the bench reads one window at 2 us, the fit runs the wake in segments to 0.1, 0.2, 0.5, 1, 2 and 3 us after ``ring_en`` rises, each seeded from the end of the one before, and from the end of each a run at 50 steps a cycle is timed over 20 ns after a 10 ns lead, against the settled ring at the same step. The segments run at 8 steps a cycle of band 0's estimate at ``vhi`` with ``trtol`` at 25, which at ss came within 0.005% of 15 steps a cycle at the default tolerance from 0.1 to 1 us, for 57% of the CPU time. The trajectory ends at 3 us or at the first window within 0.01% of settled, and each error is placed at the middle of its window. When ``ring_en`` rises while ``bias_en`` is high, the model's ring runs off its fitted frequency by that error: the first window's error up to its middle, linear between windows, and none after the last. A cold start, with ``bias_en`` rising too, takes none. A fit without a trajectory loads, but its first wake from standby stops the model with an error. The fits that the loop bench and the ``model_point`` bench make leave the restart out, because neither wakes the ring, and the plan's nominal fit, which most logic bench cases use, wakes at its settled frequency.

.. list-table:: The ring's frequency error against settled after 1 ms of standby at 125 C (%), band 0 at ``vlo``, extracted ring (fit bench of commit 9a8f994, the committed fits)
   :header-rows: 1

   * - Corner
     - 0.12 us
     - 0.22 us
     - 0.52 us
     - 1.02 us
     - 2.02 us
     - 3.02 us
     - CPU (s), time points
   * - tt
     - -0.2537
     - -0.2147
     - -0.1588
     - -0.1192
     - -0.07998
     - -0.06211
     - 219, 39,088
   * - ss
     - -0.3699
     - -0.3224
     - -0.2554
     - -0.2058
     - -0.159
     - -0.1303
     - 173.8, 30,895
   * - ff
     - -0.1421
     - -0.1161
     - -0.07825
     - -0.0442
     - -0.01806
     - -0.004194
     - 220.6, 48,495

The ring wakes slow at every corner. At tt and ss it is still 0.062% and 0.130% slow at 3.02 us, where the model's error ends, and at ff it is within 0.01% there. The restart run is the longest of the fit's runs and is started first, and it adds 174 to 221 s of CPU to a fit (on this machine, under load from other runs).

``bandwidth_mhz`` and ``peaking_db`` come from the edge-by-edge model itself. A 10 ps reference step is applied to a settled copy of the loop, the unstepped copy is subtracted, and the sampled step response is transformed, so the sampling at the reference is included. Each figure is the worst over an envelope: N = 10 to 13, calibration at -40, 27 and 125 C (the band and the trims that the sequencer keeps there), operation at each of those temperatures on the band that tracking holds there, with both counts stepped as the trim unit steps them, ``vint`` at ``vlo``, the lock point and ``vhi`` (the band's fitted curve moved by a constant so that the loop locks there, which keeps its local slopes), and the trim extremes of one count of error and of rounding. The bench prints the least and greatest bandwidth and the greatest peaking, with the case that sets each (``bandwidth_low_*``, ``bandwidth_high_*``, ``peaking_high_*``), and writes every case to ``envelope.json`` in its run folder. The linear loop at each ratio's calibration point stays as ``linear_bandwidth_mhz_n*`` and as a test of the model (``tests/test_model.py``). The ramp and relock run the RTL in Icarus through cocotb against the model (``python3 -m niptac.logic --scenario``). The ramp locks at -40 C, restarts in ``manual`` mode on the band whose lock point sits nearest the window edge that heating drives ``vint`` towards, and heats to 125 C over 2 ms with tracking on, at N = 13 and N = 10, because at ss the fastest band is already in use at -40 C for N = 13. Relock is counted from the wake request after 1 ms of standby at 125 C to the later of lock and the last cycle with a phase error over 200 ps.

.. list-table:: Fitted loop at each corner (model bench of the sign-off run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - kept band at N = 10, 11, 12, 13
     - 10, 8, 7, 5
     - 5, 3, 1, 0
     - 15, 14, 13, 12
   * - bands measured at -40, 27 and 125 C
     - 5, 5, 5
     - 4, 4, 4
     - 4, 4, 4
   * - ``vcm`` output impedance at low frequency (Ohm)
     - 53.66
     - 112.2
     - 27.54
   * - envelope cases, distinct loops run
     - 441, 279
     - 441, 306
     - 432, 306
   * - bandwidth (MHz), least and greatest
     - 1.391 to 2.646
     - 1.445 to 2.707
     - 1.329 to 2.505
   * - case of the least bandwidth: N, calibration and run temperature, band, ``vint``, ``kp``, ``ki``, band measured
     - 13, -40 C to 125 C, 5, 1.17 V, 2, 0, 0
     - 11, -40 C to 125 C, 2, 1.111 V, 1, 0, 0
     - 10, -40 C to 125 C, 15, 1.228 V, 5, 0, 1
   * - case of the greatest bandwidth
     - 12, 125 C to -40 C, 6, 0.63 V, 4, 5, 0
     - 11, 125 C to -40 C, 3, 0.5985 V, 3, 6, 1
     - 12, 125 C to -40 C, 12, 0.6615 V, 6, 4, 1
   * - peaking (dB)
     - 1.308
     - 1.178
     - 1.383
   * - case of the greatest peaking
     - 10, 125 C to -40 C, 10, 0.63 V, 4, 3, 0
     - 10, 125 C to -40 C, 5, 0.5985 V, 2, 3, 0
     - 12, 125 C to -40 C, 12, 0.6615 V, 5, 3, 1
   * - calibration over the temperature range: band steps, least room in the window (mV), ramps and their CPU (s)
     - 0, 109.7, 24, 22.8
     - 0, 64.74, 24, 21.6
     - 0, 102.6, 24, 20.3
   * - band step at the calibration point of N = 13: excursion (ns), least K_P ratio
     - 5.78, 0.05896
     - 6.203, 0.371
     - 7.467, 0.03214
   * - tracker's band steps over the envelope: cases, excursion (ns), slips
     - 972, 6.749, 0
     - 891, 7.438, 0
     - 891, 6.686, 0
   * - tracker's band steps: output off in the first reference cycle (%), time over 0.1% off (us)
     - 7.126, 3.08
     - 7.888, 3.26
     - 7.494, 3.12
   * - band steps either way from the lock point: excursion (ns) and slips
     - 8.238, 0
     - 9.957, 10
     - 8.721, 0
   * - least K_P ratio over the envelope
     - 0.02669
     - 0.0005393
     - 0
   * - ramp: largest phase error (ns), slips, lock-low cycles
     - 4.824, 0, 0
     - 5.332, 0, 0
     - 6.345, 0, 0
   * - relock after 1 ms of standby at 125 C (us)
     - 0.4
     - 0.4
     - 0.48

Both rows hold over the envelope at every corner. The peaking's worst case is a calibration at 125 C run at -40 C with ``vint`` at ``vlo``, where K_I stands about half as high again as the ramp read it, with ``ki`` rounded up, which the envelope includes. The low ``ki`` codes are 8, 13 and 18 units, so a rounding moves w_c/w_z by up to 38%, and the worst peaking at ff was 1.519 dB with the aim at 7 or 7.5 and is 1.388 dB for aims from 7.65 to 8.0 (envelopes of the model on the committed fits, see Failures). The ``cp_prop_mirror`` fault (the proportional pump at half its mirror ratio) reruns ``bandwidth_point`` and ``peaking_point`` of the ``model_point`` bench, and it took the bandwidth at the calibration points to 1.04 to 1.40 MHz and the peaking to 1.91 to 2.56 dB at tt, ss and ff (``signoff sim`` runs of a patched copy, before the pulse share entered the trim rule).

``jitter_ps`` is an estimate, not a noise simulation (``niptac/jitter.py``). It is made at N = 10 and at N = 13, each on the lock band that the fit gives at the corner, and the larger figure is judged. For each lock band an unkicked run of the transistor ring starts at the loop's period and also measures the ring's own period (it is repeated only if the ring is more than 1% off), and a second run with twenty 3 fC charge kicks, spaced 2.618 periods, on the same time points gives the impulse sensitivity function at a ring node. ``.noise`` at 16 bias points of one cycle gives each device's white and flicker current noise into that node, and the ``vprop`` spectrum is simulated once for both bands. A device of one stage adds in power and a shared device adds in amplitude over the five stages. Each ratio's loop shapes the ring noise: the ring's phase noise is high-passed, the reference (-140 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor), pump (2qI over their on time) and detector noise low-passed, and the sum is integrated from 10 kHz to 25 MHz. Terms that the kit's model gives as nan for a fully-on switch are left out and named in the run's ``jitter.json``. ``doc/phase_noise.png`` plots the estimate by source at tt (N = 13, sign-off run of commit 2476720). The noise sources are sorted into groups by the nets on their gates or ends, so the extracted ring's unnamed devices fall into the same groups as the schematic's.

.. list-table:: Jitter estimate by source, 10 kHz to 25 MHz, ps rms (model bench of the sign-off run of commit 2476720, on the lock bands of the calibration before the band choice, and before the pulse charge)
   :header-rows: 1

   * - Source
     - tt, N = 10
     - tt, N = 13
     - ss, N = 10
     - ss, N = 13
     - ff, N = 10
     - ff, N = 13
   * - starving chain and transconductor
     - 5.24
     - 4.39
     - 3.77
     - 4.26
     - 6.53
     - 5.11
   * - bias cell (``ib_vco``)
     - 2.13
     - 1.63
     - 1.40
     - 1.57
     - 2.90
     - 2.22
   * - ring NMOS, ring PMOS
     - 1.59, 0.56
     - 1.48, 0.53
     - 2.27, 0.76
     - 1.94, 0.69
     - 1.18, 0.44
     - 1.21, 0.44
   * - ``vprop`` (R_P and ``vcm``), load control
     - 0.78, 0.17
     - 0.94, 0.14
     - 1.28, 0.27
     - 1.64, 0.23
     - 0.48, 0.12
     - 0.51, 0.09
   * - pumps, detector and divider, reference
     - 0.38, 0.04, 0.24
     - 0.41, 0.04, 0.24
     - 0.42, 0.04, 0.23
     - 0.47, 0.05, 0.24
     - 0.36, 0.03, 0.23
     - 0.35, 0.03, 0.24
   * - total
     - 5.97
     - 5.05
     - 4.88
     - 5.28
     - 7.29
     - 5.76
   * - band, Gamma_rms
     - 10, 0.61
     - 6, 0.72
     - 6, 0.57
     - 1, 0.67
     - 15, 0.76
     - 12, 0.82

The shared starving chain still dominates, but at a third of its earlier power: its p side is three units and ``xmpm`` and ``xmnd`` are doubled, at the stage devices' length and current density, so the tuning curves follow the stages at every corner and temperature. This costs about 0.94 mA more supply current at tt and the middle of the window and about 700 um^2 more gate area, and the ``vint``-to-stage-current bandwidth rises from 126 to 282 MHz at the same 428 uA/V (operating-point and ``.ac`` runs of the chain at tt). Longer masters cut the estimate further but moved the band edges (see Failures). The ring inverters add under 2 ps, so they stay at L = 0.15 um.

Over the envelope, the estimate is made outside CI by ``make jitter-envelope`` (bench ``jitter_envelope``, ``python3 -m niptac.model_bench --jitter-envelope``) on the committed fits of each corner, at -40, 27 and 125 C. At each temperature it takes every ratio calibrated at -40, 27 or 125 C and tracked to that temperature, with ``vint`` at ``vlo``, the lock point and ``vhi`` and the trims of the rule and their extremes, so 141 to 144 cases share 13 to 25 ring transients and ``.noise`` sets. The table below is generated by ``doc/jitter_envelope.py``. The runs at tt and at ff and -40 C are of the code of commit 6534302 with the fits and cells of commit e87c568, and the runs at ss and at ff, 27 and 125 C of commit 91b363b, after the envelope was mended (see Failures), with the fits regenerated for the comparator change, whose data moved by under 1%. Every case stays under the 12 ps of ``jitter``, at most 10.28 ps at ss and -40 C, and the worst case at every corner and temperature has ``vint`` at ``vlo``, where the ring runs on the least starving current. The 9 ps stretch row holds at every lock point but not over the envelope.

.. include:: jitter_envelope.rst

Standby and band steps
----------------------

A standby request is taken on a reference edge, and with no band step in the last 256 cycles ``pump_en``, ``pfd_en`` and ``ring_en`` fall and ``div_rst`` rises on the next edge. Otherwise the request waits until 256 cycles after the step (257 cycles in the ``standby_after_step`` case). On wake ``ring_en`` rises on the next edge, and two edges later ``div_rst`` falls and ``pfd_en`` and ``pump_en`` rise together, on the same edge (logic bench, ``standby_timing`` case). The divider makes up its retiming latency in the first count, so the first divided edge comes N ring periods and a fixed delay after the release. In the relock scenario the model releases ``div_rst`` 0.5 ns after the reference edge, the logic latency of the loop bench, ahead of the divider's fitted first-edge delay. In the sign-off run named under Results the model's ring woke at its settled frequency, and relock after 1 ms of standby at 125 C took 0.4, 0.4 and 0.48 us at tt, ss and ff. With the ring's restart (see Loop model) it takes 0.4, 0.4 and 0.5 us on the committed fits of commit 9a8f994, against 0.4, 0.4 and 0.48 us on the same fits with the restart taken out (relock scenario, ``python3 -m niptac.logic --scenario relock``, model). The first phase error after the release grows from 0.796, 0.896 and 0.723 ns to 0.847, 0.970 and 0.751 ns. The ``model`` bench at ss (``signoff sim`` of commit 6eec99f) fits the same trajectory and gives the same 0.4 us, and its restart run took 156.3 s of the characterisation's 491.2 s of CPU.

In standby the core draws 4.656 mW at tt against at most 1 mW (row ``standby_power``, listed in ``signoff/pending``). ``ring_en`` stops stage 0 alone, so the ring's starving chain keeps drawing current with the ring stopped. The pumps keep 0.69 mW, because ``pump_en`` steers their sources to the dump node rather than cutting them, and the dump amplifiers keep running. The run's start from the operating point gives the state that standby reaches from lock: the same deck with ``ring_en`` high for its first 15 ns, in which the ring ran at 649.97 MHz, drew 4.6613 mW from 5 to 25 ns after ``ring_en`` fell and 4.6562 mW from 1 to 3 us, within 0.005% of the standby run (86.5 s of CPU, commit d50abd2). The reference adds 2.5 uW in the detector to the operating point's 4.654 mW.

.. list-table:: Core supply power in standby at tt by block (``loop_standby`` bench of commit c92aa51 at tt: band 5, ``vint`` held at 0.8251 V, ``kp`` 3, ``ki`` 3; schematic cells and the extracted ring)
   :header-rows: 1

   * - Block
     - Power (mW)
   * - ``vco``
     - 3.363
   * - ``cp_prop``
     - 0.4571
   * - ``cp_int``
     - 0.2374
   * - ``bias``, ``vcm`` buffer included
     - 0.4826
   * - ``wcmp``
     - 0.0815
   * - ``outbuf``
     - 0.03197
   * - ``pfd``
     - 0.002527
   * - ``div`` and ``filt``
     - under 0.0001
   * - core
     - 4.656

The standby run took 14.3 s of CPU and 550 time points, beside 32 s for the band look and 162.9 s for the fit of the same run.

Calibration keeps a band that holds the whole temperature range, so a calibrated loop makes no band step from -40 to 125 C (row ``calibration_band_steps``: every ratio calibrated at every 5 C from -40 to 125 C, carried statically to both ends, and 24 edge-by-edge ramps a corner at 1 C/us from calibrations at -40, -15, 27 and 125 C to both ends with the tracker of the RTL, leave 105.8, 64 and 101.9 mV of the window at tt, ss and ff at least, with no step). Steps remain for what the room cannot hold, a ``manual`` start on another band or a supply step.

A band step is a frequency step of the oscillator of about 6 to 7.4%, and it reaches the link's clock: over the envelope, the tracker's own steps throw the output 7.154, 7.922 and 7.489% off its frequency over the first reference cycle after the step at worst (``band_step_first_cycle_pct``, the ring's mean frequency over that cycle against N x 50 MHz) and keep it over 0.1% off for 3.08, 3.26 and 3.1 us at tt, ss and ff (``band_step_off_us``). 48 cycles after a step the trim unit has set ``kp`` and ``ki`` again from its rescaled counts (47 cycles from its step pulse to its done in Icarus, and one to set the codes), which the model's band step follows. A one-band step either way at the calibration point of N = 13 moves the phase at the detector by at most 5.78, 6.182 and 7.452 ns (``band_step_excursion_ns``). Over the envelope (every ratio calibrated at -40, 27 or 125 C and tracked to each, trim counts one either side, 972, 891 and 891 cases), the tracker's own steps, from ``vhi`` to the next faster band and from ``vlo`` to the next slower one, move it by at most 6.758, 7.417 and 6.686 ns with no slip (row ``band_step_slips``), under the 10 ns of ``late`` and the 12 ns of the ramp row. A step either way from the lock point, which the tracker never makes, reaches 8.291, 9.995 and 8.67 ns with 0, 8 and 0 slipped cycles. The least K_P ratio in a step is 0.0237, 0.00393 and 0 over the envelope against the project's 0.5 (row ``vprop_swing``, listed in ``signoff/pending``), because the load-control devices turn off below about 0.6 V and a step to a slower band pulls ``vprop`` there within the up pulses. The bench also prints the least ratio of the steps to a slower band and of those to a faster band apart (``vprop_kp_ratio_slower``, ``vprop_kp_ratio_faster``), and the ``vprop`` span of each of these single steps. These figures come from the ``model`` bench of the sign-off run named under Results.

Logic implementation
--------------------

``niptac_ctrl`` is placed and routed by the stock OpenROAD flow scripts on sky130hd (``make flow``, settings in ``flow/``). Yosys reads the SystemVerilog through its built-in slang frontend. The flow repairs and times the layout at two Liberty corners of the kit, ``ss_100C_1v60`` (slow) and ``ff_n40C_1v95`` (fast), which lie beyond the loop's own ss and ff supplies and temperatures. Timing repair after clock tree synthesis runs in a hook of its own (``flow/post_cts.tcl``), with the constraints read again against the built tree. Placement keeps one free site beside every cell, and detailed routing takes the pin access points that global routing found (``-no_pin_access``): at 35% utilisation this halved the first routing pass's met1 shorts and the flow's CPU time. A diode that antenna repair adds after routing would have no access point and fail the route, which has not happened on this design. The ``flow`` bench runs the whole flow into its run folder and reads its figures from the flow's own reports. The figures below come from the ``flow`` bench of the sign-off run named under Results, on the parasitics that the flow estimates from the routed layout, with OpenROAD 26Q2 and Yosys 0.69.

.. list-table:: Routed logic (flow bench)
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack, 5% derate
     - 2.402 ns
     - 4.791 ns
   * - Worst hold slack, 5% derate
     - 0.556 ns
     - 0.144 ns
   * - Power, default switching activity
     - 3.59 mW
     - 5.22 mW
   * - Routing DRC and antenna violations
     - 0
     -
   * - Die
     - 189,482 um^2 (about 435 x 435 um)
     -
   * - Core area
     - 185,037 um^2
     -
   * - Logic cells (without well taps and fillers)
     - 7,467
     -
   * - Cell area (without well taps)
     - 70,599 um^2
     -
   * - Utilisation of the core, well taps included
     - 39.8%
     -
   * - Flow CPU time
     - 952 s (1,092 s of wall time, two threads, on a loaded machine)
     -

The band choice's unit and the trim rule's second set of limits added about 2,650 cells to the 4,812 of the run of commit 2476720. The power uses OpenSTA's default switching activity, not activity from a simulation.

The constraints (``flow/niptac_ctrl.sdc``) clock the logic at 50 MHz and apply a derate of 0.95 early and 1.05 late on cells and nets. The register interface and the controls of the core have input and output delays of 4 ns (0.5 ns and 0 ns minimum) against ``clk``. ``rst_n`` clears every register asynchronously and passes no synchroniser, so it must be released on the reference clock, and the recovery and removal checks of the flip-flops time it with the same delays. ``late``, ``wide``, ``vint_hi``, ``vint_lo``, ``fbq`` and ``bias_ready`` each reach the first flop of a two-flop synchroniser. Their paths have a maximum delay of 5 ns with clock latency ignored, which bounds only the wire to that flop, and no hold check.

The logic bench runs its reset test and every cocotb case twice, on the RTL and on the flow's synthesised netlist ``1_2_yosys.v``, which it makes through the flow's own synthesis step. The netlist is simulated with the kit's functional cell models (``FUNCTIONAL``, ``UNIT_DELAY=#1``). Each run also checks that the reset test fails on a copy of the netlist with the reset of one register tied off, a deliberate test bug made in the run folder. The RTL suite, the synthesis with its reset tests, and two halves of the gate suite run side by side in three processes.

.. include:: crossings.rst

The crossing runs were made on commit 01b00a3 with the mended ``vint_lo`` comparator. At ``ss_cold`` the loop bench found no band, because its band grid then left out band 0, the only one of its bands that reaches 650 MHz at ss and -40 C. Band 0 is now in the grid, and rows ``lock_cold`` and ``lock_flag_cold`` hold the loop there in CI (Results).

Benches
-------

Every ngspice run uses one thread. The command benches print their CPU time and time points, and ``.ci/run`` prints them under "bench cost" with each deck run's wall time, taken from the times its deck and its log were written, because ngspice prints no CPU time for a deck. ``doc/bench_costs.py`` holds those lines against a budget for each bench and part, the CPU time a run may take for ``.ci/run`` to stay under 45 minutes on 8 cores, and writes the table below (``doc/bench_costs.rst``, generated from the bench costs of the clean-clone run of commit 5ea9162 by ``python3 doc/bench_costs.py build/bench_costs.log --out doc/bench_costs.rst``). A line that the generator cannot read fails CI, and a bench over its budget is reported.

The ``.ci/run`` of commit 5ea9162 took 2,855 s on 8 cores: 2,527 s of spec rows, 252 s of faults, and the builds, tests and ``signoff/vco.toml`` in the rest. That is over the 45 minutes (2,700 s) on this machine; the landing of commit f7e6451, whose code is that of 9f3a6b1, passed CI in 2,074 s on the landing machine, under the 2,700 s limit there but not under the aim of 30 minutes. The bench runs of the spec rows took about 17,600 s of CPU: ``loop`` 7,700, ``model`` 3,000, ``buffer`` 1,400, ``vco`` 1,100, ``model_point`` 1,000, ``flow`` 950, ``loop_settle`` 840 and the other decks and the logic bench about 1,600. signoff starts up to eight bench runs at once, and the ``loop``, ``model``, ``model_point`` and ``logic`` benches each run up to three or four processes, so the machine was loaded past its cores for most of the run and every CPU time in the table is that of a loaded machine. The spec rows end with the ``loop`` bench at ff, whose in-lock and step runs took about 1,100 s of CPU each against 650 to 730 s at tt and ss, with 27,300 time points against 22,400 to 23,900 and 6.9 Newton iterations a time point against 4.6 to 4.9 at ss and tt. The cause is not yet found: band 11 leaves fewer bank switches open (4 a stage) than band 5 at tt (10) and band 0 at ss (15), so the floating plates of open switches do not explain it. Against the run of commit a6cd61b, the ``vco`` bench runs each band in a deck of its own (260 to 340 s a run before, 116 to 173 s now), the fit runs a deck for each band and the pulse charge at codes 0 and 7 alone (characterisation 968 to 1,274 s before, 648 to 822 s now), the flow pads its cells by a site and reuses the pin access of global routing (1,541 s before, 952 s now), the ``pfd``, ``cp_int``, ``cp_prop`` and ``bias_vcm`` decks take coarser step limits where their figures held against finer runs, the rows at ss and -40 C read a settling run alone (``loop_settle``) instead of the whole ``loop`` bench, and the logic bench runs its RTL suite and two halves of its gate suite side by side. Merging the in-lock and step runs into one run would save about a third of the transistor runs, but the step comparison subtracts the in-lock run's drift edge by edge, and the ``step_overshoot`` row at tt (15.9% against 20%) leaves too little room to take that drift from the model instead without a run to show it. ``make loop-full`` runs the whole transistor core for 300 cycles outside CI, at 2,335 to 3,966 s of CPU a corner (Loop run).

.. include:: bench_costs.rst
