# Characterisation

The whole rectifier (cell `rectifier`, build/netlists/rectifier.spice) turns VIN - VREF into a current in RA, feeds the positive half into the core at BP and the negative half into the core at BN, and mirrors the sum of both cores into RB, so VOUT - VREF follows |VIN - VREF|. Each half is shifted down by its own control current (ICLP or ICLN) and clips fully once that current reaches the half's peak current. This page gives the runs that stand for the reference paper's results (the reference paper on the current-controlled-power technique, Section 4, Figures 3 and 4 and Table 1). They are schematic runs, made outside CI.

The figures and plots on this page were made on the class-AB input path of the previous release (commit ea66f94). The conveyor that replaced it (Input path) has not been characterised yet, so they describe that path and not the one that `make` draws now. Every run uses the conditions below. The numbers on this page come from the two commands named with each figure, run on that release's build, and the PNG files in doc/figures are generated files. studies/characterise.py writes them, and they change only when it runs again (Studies README, Characterisation).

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

Made by `.venv/bin/python studies/characterise.py transient`.

| figure | value |
|---|---|
| peak of the positive half | 99.31 mV |
| peak of the negative half | 97.54 mV |
| mean | 58.23 mV (ideal 63.66 mV, -8.5%) |
| ripple (peak to peak over a period) | 99.65 mV |
| lowest output | -0.34 mV |
| largest VIN - A | 60.4 mV |
| mean supply current | 100.7 uA |
| DC output at VREF, +100 mV and -100 mV | 0.55 mV, 99.32 mV and 97.55 mV |

The peaks match the DC transfer within 0.01 mV, so at 100 kHz each half reaches its full amplitude. The mean is 8.5% low because the output does not start at the zero crossing. Node A crosses VREF about 1 us after VIN does and then catches up with VIN in a step. The largest VIN - A (60 mV) is what VIN reaches 1 us after a crossing. A run of the same deck that also saved X, Y and the drive currents (at tt, not kept) shows why. A still lags VIN by 15 mV at the crossing. M2 then turns off, and M3 carries 2.5 uA only 1 us after the crossing, once X and Y have slewed about 0.3 V on the OTA's current to hand the drive over from M2 to M3 (or back). This is the slow loop at VREF that the input path's own sine study shows at 10 mV (design review, row 29). Note that the output also dips 0.34 mV below VREF just before each half starts, although the DC output never falls below VREF.

