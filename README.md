# Niptac

Niptac is a dual-path integer-N ring PLL on SKY130. It multiplies a 50 MHz reference by 10 to 13 into the 500 to 650 MHz complementary transmit clock of a sensor chip's serial link, from a 1.8 V supply over -40 to 125 C. The oscillator is a five-stage current-starved ring whose stages each have two controls: the integral path sets the starving current and the proportional path sets a load capacitance, so the two loop gains are set apart from each other. A 15-unit thermometer MIM bank selects one of 16 bands.

```
             +------+  up/dn  +--------+ vint  +-------------------------+
 ref ------->|      |-------->| cp_int |------>| vco                     |
 (clkbuf_2)  | pfd  |         +--------+       |  starving <- vint       |----+--> outbuf --> clk_p
        +--->|      |-------->| cp_prop|------>|  load cap <- vprop      |    |          --> clk_n
        |    +------+         +--------+ vprop |  band_th[14:0] MIM bank |    |
        |     late, wide          |            +-------------------------+    |
        |                      +------+                                       |
        |                      | filt | C_I, R_P, C_P, precharge              |
        |                      +------+                                       |
        |    +-----+  fb                                                      |
        +----| div |<-----------------------------------------------------------+
             +-----+  N = 8 + ratio, fbq = fb / 4
   bias: ladder levels and 1/R currents       wcmp: vint against vlo and vhi
```

The leaf cells are xschem schematics in `xschem/`, the core is hand-written SPICE in `spice/niptac_core.sp`, and the control logic is SystemVerilog in `rtl/` (top `niptac_ctrl`). The loop model, its fit, the jitter estimate and the command benches are Python in `niptac/`, the deck benches are in `benches/`, and the logic bench is in `tests/logic/`. The datasheet is `doc/datasheet.rst`.

## Results

Figures come from the run of `.ci/run` on a clean clone of commit 5ea9162 with an empty `HOME`, which passed in 2,855 s on this project's 8-core machine, unless the row names another run; commit f7e6451, with the same code as 9f3a6b1, passed CI in 2,074 s on the landing machine. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low), and a row with temperatures runs at -40, 27 and 125 C at each. The oscillator is drawn (`layout/vco.tcl`), and every bench simulates its extracted layout in place of its schematic. "Extracted" marks a figure of the drawn ring alone, "transistors" one in which every other block is its xschem schematic beside the extracted ring, "model" one of the loop model fitted at each corner to those cells, and the jitter is an estimate from the ring's impulse sensitivity function and ngspice `.noise`.

Calibration keeps one band from -40 to 125 C: of the search's band and its two neighbours it keeps the one whose counts at `vlo` and `vhi`, carried to either end of the temperature range by the drift the fits show, leave the most room, reading the die's temperature from the ring's own ratio of the two counts. Every ratio calibrated at any temperature then holds the whole range with no band step, so the link's clock sees none. The drift tracker stays as the fallback, and each of its steps throws the output up to 7.9% off for a reference cycle and over 0.1% off for about 3 us.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lock error, last 40 cycles, ending 105 cycles after a 2 ns reference step, N = 13 | 30.26 ps | 23.86 ps (40 ps at -40 C) | 49.76 ps | 100 ps | transistors, settling run with a behavioural ring and divider fitted to the extracted ring, and the logic in d_cosim |
| Lock flag at the end of the settling run | 1 | 1 (1 at -40 C) | 1 | 1 | transistors with the RTL |
| Model against the all-transistor 2 ns step: largest difference, zero crossing, overshoot | 2.57, 3.00, 15.9% | 2.32, 0.01, 11.8% | 1.61, 1.61, 5.62% | 20% each | model fitted to block runs alone, and transistors |
| Reference spur at 650 MHz, settled cycles of 32 in-lock cycles | -54.9 dBc | -66.4 dBc | -64.4 dBc | -30 dBc | transistors |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 6.70 mW | 4.99 mW | 8.91 mW | 14 mW at tt | transistors |
| Closed-loop bandwidth over the envelope | 1.39 to 2.65 MHz | 1.45 to 2.71 MHz | 1.33 to 2.51 MHz | 1.2 to 3 MHz | edge-by-edge model |
| Closed-loop peaking over the envelope | 1.308 dB | 1.178 dB | 1.383 dB | 1.5 dB | edge-by-edge model |
| Band steps when every ratio, calibrated at every 5 C from -40 to 125 C, is carried to -40 and 125 C; least room left in the window | 0, 110 mV | 0, 65 mV | 0, 103 mV | 0 steps | model, static and edge-by-edge ramps |
| Integrated jitter, 10 kHz to 25 MHz, N = 10 and 13 at the lock point | 5.965 ps | 5.639 ps | 6.494 ps | 12 ps (stretch 9 ps) | estimate |
| The same over the envelope at -40, 27 and 125 C (`make jitter-envelope`, commits 6534302 and 91b363b, before the band choice and the pulse charge) | 10.15 ps | 10.28 ps | 8.59 ps | 12 ps (stretch 9 ps) | estimate, outside CI |
| Phase error through a -40 to 125 C ramp over 2 ms with band steps | 4.824 ns | 5.332 ns | 6.345 ns | 12 ns, no slip, no lock-low cycle | model with the RTL |
| Tracker's band steps over the envelope: largest phase excursion, slips | 6.749 ns, 0 | 7.438 ns, 0 | 6.686 ns, 0 | no slip | model |
| Tracker's band steps over the envelope: output off in the first reference cycle, time over 0.1% off | 7.126%, 3.08 us | 7.888%, 3.26 us | 7.494%, 3.12 us | | model |
| Relock after 1 ms of standby at 125 C | 0.4 us | 0.4 us | 0.48 us | 2 us (stretch 1 us) | model with the RTL |
| `vprop` in a band step: least K_P against K_P at `vcm`, over the envelope | 0.0267 | 0.000539 | 0 | at least 0.5 (project row, missed) | model |
| Oscillator lowest band over the window, -40 to 125 C | 242 to 308 MHz | 152 to 210 MHz | 386 to 448 MHz | at most 470 MHz | extracted |
| Oscillator top band over the window, -40 to 125 C | 970 to 995 MHz | 721 to 780 MHz | 1248 to 1304 MHz | at least 690 MHz | extracted |
| Largest band step, least overlap | 6.89%, 77.9% | 7.43%, 76.5% | 6.29%, 78.1% | at most 8%, at least 25% | extracted |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples | 48.81 to 51.47% | 48.38 to 51.34% (48.89 to 51.19% at -40 C) | 48.89 to 51.45% | 47 to 53% | schematic |
| Bias start-up to 90% current, ready flag | 0.87, 0.66 us | 1.03, 0.72 us | 0.72, 0.56 us | 2.56 us | schematic |
| Hold leakage of `vint` at 125 C, largest droop from `vlo`, `vmid` and `vhi` | 28.9 pA | 28.8 pA | 29.0 pA | 0.5 nA (project row) | schematic |

