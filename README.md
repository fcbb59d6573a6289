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

The leaf cells are xschem schematics in `xschem/`, the core is hand-written SPICE in `spice/niptac_core.sp`, and the benches are in `benches/` and `niptac/`. The datasheet is `doc/datasheet.rst`.

## Results

Figures at the typical corner (tt, 1.8 V, 27 C) unless a corner is named. Every figure comes from the schematic; there is no model figure and no drawn layout yet. The `loop`, `vco` and `buffer` figures come from the sign-off run of `.ci/run` on a clean clone of commit a38eb9c, and the block figures from `make bench-NAME` (`signoff sim` at tt).

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock error, last 40 of 300 cycles of the settling run from 2 ns, N = 13 | 55.1 ps | 100 ps | schematic, behavioural ring and divider | `loop` bench, settling run, CI |
| Lock error at ss and ff | 59.0 ps, 51.2 ps | 100 ps | schematic, behavioural ring and divider | `loop` bench, settling run, CI |
| Divide count and correction sign, in-lock run | 13 of 13, right sign at tt, ss and ff | | schematic | `loop` bench, in-lock run, CI |
| Reference spur at 650 MHz | -51.7 dBc (worst -43.8 dBc at ff) | -30 dBc | schematic | `loop` bench, in-lock run, CI |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 2.78 mW | 14 mW | schematic | `loop` bench, in-lock run, CI |
| Oscillator lowest frequency over the window, 27 C | 299.0 MHz | at most 470 MHz | schematic | `vco` bench, CI |
| Oscillator highest frequency over the window, 27 C | 1199 MHz | at least 690 MHz | schematic | `vco` bench, CI |
| Least overlap of adjacent bands, 27 C | 81.0% | at least 25% | schematic | `vco` bench, CI |
| Largest band step, 27 C | 6.81% | at most 8% | schematic | `vco` bench, CI |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples | 49.13 to 50.88% (48.87 to 51.05% over tt, ss and ff) | 47 to 53% | schematic | `buffer` bench, CI |
| Detector `up`/`dn` overlap, least over a 24 ns sweep | 354 ps | at least 150 ps | schematic | `make bench-pfd` |
| Integral pump current and mismatch at `ki` = 3 | 51.4 uA, 0.65% | mismatch under 5% | schematic | `make bench-cp_int` |
| Divider, N = 10 to 13 at 300 MHz and 1.4 GHz | exact | | schematic | `make bench-div` |

The settling run has every block as transistors except the ring, the divider and the output buffer, which are behavioural and fitted to the transistor ring at the corner. The in-lock run has every block as transistors. That `.ci/run` took 1,655 s on 8 cores. The loop model is not built yet, so bandwidth, peaking, jitter, the temperature ramp and relock have no figures, and the logic is not built, so there is no lock flag. At ss and ff the oscillator misses two rows: its lowest band stays above 470 MHz at ff (475.1 MHz at 27 C, 497.4 MHz at 125 C), and its band step reaches 8.72% at ss and -40 C. The datasheet gives every corner.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures (about 15 minutes):

    make loop

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
