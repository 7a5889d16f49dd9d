# Threshold voltage against temperature, and inv_8 leakage played back

From `knit-corners vth` with its defaults, run on 2026-12-23 on 2 cores in 3.1 s (6 ngspice runs,
none cached), ngspice 45, the tt models of `libs.tech/combined`.

The threshold is the gate voltage magnitude at which |Id| is 100 nA times W/L at |Vds| = 50 mV,
source and bulk at 0 V, from one DC sweep of the gate in 5 mV steps per device and temperature,
interpolated in log |Id| between sweep points. The fit is equation 3 of the footed-domino leakage
paper (Temperature and Process Variations Aware Dual Threshold Voltage Footed Domino Circuits
Leakage Management, section 2.1), Vt(T) = Vt(T0) + K (T/T0 - 1) with T0 at 25 C, by least squares
on -40, 0, 25, 50, 75, 85 and 125 C. 95, 105 and 115 C are held out: no fit reads them.

## Slopes against the model's own thresholds

The second simulation is the BSIM4 threshold `@m[vth]` of the same device at -40 C and 125 C. The
constant-current threshold also moves with the mobility and the subthreshold swing, so its slope
differs from the model's by a share; the study requires the ratio to lie within 0.6 to 1.6,
which a factor of 2 or a wrong sign leaves.

| Device | W, L (um) | Vt(25 C) (mV) | K (mV) | Fitted slope (mV/K) | Largest residual (mV) | Model's own slope (mV/K) | Ratio |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1, 0.15 | 696.2 | -200.1 | -0.671 | 3.30 | -0.729 | 0.92 |
| nfet_01v8_lvt | 1, 0.15 | 612.5 | -208.7 | -0.700 | 1.92 | -0.967 | 0.72 |
| pfet_01v8 | 1, 0.15 | 767.3 | -687.1 | -2.305 | 2.11 | -2.341 | 0.98 |
| pfet_01v8_lvt | 1, 0.35 | 368.2 | -528.2 | -1.772 | 2.98 | -2.070 | 0.86 |
| pfet_01v8_hvt | 1, 0.15 | 898.1 | -599.9 | -2.012 | 2.14 | -2.082 | 0.97 |

The kit has no nfet_01v8_hvt, so none is run. pfet_01v8_lvt has no model below L = 0.35 um.
For comparison only, the paper's Table 1 gives KT1 = -0.11 V for both devices at 65 nm and
-0.34 V (PMOS) and -0.37 V (NMOS) at 45 nm, with KT1L = 0; equation 3's K is
KT1 + KT1L/Leff + Vbseff KT2, for the model's own threshold rather than a constant-current one.

## The law at 105 C against the direct threshold

The slope ratio does not see an error in the law's evaluation, because the slope comes from the
fitted K. The study therefore evaluates each device's law at 105 C, which the fit does not read,
and compares it with the constant-current threshold extracted from the 105 C sweep. The two must
agree within 10 mV. A missing or non-finite 105 C threshold fails the study, and so does 105 C
among the training temperatures. The figures below are from `knit-corners vth -j 2`, with its output and
ngspice cache in a scratch folder, run on 2026-12-23 in 5.0 s (6 ngspice runs, none cached). Its fits and slopes are the same as in the table above.

| Device | Law at 105 C (mV) | Constant-current threshold at 105 C (mV) | Law less direct (mV) |
|---|---|---|---|
| nfet_01v8 | 642.51 | 643.67 | -1.16 |
| nfet_01v8_lvt | 556.47 | 557.13 | -0.66 |
| pfet_01v8 | 582.94 | 583.51 | -0.57 |
| pfet_01v8_lvt | 226.51 | 227.46 | -0.95 |
| pfet_01v8_hvt | 737.13 | 737.70 | -0.57 |

We also ran the study the same day on a copy of the source with the sign of K flipped in the
law's evaluation. The playback still passed at 0.004 of its bound, with n fitted at 0.895 in
state !A, but the comparison failed all five devices, by +106.20 mV (nfet_01v8) to +368.18 mV
(pfet_01v8).

## inv_8 at 1.8 V

I(T) = A (T/T0)^m exp(-q Vt(T) / (n k T)), with Vt(T) from the fit of the device that is off in
the state, and A, m and n fitted on the training temperatures only. The law is of subthreshold
current (the paper's equation 1), so it is fitted to, and played back against, the current
through the channels of the off devices, from the leak deck's own operating point (the drain
currents of the eight devices that the state turns off). The supplies' total adds the drain
junctions' current, which the law has no term for: about 12 pA in state A at every temperature
up to 50 C. A fit of the law to the totals, run earlier the same day, gave 1/n = -0.843 in state
A, that is no subthreshold law at all.

| State | Off | A (A) | m | n | 95 C predicted / direct (pA) | 105 C | 115 C | Worst share of 5% or 20 pA |
|---|---|---|---|---|---|---|---|---|
| !A | nfet_01v8 | 1.71e-05 | -0.097 | 1.617 | 53.55 / 53.55 | 84.77 / 84.77 | 131.04 / 131.04 | 0.000 |
| A | pfet_01v8_hvt | 8.956e-05 | -0.576 | 1.617 | 30.79 / 30.86 | 65.63 / 65.72 | 134.49 / 134.47 | 0.004 |

The worst playback error is -0.21% (state A at 95 C); the gate passed. At these currents the
20 pA floor of the bound is wider than 5% (5% of 53.55 pA is 2.7 pA), so the floor decides the
bound at every held-out point. The fit matches this closely because the kit's BSIM4 cards carry
a threshold that is linear in T/T0 (their kt1 terms) and a mobility that is a power of T.