| Figure | Value | Limit | Source |
|---|---|---|---|
| Drawn ring: area, DRC, LVS | 16,613 um2 (97 by 171 um), no violation, 208 devices match | zero errors, a match | layout |
| Logic bench, RTL and synthesised netlist against the model | 60 cases, 0 failures (`drift_ramp_tt` a listed miss, see `signoff/pending`) | 0 failures, at least 8 cases | Icarus |
| Routed logic (sky130hd, stock OpenROAD flow scripts): worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, violations | 2.4017 ns, 0.1435 ns, 0 | at least 0 ns, 0 | flow |
| Routed logic: cells, power at the fast corner | 7,467, 5.22 mW | | flow |
| Whole transistor loop, 300 cycles (`make loop-full`, commit e87c568, before the band choice and the pulse charge): lock error, spur, power at tt, ss, ff | 29.6, 23.4, 28.7 ps; -60.8, -61.8, -61.4 dBc; 6.67, 5.89, 8.91 mW | | transistors, outside CI |

The lock rows come from the settling run, whose ring and divider are behavioural and fitted to the extracted ring at the corner, with every other block as transistors and the control logic in d_cosim, which starts the bias from off. The spur, the power and the comparison with the model come from runs of 32 cycles in which every block is transistors, the extracted ring and the divider included, started in lock beside the settling run; the step response compared is the stepped run less the unstepped one. The model takes every parameter from block runs at the corner, the charge that each pump delivers in one detector pulse included, and no figure of a loop run. `make loop-full` runs the whole core on transistors instead, outside CI. The datasheet (`doc/datasheet.rst`) gives every corner, the registers, the calibration, the layout, the routed logic, the standby timing, the band-step excursion, the envelope's worst cases, the crossings of the ranges, the tuning curves (`doc/tuning_curves.png`), the lock transient (`doc/lock_transient.png`), the phase noise by source (`doc/phase_noise.png`), the layout (`doc/vco_layout.png`) and the cost of each bench against its budget (`doc/bench_costs.rst`). The plots and the jitter-envelope table are of earlier sign-off runs, which each names.

The row `vprop_swing` is missed and listed in `signoff/pending` with its best figure and the reason; the rows of the ring redesign, standby and spread spectrum are listed there as not built yet.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Magic, Icarus Verilog (13) with `vvp`, Yosys and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3.11 with NumPy, SciPy, Matplotlib, cocotb and pytest, KLayout's Python module (`$PYTHON_EXE`) for the layout picture, and `signoff`, the sign-off command that judges every row of the specification and runs the kit's DRC, LVS and extraction. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures (about 41 minutes of CPU at tt in the run of commit 5ea9162 on a loaded machine, up to four processes side by side):

    make loop

Draw the oscillator into `build/layout/vco.gds` (the benches below do it first), and draw its picture:

    make layout
    make layout-png

Run the loop model at one corner, or the logic bench:

    make bench-model CORNER=ss
    make logic

Place and route the logic with the stock OpenROAD flow scripts (`$FLOW_HOME`, sky130hd) into `build/flow`:

    make flow

Regenerate the committed fits of tt, ss and ff, which the logic bench reads, after a change to a cell or to the characterisation:

    make -j3 fits

The long sweeps run outside CI and write their tables into `doc/`: the whole transistor loop for 300 cycles at tt, ss and ff side by side (40 to 70 minutes of CPU a corner), the jitter estimate over the envelope (about 6 hours of CPU in nine runs, `make -j4`), and every block's shortest bench at the crossings of the ranges (about 2.5 hours of CPU):

    make loop-full
    make -j4 jitter-envelope
    make crossings

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit, and `signoff run signoff/vco.toml` checks the drawn ring (DRC, LVS, extraction and `drawn_fmax`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
