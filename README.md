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

Figures at the typical corner (tt, 1.8 V, 27 C) unless a corner is named. Every figure comes from the sign-off run of `.ci/run` on a clean clone of commit 1f8a13d, which ended SIGNOFF OPEN in 2,497 s on 8 cores; the run of commit 1418ff1 gave the same figures in 2,791 s, over the 45 minutes that CI must hold. Schematic figures come from the xschem cells, model figures from the loop model fitted to the schematic's block benches at each corner, and the jitter is an estimate from the ring's impulse sensitivity function and ngspice `.noise`. Nothing is drawn or extracted yet.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Lock error, last 40 of 150 cycles after a 2 ns reference step, N = 13 (tt, ss, ff) | 24.9, 62.9, 27.5 ps | 100 ps | schematic, settling run with a behavioural ring and divider and the logic in d_cosim |
| Lock flag at the end of the settling run | 1 at tt, ss and ff | 1 | schematic with the RTL |
| Model against transistors on the 2 ns step (tt, ss, ff) | 3.8, 5.6, 3.5% | 20% | model and schematic |
| Divide count and correction sign, in-lock run | 13 of 13, right sign at tt, ss and ff | | schematic |
| Reference spur at 650 MHz | no figure: the 6-cycle in-lock run does not settle | -30 dBc | schematic |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 4.47 mW | 14 mW | schematic |
| Closed-loop bandwidth, every ratio and trim extreme (tt, ss, ff) | 1.86 to 2.44, 1.61 to 2.63, 1.79 to 2.30 MHz | 1.2 to 3 MHz | model |
| Closed-loop peaking (tt, ss, ff) | 1.05, 0.78, 1.38 dB | 1.5 dB | model |
| Integrated jitter, 10 kHz to 25 MHz (tt, ss, ff) | 10.22, 8.04, 9.38 ps | 12 ps (stretch 9 ps) | estimate from the ISF and `.noise` |
| Phase error through a -40 to 125 C ramp over 2 ms with band steps (worst corner) | 4.94 ns, no slip, no lock drop | 12 ns | model with the RTL |
| Relock after 1 ms of standby at 125 C | 0.4 us at every corner | 2 us (stretch 1 us) | model with the RTL |
| Oscillator lowest band over the window (worst, ff and 125 C) | 455.1 MHz | at most 470 MHz | schematic |
| Oscillator top band over the window (worst, ss and -40 C) | 767.9 MHz | at least 690 MHz | schematic |
| Largest band step (worst, ss and -40 C), least overlap | 7.45%, 78.6% | at most 8%, at least 25% | schematic |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples (tt, ss, ff, ss at -40 C) | 48.44 to 51.30% | 47 to 53% | schematic |
| Logic bench, RTL against the model | 24 cases, 0 failures | 0 failures, at least 8 cases | RTL in Icarus |
| `vcm` output impedance, 1 MHz to 50 MHz (worst peak, ss) | 157.9 Ohm | 200 Ohm | schematic |
| Detector `up`/`dn` overlap (least, ff) | 242 ps | at least 150 ps | schematic |
| Pump mismatch, integral and proportional, with 8 samples at tt | at most 2.15% and 3.14% | 5% and 10% | schematic |

The settling run has every block as transistors except the ring, the divider and the output buffer, which are behavioural and fitted to the transistor ring at the corner, and the control logic runs in it through d_cosim. The in-lock run has every block as transistors. The datasheet (`doc/datasheet.rst`) gives every corner, the registers, the standby timing, the tuning curves (`doc/tuning_curves.png`), the phase noise by source (`doc/phase_noise.png`) and the cost of each bench.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Icarus Verilog (13) with `vvp`, Python 3.11 with NumPy, SciPy, Matplotlib, cocotb and pytest, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures (about 16 minutes of CPU):

    make loop

Run the loop model at one corner, or the logic bench:

    make bench-model CORNER=ss
    make logic

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
