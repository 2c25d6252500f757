# Mismatch study

The study measures how far two equal transistors differ on the kit's Monte Carlo models, before any unit source is sized from it. It repeats the method of the reference thesis (Characterization of MOS Transistor Mismatch for Analog Design, section 2.4): the spread of the current difference of many pairs is taken over the gate voltage and fitted with a model of threshold and current-factor mismatch. The same pairs are also read the naive way, by extracting each device's threshold and current factor on its own. From the fits it then takes the area law and its departures at small sizes, a table of the kit's mismatch coefficients, and the link between the spread of one unit source and the INL yield of dac8.

## The kit's two mismatch models

The kit ships two model sets, and each has a `sky130.lib.spice` with a section `tt_mm`. Every result below is read against what these files draw.

| Model set | Library | Drawn for each device | Used by |
|---|---|---|---|
| continuous | `libs.tech/combined/sky130.lib.spice` | one threshold shift (delvto), nothing else | signoff, the kit's xschem setup and this project's benches |
| micro-binned | `libs.tech/ngspice/sky130.lib.spice` | independent shifts of vth0, toxe and voff (nfet), or of vth0, toxe and nfactor (pfet), in every bin | nothing in this project but the study |

On the continuous models the shift of one device is

    nfet_01v8: 3.356 mV um / sqrt(W L mult) x (0.008 x 8/L + 0.992) (0.035 x 7/W + 0.965) (0.001 x 56/(W L) + 0.999)
    pfet_01v8: 5.856 mV um / sqrt(W L mult)

with W and L in um. The nfet's width and length factors grow at small W and L, while the pfet follows the area law. The current-factor and oxide terms of the delvto line are commented out in the kit, so these models hold no current-factor mismatch of their own. A pair differs by sqrt(2) times the shift of one device, which gives 3.958 mV for an nfet pair of W 2 um, L 1 um and 5.856 mV for a pfet pair of the same size.

On the micro-binned models every bin draws its own terms, each over sqrt(W L mult):

| Device | Bins | vth0 (mV um) | toxe (relative, um) | Other |
|---|---|---|---|---|
| nfet_01v8 | most | 3.356 | 3.443e-3 | voff 7 mV um |
| nfet_01v8 | L 4 to 8 um with W of 7 um or more, or W of 0.52 um or less | 7.356 | 3.443e-3 | voff 7 mV um |
| pfet_01v8 | L 0.5 um or more | 5.856 | 4.443e-3 | nfactor 0.1 um |
| pfet_01v8 | L under 0.5 um | 7.356 | 6.443e-3 | nfactor 0.1 um |

The toxe shift moves the current factor (beta is inversely proportional to the oxide thickness), so these models hold a genuine current-factor term. The voff and nfactor shifts act in weak inversion only.

## The current-mismatch model

For two devices of a pair, dI/I = dbeta/beta - (gm/I) dVT to first order, so

    sigma^2(dI/I) = sigma^2(dbeta/beta) + (gm/I)^2 sigma^2(dVT) - 2 rho (gm/I) sigma(dVT) sigma(dbeta/beta)

where rho is the correlation of dbeta/beta with dVT, and gm/I is that of the nominal device. The stored copy of the thesis holds only its front matter, so the model is derived here from the first-order difference above, and `tests/test_study.py` checks that the fit recovers known terms from synthetic curves, with rho at both bounds. A threshold term alone gives a curve that follows gm/I. A current-factor term sets a floor that shows in strong inversion, where gm/I is small.

On the continuous models a current-factor term can only come from the threshold shift itself. BSIM4 degrades the mobility with the vertical field, which it computes from Vgsteff + 2 Vth, so a device with a higher threshold also has a lower mobility. The study calls the fitted current-factor term on these models a threshold-coupled term. Its effect grows with VGS, which a constant sigma(dbeta/beta) can't express, so the fit returns it with a rho near 0 rather than near -1, and the fit alone can't tell it from a genuine term. The naive method can, because one random variable then drives both of its differences, which come out correlated near -1.

## Simulation

