# Characterisation

The whole rectifier (cell `rectifier`, build/netlists/rectifier.spice) turns VIN - VREF into a current in RA, feeds the positive half into the core at BP and the negative half into the core at BN, and mirrors the sum of both cores into RB, so VOUT - VREF follows |VIN - VREF|. Each half is shifted down by its own control current (ICLP or ICLN) and clips fully once that current reaches the half's peak current. This page gives the runs that stand for the reference paper's results (the reference paper on the current-controlled-power technique, Section 4, Figures 3 and 4 and Table 1). They are schematic runs, made outside CI.

Every run uses the conditions below. The numbers on this page come from the two commands named with each figure, run on the build of this release (the class-AB conveyor of Input path), and the PNG files in doc/figures are generated files. studies/characterise.py writes them, and they change only when it runs again (Studies README, Characterisation).

| condition | value |
|---|---|
| supply | 1.8 V, IBIAS 2 uA from VDD |
| input | VIN referred to VREF through a unity VCVS, 100 mV peak |
| load | 0.5 pF on VOUT |
| trim | nominal code 12 on both halves (build/netlists/trim_code.param) |
| corner | tt 27 C, and for the clip transfer also ss 125 C and ff -40 C |
| sine runs | 1000 points a period, measured over the last period after at least 30 us |

## Full-wave output at 100 kHz

![100 mV, 100 kHz, control currents at zero, tt](figures/transient_100khz.png)

Made by `.venv/bin/python studies/characterise.py transient` (49 s with three runs at once).

| figure | value |
|---|---|
| peak of the positive half | 99.86 mV |
| peak of the negative half | 99.00 mV |
| mean | 63.62 mV (ideal 63.66 mV, -0.1%) |
| ripple (peak to peak over a period) | 97.18 mV |
| lowest output | 2.68 mV |
| largest VIN - A | 5.4 mV |
| mean supply current | 134.6 uA |
| DC output at VREF, +100 mV and -100 mV | 0.44 mV, 99.87 mV and 99.01 mV |

The peaks match the DC transfer within 0.01 mV and the mean is within 0.1% of the ideal one, so at 100 kHz the conveyor hands the drive from M2 to M3 without the stall at the crossings that the class-AB path had (8.5% of the mean lost there). Node A lags VIN by at most 5.4 mV. The output never returns to VREF. It bottoms out 2.68 mV above it at each crossing, against 0.44 mV at VREF in DC. The negative half is 0.9% lower than the positive one at DC and at 100 kHz, the untrimmed asymmetry at the nominal code, which the gain trim is meant to remove.

The reference paper reports an amplitude error of almost zero for its Figure 3, after compensating RB against RA. Our copy of the paper holds only the figure's caption, so the shape can't be compared.

## 1 MHz and independent clipping of the halves

![100 mV, 1 MHz, tt, control currents at zero and at 1 and 3.5 uA](figures/transient_1mhz.png)

Made by `.venv/bin/python studies/characterise.py transient`.

The reference paper's Figure 4 runs 100 mV at 1 MHz with 1 uA on the positive half and 3.5 uA on the negative half. Its full clip is 5.5 uA (Table 1), which puts its RA near 18 kOhm. Our RA is 5.0 kOhm at tt, and the engine's full clip is 21.43 uA, so the paper's currents correspond to 3.90 times as much in our design (3.90 uA and 13.64 uA). We ran both the paper's own currents and the scaled ones. As for Figure 3, our copy of the paper holds only the caption of Figure 4.

| run | ICLP | ICLN | positive peak | negative peak | mean | supply |
|---|---|---|---|---|---|---|
| 1 MHz | 0 | 0 | 99.37 mV | 100.43 mV | 62.10 mV (-2.5%) | 128.0 uA |
| 1 MHz, the paper's currents | 1 uA | 3.5 uA | 94.28 mV | 82.48 mV | 51.60 mV | 131.5 uA |
| 100 kHz, the paper's currents scaled | 3.90 uA | 13.64 uA | 80.31 mV | 31.67 mV | 28.33 mV | 150.0 uA |

At 1 MHz the rectifier keeps its peaks and loses 2.5% of its mean, with node A up to 36 mV behind VIN. The paper's own currents, about a quarter of the scaled ones, shift the positive half by 5.1 mV and the negative half by 18 mV.

![100 mV, 100 kHz, tt, 3.90 uA on the positive half and 13.64 uA on the negative half](figures/transient_clip_100khz.png)

Made by `.venv/bin/python studies/characterise.py transient`.

At 100 kHz the scaled currents show what the paper's Figure 4 shows, each half shifted down by its own current. The peaks of 80.3 mV and 31.7 mV compare with 81.7 mV and 33.4 mV in the paper's Table 1 at 1 uA and 3.5 uA. With these currents the output dips 0.34 mV below VREF as each half starts.

## Clip transfer

![Clip transfer at tt, ss 125 C and ff -40 C](figures/clip_transfer.png)

Made by `.venv/bin/python studies/characterise.py clip` (194 s with four runs at once).

