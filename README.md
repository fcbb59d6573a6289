# Niptac

Niptac is a dual-path integer-N ring PLL on SKY130. It multiplies a 50 MHz reference by 10 to 13 into the 500 to 650 MHz complementary transmit clock of a sensor chip's serial link, from a 1.8 V supply over -40 to 125 C. The oscillator is a five-stage current-starved ring whose stages each have two controls: the integral path sets the starving current and the proportional path sets a load capacitance, so the two loop gains are set apart from each other. A 4-bit switched MIM bank selects one of 16 bands.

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

Figures at the typical corner (tt, 1.8 V, 27 C) unless a corner is named. Every figure comes from the sign-off run of `.ci/run` on a clean clone of commit e63a59b, which ended SIGNOFF OPEN in 1,178 s on 8 cores (the run of commit d25e182 before it gave the same figures in 1,147 s). Schematic figures come from the xschem cells, model figures from the loop model fitted to the schematic's block benches at each corner, and the jitter is an estimate from the ring's impulse sensitivity function and ngspice `.noise`. Nothing is drawn or extracted yet.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Lock error, last 40 cycles, ending 105 cycles after a 2 ns reference step, N = 13 (tt, ss, ff) | 20.6, 55.8, 43.0 ps | 100 ps | schematic, settling run with a behavioural ring and divider and the logic in d_cosim |
| Lock flag at the end of the settling run | 1 at tt, ss and ff | 1 | schematic with the RTL |
| Model against the all-transistor 2 ns step: largest difference, zero crossing, overshoot (tt, ss, ff) | 2.29, 1.6, 1.76%; 0.629, 2.48, 0.398%; 7.2, 19.2, 11.1% | 20% each | model and schematic, every block as transistors |
| Reference spur at 650 MHz, settled cycles of 32 in-lock cycles (tt, ss, ff) | -65.4, -67.8, -69.6 dBc | -30 dBc | schematic, every block as transistors |
| Divide count and correction sign | 13 of 13, right sign at tt, ss and ff | | schematic, every block as transistors |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 6.04 mW | 14 mW | schematic, every block as transistors |
| Closed-loop bandwidth over the envelope (tt, ss, ff) | 1.45 to 2.51; 1.39 to 2.78; 1.30 to 2.59 MHz | 1.2 to 3 MHz | edge-by-edge model |
| Closed-loop peaking over the envelope (tt, ss, ff) | 1.21, 1.20, 1.32 dB | 1.5 dB | edge-by-edge model |
| Integrated jitter, 10 kHz to 25 MHz, worst of N = 10 and 13 (tt, ss, ff) | 7.95, 8.11, 8.67 ps | 12 ps (stretch 9 ps) | estimate from the ISF and `.noise` |
| Phase error through a -40 to 125 C ramp over 2 ms with band steps (worst corner) | 5.31 ns, no slip, no lock drop | 12 ns | model with the RTL |
| Relock after 1 ms of standby at 125 C (tt, ss, ff) | 0.4, 0.4, 0.48 us | 2 us (stretch 1 us) | model with the RTL |
| `vprop` in a band step: least K_P against K_P at `vcm` (tt, ss, ff) | 0.028, 0.028, 0.031 | at least 0.5 (project row, not met) | model |
| Oscillator lowest band over the window (worst, ff and 125 C) | 454.9 MHz | at most 470 MHz | schematic |
| Oscillator top band over the window (worst, ss and -40 C) | 766.1 MHz | at least 690 MHz | schematic |
| Largest band step, least overlap (worst) | 7.46%, 78.6% | at most 8%, at least 25% | schematic |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples (tt, ss, ff, ss at -40 C) | 48.38 to 51.47% | 47 to 53% | schematic |
| Logic bench, RTL against the model | 26 cases, 0 failures | 0 failures, at least 8 cases | RTL in Icarus |
| Bias start-up to 90% current, ready flag (tt, ss, ff) | 0.87, 1.03, 0.72 us; 0.66, 0.72, 0.56 us | 2.56 us | schematic |

The lock rows come from the settling run, whose ring and divider are behavioural and fitted to the transistor ring at the corner, with every other block as transistors and the control logic in d_cosim. The spur, the power and the comparison with the model come from runs of 32 cycles in which every block is transistors, the ring and divider included, started in lock beside the settling run; the step response compared is the stepped run less the unstepped one. The datasheet (`doc/datasheet.rst`) gives every corner, the registers, the calibration, the standby timing, the envelope's worst cases, the tuning curves (`doc/tuning_curves.png`), the lock transient (`doc/lock_transient.png`), the phase noise by source (`doc/phase_noise.png`) and the cost of each bench against its budget.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Icarus Verilog (13) with `vvp`, Python 3.11 with NumPy, SciPy, Matplotlib, cocotb and pytest, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures (about 14 minutes of CPU, three processes side by side):

    make loop

Run the loop model at one corner, or the logic bench:

    make bench-model CORNER=ss
    make logic

Regenerate the committed fits of tt, ss and ff, which the logic bench reads, after a change to a cell or to the characterisation:

    make -j3 fits

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