Each deck holds 1000 pairs of one geometry, 2000 devices, and every device draws its own shift. Devices 2k-1 and 2k form pair k. Each drain has its own 0 V source, which reads its current, and all gates, sources and bodies are shared. A 2001st device has mult of 1e12, which scales its shift by 1e-6, so it stands in for the nominal device and gives gm/I (ngspice's gm over its current). One DC sweep takes VGS from 0.3 V to 1.8 V in 20 mV steps at VDS of 0.1 V and 1.2 V. The pfet is driven with negative gate and drain voltages, and magnitudes are used. Sources and bodies are at 0 V, the temperature is 27 C, and the devices have no drain or source area. gmin, which ngspice places across every junction, is cut from 1e-12 S to 1e-15 S, because at VDS 1.2 V the default adds 1.2 pA to each drain, more than a pfet carries below |VGS| of 0.45 V. Even so the pfet's curve falls below |VGS| of 0.35 V, where it carries about 20 fA and part of that draws no mismatch.

| Item | Value |
|---|---|
| Widths (um) | 0.42, 1, 2, 5, 10 |
| Lengths (um) | 0.15, 0.5, 1, 2, 4, 8 |
| Geometries | 30 for each device type, on each model set (120 decks) |
| Pairs | 1000 for each geometry |
| Seeds | fixed for each deck: 1 to 60 on the continuous models and 101 to 160 on the micro-binned ones, in the order nfet then pfet, W, then L |
| Section | tt_mm of each model set, the whole library |

A sigma from 1000 pairs carries a relative standard error of 1 / sqrt(2 x 999), 2.24 %, which is the same at every point of the sweep. The sigma of each point is sigma(dI/I) = std((I1 - I2) / ((I1 + I2) / 2)) over the pairs.

## Fit

The model is fitted to sigma(dI/I) against gm/I of the nominal device, with relative residuals, sigma(dVT) and sigma(dbeta/beta) held at zero or above and rho within [-1, 1]. At the first start of the range it tries six starting points (rho of -0.9, 0 and 0.9, each with two current-factor terms) and keeps the best, and each later start begins from the result before it and from one guess at rho of 0.

The range of the fit is chosen where the curve follows the model. It starts at the lowest VGS from which the fitted model lies within three standard errors (6.7 % for 1000 pairs) of every point up to 1.8 V, and it holds 26 points (0.5 V) or more. Where no start meets that, the best start is kept and marked (*) in the tables. The tables give the start and the worst residual in the range (misfit).

## Naive method

Each device's VT and beta are extracted on their own from its curve at VDS 0.1 V by the maximum-slope method. gm is taken by central differences, and the peak is placed by a parabola through the largest gm and its two neighbours. Then VT = V - I/gm - VDS/2 at the peak and beta = gm/VDS. Over the pairs the study takes sigma(dVT), sigma(dbeta/beta) and their correlation rho, and puts them into the same model to predict the curve. The tables give the worst deviation of that prediction from the simulated curve over the fit's range (naive misfit).

On the continuous models any naive beta spread comes from the threshold shift, through the mobility, or from the extraction. On the micro-binned models it is set against the toxe term.

## Results

The figures in this section come from the tables of `make -j6 mc` run on 2026-12-21 (`study/results/`), fitted by `make study` on the same day. The plots in `doc/study/` show sigma(dI/I) against |VGS| for four geometries on both model sets, with the fit at both drain voltages and the naive prediction at VDS 0.1 V.

![nfet_01v8, W 2 um, L 1 um](study/nfet_w2_l1.png)

On the continuous models the model follows the simulated curve over the whole sweep at every geometry but the smallest nfet, and the fitted sigma(dVT) agrees with the kit's own prediction. Over the 30 nfet geometries at VDS 0.1 V it lies between 0.932 and 1.028 times the prediction (median 0.988), and only W 1 um, L 0.15 um lies more than three standard errors away. The pfet lies between 0.949 and 1.034 (median 0.988). At VDS 1.2 V the figures agree with those at 0.1 V within 2 % at 59 of the 60 geometries.

![nfet_01v8, W 0.42 um, L 0.15 um](study/nfet_w0.42_l0.15.png)

The smallest nfet (W 0.42 um, L 0.15 um) draws a threshold difference of 78 mV for a pair, and in weak inversion (gm/I) x sigma(dVT) approaches 2. The first-order model can't hold there, because the current of a device grows exponentially with its shift, so its fit starts at 0.90 V (0.86 V at VDS 1.2 V).

The fit also returns a threshold-coupled term, 0.394 % for the nfet of W 2 um, L 1 um at VDS 0.1 V, with rho of +0.00. It is larger at VDS 1.2 V at 53 of the 60 geometries. The naive method on the same pairs gives a correlation of 0.93 or more in magnitude at 59 of the 60 geometries, which shows that one random variable drives both differences. It is -1 for most, and +1 for the pfets of L 0.15 um, whose gm peak rises with the threshold. At the nfet of W 5 um, L 0.15 um the gm peak does not move with the shift, so the beta difference nearly vanishes (0.015 %) and the correlation with it (-0.02). The naive beta spread is taken at the peak of gm, where the coupling is weaker than in strong inversion, so it is four times smaller than the fitted term (0.096 % at W 2 um, L 1 um). The naive prediction therefore misses the simulated curve in strong inversion, by a median of 25 % at the worst point for the nfet and 4 % for the pfet. The naive sigma(dVT) agrees with the fit within a few per cent (median -1.6 %, at most 12 %).

![pfet_01v8, W 2 um, L 1 um](study/pfet_w2_l1.png)

On the micro-binned models the voff shift of the nfet adds to the spread in weak inversion, which the model does not hold, so the nfet's fit starts between 0.64 V and 0.94 V. The pfet draws nfactor instead, and its fit starts between 0.30 V and 0.56 V. In that range the fit finds the genuine current-factor term. For the nfet the toxe shift predicts sqrt(2) x 3.443e-3 / sqrt(W L) for a pair, and the fitted term at VDS 0.1 V lies between 0.92 and 1.14 times that at 28 of the 30 geometries. The two others, W 0.42 um and W 10 um at L 4 um, lie in the bins whose vth0 slope is 7.356 mV um, where the larger shift adds its own coupled term (2.03 and 2.14 times). The naive method agrees that the term is genuine. Its correlation lies between -0.50 and +0.67 for the nfet, far from -1, because toxe and vth0 are drawn apart. Its beta spread, though, is a median 3.2 times the toxe term, so its prediction misses the nfet's curve by a median of 90 % at the worst point of the fit's range.

![nfet_01v8, W 10 um, L 4 um](study/nfet_w10_l4.png)

The bins of 7.356 mV um show in sigma(dVT) itself. The nfet of W 10 um gives 1.881 mV at L 4 um and 0.634 mV at L 8 um on the micro-binned models, against 0.752 and 0.516 mV on the continuous ones. The section Area law below names them among the departures.

The pfet of W 0.42 um, L 8 um still gains slope at 1.8 V at VDS 0.1 V, and so do the micro-binned pfets of W 0.42 um at L 2, 4 and 8 um. The naive method then takes every device's peak at the last point, which the tables mark.

## Area law

The area law sigma(dVT) = A_VT / sqrt(W L) is fitted to the fitted sigma(dVT) of each geometry at VDS 0.1 V, over W of 2 um and more and L of 1 um and more, for each device on each model set. The fit of part 1 gives no standard error of its own, so each geometry's figure carries the error of a sigma from its pair count, 1 / sqrt(2 x 999) = 2.24 % for 1000 pairs. The fit weighs every geometry with that relative error, and its standard error follows from them. Each geometry's ratio to the law carries the same 2.24 %, and a ratio more than three errors from 1 (6.7 %) is named as a departure.

On the continuous models, each ratio is set beside the ratio that the kit's own formula gives, with the nfet's width and length factor (section The kit's two mismatch models). A departure lies within three errors of that figure where the factor explains it. On the micro-binned models, the study reads every bin's bounds and its vth0 slope from the kit's model files (`sky130_fd_pr__nfet_01v8__tt.pm3.spice` and the mismatch file beside it, and the same for the pfet), names the bins of the study's geometries whose slope is not the device's own, and sets those geometries aside from the fit. The last line of each device gives the smallest corners from which the law holds within three errors at every geometry at or above both W and L.

The figures below come from `make study-doc` on 2026-12-21, from the tables of `make mc` of the same day, and `make study` repeats them.

![Area law on both model sets](study/area_law.png)

On the continuous models the pfet follows the area law at every geometry, down to W 0.42 um and L 0.15 um, with A_VT of 8.239 mV um for a pair against 8.282 from the kit's slope (-0.5 %). The nfet follows no single law within three errors. Over the fit's range its width and length factor runs from 0.99 to 1.18, so the plain fit gives 4.952 mV um, 4.3 % above the kit's 4.746, and W 2 um at L 1 and 2 um and W 10 um, L 8 um depart from it. Each departure but one lies within three errors of the kit's formula. With the factor on every geometry the fit gives 4.699 mV um, 1.0 % under the kit's slope. The one departure that the formula does not explain is W 1 um, L 0.15 um, at 2.103 times the law against 2.258 from the formula.

On the micro-binned models the nfet's A_VT is 5.634 mV um, 19 % above its vth0 slope of 3.356 mV um for one device (4.746 for a pair). Its fit starts at 0.64 to 0.94 V. The study has not split the terms there, and the likely cause is the model's voff shift of 7 mV um, which the fit's model does not hold. The bins of 7.356 mV um hold W 0.42 um and W 10 um at L 4 um, at 2.101 and 2.111 times the law. W 5 um, L 1 um (0.929) and W 1 um, L 1 um (0.918) depart without a bin of their own slope. The pfet's A_VT is 9.077 mV um, 9.6 % above its vth0 slope, and its bins of L 0.15 to 0.5 um draw 7.356 mV um, so the five geometries at L 0.15 um lie 1.19 to 1.44 times above the law.

<!-- begin area law: written by study/study.py doc, do not edit -->

| Device | Models | A_VT of a pair (mV um) | Standard error (mV um) | Geometries fitted | One device (mV um) |
|---|---|---|---|---|---|
| nfet_01v8 | continuous | 4.952 | 0.032 | 12 | 3.501 |
| pfet_01v8 | continuous | 8.239 | 0.053 | 12 | 5.826 |
| nfet_01v8 | binned | 5.634 | 0.038 | 11 | 3.984 |
| pfet_01v8 | binned | 9.077 | 0.059 | 12 | 6.418 |

sky130_fd_pr__nfet_01v8, continuous models: sigma(dVT) over the area law, each with an error of 2.24 % (* more than three errors from 1):

| W (um) | L 0.15 | L 0.5 | L 1 | L 2 | L 4 | L 8 |
|---|---|---|---|---|---|---|
| 0.42 | 3.894 * | 2.008 * | 1.724 * | 1.601 * | 1.532 * | 1.508 * |
| 1 | 2.103 * | 1.413 * | 1.254 * | 1.203 * | 1.166 * | 1.184 * |
| 2 | 1.721 * | 1.185 * | 1.138 * | 1.071 * | 1.035 | 1.037 |
| 5 | 1.513 * | 1.106 * | 1.021 | 0.955 | 0.992 | 0.979 |
| 10 | 1.433 * | 1.065 | 1.018 | 0.935 | 0.960 | 0.932 * |

3 of the geometries in the fit's range depart and 17 below it.

The same geometries over the kit's own formula with its width and length factor, which is what they would be if the factor alone made the departure (* more than three errors from the simulated ratio):

| W (um) | L 0.15 | L 0.5 | L 1 | L 2 | L 4 | L 8 |
|---|---|---|---|---|---|---|
| 0.42 | 3.975 | 2.104 | 1.774 | 1.619 | 1.544 | 1.507 |
| 1 | 2.258 * | 1.443 | 1.292 | 1.220 | 1.184 | 1.167 |
| 2 | 1.753 | 1.232 | 1.130 | 1.081 | 1.057 | 1.045 |
| 5 | 1.480 | 1.112 | 1.037 | 1.000 | 0.981 | 0.972 |
| 10 | 1.394 | 1.073 | 1.006 | 0.973 | 0.956 | 0.948 |

Fitted with that factor on every geometry of the range, A_VT of a pair is 4.699 +- 0.030 mV um, and the kit's formula holds within three errors from W 0.42 um, L 0.5 um and W 2 um, L 0.15 um up.

Departures that the kit's formula does not explain: W 1 um, L 0.15 um (2.103 against 2.258 from the kit's formula).

The area law holds within three errors at every geometry from none up.

sky130_fd_pr__pfet_01v8, continuous models: sigma(dVT) over the area law, each with an error of 2.24 % (* more than three errors from 1):

| W (um) | L 0.15 | L 0.5 | L 1 | L 2 | L 4 | L 8 |
|---|---|---|---|---|---|---|
| 0.42 | 0.954 | 0.983 | 0.959 | 1.033 | 0.985 | 1.022 |
| 1 | 1.004 | 0.973 | 0.962 | 1.012 | 0.975 | 0.995 |
| 2 | 0.983 | 1.003 | 1.002 | 0.975 | 1.031 | 1.000 |
| 5 | 0.995 | 0.987 | 1.021 | 1.040 | 0.990 | 0.990 |
| 10 | 0.992 | 1.032 | 1.000 | 0.977 | 0.982 | 1.002 |

0 of the geometries in the fit's range depart and 0 below it.

The kit's formula gives 1.005 at every geometry, because this shift has no width or length factor.

The area law holds within three errors at every geometry from W 0.42 um, L 0.15 um up.

sky130_fd_pr__nfet_01v8, micro-binned models: sigma(dVT) over the area law, each with an error of 2.24 % (* more than three errors from 1):

| W (um) | L 0.15 | L 0.5 | L 1 | L 2 | L 4 | L 8 |
|---|---|---|---|---|---|---|
| 0.42 | 1.293 * | 1.077 * | 1.033 | 1.072 * | 2.101 * | 1.059 |
| 1 | 1.207 * | 1.035 | 0.918 * | 0.994 | 0.975 | 0.999 |
| 2 | 1.187 * | 1.031 | 0.957 | 1.012 | 1.031 | 1.013 |
| 5 | 1.091 * | 0.977 | 0.929 * | 1.013 | 1.002 | 1.007 |
| 10 | 1.112 * | 0.982 | 1.022 | 1.027 | 2.111 * | 1.007 |

2 of the geometries in the fit's range depart and 9 below it.

Departing: W 0.42 um, L 0.15 um (1.293); W 0.42 um, L 0.5 um (1.077); W 0.42 um, L 2 um (1.072); W 0.42 um, L 4 um (2.101, in the bin sky130_fd_pr__nfet_01v8__model.155 (L 4 to 8 um, W 0.42 to 0.52 um, vth0 slope 7.356 mV um)); W 1 um, L 0.15 um (1.207); W 1 um, L 1 um (0.918); W 2 um, L 0.15 um (1.187); W 5 um, L 0.15 um (1.091); W 5 um, L 1 um (0.929); W 10 um, L 0.15 um (1.112); W 10 um, L 4 um (2.111, in the bin sky130_fd_pr__nfet_01v8__model.2 (L 4 to 8 um, W 7 to 100 um, vth0 slope 7.356 mV um)).

Set aside from the fit and from the corners, for their bin's own vth0 slope: W 0.42 um, L 4 um in sky130_fd_pr__nfet_01v8__model.155 (L 4 to 8 um, W 0.42 to 0.52 um, vth0 slope 7.356 mV um); W 10 um, L 4 um in sky130_fd_pr__nfet_01v8__model.2 (L 4 to 8 um, W 7 to 100 um, vth0 slope 7.356 mV um).

The area law holds within three errors at every geometry from W 0.42 um, L 8 um and W 1 um, L 2 um and W 10 um, L 0.5 um up.

sky130_fd_pr__pfet_01v8, micro-binned models: sigma(dVT) over the area law, each with an error of 2.24 % (* more than three errors from 1):

| W (um) | L 0.15 | L 0.5 | L 1 | L 2 | L 4 | L 8 |
|---|---|---|---|---|---|---|
| 0.42 | 1.187 * | 0.946 | 1.006 | 0.908 * | 1.004 | 0.943 |
| 1 | 1.437 * | 0.998 | 0.988 | 0.996 | 0.988 | 1.005 |
| 2 | 1.386 * | 0.989 | 0.974 | 1.033 | 1.020 | 0.964 |
| 5 | 1.383 * | 1.008 | 0.961 | 0.990 | 1.013 | 1.017 |
| 10 | 1.407 * | 0.966 | 0.990 | 0.995 | 1.005 | 1.053 |

0 of the geometries in the fit's range depart and 6 below it.

Departing: W 0.42 um, L 0.15 um (1.187, in the bin sky130_fd_pr__pfet_01v8__model.107 (L 0.15 to 0.18 um, W 0.42 to 0.55 um, vth0 slope 7.356 mV um)); W 0.42 um, L 2 um (0.908); W 1 um, L 0.15 um (1.437, in the bin sky130_fd_pr__pfet_01v8__model.71 (L 0.15 to 0.18 um, W 1 to 1.26 um, vth0 slope 7.356 mV um)); W 2 um, L 0.15 um (1.386, in the bin sky130_fd_pr__pfet_01v8__model.35 (L 0.15 to 0.18 um, W 2 to 3 um, vth0 slope 7.356 mV um)); W 5 um, L 0.15 um (1.383, in the bin sky130_fd_pr__pfet_01v8__model.17 (L 0.15 to 0.18 um, W 5 to 7 um, vth0 slope 7.356 mV um)); W 10 um, L 0.15 um (1.407, in the bin sky130_fd_pr__pfet_01v8__model.8 (L 0.15 to 0.18 um, W 7 to 100 um, vth0 slope 7.356 mV um)).

Set aside from the fit and from the corners, for their bin's own vth0 slope: W 0.42 um, L 0.15 um in sky130_fd_pr__pfet_01v8__model.107 (L 0.15 to 0.18 um, W 0.42 to 0.55 um, vth0 slope 7.356 mV um); W 1 um, L 0.15 um in sky130_fd_pr__pfet_01v8__model.71 (L 0.15 to 0.18 um, W 1 to 1.26 um, vth0 slope 7.356 mV um); W 2 um, L 0.15 um in sky130_fd_pr__pfet_01v8__model.35 (L 0.15 to 0.18 um, W 2 to 3 um, vth0 slope 7.356 mV um); W 5 um, L 0.15 um in sky130_fd_pr__pfet_01v8__model.17 (L 0.15 to 0.18 um, W 5 to 7 um, vth0 slope 7.356 mV um); W 10 um, L 0.15 um in sky130_fd_pr__pfet_01v8__model.8 (L 0.15 to 0.18 um, W 7 to 100 um, vth0 slope 7.356 mV um).

The area law holds within three errors at every geometry from W 0.42 um, L 4 um and W 1 um, L 0.5 um up.

<!-- end area law -->

## Minimum-size departure

The grids above give, for the smallest widths and lengths and their neighbours, how far sigma(dVT) lies from the area law. On the continuous models the nfet of W 0.42 um, L 0.15 um lies at 3.894 times the law. W 0.42 um stays 1.51 to 2.01 times above it from L 0.5 um up, and L 0.15 um lies 1.43 to 2.10 times above it from W 1 um up. The kit's formula gives 3.975, 1.51 to 2.10 and 1.39 to 2.26 there, so the departure at small sizes is the kit's own width and length factor, and a unit source must be sized with it at the width of one finger (R19). The pfet holds the law at every geometry.

The smallest sizes from which the law holds within three errors at every geometry at or above both:

| Device | Continuous models | Micro-binned models |
|---|---|---|
| nfet_01v8, area law | none: the factor puts W 2 um, L 1 um at 1.138 and W 10 um, L 8 um at 0.932 | W 0.42 um, L 8 um; W 1 um, L 2 um; W 10 um, L 0.5 um, with the bins of 7.356 mV um set aside |
| nfet_01v8, the kit's formula | W 0.42 um, L 0.5 um; W 2 um, L 0.15 um | |
| pfet_01v8, area law | W 0.42 um, L 0.15 um | W 0.42 um, L 4 um; W 1 um, L 0.5 um, with the bins under L 0.5 um set aside |

## Coefficient table

The study writes the kit's mismatch coefficients to `study/results/coefficients.txt`, which is meant to be read on its own. The kit publishes none outside its model files. A_VT comes from the area law above and A_beta from the fitted current-factor term of the same geometries at each drain voltage. On the continuous models that term is threshold-coupled (section The current-mismatch model), so it is no second random variable. On the micro-binned models it is the toxe shift: the nfet's fitted 0.330 % um for one device lies 4 % under the kit's 0.3443, and the pfet's 0.683 % um lies 54 % above its 0.4443 % um, likely because its nfactor shift also moves the current in the fit's range (not split by the study).

<!-- begin coefficients: written by study/study.py doc, do not edit -->

```
# Written by study/study.py doc from study/results (make mc of 2026-12-21), do not edit
#
# Mismatch coefficients of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 on the kit's two model
# sets, section tt_mm at 27 C, from 1000 simulated pairs of each geometry (doc/study.md, Area law).
#
#   sigma(dVT) = A_VT / sqrt(W L) and sigma(dbeta/beta) = A_beta / sqrt(W L), W and L in um.
#   pair        the spread of the difference of two equal devices, and one device is pair / sqrt(2)
#   A_VT        fitted to sigma(dVT) of the current-mismatch fit at VDS 0.1 V, W 2 um or more and
#               L 1 um or more, less the bins set aside, each geometry with the 2.24 % error of a
#               sigma from 1000 pairs, and +- gives the standard error of the fit
#   x factor    the same fit with the kit's width and length factor on every geometry
#   A_beta      fitted to the current-factor term at the VDS given, over the same geometries, with
#               the largest departure of one geometry from it
#   holds from  the smallest W/L from which the law holds within three errors at every geometry
#               at or above both (study geometries W 0.42 to 10 um, L 0.15 to 8 um)
#   kit         the slope of one device in the kit's model files
#   continuous  libs.tech/combined, which signoff and xschem load. They draw a threshold shift only,
#               so A_beta there is threshold-coupled: the same shift acting through the mobility.
#               Use it with rho near 0, as the fit returns it, and expect it to grow with VGS.
#   binned      libs.tech/ngspice. A_beta comes from their toxe shift, a genuine current-factor term.
#
# device     models      term              VDS  pair           one device  unit   holds from                 kit, one device
nfet_01v8    continuous  A_VT              0.1  4.952+-0.032   3.501       mV um  none                       3.356 mV um x width and length factor
nfet_01v8    continuous  A_VT x factor     0.1  4.699+-0.030   3.323       mV um  W0.42/L0.5, W2/L0.15       3.356 mV um x width and length factor
nfet_01v8    continuous  A_beta            0.1  0.416          0.294       % um   fit range, +-34 %          none drawn
nfet_01v8    continuous  A_beta            1.2  0.526          0.372       % um   fit range, +-13 %          none drawn
pfet_01v8    continuous  A_VT              0.1  8.239+-0.053   5.826       mV um  W0.42/L0.15                5.856 mV um
pfet_01v8    continuous  A_beta            0.1  0.564          0.399       % um   fit range, +-16 %          none drawn
pfet_01v8    continuous  A_beta            1.2  0.789          0.558       % um   fit range, +-15 %          none drawn
nfet_01v8    binned      A_VT              0.1  5.634+-0.038   3.984       mV um  W0.42/L8, W1/L2, W10/L0.5  3.356 mV um, 7.356 in four bins
nfet_01v8    binned      A_beta            0.1  0.466          0.330       % um   fit range, +-4 %           0.3443 % um (toxe)
nfet_01v8    binned      A_beta            1.2  0.592          0.419       % um   fit range, +-23 %          0.3443 % um (toxe)
pfet_01v8    binned      A_VT              0.1  9.077+-0.059   6.418       mV um  W0.42/L4, W1/L0.5          5.856 mV um, 7.356 at L under 0.5 um
pfet_01v8    binned      A_beta            0.1  0.965          0.683       % um   fit range, +-19 %          0.4443 % um (toxe), 0.6443 at L under 0.5 um
pfet_01v8    binned      A_beta            1.2  1.647          1.164       % um   fit range, +-28 %          0.4443 % um (toxe), 0.6443 at L under 0.5 um
```

<!-- end coefficients -->

## Yield link

The thesis links the spread of one unit source to the INL yield of an N-bit converter by sigma(I)/I <= 1 / (2 C sqrt(2^N)), with C the inverse normal of (1 + Y) / 2 (section 6.2). The study recomputes that link by a behavioural Monte Carlo of the dac8 segmentation: fifteen unary groups of 16 units in switching order and binary groups of 8, 4, 2 and 1 units. Every source finger draws its own shift, so that one unit of two fingers has the sigma(I)/I being studied. Each converter's output at all 256 codes is built from its group weights, and its INL is taken against the end-point line. A converter passes where its worst |INL| is 0.5 LSB or less.

It runs twice, without the gradient and with it. The gradient is applied as the inl_yield row applies it (section dac8, Linearity method, of the plan): each group's weight is scaled by the mean of 1 + eps over its own fingers, with the profile of the specification over the box of every unit-source gate, at every angle in steps of 15 degrees, and each converter counts at its worst angle. The fingers' places come from the extracted layout. `study/positions.tcl` builds the 17 x 17 matrix of the dac8 groups, sources alone in centroid order with ten reference sources and one ring of dummy cells, at the unit in `study/results/unit_size.tcl` (the plan's provisional unit, two fingers of W 0.5 um at L 6 um, where that file is missing), extracts it flat, and has the gradient evaluation write the u and v of all 530 source fingers (`checks/gradient.tcl -positions`). The link and the sizing below therefore meet at one unit: the target comes from the matrix of the chosen unit, and `make study` fails if the chosen unit no longer reaches it.

The 20,000 converters are drawn once (seed 36) and scaled to every sigma. Each converter's output and full scale are straight lines in sigma, so each converter has a sigma of its own at which it first fails, found exactly, and the yield at any sigma is the share of converters whose own sigma lies at or above it. The sigma for a yield Y is the largest at which no more than (1 - Y) x 20,000 converters fail. Its error is the spread over 200 resamples of the converters (seed 37). As a second way, `make study` builds every converter's weights at 0.98 and 1.02 times the target, takes its INL at every code and angle, and requires the same yield.

![Yield against sigma(I)/I](study/yield_link.png)

The figures come from `make study-doc` on 2026-12-21, on the matrix of the chosen unit (two fingers of W 1.8 um at L 3.7 um), and `make study` repeats them. The formula is more cautious than the behavioural run: at 99.7 % it allows 1.053 %, the run 1.742 % with the gradient. On this matrix the centroid order leaves 0.0057 LSB of INL from the gradient alone, so the gradient moves the sigma for each yield by less than its error, at most 0.006 % (at 99 %). The sizing step takes 1.742 % (1.7425 %) from the run with the gradient, which `study/results/unit_target.txt` holds. On the matrix of the provisional unit the same run gave 1.745 %, so the target moves by less than its error of 0.015 % with the unit.

<!-- begin yield link: written by study/study.py doc, do not edit -->

| Yield | Formula (%) | Without the gradient (%) | With the gradient (%) |
|---|---|---|---|
| 90 % | 1.900 | 2.519 +- 0.008 | 2.518 +- 0.008 |
| 99 % | 1.213 | 1.917 +- 0.011 | 1.912 +- 0.010 |
| 99.7 % | 1.053 | 1.745 +- 0.015 | 1.742 +- 0.015 |

Second way, every converter's weights built at the sigma and its INL taken at every code and angle:

- sigma 1.7076 %: 99.785 % yield built, 99.785 % from the converters' own limits
- sigma 1.7773 %: 99.585 % yield built, 99.585 % from the converters' own limits

<!-- end yield link -->

## Unit source

The dac8 matrix holds the unit sources alone, so the unit is one source without a cascode, at 1 uA, with an even number of fingers of 0.42 um or more. `make unit` sizes it on the continuous models, which are the ones signed off, for the yield link's sigma(I)/I with the gradient (1.7425 %, section Yield link), and `make study` reruns the chosen unit.

1. **Candidates.** Five units, two fingers of W 0.5, 1, 1.5 and 1.8 um and four fingers of W 1 um. Each unit's sigma(I)/I is gm/I times the kit's threshold shift of one finger (with its width and length factor at the finger's width, R19) over the square root of the fingers, with gm/I from a deck of section tt that holds every candidate at 1 uA with its drain at 0.35 V, over L from 2 to 8 um in steps of 0.05 um. Each candidate takes the shortest L of that grid that reaches the target.
2. **X's window (R29).** One group scaled to 255 units stands under a cascode of 255 unit widths (W 1 um, L 0.5 um each) and a switch pair scaled from a unary group's (2 um for 16 units), with its reference of ten units under a cascode of ten unit widths fed 10 uA. Under an ideal VC from 0.76 to 1.50 V in steps of 0.02 V, each corner gives X at OUTP = 1.2 V, the cascode's room at OUTP = 0.7 V and the spread of the current over OUTP from 0.7 to 1.6 V in steps of 0.05 V, over the LSB of that corner (the compliance figure). The window's lower edge at each corner is the X at which the spread reaches half the compliance row (0.25 LSB), read between the two grid points around it. Its upper edge is the X at ss_hot up to which the cascode keeps its VDSAT + 50 mV at OUTP = 0.7 V, the headroom budget's figure, with the switch's own drop in the same reading.
3. **Bias.** The plan's bias makes VC: a copy of one unit under a unit cascode gated from VDD, a pfet 1:1 mirror of W 2 um, L 2 um and an nfet diode. The layout draws the diode as a `pair` with both halves joined, so every deck holds it as two devices of W 0.42 um in parallel. For diodes of L 2 to 18 um, a deck of the bias alone gives VC at each corner, and the group runs at that VC. VC only drives gates, so this is the group under its real bias, and `make study` checks it with the diode in the deck. The search stops at 18 um because the pair's end dummies have no drain-source voltage, and for such a device the kit's nfet_01v8 gives no operating point from L 19.5 um up (ngspice reports a singular matrix at the device's drain, at tt as at ss_hot). A candidate is admitted where one diode keeps X over each corner's lower edge and under the upper edge at ss_hot; its diode is the admitted one with the least compliance at its worst corner.
4. **Area.** `study/areas.tcl` builds the 17 x 17 matrix of the dac8 groups at each candidate (sources alone, centroid order, ten reference sources, one ring of dummy cells) and the steering cells at the plan's sizes with `pair -tail` (switches of 0.125 um a LSB weight and 0.42 um at least, cascodes of W 1 um a unit at L 0.5 um), and reads each box in Magic. The cells and the reference cascode (a `pair` of ten unit widths with both halves joined) come from `dac8/steering.tcl`, which the dac8 build reads too. The unit is the admitted candidate of least matrix area. The steering row is taken as its cells side by side, and dac8_array as the row along the matrix's top edge.
5. **Confirmation.** One deck of section tt_mm holds 500 copies of the chosen unit written as its netlist view writes it (one line, `mult` of its fingers) and 500 with every finger an instance of its own, at the gate voltage of 1 uA and X of tt, with seed 37. Both sigma(I)/I must lie within 10 % of the target.

The figures below come from `make unit` and `make study-doc` on 2026-12-21. gm/I and VDSAT are those of the group's units at OUTP = 1.2 V with the chosen diode, and sigma(I)/I is the sizing figure at the drain of 0.35 V.

<!-- begin unit sizing: written by study/study.py doc, do not edit -->

| Unit | L (um) | sigma(I)/I (%) | gm/I tt/ss_hot/ff_cold (/V) | VDSAT tt/ss_hot/ff_cold (V) | X's lower edge tt/ss_hot/ff_cold (V) | X's upper edge at ss_hot (V) | Diode L (um) | X tt/ss_hot/ff_cold (V) | Compliance tt/ss_hot/ff_cold (LSB) | Admitted | Matrix (um) | Matrix area (um^2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 x 1 um | 4.6 | 1.729 | 12.65 / 10.59 / 14.69 | 0.142 / 0.179 / 0.114 | 0.188 / 0.195 / 0.185 | 0.495 | 18 | 0.285 / 0.373 / 0.222 | 0.059 / 0.029 / 0.136 | yes | 190.84 x 96.265 | 18,371 |
| 2 x 1.5 um | 4 | 1.742 | 15.65 / 12.84 / 18.25 | 0.111 / 0.141 / 0.088 | 0.163 / 0.165 / 0.166 | 0.495 | 18 | 0.286 / 0.373 / 0.223 | 0.057 / 0.030 / 0.122 | yes | 169.24 x 96.265 | 16,292 |
| 2 x 1.8 um | 3.7 | 1.742 | 16.90 / 13.75 / 19.79 | 0.099 / 0.127 / 0.079 | 0.154 / 0.154 / 0.160 | 0.495 | 18 | 0.286 / 0.373 / 0.224 | 0.059 / 0.032 / 0.122 | yes | 158.44 x 96.265 | 15,252 |
| 4 x 1 um | 4 | 1.730 | 16.67 / 13.67 / 19.39 | 0.102 / 0.129 / 0.082 | 0.156 / 0.155 / 0.161 | 0.495 | 18 | 0.286 / 0.373 / 0.223 | 0.057 / 0.030 / 0.119 | yes | 327.57 x 96.265 | 31,534 |
| 2 x 0.5 um | 5.5 | 1.736 | 8.03 / 6.54 / 9.73 | 0.212 / 0.276 / 0.166 | 0.244 / 0.271 / 0.227 | 0.495 | 18 | 0.285 / 0.373 / 0.222 | 0.118 / 0.057 / 0.274 | no | 223.24 x 96.265 | 21,490 |

| Steering cell | Count | Box (um) |
|---|---|---|
| steer16 | 15 | 10.090 x 13.900 |
| steer8 | 1 | 6.970 x 12.900 |
| steer4 | 1 | 5.410 x 12.400 |
| steer2 | 1 | 5.410 x 11.320 |
| steer1 | 1 | 5.410 x 10.820 |
| steer_ref | 1 | 6.970 x 9.350 |

The steering row, its cells side by side, is 181.52 x 13.90 um (2,523 um^2).
The chosen unit is 2 fingers of W 1.8 um at L 3.7 um, with a diode of 2 halves of W 0.42 um at L 18 um in parallel. Its matrix with the steering row along its top edge takes a box of 181.52 x 110.17 um, 19,997 um^2 against the area row's 50,000 um^2.
The confirmation run of 500 copies (seed 37) gave sigma(I)/I of 1.835 % for the netlist view's line and 1.726 % with every finger on its own, at a mean of 0.9942 uA, against the target of 1.742 % (limit 10 %).

<!-- end unit sizing -->

Every candidate reaches the target within a grid step of L. With the diode of L 18 um, four are admitted: X sits 37 to 64 mV over the lower edge at ff_cold and 122 mV under the upper edge at ss_hot, and compliance stays at 0.14 LSB or less at every corner (0.12 LSB for the chosen unit). Fingers of 0.5 um are refused, because their compliance at ff_cold is 0.274 LSB, over half the row. Every admitted candidate takes the longest diode of the search, because compliance still falls as the diode grows longer. The wider and shorter the fingers, the lower the lower edge, because the unit's VDSAT falls (0.099 V at tt for fingers of 1.8 um against 0.212 V for fingers of 0.5 um), so the window is set by the cascode at the top and widest for the widest fingers. The matrix's height stays at 96.265 um for fingers up to 1.8 um, so its width, and with it its area, follows the fingers times L: two fingers of 1.8 um at L 3.7 um take the least, 15,252 um^2, and four fingers of 1 um the most, 31,534 um^2. The chosen unit is two fingers of W 1.8 um at L 3.7 um with the diode of two halves of W 0.42 um at L 18 um. Its sigma(I)/I of 1.7417 % lies just under the target of 1.7425 %, the steering row (181.52 um) is wider than its matrix (158.44 um), and dac8_array is estimated at 19,997 um^2, 40 % of the area row, so the fallback to the unit of 99 % yield is not needed. The confirmation gave 1.835 % for the netlist view's line and 1.726 % with every finger on its own (+5.3 % and -1.0 % from the target), each within two errors of a sigma from 500 copies (3.2 %).

`study/results/unit_size.tcl` holds the unit (`w 3.6 l 3.7 nf 2`, as the array's `-unit` takes it), X's window, X at each corner, the diode (`w 0.42 l 18 halves 2`, W and L of each half) and the mirror of the bias, the unit's gm/I at ss_hot (13.76 /V, for the IR-drop check), the confirmation's figure and the boxes. `make study` reruns the chosen unit under its real bias at the three corners and its confirmation, and fails if a figure moves (X and VDSAT by 0.5 mV, compliance by 0.005 LSB, gm/I by 0.005 /V, the confirmation by 0.001 %), if the unit no longer reaches the yield link's target, or if the target of `study/results/candidates.txt` is not the link's.

## Hand checks

`make study` runs the two hand-check pairs live and prints one line for each check. The run of 2026-12-21 gave:

| Check | Figure | Against | Limit |
|---|---|---|---|
| nfet W 2 um, L 1 um, fit at VDS 0.1 V | 3.984 mV | 3.958 mV from the kit (+0.65 %) | 6.7 % |
| nfet W 2 um, L 1 um, fit at VDS 1.2 V | 3.969 mV | 3.958 mV (+0.29 %) | 6.7 % |
| nfet W 2 um, L 1 um, naive | 3.870 mV | 3.958 mV (-2.23 %) | 6.7 % |
| pfet W 2 um, L 1 um, fit at VDS 0.1 V | 5.836 mV | 5.856 mV from the kit (-0.33 %) | 6.7 % |
| pfet W 2 um, L 1 um, fit at VDS 1.2 V | 5.831 mV | 5.856 mV (-0.43 %) | 6.7 % |
| pfet W 2 um, L 1 um, naive | 5.707 mV | 5.856 mV (-2.55 %) | 6.7 % |
| gm/I of the nominal device at 0.70 V | 12.13250 /V | 12.13254 /V from a deck of section tt, without mismatch | 0.01 % |
| gm/I of section tt at 0.70 V | 12.13254 /V | 12.12735 /V from the slope of ln I on the sweep | 3 % |
| live tables against study/results | identical | the committed tables of the same decks | 0.01 % |
| micro-binned nfet, current-factor term | 1.140 times the toxe term at W 0.42 um, L 0.15 um, the farthest | the toxe shift, at the 28 geometries outside the bins of 7.356 mV um | 20 % |
| yield with the gradient at sigma 1.7076 % | 99.785 %, building every converter's weights | 99.785 % from the converters' own limits | one converter |
| yield with the gradient at sigma 1.7773 % | 99.585 %, building every converter's weights | 99.585 % from the converters' own limits | one converter |
| nfet of the continuous models, width and length factor | 4.699 mV um for a pair with the factor on every geometry | 4.746 mV um, the kit's slope (-1.0 %) | none, reported |

The limit of 6.7 % is three standard errors of a sigma from 1000 pairs, which still catches a pair taken for a single device (a factor of sqrt(2)). The live tables must equal the committed ones, because the decks and seeds are the same, so a table left from older decks fails. `make study` also fails when the tables of this page differ from a fit of `study/results/`, and when its area law, coefficient table or yield link differ from this page or from `study/results/coefficients.txt`, `yield_link.txt` and `unit_target.txt`.

The tests in `tests/test_study_area.py` and `tests/test_study_link.py` check the rest by hand. The area-law fit recovers a known A_VT from figures on the law, and names a geometry just past three errors and not one just inside, in both orders. The kit's formula at W 2 um, L 1 um gives 3.958 mV, its factor 1.056 x 1.0875 x 1.027. The formula of the yield link gives 1.0530 % at 99.7 % for 8 bits (C = 2.9677). Two unit sources and one code give 0.2 LSB for weights of 1.2 and 0.8 in either order, and their yield at sigma 0.3 agrees with 1 - 2 Q(2 / (0.3 sqrt(10))), worked by hand from the normal law, within four of its errors. A sigma just at a yield reaches it and one just above does not, and a gradient along a line, at a single angle or turned by 90 degrees, gives the same converters' limits in either direction. For the unit, the sigma of two fingers of W 1.8 um at L 3.7 um is worked by hand from the kit's factor (1.009297 x 1.101111 x 1.007408), the window's lower edge from two grid points by hand (0.1625 V), a candidate 0.1 mV outside the window is not admitted, the least area and the diode of least compliance are taken in either order, and the boxes of the steering row and of dac8_array are added by hand. Every deck of the bias holds the diode as two halves of W 0.42 um in parallel, and `study/results/unit_size.tcl` names both. The compliance of the chosen unit is measured twice, under an ideal VC at the diode's voltage in `make unit` and under the real bias in `make study`, and the two agree to the last printed digit.

## Running the study

You run the short form with

    make study

It took 154 s on 2 cores on 2026-12-21 (`taskset -c 4,5 make study`, from a build without the matrix). In separate runs the two live decks took about 40 s, the fits of the 120 committed geometries about 25 s, the matrix for the yield link about 8 s, the link about 10 s and the rerun of the chosen unit about 32 s. The unit's sizing runs apart from it, as

    make unit

which took 93 s on 2 cores on the same day (`taskset -c 2,3 make unit`) and writes `study/results/candidates.txt` and `study/results/unit_size.tcl`. Run `make study-doc` after it. The full Monte Carlo is

    make -j6 mc

which writes one deck for each geometry and model set under `build/study/mc/`, runs them with one ngspice thread each and writes the four tables of `study/results/`. It took 17 minutes on 6 cores on 2026-12-21. A deck on the continuous models ran in about 33 s with 1.6 GB, and one on the micro-binned models in about 39 s with 0.16 GB, so count on about 50 minutes on 2 cores and keep N at 2 or 3 where memory is short. You then write the tables and plots of this page with

    make study-doc

and commit `study/results/`, `doc/study.md` and `doc/study/`. `make study-doc` also writes the coefficient table, the yield link's figures and curves and the target for the sizing step to `study/results/`, and builds the matrix of the yield link first where the generators or the gradient evaluation changed. Each deck folder holds a `.spiceinit` with the kit's two settings (ngbehavior=hsa, ng_nomodcheck) and num_threads=1, because CI's home folder is empty.

The study stops with one line and a non-zero exit when ngspice is missing or prints an error, when a raw file is missing, cut short or not real, when a sweep misses a point, when a deck or table holds fewer than 100 pairs, when a table line or a line of the position file can't be read, when a group of the position file holds the wrong count of fingers, or when a yield asks for fewer than ten failing converters. The sizing stops in the same way when a deck prints a line it can't read, when a device of the gm/I deck does not carry 1 uA, when a window's edge lies off the grid, when no candidate is admitted, or when `study/results/unit_target.txt` or `candidates.txt` is missing or garbled. Its tests are in `tests/test_study.py`, `tests/test_study_report.py`, `tests/test_study_area.py`, `tests/test_study_link.py` and `tests/test_study_unit.py`.

## Tables

The tables below are written by `make study-doc` from `study/results/`, the run of `make mc` named in the first lines of each table file. `make study` refits the committed tables and fails if these tables differ from its own.

<!-- begin fit tables: written by study/study.py doc from study/results, do not edit -->

sky130_fd_pr__nfet_01v8, continuous models, VDS 0.1 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Threshold-coupled term (%) | rho | Misfit (%) | Naive sigma(dVT) (mV) | Naive sigma(dbeta/beta) (%) | Naive rho | Naive misfit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.90 | 76.815 | 4.898 | -0.60 | 5.1 | 78.044 | 4.080 | -1.00 | 8.3 |
| 0.42 | 0.5 | 0.30 | 21.699 | 1.549 | -0.06 | 2.9 | 22.507 | 0.184 | -0.99 | 21.9 |
| 0.42 | 1 | 0.30 | 13.173 | 1.135 | +0.05 | 1.1 | 13.205 | 0.112 | -1.00 | 29.8 |
| 0.42 | 2 | 0.30 | 8.651 | 0.635 | -0.07 | 0.4 | 8.645 | 0.122 | -1.00 | 21.1 |
| 0.42 | 4 | 0.30 | 5.852 | 0.419 | -0.10 | 0.2 | 5.801 | 0.102 | -1.00 | 18.6 |
| 0.42 | 8 | 0.30 | 4.074 | 0.340 | +0.01 | 0.5 | 4.007 | 0.059 | -1.00 | 25.6 |
| 1 | 0.15 | 0.30 | 26.891 | 1.009 | -0.90 | 4.8 | 29.372 | 0.775 | -1.00 | 13.0 |
| 1 | 0.5 | 0.30 | 9.893 | 0.914 | +0.10 | 0.8 | 9.733 | 0.138 | -1.00 | 26.3 |
| 1 | 1 | 0.30 | 6.210 | 0.596 | -0.00 | 0.9 | 6.028 | 0.154 | -1.00 | 25.2 |
| 1 | 2 | 0.30 | 4.213 | 0.389 | -0.04 | 0.7 | 4.112 | 0.100 | -1.00 | 25.6 |
| 1 | 4 | 0.30 | 2.888 | 0.221 | -0.08 | 0.4 | 2.863 | 0.048 | -1.00 | 21.8 |
| 1 | 8 | 0.30 | 2.074 | 0.158 | -0.10 | 0.4 | 2.054 | 0.038 | -1.00 | 21.2 |
| 2 | 0.15 | 0.30 | 15.559 | 1.041 | -0.09 | 1.1 | 15.805 | 0.405 | -1.00 | 6.1 |
| 2 | 0.5 | 0.30 | 5.866 | 0.566 | +0.08 | 1.1 | 5.734 | 0.099 | -1.00 | 28.7 |
| 2 | 1 | 0.30 | 3.984 | 0.394 | +0.00 | 1.0 | 3.870 | 0.096 | -1.00 | 28.3 |
| 2 | 2 | 0.30 | 2.652 | 0.220 | -0.08 | 0.6 | 2.628 | 0.050 | -1.00 | 24.7 |
| 2 | 4 | 0.30 | 1.812 | 0.140 | -0.13 | 0.4 | 1.799 | 0.035 | -1.00 | 21.8 |
| 2 | 8 | 0.30 | 1.284 | 0.102 | -0.13 | 0.4 | 1.273 | 0.026 | -1.00 | 22.6 |
| 5 | 0.15 | 0.30 | 8.650 | 0.957 | +0.30 | 3.0 | 8.506 | 0.015 | -0.02 | 47.3 |
| 5 | 0.5 | 0.30 | 3.465 | 0.336 | +0.04 | 1.2 | 3.391 | 0.068 | -1.00 | 28.8 |
| 5 | 1 | 0.30 | 2.262 | 0.222 | -0.00 | 1.1 | 2.215 | 0.048 | -1.00 | 31.0 |
| 5 | 2 | 0.30 | 1.496 | 0.120 | -0.10 | 0.5 | 1.487 | 0.027 | -1.00 | 24.8 |
| 5 | 4 | 0.30 | 1.098 | 0.089 | -0.15 | 0.5 | 1.089 | 0.025 | -1.00 | 23.3 |
| 5 | 8 | 0.30 | 0.767 | 0.062 | -0.14 | 0.5 | 0.742 | 0.027 | -0.96 | 13.4 |
| 10 | 0.15 | 0.30 | 5.793 | 0.633 | +0.12 | 2.7 | 5.643 | 0.139 | -1.00 | 34.1 |
| 10 | 0.5 | 0.30 | 2.360 | 0.233 | +0.06 | 1.3 | 2.302 | 0.044 | -1.00 | 30.4 |
| 10 | 1 | 0.30 | 1.595 | 0.158 | +0.01 | 1.1 | 1.562 | 0.032 | -1.00 | 32.5 |
| 10 | 2 | 0.30 | 1.035 | 0.088 | -0.09 | 0.6 | 1.027 | 0.020 | -1.00 | 26.9 |
| 10 | 4 | 0.30 | 0.752 | 0.061 | -0.14 | 0.5 | 0.736 | 0.023 | -0.96 | 18.1 |
| 10 | 8 | 0.30 | 0.516 | 0.043 | -0.15 | 0.5 | 0.495 | 0.022 | -0.93 | 10.3 |

sky130_fd_pr__nfet_01v8, continuous models, VDS 1.2 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Threshold-coupled term (%) | rho | Misfit (%) |
|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.86 | 74.264 | 2.945 | -1.00 | 6.4 |
| 0.42 | 0.5 | 0.30 | 21.468 | 1.467 | -0.30 | 2.0 |
| 0.42 | 1 | 0.30 | 13.115 | 1.407 | -0.01 | 0.7 |
| 0.42 | 2 | 0.30 | 8.638 | 0.828 | -0.07 | 0.2 |
| 0.42 | 4 | 0.30 | 5.846 | 0.548 | -0.08 | 0.2 |
| 0.42 | 8 | 0.30 | 4.076 | 0.475 | +0.02 | 0.4 |
| 1 | 0.15 | 0.30 | 27.194 | 0.801 | -1.00 | 4.2 |
| 1 | 0.5 | 0.30 | 9.845 | 0.974 | +0.01 | 0.7 |
| 1 | 1 | 0.30 | 6.190 | 0.658 | -0.06 | 0.7 |
| 1 | 2 | 0.30 | 4.207 | 0.484 | -0.05 | 0.6 |
| 1 | 4 | 0.30 | 2.887 | 0.292 | -0.06 | 0.3 |
| 1 | 8 | 0.30 | 2.075 | 0.218 | -0.06 | 0.3 |
| 2 | 0.15 | 0.30 | 15.501 | 0.652 | -0.31 | 0.7 |
| 2 | 0.5 | 0.30 | 5.841 | 0.604 | +0.00 | 0.9 |
| 2 | 1 | 0.30 | 3.969 | 0.419 | -0.07 | 0.8 |
| 2 | 2 | 0.30 | 2.650 | 0.274 | -0.08 | 0.5 |
| 2 | 4 | 0.30 | 1.812 | 0.184 | -0.10 | 0.4 |
| 2 | 8 | 0.30 | 1.285 | 0.140 | -0.08 | 0.4 |
| 5 | 0.15 | 0.30 | 8.582 | 0.877 | +0.17 | 1.9 |
| 5 | 0.5 | 0.30 | 3.452 | 0.345 | -0.03 | 0.9 |
| 5 | 1 | 0.30 | 2.254 | 0.239 | -0.07 | 0.9 |
| 5 | 2 | 0.30 | 1.495 | 0.147 | -0.10 | 0.5 |
| 5 | 4 | 0.30 | 1.098 | 0.117 | -0.11 | 0.4 |
| 5 | 8 | 0.30 | 0.767 | 0.085 | -0.09 | 0.4 |
| 10 | 0.15 | 0.30 | 5.768 | 0.544 | +0.04 | 1.6 |
| 10 | 0.5 | 0.30 | 2.350 | 0.236 | -0.02 | 1.0 |
| 10 | 1 | 0.30 | 1.591 | 0.181 | -0.04 | 0.9 |
| 10 | 2 | 0.30 | 1.034 | 0.108 | -0.09 | 0.5 |
| 10 | 4 | 0.30 | 0.752 | 0.080 | -0.11 | 0.5 |
| 10 | 8 | 0.30 | 0.516 | 0.058 | -0.09 | 0.5 |

sky130_fd_pr__pfet_01v8, continuous models, VDS 0.1 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Threshold-coupled term (%) | rho | Misfit (%) | Naive sigma(dVT) (mV) | Naive sigma(dbeta/beta) (%) | Naive rho | Naive misfit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.30 | 31.314 | 3.697 | +0.55 | 3.3 | 29.673 | 0.519 | +0.99 | 47.6 |
| 0.42 | 0.5 | 0.30 | 17.676 | 1.501 | +0.17 | 2.6 | 17.408 | 0.161 | -1.00 | 9.7 |
| 0.42 | 1 | 0.30 | 12.195 | 0.883 | +0.02 | 1.3 | 12.008 | 0.195 | -1.00 | 4.7 |
| 0.42 | 2 | 0.30 | 9.285 | 0.388 | +0.34 | 0.7 | 8.586 | 0.046 | -1.00 | 6.8 |
| 0.42 | 4 | 0.30 | 6.263 | 0.344 | +0.27 | 0.3 | 5.683 | 0.064 | -1.00 | 8.3 |
| 0.42 | 8 | 0.30 | 4.592 | 0.268 | +0.28 | 1.2 | 4.060 (2000 at 1.8 V) | 0.058 | -1.00 | 10.6 |
| 1 | 0.15 | 0.30 | 21.355 | 2.723 | +0.62 | 4.7 | 19.106 | 0.361 | +1.00 | 51.9 |
| 1 | 0.5 | 0.30 | 11.339 | 0.765 | +0.00 | 0.9 | 11.266 | 0.173 | -1.00 | 4.1 |
| 1 | 1 | 0.30 | 7.925 | 0.455 | -0.16 | 0.5 | 7.866 | 0.157 | -1.00 | 2.2 |
| 1 | 2 | 0.30 | 5.896 | 0.430 | -0.07 | 0.3 | 5.768 | 0.128 | -1.00 | 4.2 |
| 1 | 4 | 0.30 | 4.018 | 0.281 | -0.08 | 0.2 | 3.920 | 0.088 | -1.00 | 3.2 |
| 1 | 8 | 0.30 | 2.897 | 0.272 | +0.07 | 0.4 | 2.746 | 0.069 | -1.00 | 6.3 |
| 2 | 0.15 | 0.30 | 14.790 | 1.813 | +0.56 | 3.8 | 13.568 | 0.219 | +1.00 | 46.8 |
| 2 | 0.5 | 0.30 | 8.263 | 0.602 | +0.01 | 0.6 | 8.158 | 0.142 | -1.00 | 4.4 |
| 2 | 1 | 0.30 | 5.836 | 0.458 | -0.02 | 0.3 | 5.707 | 0.124 | -1.00 | 4.7 |
| 2 | 2 | 0.30 | 4.015 | 0.275 | -0.17 | 1.0 | 3.950 | 0.099 | -1.00 | 3.1 |
| 2 | 4 | 0.30 | 3.003 | 0.174 | -0.32 | 2.1 | 2.969 | 0.084 | -1.00 | 2.0 |
| 2 | 8 | 0.30 | 2.059 | 0.141 | -0.22 | 5.0 | 2.032 | 0.057 | -1.00 | 5.6 |
| 5 | 0.15 | 0.30 | 9.468 | 1.176 | +0.55 | 4.0 | 8.724 | 0.143 | +1.00 | 47.3 |
| 5 | 0.5 | 0.30 | 5.144 | 0.429 | +0.06 | 0.2 | 5.028 | 0.094 | -1.00 | 5.4 |
| 5 | 1 | 0.30 | 3.762 | 0.293 | -0.08 | 0.1 | 3.677 | 0.095 | -1.00 | 3.5 |
| 5 | 2 | 0.30 | 2.709 | 0.206 | -0.15 | 1.1 | 2.658 | 0.075 | -1.00 | 3.4 |
| 5 | 4 | 0.30 | 1.823 | 0.111 | -0.32 | 2.9 | 1.800 | 0.054 | -1.00 | 3.0 |
| 5 | 8 | 0.32 | 1.289 | 0.088 | -0.26 | 3.6 | 1.273 | 0.037 | -1.00 | 3.9 |
| 10 | 0.15 | 0.30 | 6.676 | 0.825 | +0.55 | 4.0 | 6.165 | 0.102 | +1.00 | 46.4 |
| 10 | 0.5 | 0.30 | 3.802 | 0.315 | +0.06 | 0.2 | 3.703 | 0.074 | -1.00 | 4.3 |
| 10 | 1 | 0.30 | 2.606 | 0.193 | -0.12 | 0.2 | 2.560 | 0.067 | -1.00 | 2.9 |
| 10 | 2 | 0.30 | 1.800 | 0.130 | -0.19 | 0.8 | 1.771 | 0.051 | -1.00 | 2.8 |
| 10 | 4 | 0.30 | 1.280 | 0.084 | -0.29 | 2.6 | 1.265 | 0.037 | -1.00 | 2.7 |
| 10 | 8 | 0.32 | 0.923 | 0.062 | -0.27 | 3.4 | 0.912 | 0.027 | -1.00 | 3.6 |

sky130_fd_pr__pfet_01v8, continuous models, VDS 1.2 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Threshold-coupled term (%) | rho | Misfit (%) |
|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.30 | 31.285 | 5.345 | +0.47 | 1.7 |
| 0.42 | 0.5 | 0.30 | 17.535 | 1.790 | +0.04 | 2.2 |
| 0.42 | 1 | 0.30 | 12.142 | 1.035 | -0.06 | 1.1 |
| 0.42 | 2 | 0.30 | 9.257 | 0.368 | +0.24 | 0.6 |
| 0.42 | 4 | 0.30 | 6.257 | 0.452 | +0.19 | 0.4 |
| 0.42 | 8 | 0.30 | 4.591 | 0.369 | +0.21 | 1.3 |
| 1 | 0.15 | 0.30 | 21.409 | 3.692 | +0.61 | 3.1 |
| 1 | 0.5 | 0.30 | 11.300 | 0.922 | -0.06 | 0.8 |
| 1 | 1 | 0.30 | 7.907 | 0.467 | -0.23 | 0.4 |
| 1 | 2 | 0.30 | 5.890 | 0.568 | -0.06 | 0.2 |
| 1 | 4 | 0.30 | 4.018 | 0.384 | -0.05 | 0.2 |
| 1 | 8 | 0.30 | 2.901 | 0.393 | +0.08 | 1.9 |
| 2 | 0.15 | 0.30 | 14.761 | 2.444 | +0.57 | 2.7 |
| 2 | 0.5 | 0.30 | 8.249 | 0.786 | -0.01 | 0.5 |
| 2 | 1 | 0.30 | 5.831 | 0.611 | -0.02 | 0.2 |
| 2 | 2 | 0.30 | 4.013 | 0.361 | -0.12 | 1.2 |
| 2 | 4 | 0.30 | 3.006 | 0.243 | -0.21 | 2.6 |
| 2 | 8 | 0.30 | 2.062 | 0.190 | -0.14 | 6.6 |
| 5 | 0.15 | 0.30 | 9.461 | 1.611 | +0.56 | 2.9 |
| 5 | 0.5 | 0.30 | 5.144 | 0.594 | +0.06 | 0.1 |
| 5 | 1 | 0.30 | 3.760 | 0.366 | -0.07 | 0.1 |
| 5 | 2 | 0.30 | 2.710 | 0.286 | -0.09 | 1.3 |
| 5 | 4 | 0.30 | 1.828 | 0.171 | -0.15 | 4.4 |
| 5 | 8 | 0.32 | 1.293 | 0.134 | -0.11 | 5.6 |
| 10 | 0.15 | 0.30 | 6.670 | 1.117 | +0.56 | 2.9 |
| 10 | 0.5 | 0.30 | 3.804 | 0.440 | +0.07 | 0.2 |
| 10 | 1 | 0.30 | 2.606 | 0.263 | -0.08 | 0.1 |
| 10 | 2 | 0.30 | 1.801 | 0.183 | -0.11 | 2.2 |
| 10 | 4 | 0.30 | 1.282 | 0.123 | -0.15 | 4.2 |
| 10 | 8 | 0.30 | 0.925 | 0.087 | -0.16 | 3.3 |

sky130_fd_pr__nfet_01v8, micro-binned models, VDS 0.1 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Current-factor term (%) | rho | Misfit (%) | Naive sigma(dVT) (mV) | Naive sigma(dbeta/beta) (%) | Naive rho | Naive misfit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.74 | 29.031 | 2.211 | -0.57 | 6.4 | 27.763 | 3.376 | -0.33 | 22.8 |
| 0.42 | 0.5 | 0.84 | 13.244 | 1.166 | -0.27 | 6.1 | 16.100 | 3.436 | +0.50 | 84.9 |
| 0.42 | 1 | 0.82 | 8.979 | 0.793 | -0.34 | 5.8 | 11.861 | 2.576 | +0.58 | 100.3 |
| 0.42 | 2 | 0.78 | 6.592 | 0.562 | -0.38 | 5.9 | 8.804 | 2.117 | +0.59 | 123.7 |
| 0.42 | 4 | 0.66 | 9.134 | 0.762 | +0.04 | 6.1 | 9.509 | 1.341 | +0.32 | 37.9 |
| 0.42 | 8 | 0.72 | 3.255 | 0.286 | -0.39 | 6.7 | 3.678 | 0.711 | +0.33 | 65.0 |
| 1 | 0.15 | 0.82 | 17.553 | 1.344 | -0.46 | 6.0 | 17.023 | 1.956 | -0.25 | 17.0 |
| 1 | 0.5 | 0.82 | 8.247 | 0.722 | -0.37 | 5.5 | 8.736 | 1.280 | +0.13 | 28.8 |
| 1 | 1 | 0.70 | 5.170 | 0.457 | -0.47 | 5.7 | 5.023 | 0.468 | -0.50 | 8.0 |
| 1 | 2 | 0.74 | 3.960 | 0.342 | -0.47 | 6.0 | 4.174 | 0.603 | +0.06 | 29.5 |
| 1 | 4 | 0.78 | 2.746 | 0.227 | -0.47 | 5.3 | 3.707 | 0.907 | +0.58 | 129.1 |
| 1 | 8 | 0.76 | 1.991 | 0.166 | -0.43 | 5.6 | 2.506 | 0.544 | +0.50 | 96.0 |
| 2 | 0.15 | 0.78 | 12.213 | 0.865 | -0.69 | 6.6 | 11.849 | 1.363 | -0.39 | 19.4 |
| 2 | 0.5 | 0.80 | 5.810 | 0.505 | -0.42 | 6.6 | 6.212 | 0.976 | +0.16 | 37.9 |
| 2 | 1 | 0.74 | 3.813 | 0.328 | -0.59 | 6.3 | 3.908 | 0.546 | -0.09 | 26.3 |
| 2 | 2 | 0.80 | 2.852 | 0.236 | -0.46 | 5.9 | 4.176 | 1.080 | +0.67 | 163.8 |
| 2 | 4 | 0.78 | 2.053 | 0.169 | -0.45 | 5.7 | 2.870 | 0.697 | +0.63 | 140.3 |
| 2 | 8 | 0.74 | 1.426 | 0.116 | -0.59 | 5.4 | 1.778 | 0.407 | +0.47 | 105.9 |
| 5 | 0.15 | 0.92 | 7.095 | 0.624 | -0.40 | 6.2 | 9.008 | 1.935 | +0.52 | 103.8 |
| 5 | 0.5 | 0.80 | 3.481 | 0.305 | -0.39 | 6.4 | 3.780 | 0.604 | +0.21 | 41.1 |
| 5 | 1 | 0.78 | 2.341 | 0.199 | -0.59 | 5.4 | 2.679 | 0.505 | +0.28 | 64.1 |
| 5 | 2 | 0.80 | 1.805 | 0.146 | -0.60 | 5.2 | 2.693 | 0.710 | +0.66 | 168.7 |
| 5 | 4 | 0.76 | 1.263 | 0.101 | -0.64 | 5.5 | 1.715 | 0.434 | +0.57 | 141.6 |
| 5 | 8 | 0.74 | 0.897 | 0.074 | -0.50 | 6.2 | 1.166 | 0.275 | +0.54 | 122.3 |
| 10 | 0.15 | 0.78 | 5.117 | 0.394 | -0.73 | 5.9 | 5.068 | 0.601 | -0.36 | 19.4 |
| 10 | 0.5 | 0.82 | 2.473 | 0.210 | -0.41 | 6.2 | 3.138 | 0.687 | +0.52 | 104.3 |
| 10 | 1 | 0.78 | 1.821 | 0.153 | -0.53 | 5.7 | 2.261 | 0.488 | +0.46 | 97.2 |
| 10 | 2 | 0.78 | 1.294 | 0.106 | -0.51 | 5.7 | 1.816 | 0.455 | +0.62 | 150.5 |
| 10 | 4 | 0.64 | 1.881 | 0.165 | -0.04 | 6.6 | 1.954 | 0.295 | +0.27 | 43.4 |
| 10 | 8 | 0.74 | 0.634 | 0.052 | -0.56 | 5.9 | 0.823 | 0.195 | +0.53 | 122.7 |

sky130_fd_pr__nfet_01v8, micro-binned models, VDS 1.2 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Current-factor term (%) | rho | Misfit (%) |
|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.80 | 29.251 | 2.841 | -0.10 | 6.0 |
| 0.42 | 0.5 | 0.84 | 13.238 | 1.584 | -0.09 | 5.7 |
| 0.42 | 1 | 0.82 | 9.174 | 1.117 | -0.07 | 5.8 |
| 0.42 | 2 | 0.78 | 6.695 | 0.811 | -0.15 | 5.9 |
| 0.42 | 4 | 0.64 | 9.371 | 1.230 | +0.23 | 6.6 |
| 0.42 | 8 | 0.72 | 3.308 | 0.414 | -0.16 | 6.4 |
| 1 | 0.15 | 0.84 | 17.694 | 1.782 | -0.06 | 5.9 |
| 1 | 0.5 | 0.80 | 8.432 | 0.940 | -0.11 | 6.3 |
| 1 | 1 | 0.70 | 5.212 | 0.527 | -0.35 | 5.3 |
| 1 | 2 | 0.74 | 4.019 | 0.451 | -0.26 | 5.7 |
| 1 | 4 | 0.78 | 2.794 | 0.320 | -0.22 | 5.2 |
| 1 | 8 | 0.76 | 2.030 | 0.244 | -0.16 | 5.4 |
| 2 | 0.15 | 0.80 | 12.253 | 1.086 | -0.25 | 6.3 |
| 2 | 0.5 | 0.80 | 5.857 | 0.618 | -0.22 | 6.1 |
| 2 | 1 | 0.74 | 3.862 | 0.360 | -0.44 | 6.0 |
| 2 | 2 | 0.80 | 2.914 | 0.325 | -0.18 | 5.9 |
| 2 | 4 | 0.78 | 2.097 | 0.246 | -0.15 | 5.7 |
| 2 | 8 | 0.74 | 1.446 | 0.158 | -0.36 | 5.2 |
| 5 | 0.15 | 0.94 | 7.414 | 0.766 | -0.01 | 5.9 |
| 5 | 0.5 | 0.80 | 3.521 | 0.359 | -0.22 | 6.0 |
| 5 | 1 | 0.78 | 2.376 | 0.205 | -0.52 | 5.1 |
| 5 | 2 | 0.80 | 1.840 | 0.190 | -0.33 | 5.2 |
| 5 | 4 | 0.76 | 1.284 | 0.134 | -0.40 | 5.4 |
| 5 | 8 | 0.74 | 0.915 | 0.108 | -0.21 | 6.0 |
| 10 | 0.15 | 0.80 | 5.090 | 0.409 | -0.44 | 5.1 |
| 10 | 0.5 | 0.82 | 2.509 | 0.248 | -0.21 | 6.0 |
| 10 | 1 | 0.78 | 1.852 | 0.187 | -0.32 | 5.6 |
| 10 | 2 | 0.78 | 1.318 | 0.142 | -0.25 | 5.6 |
| 10 | 4 | 0.64 | 1.907 | 0.249 | +0.12 | 6.2 |
| 10 | 8 | 0.74 | 0.647 | 0.074 | -0.27 | 5.7 |

sky130_fd_pr__pfet_01v8, micro-binned models, VDS 0.1 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Current-factor term (%) | rho | Misfit (%) | Naive sigma(dVT) (mV) | Naive sigma(dbeta/beta) (%) | Naive rho | Naive misfit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.30 | 42.927 | 3.850 | -0.51 | 3.9 | 41.739 | 3.373 | -0.72 | 5.5 |
| 0.42 | 0.5 | 0.30 | 18.743 | 1.857 | -0.02 | 4.3 | 17.450 | 1.155 | -0.53 | 9.9 |
| 0.42 | 1 | 0.30 | 14.094 | 1.513 | +0.12 | 5.8 | 12.892 | 0.806 | -0.51 | 12.5 |
| 0.42 | 2 | 0.44 | 8.994 | 0.965 | +0.18 | 5.6 | 7.784 (2000 at 1.8 V) | 0.631 | -0.33 | 17.0 |
| 0.42 | 4 | 0.42 | 7.029 | 0.789 | +0.19 | 5.8 | 6.072 (2000 at 1.8 V) | 0.431 | -0.51 | 17.0 |
| 0.42 | 8 | 0.42 | 4.671 | 0.512 | +0.16 | 6.4 | 4.038 (2000 at 1.8 V) | 0.297 | -0.49 | 17.5 |
| 1 | 0.15 | 0.30 | 33.680 | 3.288 | -0.31 | 2.4 | 31.486 | 2.281 | -0.82 | 6.6 |
| 1 | 0.5 | 0.40 | 12.806 | 1.167 | -0.12 | 6.1 | 12.206 | 0.763 | -0.59 | 9.8 |
| 1 | 1 | 0.46 | 8.965 | 0.840 | -0.06 | 5.8 | 8.491 | 0.519 | -0.57 | 9.9 |
| 1 | 2 | 0.48 | 6.394 | 0.668 | -0.00 | 6.0 | 5.954 | 0.368 | -0.65 | 11.3 |
| 1 | 4 | 0.46 | 4.482 | 0.429 | -0.11 | 6.6 | 4.270 | 0.270 | -0.61 | 10.2 |
| 1 | 8 | 0.48 | 3.226 | 0.376 | +0.11 | 5.9 | 2.924 | 0.180 | -0.67 | 13.1 |
| 2 | 0.15 | 0.30 | 22.969 | 2.298 | -0.22 | 3.9 | 21.084 | 1.577 | -0.79 | 9.7 |
| 2 | 0.5 | 0.44 | 8.976 | 0.886 | -0.04 | 6.0 | 8.433 | 0.531 | -0.59 | 10.7 |
| 2 | 1 | 0.48 | 6.252 | 0.674 | +0.00 | 6.3 | 5.819 | 0.368 | -0.64 | 11.7 |
| 2 | 2 | 0.52 | 4.690 | 0.494 | -0.00 | 6.3 | 4.362 | 0.263 | -0.69 | 11.7 |
| 2 | 4 | 0.52 | 3.272 | 0.342 | -0.01 | 6.2 | 3.045 | 0.179 | -0.73 | 11.5 |
| 2 | 8 | 0.54 | 2.188 | 0.243 | +0.10 | 6.2 | 2.006 | 0.117 | -0.66 | 12.6 |
| 5 | 0.15 | 0.30 | 14.490 | 1.417 | -0.18 | 4.0 | 13.460 | 0.964 | -0.71 | 9.1 |
| 5 | 0.5 | 0.48 | 5.788 | 0.566 | -0.08 | 6.6 | 5.473 | 0.339 | -0.63 | 10.8 |
| 5 | 1 | 0.56 | 3.903 | 0.404 | -0.05 | 6.4 | 3.660 | 0.228 | -0.69 | 11.1 |
| 5 | 2 | 0.54 | 2.843 | 0.303 | -0.03 | 5.9 | 2.663 | 0.161 | -0.72 | 10.7 |
| 5 | 4 | 0.54 | 2.056 | 0.215 | -0.01 | 6.2 | 1.925 | 0.111 | -0.70 | 11.1 |
| 5 | 8 | 0.54 | 1.460 | 0.155 | -0.03 | 6.2 | 1.369 | 0.081 | -0.74 | 10.9 |
| 10 | 0.15 | 0.30 | 10.424 | 1.056 | -0.08 | 4.7 | 9.516 | 0.685 | -0.66 | 10.8 |
| 10 | 0.5 | 0.52 | 3.923 | 0.394 | -0.04 | 6.1 | 3.696 | 0.229 | -0.62 | 10.6 |
| 10 | 1 | 0.56 | 2.842 | 0.274 | -0.10 | 6.1 | 2.701 | 0.156 | -0.71 | 9.8 |
| 10 | 2 | 0.56 | 2.020 | 0.213 | -0.02 | 6.3 | 1.895 | 0.112 | -0.71 | 11.0 |
| 10 | 4 | 0.56 | 1.442 | 0.162 | +0.05 | 6.6 | 1.334 | 0.077 | -0.72 | 12.3 |
| 10 | 8 | 0.56 | 1.068 | 0.129 | +0.13 | 5.8 | 0.964 | 0.057 | -0.74 | 13.4 |

sky130_fd_pr__pfet_01v8, micro-binned models, VDS 1.2 V:

| W (um) | L (um) | Fit from (V) | sigma(dVT) (mV) | Current-factor term (%) | rho | Misfit (%) |
|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 0.30 | 41.651 | 4.682 | -0.48 | 4.1 |
| 0.42 | 0.5 | 0.30 | 18.820 | 2.736 | +0.08 | 4.1 |
| 0.42 | 1 | 0.30 | 14.273 | 2.394 | +0.24 | 5.5 |
| 0.42 | 2 | 0.42 | 9.101 | 1.440 | +0.25 | 6.5 |
| 0.42 | 4 | 0.40 | 7.143 | 1.258 | +0.28 | 6.5 |
| 0.42 | 8 | 0.42 | 4.720 | 0.790 | +0.24 | 6.1 |
| 1 | 0.15 | 0.30 | 30.990 | 3.909 | -0.20 | 2.6 |
| 1 | 0.5 | 0.40 | 12.877 | 1.800 | +0.04 | 5.8 |
| 1 | 1 | 0.44 | 9.085 | 1.322 | +0.13 | 6.6 |
| 1 | 2 | 0.46 | 6.505 | 1.136 | +0.18 | 6.7 |
| 1 | 4 | 0.46 | 4.523 | 0.695 | +0.06 | 6.3 |
| 1 | 8 | 0.46 | 3.292 | 0.644 | +0.25 | 6.5 |
| 2 | 0.15 | 0.30 | 21.222 | 2.826 | -0.12 | 4.7 |
| 2 | 0.5 | 0.42 | 9.082 | 1.454 | +0.14 | 6.6 |
| 2 | 1 | 0.48 | 6.331 | 1.108 | +0.16 | 5.9 |
| 2 | 2 | 0.52 | 4.759 | 0.826 | +0.18 | 5.9 |
| 2 | 4 | 0.52 | 3.328 | 0.599 | +0.20 | 5.7 |
| 2 | 8 | 0.54 | 2.235 | 0.435 | +0.28 | 5.6 |
| 5 | 0.15 | 0.30 | 13.398 | 1.761 | -0.07 | 5.6 |
| 5 | 0.5 | 0.48 | 5.823 | 0.885 | +0.08 | 6.2 |
| 5 | 1 | 0.56 | 3.949 | 0.637 | +0.13 | 6.0 |
| 5 | 2 | 0.52 | 2.895 | 0.532 | +0.17 | 6.6 |
| 5 | 4 | 0.54 | 2.090 | 0.379 | +0.19 | 5.7 |
| 5 | 8 | 0.54 | 1.483 | 0.273 | +0.17 | 5.7 |
| 10 | 0.15 | 0.30 | 9.616 | 1.330 | +0.06 | 6.4 |
| 10 | 0.5 | 0.52 | 3.953 | 0.622 | +0.11 | 5.6 |
| 10 | 1 | 0.56 | 2.870 | 0.448 | +0.08 | 5.7 |
| 10 | 2 | 0.56 | 2.050 | 0.365 | +0.16 | 5.8 |
| 10 | 4 | 0.56 | 1.470 | 0.287 | +0.24 | 6.0 |
| 10 | 8 | 0.54 | 1.098 | 0.237 | +0.32 | 6.1 |

<!-- end fit tables -->