Both control currents are set equal and swept from zero to 1.25 times the engine's full-clip current of the corner, in 110 steps, with the input held at VREF + 100 mV (positive half) and at VREF - 100 mV (negative half). The table's rows are the paper's Table 1 currents times the same scale, so a row lands on the same share of the full clip at every corner. Each row was also run as a 100 kHz sine, whose peaks are given per half. The results at tt are:

| paper's current | paper's output | ICLP = ICLN | DC, +100 mV | DC, -100 mV | 100 kHz, positive peak | 100 kHz, negative peak |
|---|---|---|---|---|---|---|
| 0 | 100 mV | 0 | 99.87 mV | 99.01 mV | 99.86 mV | 99.00 mV |
| 0.5 uA | 91.0 mV | 1.95 uA | 90.00 mV | 89.14 mV | 90.00 mV | 89.13 mV |
| 1.0 uA | 81.7 mV | 3.90 uA | 80.32 mV | 79.45 mV | 80.31 mV | 79.45 mV |
| 1.5 uA | 72.3 mV | 5.84 uA | 70.70 mV | 69.83 mV | 70.70 mV | 69.83 mV |
| 2.0 uA | 62.8 mV | 7.79 uA | 61.13 mV | 60.25 mV | 61.12 mV | 60.25 mV |
| 2.5 uA | 53.1 mV | 9.74 uA | 51.58 mV | 50.70 mV | 51.58 mV | 50.70 mV |
| 3.0 uA | 43.3 mV | 11.69 uA | 42.07 mV | 41.18 mV | 42.06 mV | 41.17 mV |
| 3.5 uA | 33.4 mV | 13.64 uA | 32.57 mV | 31.68 mV | 32.56 mV | 31.67 mV |
| 4.0 uA | 23.4 mV | 15.58 uA | 23.11 mV | 22.22 mV | 23.09 mV | 22.19 mV |
| 4.5 uA | 13.5 mV | 17.53 uA | 13.71 mV | 12.81 mV | 13.65 mV | 12.74 mV |
| 5.0 uA | 1.9 mV | 19.48 uA | 4.51 mV | 3.65 mV | 3.31 mV | 2.22 mV |
| 5.5 uA | 0 | 21.43 uA | 0.02 mV | 0.02 mV | 0.02 mV | 0.02 mV |

The specification asks that the clip transfer fall monotonically to zero as the control current rises. It does at every corner that was run, on both halves. The full clip below is the current at which the DC output falls to 1% of its unclipped value, and the residual is the output at the end of the sweep over the unclipped output. A half counts as monotonic to zero when no step of its sweep rises and its residual lies between zero and 1%.

| corner | half | unclipped (DC) | rising steps of 110 | full clip | engine's full clip | residual | monotonic to zero |
|---|---|---|---|---|---|---|---|
| tt 27 C | positive | 99.87 mV | 0 | 20.33 uA | 21.43 uA | 0.017% | yes |
| tt 27 C | negative | 99.01 mV | 0 | 20.14 uA | 21.21 uA | 0.017% | yes |
| ss 125 C | positive | 101.58 mV | 0 | 15.27 uA | 16.33 uA | 0.038% | yes |
| ss 125 C | negative | 100.28 mV | 0 | 15.06 uA | 16.10 uA | 0.039% | yes |
| ff -40 C | positive | 98.52 mV | 0 | 27.23 uA | 28.55 uA | 0.006% | yes |
| ff -40 C | negative | 97.35 mV | 0 | 26.88 uA | 28.25 uA | 0.006% | yes |

No step of any sweep rises, and every residual is above VREF. The 100 kHz peaks fall monotonically too at the 12 rows of each corner. The corners tt -40 C, tt 125 C, ss -40 C and ff 125 C were not run. The simulated full clip lies 4.6 to 6.5% under the engine's prediction. The negative half sits 0.86 mV under the positive one at tt, 1.30 mV at ss 125 C and 1.17 mV at ff -40 C.

The transfer is close to linear. At tt it falls by 9.2 to 9.9 mV a row, and the paper's by 9.0 to 10.0 mV up to 4.5 uA. In the last row before full clip the 100 kHz peak falls below the DC value (3.31 against 4.51 mV at tt, 1.23 against 3.13 mV at ss 125 C). We expect this is the charge of the diode node, which a core must lift from the catch level before it conducts, and which counts once the core conducts only briefly near the peak. The paper's transfer reaches 1.9 mV at 5 uA, so it clips fully near 5.1 uA, about 93% of the last current in its table. Ours falls to 1% at 93 to 95% of the engine's full clip.

## Against the paper

The paper's design runs in a 0.5 um process on a split supply of 1.2 V (VDD = -VSS), with an input follower of four matched devices (M1 to M4) and parasitics extracted from its layout, so only the shape of its results can be compared. The clip transfer and the independent control of the halves match it closely once the currents are scaled to our RA. The full-wave output keeps its mean within 0.1% at 100 kHz and 2.5% at 1 MHz, while the paper reports 30 MHz of bandwidth for its own circuit and our bandwidth row measures 3.4 to 4.5 MHz.

Our copy of the paper lost some decimal points in Table 1. We read its output column as 100, 91, 81.7, 72.3, 62.8, 53.1, 43.3, 33.4, 23.4, 13.5, 1.9 and 0 mV, in steps of 0.5 uA.