The negative half is 1.8% lower than the positive one at DC and at 100 kHz. This is the untrimmed asymmetry at the nominal code, which the gain trim is meant to remove. The 0.55 mV at VREF is about 0.12 uA through RB (4.6 kOhm at tt in the engine's sizes). The paper's control currents at 1 MHz leave only 0.02 mV (below), so that current enters at BP or BN, ahead of the clip copies.

The reference paper reports an amplitude error of almost zero for its Figure 3, after compensating RB against RA. Our copy of the paper holds only the figure's caption, so the shape can't be compared. Our peaks are within 2.5% before trim, but the mean is not, because of the stall at the crossings.

## 1 MHz and independent clipping of the halves

![100 mV, 1 MHz, tt, control currents at zero and at 1 and 3.5 uA](figures/transient_1mhz.png)

Made by `.venv/bin/python studies/characterise.py transient`.

The reference paper's Figure 4 runs 100 mV at 1 MHz with 1 uA on the positive half and 3.5 uA on the negative half. Its full clip is 5.5 uA (Table 1), which puts its RA near 18 kOhm. Our RA is 5.0 kOhm at tt, and the engine's full clip is 20.8 uA, so the paper's currents correspond to 3.78 times as much in our design (3.78 uA and 13.24 uA). We ran both the paper's own currents and the scaled ones. As for Figure 3, our copy of the paper holds only the caption of Figure 4.

| run | ICLP | ICLN | positive peak | negative peak | mean | supply |
|---|---|---|---|---|---|---|
| 1 MHz | 0 | 0 | 3.69 mV | 3.69 mV | 2.72 mV (-95.7%) | 59.2 uA |
| 1 MHz, the paper's currents | 1 uA | 3.5 uA | 0.02 mV | 0.02 mV | 0.02 mV | 66.6 uA |
| 100 kHz, the paper's currents scaled | 3.78 uA | 13.24 uA | 80.26 mV | 32.23 mV | 27.05 mV | 117.4 uA |

At 1 MHz the rectifier does not work. Node A moves only about 13 mV either side of VREF and lags VIN by nearly half a period (VIN - A reaches 114 mV), because the follower's drive nodes X and Y slew on the OTA's current into the 2 pF compensation capacitors and the drive gates (design review, row 28). The 3.7 mV peak is 0.8 uA in RB, so the paper's 1 uA and 3.5 uA clip both halves fully and leave 0.02 mV. With them the supply current rises by 7.4 uA, of which 4.5 uA is the control current itself.

![100 mV, 100 kHz, tt, 3.78 uA on the positive half and 13.24 uA on the negative half](figures/transient_clip_100khz.png)

Made by `.venv/bin/python studies/characterise.py transient`.

At 100 kHz the scaled currents show what the paper's Figure 4 shows, each half shifted down by its own current. The peaks of 80.3 mV and 32.2 mV compare with 81.7 mV and 33.4 mV in the paper's Table 1 at 1 uA and 3.5 uA. With these currents the output dips 1.4 mV below VREF as each half starts.

## Clip transfer

![Clip transfer at tt, ss 125 C and ff -40 C](figures/clip_transfer.png)

Made by `.venv/bin/python studies/characterise.py clip`.

Both control currents are set equal and swept from zero to 1.25 times the engine's full-clip current of the corner, in 110 steps, with the input held at VREF + 100 mV (positive half) and at VREF - 100 mV (negative half). The table's rows are the paper's Table 1 currents times the same scale, so a row lands on the same share of the full clip at every corner. Each row was also run as a 100 kHz sine, whose peaks are given per half. The results at tt are:

| paper's current | paper's output | ICLP = ICLN | DC, +100 mV | DC, -100 mV | 100 kHz, positive peak | 100 kHz, negative peak |
|---|---|---|---|---|---|---|
| 0 | 100 mV | 0 | 99.32 mV | 97.55 mV | 99.31 mV | 97.54 mV |
| 0.5 uA | 91.0 mV | 1.89 uA | 89.70 mV | 87.93 mV | 89.66 mV | 87.93 mV |
| 1.0 uA | 81.7 mV | 3.78 uA | 80.30 mV | 78.54 mV | 80.26 mV | 78.54 mV |
| 1.5 uA | 72.3 mV | 5.67 uA | 70.98 mV | 69.21 mV | 70.94 mV | 69.21 mV |
| 2.0 uA | 62.8 mV | 7.56 uA | 61.69 mV | 59.93 mV | 61.65 mV | 59.92 mV |
| 2.5 uA | 53.1 mV | 9.46 uA | 52.44 mV | 50.67 mV | 52.39 mV | 50.67 mV |
| 3.0 uA | 43.3 mV | 11.35 uA | 43.21 mV | 41.45 mV | 43.16 mV | 41.44 mV |
| 3.5 uA | 33.4 mV | 13.24 uA | 34.01 mV | 32.24 mV | 33.96 mV | 32.23 mV |
| 4.0 uA | 23.4 mV | 15.13 uA | 24.84 mV | 23.07 mV | 24.78 mV | 23.05 mV |
| 4.5 uA | 13.5 mV | 17.02 uA | 15.72 mV | 13.97 mV | 15.64 mV | 13.91 mV |
| 5.0 uA | 1.9 mV | 18.91 uA | 6.74 mV | 5.05 mV | 6.15 mV | 4.08 mV |
| 5.5 uA | 0 | 20.80 uA | 0.05 mV | 0.02 mV | 0.02 mV | 0.02 mV |

The specification asks that the clip transfer fall monotonically to zero as the control current rises. It does at every corner that was run, on both halves. The full clip below is the current at which the DC output falls to 1% of its unclipped value, and the residual is the output at the end of the sweep over the unclipped output. A half counts as monotonic to zero when no step of its sweep rises and its residual lies between zero and 1%.

| corner | half | unclipped (DC) | rising steps of 110 | full clip | engine's full clip | residual | monotonic to zero |
|---|---|---|---|---|---|---|---|
| tt 27 C | positive | 99.32 mV | 0 | 20.26 uA | 20.80 uA | 0.018% | yes |
| tt 27 C | negative | 97.55 mV | 0 | 19.90 uA | 20.39 uA | 0.018% | yes |
| ss 125 C | positive | 100.46 mV | 0 | 15.13 uA | 15.75 uA | 0.039% | yes |
| ss 125 C | negative | 100.32 mV | 0 | 15.12 uA | 15.71 uA | 0.039% | yes |
| ff -40 C | positive | 98.19 mV | 0 | 27.20 uA | 27.86 uA | 0.006% | yes |
| ff -40 C | negative | 95.21 mV | 0 | 26.37 uA | 26.97 uA | 0.006% | yes |

No step of any sweep rises, and every residual is above VREF. The 100 kHz peaks fall monotonically too at the 12 rows of each corner. The corners tt -40 C, tt 125 C, ss -40 C and ff 125 C were not run. The simulated full clip lies 2.2 to 3.9% under the engine's prediction. The negative half sits 1.8 mV under the positive one at tt and 3.0 mV at ff -40 C, but only 0.1 mV at ss 125 C, and the gap hardly changes down to the last row before full clip (1.69 to 1.77 mV at tt).

The transfer is close to linear. At tt it falls by 9.0 to 9.6 mV a row, and the paper's by 9.0 to 10.0 mV up to 4.5 uA. In the last row before full clip the 100 kHz peak falls below the DC value (6.15 against 6.74 mV at tt, 3.80 against 5.41 mV at ss 125 C). We expect this is the charge of the diode node, which a core must lift from the catch level before it conducts, and which counts once the core conducts only briefly near the peak. The paper's transfer reaches 1.9 mV at 5 uA, so it clips fully near 5.1 uA, about 93% of the last current in its table. Ours falls to 1% at 96 to 98% of the engine's full clip.

## Against the paper

The paper's design runs in a 0.5 um process on a split supply of 1.2 V (VDD = -VSS), with an input follower of four matched devices (M1 to M4) and parasitics extracted from its layout, so only the shape of its results can be compared. The clip transfer and the independent control of the halves match it closely once the currents are scaled to our RA. The full-wave output at 100 kHz keeps its peaks but loses 8.5% of its mean at the crossings, and at 1 MHz our class-AB follower no longer follows VIN, while the paper reports 30 MHz of bandwidth for its own circuit.

Our copy of the paper lost some decimal points in Table 1. We read its output column as 100, 91, 81.7, 72.3, 62.8, 53.1, 43.3, 33.4, 23.4, 13.5, 1.9 and 0 mV, in steps of 0.5 uA.
