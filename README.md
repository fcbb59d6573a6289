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

Figures at the typical corner (tt, 1.8 V, 27 C). The source says whether a figure comes from the schematic or the model. The `loop` and `vco` figures come from the sign-off run of `.ci/run` on a clean clone, and the block figures from `make bench-NAME` (`signoff sim` at tt).

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| Lock error, last 40 cycles of the settling run from 2 ns, N = 13 | 191.8 ps (missed) | 100 ps | schematic, behavioural ring and divider | `loop` bench, settling run, commit 13df968 |
| Divide count and correction sign, in-lock run | 13 of 13, right sign | | schematic | `loop` bench, in-lock run, commit 13df968 |
| Reference spur at 650 MHz | -51.7 dBc | -30 dBc | schematic | `loop` bench, in-lock run, commit 13df968 |
| Core power at 650 MHz (outputs into `clkbuf_8` inputs) | 2.78 mW | 14 mW | schematic | `loop` bench, in-lock run, commit 13df968 |
| Oscillator lowest frequency over the window, 27 C | 299.1 MHz | at most 470 MHz | schematic | `vco` bench |
| Oscillator highest frequency over the window, 27 C | 1198 MHz | at least 690 MHz | schematic | `vco` bench |
| Least overlap of adjacent bands, 27 C | 80.95% | at least 25% | schematic | `vco` bench |
| Largest band step, 27 C | 6.87% | at most 8% | schematic | `vco` bench |
| Output duty cycle at 650 MHz, 40% and 60% input, 10 mismatch samples | 49.13 to 50.88% | 47 to 53% | schematic | `make bench-buffer` |
| Detector `up`/`dn` overlap, least over a 24 ns sweep | 354 ps | at least 150 ps | schematic | `make bench-pfd` |
| Integral pump current and mismatch at `ki` = 3 | 51.4 uA, 0.65% | mismatch under 5% | schematic | `make bench-cp_int` |
| Divider, N = 10 to 13 at 300 MHz and 1.4 GHz | exact | | schematic | `make bench-div` |

The lock error of 191.8 ps was made by a behavioural ring fitted as one straight line over the window, which ran 2.2% slow at the preset `vint`, so the loop was still walking `vint` after 150 cycles. The ring is now fitted at the preset (`doc/failures.rst`), and the whole sign-off has not been run again since that change. The loop model is not built yet, so bandwidth, peaking, jitter, the temperature ramp and relock have no figures. At ss and ff the oscillator misses two rows: its lowest band stays above 470 MHz at ff (475.3 MHz at 27 C, 497.5 MHz at 125 C), and its band step reaches 8.71% at ss and -40 C. The datasheet gives every corner.

Rows not met yet, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

The project needs these tools on the path: `ngspice` (45), `xschem`, Python 3.11 with NumPy and pytest, and `signoff`, the sign-off command that judges every row of the specification. The SKY130 PDK is taken from `$PDK_ROOT` (`/opt/pdk`).

Run the typical transistor loop and print its figures:

    make loop

Pass the tests:

    make test

`signoff run signoff/niptac.toml` runs every bench at every corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. `.ci/run` builds everything from source, runs the tests and the whole sign-off.
