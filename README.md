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

Figures at the typical corner (tt, 1.8 V, 27 C) unless a corner is named. Every figure comes from the sign-off run of `.ci/run` on a clean clone of commit 4128b39, which ended SIGNOFF OPEN for `signoff/niptac.toml` and SIGNOFF PASS for `signoff/vco.toml` in 1,639 s on 8 cores. The run of commit c9c8fd9 after it, whose code changes left the extracted netlist and the fits unchanged, gave the same figures and verdicts in 1,638 s. The oscillator is drawn (`layout/vco.tcl`), and every bench simulates its extracted layout in place of its schematic. "Extracted" marks a figure of the drawn ring alone, "transistors" one in which every other block is its xschem schematic beside the extracted ring, "model" one of the loop model fitted at each corner to those cells, and the jitter is an estimate from the ring's impulse sensitivity function and ngspice `.noise`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Lock error, last 40 cycles, ending 105 cycles after a 2 ns reference step, N = 13 (tt, ss, ff) | 51.8, 85.6, 49.9 ps | 100 ps | transistors, settling run with a behavioural ring and divider fitted to the extracted ring, and the logic in d_cosim |
| Lock flag at the end of the settling run | 1 at tt, ss and ff | 1 | transistors with the RTL |
| Model against the all-transistor 2 ns step: largest difference, zero crossing, overshoot (tt, ss, ff) | 2.2, 2.03, 2.51%; 2.23, 2.99, 2.44%; 13.3, 11.5, 12.8% | 20% each | model and transistors, the ring extracted |
| Reference spur at 650 MHz, settled cycles of 32 in-lock cycles (tt, ss, ff) | -56.0, -54.5, -65.9 dBc | -30 dBc | transistors, the ring extracted |
| Divide count and correction sign | 13 of 13, right sign at tt, ss and ff | | transistors, the ring extracted |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 6.66 mW | 14 mW | transistors, the ring extracted |
| Closed-loop bandwidth over the envelope (tt, ss, ff) | 1.38 to 2.71; 1.42 to 2.90; 1.36 to 2.53 MHz | 1.2 to 3 MHz | edge-by-edge model |
| Closed-loop peaking over the envelope (tt, ss, ff) | 1.40, 1.23, 1.41 dB | 1.5 dB | edge-by-edge model |
| Integrated jitter, 10 kHz to 25 MHz, worst of N = 10 and 13 (tt, ss, ff) | 5.97, 5.28, 7.29 ps | 12 ps (stretch 9 ps) | estimate from the ISF and `.noise` of the extracted ring |
| Phase error through a -40 to 125 C ramp over 2 ms with band steps (worst corner) | 6.2 ns, no slip, no lock drop | 12 ns | model with the RTL |
| Relock after 1 ms of standby at 125 C (tt, ss, ff) | 0.4, 0.4, 0.48 us | 2 us (stretch 1 us) | model with the RTL |
| `vprop` in a band step: least K_P against K_P at `vcm` (tt, ss, ff) | 0.069, 0.015, 0 | at least 0.5 (project row, not met) | model |
| Oscillator lowest band over the window (worst, ff and 125 C) | 448.7 MHz | at most 470 MHz | extracted |
| Oscillator top band over the window (worst, ss and -40 C), `osc_fmax` and `drawn_fmax` | 721.5 and 722.3 MHz | at least 690 MHz | extracted |
| Largest band step, least overlap (worst) | 7.39%, 76.2% | at most 8%, at least 25% | extracted |
| Drawn ring against its schematic without wire loads, top band | 0.54 to 0.59 | | extracted and schematic |
| Drawn ring: area, DRC, LVS | 16,613 um2 (97 by 171 um), no violation, 208 devices match | zero errors, a match | layout |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples (tt, ss, ff, ss at -40 C) | 48.38 to 51.47% | 47 to 53% | schematic |
| Logic bench, RTL against the model | 26 cases, 0 failures | 0 failures, at least 8 cases | RTL in Icarus |
| Bias start-up to 90% current, ready flag (tt, ss, ff) | 0.87, 1.03, 0.72 us; 0.66, 0.72, 0.56 us | 2.56 us | schematic |

The lock rows come from the settling run, whose ring and divider are behavioural and fitted to the extracted ring at the corner, with every other block as transistors and the control logic in d_cosim. The spur, the power and the comparison with the model come from runs of 32 cycles in which every block is transistors, the extracted ring and the divider included, started in lock beside the settling run; the step response compared is the stepped run less the unstepped one. The datasheet (`doc/datasheet.rst`) gives every corner, the registers, the calibration, the layout, the standby timing, the envelope's worst cases, the tuning curves (`doc/tuning_curves.png`), the lock transient (`doc/lock_transient.png`), the phase noise by source (`doc/phase_noise.png`), the layout (`doc/vco_layout.png`) and the cost of each bench against its budget.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Magic, Icarus Verilog (13) with `vvp`, Python 3.11 with NumPy, SciPy, Matplotlib, cocotb and pytest, KLayout's Python module (`$PYTHON_EXE`) for the layout picture, and `signoff`, the sign-off command that judges every row of the specification and runs the kit's DRC, LVS and extraction. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures (about 14 minutes of CPU, three processes side by side):

    make loop

Draw the oscillator into `build/layout/vco.gds` (the benches below do it first), and draw its picture:

    make layout
    make layout-png

Run the loop model at one corner, or the logic bench:

    make bench-model CORNER=ss
    make logic

Regenerate the committed fits of tt, ss and ff, which the logic bench reads, after a change to a cell or to the characterisation:

    make -j3 fits

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit, and `signoff run signoff/vco.toml` checks the drawn ring (DRC, LVS, extraction and `drawn_fmax`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
