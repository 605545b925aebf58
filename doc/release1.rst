Release 1: device mismatch against temperature
==============================================

Release 1 measures the random mismatch of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` in ngspice on the kit's
``mos_tt_mismatch`` section, fits a temperature-aware Pelgrom model to it, and turns the fit into three
mismatch parameters per transistor: a threshold offset (VTH0), a current factor (beta) and a change of the drawn
length. Both the fits and the applied model are proven at a geometry and at temperatures that the fit never saw.

Flow
----

Each stage reads only what the stage before it wrote under ``build/``.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - writes
   * - devices
     - ``vemta devices``
     - per-sample Vth, Idlin, Idsat and Ioff of every device, the nominal devices and the sensitivity deck
   * - fit
     - ``vemta fit``
     - fitted coefficients, model parameters, ``mismatch.lib``, the known-answer case, the hand calculations, the
       proof and the forward prediction
   * - inject
     - ``vemta inject``
     - the model's own Monte Carlo through the netlist rewriter
   * - report
     - ``vemta report``
     - ``reports/devices.md`` and the plots in ``build/report/``

``vemta run --profile ci|full`` runs them in order. ngspice 45 runs in batch mode with the kit's
``.spiceinit``, copied into each worker's run folder, and one thread a run. Each sample is one deck with its
own seed (the profile's base seed plus the sample index). A parsed sample is cached under the hash of its
deck and of the measurement code, so a rerun simulates only what is missing. A failed run or measurement
stops the stage with its deck and log, and no value is filled in.

Structures and measurements
---------------------------

Every sample deck holds ten pairs of each polarity at each of the eleven geometries below, sweeps the gate at
every temperature in a ``.control`` loop and writes one binary raw file. The draws of the kit's mismatch
section are made when the netlist is expanded, so a device keeps its draw at every temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - unit
   * - Vth
     - gate voltage at which abs(Id) reaches 100 nA x W/L at abs(Vds) = 50 mV, from a sweep of the gate from 0
       to VDD in 10 mV steps, interpolated in log(abs(Id)); an unbracketed crossing fails the sample
     - V
   * - Idlin
     - abs(Id) at abs(Vgs) = VDD and abs(Vds) = 50 mV, the last point of the Vth sweep
     - A
   * - Idsat
     - abs(Id) at abs(Vgs) = abs(Vds) = VDD = 1.2 V
     - A
   * - Ioff
     - abs(Id) at Vgs = 0, abs(Vds) = VDD
     - A
   * - dVth
     - Vth1 - Vth2 of the two devices of a pair
     - mV
   * - dIdlin, dIdsat, dIoff
     - (I1 - I2) / mean(I1, I2)
     - %

.. list-table::
   :header-rows: 1

   * - geometries (W/L in um)
     - temperatures (C)
   * - fit: 0.15/0.13, 0.3/0.13, 1/0.13, 3/0.13, 10/0.13, 10/0.35, 10/1, 10/5, 0.3/1, 1/0.35;
       held out: 0.42/0.13
     - fit: 27, 75, 125; held out: 100, -40

The CI profile runs 200 samples (seeds 1000 to 1199) and the full profile 520 (seeds 20000 to 20519).

Model
-----

The model that the cells use gives every transistor three mismatch parameters. The paper "Modeling of
Temperature Variations in MOSFET Mismatch for Circuit Simulations" (section 2) names VTH0 and U0 and notes that
further physical parameters can improve the prediction. The third parameter here is the drawn length, because
the kit's mismatch section draws an absolute change of each device's length (2 nm) beside delvto and factuo. For
one device, with W and L in um and T in C,

   sigma_P(W, L, T) = (kpar + TCM (T - 27 C)) / sqrt((W + kparw)(L + kparl)),  P = VTH0 (mV) or beta (%)

   sigma_L(T) = abs(sigma_L + TCM_L (T - 27 C)),  in nm, one value a polarity for every W and L

The length gets a parameter of its own because its effect on the current depends on the bias, which a width
change cannot follow. In the sensitivity deck at pmos 10/0.13 um and 27 C a length change of 1 nm moves Idlin
by -0.99 % and Idsat by -1.30 %, while a width change moves both by the same fraction. The earlier
two-parameter model carried the length draw as a width change. On pmos 1.12/0.13 um at ss, 1.08 V and 125 C it
overstated sigma(Idlin) by 36.5 %, sigma(Id) at abs(Vds) = VDD/2 by 19.8 % and sigma(Idsat) by 8.4 % against
300 kit samples, while the kit's own parameters applied through the three hooks below matched the three
currents within 3.2 % (design review G1).

The parameters come from the electrical sigmas by backward propagation of variance. The sensitivity deck
simulates the nominal devices at every geometry and temperature with a gate offset of +/-10 mV, a width change
of +/-2 % and a length change of +/-2 nm, with a 1 mV sweep, and takes central differences of Vth, Idlin and
Idsat. For one device (half the pair variance) each of the three figures F obeys

   sigma_F^2 = (S_F,VTH0 sigma_VTH0)^2 + (S_F,beta sigma_beta)^2 + (S_F,L sigma_L)^2

The ten coefficients of a polarity (kpar, kparw, kparl and TCM of VTH0 and of beta, sigma_L and TCM_L) are fitted
in one least-squares fit over Vth, Idlin and Idsat at every geometry used and at 27, 75 and 125 C. kpar and
sigma_L are bounded at zero so that no variance is negative, and a coefficient that ends at its bound is
reported there. The fit is joint because the three figures cannot pin the nmos length at one geometry. At
L = 0.13 um an nmos length change acts almost like a gate offset (Vth -1.16 to -1.45 mV/nm at 27 C, Idsat -0.12
to -0.16 %/nm), and a solve at each geometry gave length variances from -12.8 to +45 nm^2 where the kit draws 4
(design review G2). Over the grid the length sigma is one value while the other two follow the area, which
separates them.

0.15/0.13 um, the kit's minimum width, stays out of the propagation (``propagation_exclude`` in ``vemta.toml``)
and in the direct fits below. There a +1 % width change moves Idlin by -1.09 % (nmos) and -0.79 % (pmos) at
27 C, against +0.81 to +1.09 % at the geometries used, so the width hook runs backwards. No cell device is
narrower than 0.42 um.

The same Pelgrom form with its own coefficients is also fitted directly to the pair sigma of each of the four
figures, for the plots and the proof, with one term more:

   sigma(W, L, T)^2 = (kpar + TCM (T - 27 C))^2 / ((W + kparw)(L + kparl)) + (kpardl / L^2)^2

The second term is not in the paper. It carries the kit's length draw, which no width averages out, so at
L = 0.13 um the pmos sigma(dIdsat) stays near 3.8 % from W = 3 um up. Without the term the proof missed by
20.4 % (design review R11). The held-out geometry never enters the fit, but the term was added after the proof
had failed there, so the form was chosen with that result in view. The full-profile samples (seeds 20000 to
20519) were drawn after the form was fixed. Both fits use ``scipy.optimize.least_squares`` with the standard
error of each measured sigma as weight, and each coefficient's standard error is scaled by sqrt(chi2/dof) where
that exceeds 1.

Applying the model
------------------

``sg13_lv_nmos`` and ``sg13_lv_pmos`` take no delvto or factuo from the instance line, so the approach that runs
applies each parameter through a hook of its own: a DC source in series with the gate lead for VTH0, a width
change w' = w (1 + dbeta/beta) for beta, and a length change l' = l + dL for the length. The source's sign follows
the polarity so that a positive offset raises abs(Vth). ``vemta.mismatch.rewrite`` does this on a copy of a
netlist, with one named source, one width parameter (``wfac_*``) and one length parameter (``dlen_*``) per
transistor, so Monte Carlo and sensitivity runs change parameters only. The fitted model is written as an
ngspice include of ``.func`` statements (``vemta_vth0_nmos(w, l, t)``, ``vemta_beta_nmos(w, l, t)``,
``vemta_length_nmos(t)`` and those of the pmos), which give the sigma of each parameter at a geometry and
temperature. The caller draws the standard values from a Gaussian truncated at 3 sigma
(``scipy.stats.truncnorm``), which realizes 0.9866 of the sigma. ``models/mismatch.lib`` is the include of the
full-profile run.

Checks
------

``vemta fit`` fails, and with it CI, when the proof, the forward prediction, the known-answer case, the TCM hand
calculation or the length hand calculation misses.

.. list-table::
   :header-rows: 1

   * - check
     - rule
     - where
   * - proof
     - At W 0.42 um, L 0.13 um and 100 C the direct fits predict the pair sigma of the four figures, and the
       held-out pairs of the same Monte Carlo measure it. The worst of the eight errors is at most 15 %. The
       -40 C comparison is printed beside it.
     - ``vemta fit`` and the eight spec rows of ``signoff/devices.toml``
   * - forward prediction
     - At the same geometry and temperatures the applied model's three parameter sigmas, through the
       sensitivities simulated there, predict the pair sigma sqrt(2 sum_P (S_F,P sigma_P)^2) of dVth, dIdlin
       and dIdsat. The worst of the six errors at 100 C is at most 15 %. The -40 C comparison is printed.
     - ``vemta fit``
   * - known-answer case
     - The fit recovers every coefficient stated in ``tests/cases/fit/known_answer.json`` within 1 %.
     - ``vemta fit``, fault ``kparw_kparl_swap``
   * - TCM hand calculation
     - The slope (sigma(125 C) - sigma(27 C)) / 98 K of the written coefficients is compared with the paired
       slope of the same devices, at the fit geometry where that slope is most significant. A wrong sign or a
       ratio outside 0.5 to 2 fails. Only figures whose TCM lies four standard errors from zero are judged.
     - ``vemta fit``, fault ``tcm_sign``
   * - length hand calculation
     - At pmos 10/0.13 um and 27 C the hand value is
       sqrt(sigma_Idlin^2 - (S_VTH0 sigma_VTH0)^2 - (S_beta sigma_beta)^2) / abs(S_L), from the measured
       single-device sigma of Idlin and the fitted VTH0 and beta. The fitted sigma_L lies within 0.8 to 1.25
       times that.
     - ``vemta fit``
   * - two-point score
     - kparw and kparl of each figure are printed beside their two-point solutions at 27 C, with standard
       errors. The score gates nothing.
     - ``vemta fit``
   * - the model's own Monte Carlo
     - The held-out pairs run through the rewriter at 100 and -40 C and are compared with the kit's mismatch
       section, the truncation factor taken out. A miss above 15 % is listed.
     - ``vemta inject``
   * - signoff bench
     - The mean over 200 of signoff's own samples of the mean square of ten pair values over the predicted pair
       sigma lies between 0.85^2 and 1.15^2 for each figure and polarity at 100 C.
     - ``signoff run signoff/devices.toml``

The proof judges the direct fits, which pass whatever the parameter model does. The two-parameter model passed
it at 3.7 % while its applied form overstated pmos sigma(Idlin) by 36.5 %, so the forward prediction judges the
model that the cells use with the proof's bound (design review G3).

The known-answer case holds noise-free sigma tables on the fit's own grid and temperatures, written by its
generator ``tests/cases/fit/known_answer.py`` from stated coefficients: the pair sigmas of the four figures from
stated Pelgrom coefficients, and the single-device sigmas of Vth, Idlin and Idsat from stated parameter
coefficients through stated sensitivities. The generator writes the forms out itself, not through the package,
so a fault in the package's form cannot reach the case. Its kparw and kparl differ by 19 to 36 standard errors
of their difference in each figure, so a fit that exchanges the two fails on value at every seed. The fit
refuses a case whose grid or temperatures are not its own, and a missed coefficient fails with its name (for
example ``FAIL known-answer kparw of nmos dVth``). The fault entry ``kparw_kparl_swap`` of
``signoff/devices.toml`` plants the swap and expects ``FAIL known-answer kparw``. The planted TCM flip fails there
on every Pelgrom TCM as well as in the TCM hand calculation.

The two-point solutions take kparw from the widths 0.15 and 10 um at L = 0.13 um and kparl from the lengths 0.13
and 5 um at W = 10 um, with the kpardl term taken out. On the kit's data the width and length terms lie within
sampling noise of each other (at most 4.1 standard errors apart in the CI profile and 2.0 in the full profile),
so a check judged on them was not judged at two of four other base seeds and failed a correct fit at two others
(design review E1, E2). They are printed as a score.

The length hand calculation is made on the pmos, where the length carries most of the spread of Idlin, because
an nmos length change is hard to tell from a gate offset. Its limits catch a factor of 2.

Results
-------

.. list-table::
   :header-rows: 1

   * - check
     - CI profile (200 samples, seeds 1000 to 1199)
     - full profile (520 samples, seeds 20000 to 20519)
   * - proof, worst error at 100 C
     - 10.1 % +/- 1.7 % (pmos dIdlin)
     - 11.0 % +/- 1.1 % (pmos dIdlin)
   * - forward prediction, worst error at 100 C
     - 3.4 % +/- 1.6 % (nmos dIdlin)
     - 3.2 % +/- 0.9 % (nmos dIdsat)
   * - forward prediction, worst error at -40 C
     - +2.5 % +/- 1.6 % (pmos dVth)
     - -2.9 % +/- 0.9 % (nmos dIdsat)
   * - known-answer case
     - 60 of 60 coefficients within 1 %
     - 60 of 60 coefficients within 1 %
   * - TCM hand calculation
     - nmos dIoff at 0.15/0.13 um, ratio 1.43 (the only figure judged)
     - nmos dIoff at 0.15/0.13 um, ratio 1.41 (the only figure judged)
   * - length hand calculation, pmos 10/0.13 um, 27 C
     - fitted 2.01 nm, hand 2.03 nm, ratio 0.99
     - fitted 2.007 nm, hand 2.013 nm, ratio 0.997
   * - sigma_L at 27 C, nmos and pmos
     - 1.938 +/- 0.029 nm, 2.010 +/- 0.023 nm
     - 1.923 +/- 0.032 nm, 2.007 +/- 0.020 nm
   * - the model's own Monte Carlo, worst error at 100 C
     - -2.7 % +/- 2.2 % (nmos dIdsat)
     - -3.8 % +/- 1.3 % (nmos dIdsat)
   * - the model's own Monte Carlo, worst error at -40 C
     - -16.6 % +/- 2.1 % (nmos dIoff, listed as a miss)
     - -14.5 % +/- 1.3 % (nmos dIoff)

Both fitted sigma_L lie near the 2 nm that the kit draws. The model's own Monte Carlo draws its own seeds, 501000
to 501199 in the CI profile and 520000 to 520519 in the full profile. Apart from nmos dIoff at -40 C, every figure
agreed with the kit's within 3.8 % at both temperatures.

The full-profile run of ``make full`` (520 samples, seeds 20000 to 20519, ngspice-45, ``mos_tt_mismatch``)
fitted the coefficients below. ``make full`` writes them to ``reports/devices-full.md`` with every other table and
its standard errors. The coefficients of the pair figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - kpar (unit um)
     - kparw (um)
     - kparl (um)
     - TCM (unit um/K)
     - kpardl (unit um^2)
     - chi2/dof
   * - nmos dVth (mV)
     - 5.467
     - -0.0021
     - -0.0022
     - 0.00043
     - 0.060
     - 1.0
   * - pmos dVth (mV)
     - 3.151
     - -0.0073
     - 0.0026
     - 0.00030
     - 0.012
     - 3.8
   * - nmos dIdlin (%)
     - 1.106
     - -0.045
     - 0.080
     - 0.00040
     - 0.022
     - 194.1
   * - pmos dIdlin (%)
     - 0.914
     - -0.055
     - 0.235
     - 0.000002
     - 0.048
     - 273.5
   * - nmos dIdsat (%)
     - 1.443
     - 0.024
     - 0.022
     - -0.00033
     - 0.0015
     - 60.9
   * - pmos dIdsat (%)
     - 1.104
     - -0.033
     - 0.141
     - -0.00012
     - 0.062
     - 106.9
   * - nmos dIoff (%)
     - 17.74
     - 0.052
     - 0.074
     - -0.0375
     - 0.117
     - 19.7
   * - pmos dIoff (%)
     - 4.601
     - -0.052
     - -0.071
     - -0.0154
     - 0.176
     - 891.0

and those of the model parameters, with chi2/dof of the joint fit at 4.5 (nmos) and 7.5 (pmos) and no
coefficient at its bound:

.. list-table::
   :header-rows: 1

   * - parameter
     - kpar (unit um)
     - kparw (um)
     - kparl (um)
     - TCM (unit um/K)
   * - nmos VTH0 (mV)
     - 3.869
     - 0.0090
     - -0.0078
     - 0.00003
   * - pmos VTH0 (mV)
     - 2.250
     - 0.018
     - 0.0028
     - -0.00010
   * - nmos beta (%)
     - 0.569
     - -0.195
     - 0.245
     - 0.00004
   * - pmos beta (%)
     - 0.460
     - -0.234
     - 0.537
     - -0.00002

.. list-table::
   :header-rows: 1

   * - parameter
     - sigma_L at 27 C (nm)
     - TCM_L (nm/K)
   * - nmos length
     - 1.923 +/- 0.032
     - 0.0003 +/- 0.0004
   * - pmos length
     - 2.007 +/- 0.020
     - -0.00001 +/- 0.0003

The nmos kpar of VTH0, 3.87 mV um, lies near the 3.9 mV um that the kit's own delvto uses.

.. figure:: images/pelgrom_dvth_nmos.png

   sigma(dVth) of the nmos pairs against 1/sqrt(W L), measured and modelled (full profile).

.. figure:: images/length_didsat.png

   sigma(dIdsat) against L at W = 10 um for the three fit temperatures (full profile).

.. figure:: images/errors.png

   Relative error of the fitted model over every geometry and temperature (full profile).

``make seed-study`` fits the CI profile at its own base seed and at four others (31000, 41000, 51000 and 61000,
200 samples each), each run also by a copy of the package with the kparw and kparl swap planted, and writes
``reports/seed-study.md``. There the correct fit passes every gate of ``vemta fit`` at all five seeds, with a
forward prediction within 2.7 to 4.3 %, and the planted swap fails the known-answer case at all five. The
largest separation of kparw and kparl on the kit's own data runs from 3.5 to 5.7 standard errors between seeds.

Limits
------

- A temperature below -40 C or above 125 C lies outside the range of the temperature term and is model
  extrapolation.
- The direct fits do not follow a linear TCM below 27 C. At -40 C and the held-out geometry they miss dIoff by
  +123 % (nmos) and +41 % (pmos), and dIdlin by -15.2 % (nmos) and +17.7 % (pmos), in the full profile. The
  forward prediction of the applied model, which takes the sensitivities simulated at -40 C, stays within 2.9 %
  there in the same run.
- The length sensitivities are simulated at the bench's bias (tt, 1.2 V). A bias dependence of the length sigma
  itself would show as a misfit of Idlin against Idsat in the joint fit.
- At long L the pmos drain current at Vgs = 0 is mostly gate and junction leakage, which carries no mismatch
  (at W 10 um, L 5 um and -40 C, 5.4 pA at the drain against 0.03 pA at the source). sigma(dIoff) of those
  devices follows no area law, and the pmos dIoff fit has chi2/dof of 891.
- The kit draws VTH0 by a pure area law, so kparw and kparl of the threshold figures are about 0.01 um, and the
  kit's data cannot tell the two terms apart. A swap of them is caught only on the known-answer case.

Not run
-------

The -40 C remedy of the plan, in which -40 C joins the fit, was tried once on the CI-profile device figures and
not adopted. The worst error of the 100 C proof rose from 3.7 % to 12.3 % (dIoff), because no straight line in
temperature follows dIoff from -40 to 125 C.


