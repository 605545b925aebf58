Release 1: device mismatch against temperature
==============================================

Release 1 measures the random mismatch of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` in ngspice on the kit's
``mos_tt_mismatch`` section, fits a temperature-aware Pelgrom model to it, turns the fit into per-transistor
parameters for VTH0 and beta, and proves both at a geometry and at temperatures that the fit never saw.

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
     - per-sample Vth, Idsat and Ioff of every device, the nominal devices and the sensitivity deck
   * - fit
     - ``vemta fit``
     - fitted coefficients, model parameters, ``mismatch.lib``, the hand calculations and the proof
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
   * - Idsat
     - abs(Id) at abs(Vgs) = abs(Vds) = VDD = 1.2 V
     - A
   * - Ioff
     - abs(Id) at Vgs = 0, abs(Vds) = VDD
     - A
   * - dVth
     - Vth1 - Vth2 of the two devices of a pair
     - mV
   * - dIdsat, dIoff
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

The standard deviation of each pair figure is fitted as

   sigma(W, L, T)^2 = (kpar + TCM (T - 27 C))^2 / ((W + kparw)(L + kparl)) + (kpardl / L^2)^2

with W and L in um. The first term is the Pelgrom term of the paper with its width and length terms, and
carries the linear temperature term on kpar, so that short devices change more with temperature than long ones.
The second term is not in the paper. The kit draws each device's drawn length with an absolute sigma of 2 nm,
which no width averages out, so at L = 0.13 um the pmos sigma(dIdsat) stays near 3.8 % from W = 3 um up. Without
the term the proof missed by 20.4 % (see R11 of the design review). The held-out geometry never enters the
fit, but the term was added after the proof had failed there, so the form was chosen with that result in view.
The full-profile samples (seeds 20000 to 20519) were drawn after the form was fixed. The fit uses
``scipy.optimize.least_squares`` with the standard error of each measured sigma as weight, and each coefficient's
standard error is scaled by sqrt(chi2/dof) where that exceeds 1.

The model parameters follow by backward propagation of variance. The sensitivities of Vth and Idsat to a gate
offset (+/-10 mV) and to a width change (+/-2 %) are simulated by central differences on the nominal devices,
and at every geometry and temperature the 2 x 2 system

   Var(Vth) = s_vth,offset^2 sigma_VTH0^2 + s_vth,width^2 sigma_beta^2,
   Var(Idsat) = s_idsat,offset^2 sigma_VTH0^2 + s_idsat,width^2 sigma_beta^2

is solved for one device (half the pair variance). sigma_VTH0 and sigma_beta are then fitted with the same form.
A point with no positive solution is left out and named in the report. That happens at W = 0.15 um, the kit's
minimum width, where a width change of +1 % also moves the nmos Vth by +1.1 mV and so is no pure current-factor
change. The nmos kpar of VTH0, 3.84 mV um, lies near the 3.9 mV um that the kit's own delvto uses.

Applying the model
------------------

``sg13_lv_nmos`` and ``sg13_lv_pmos`` take no delvto or factuo from the instance line, so the approach that runs
places a DC source in series with each gate lead for VTH0 and scales the width for beta, w' = w (1 + dbeta/beta).
The source's sign follows the polarity so that a positive offset raises abs(Vth). ``vemta.mismatch.rewrite``
does this on a copy of a netlist, one named source and one width parameter per transistor, so Monte Carlo and
sensitivity runs change parameters only. The fitted model is written as an ngspice include of ``.func``
statements, ``vemta_vth0_nmos(w, l, t)`` and the like, which give the sigma of each parameter at a geometry and
temperature. The caller draws the standard values from a Gaussian truncated at 3 sigma
(``scipy.stats.truncnorm``), which realizes 0.9866 of the sigma. ``models/mismatch.lib`` is the include of the
full-profile run.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - rule
     - where
   * - proof
     - at W 0.42 um, L 0.13 um and 100 C, the worst of the six errors of predicted against measured sigma is at
       most 15 %; the -40 C comparison is printed beside it
     - ``vemta fit`` (fails CI when missed) and the six spec rows of ``signoff/devices.toml``
   * - TCM hand calculation
     - the slope (sigma(125 C) - sigma(27 C)) / 98 K of the written coefficients against the paired slope of the
       same devices, at the fit geometry where that slope is most significant; a wrong sign or a ratio outside
       0.5 to 2 fails. Only figures whose TCM lies four standard errors from zero are judged
     - ``vemta fit``, fault ``tcm_sign``
   * - kparw and kparl hand calculation
     - two-point solutions of 1/(sigma^2 - (kpardl/L^2)^2), linear in W at L = 0.13 um and in L at W = 10 um, on
       the figure where kparw and kparl differ by the most standard errors, if by four or more
     - ``vemta fit``, fault ``kparw_kparl_swap``
   * - the model's own Monte Carlo
     - the held-out pairs through the rewriter at 100 and -40 C against the kit's mismatch section, the
       truncation factor taken out; a miss above 15 % is listed
     - ``vemta inject``
   * - signoff bench
     - the mean over 200 of signoff's own samples of the mean square of ten pair values over the predicted pair
       sigma, between 0.85^2 and 1.15^2 for each figure and polarity at 100 C
     - ``signoff run signoff/devices.toml``

Results of the full profile
---------------------------

The run of ``make full`` (520 samples, seeds 20000 to 20519, ngspice-45, ``mos_tt_mismatch``) wrote
``reports/devices-full.md``, which holds every table with its standard errors. Its fitted coefficients of the
pair figures are:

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

and those of the model parameters:

.. list-table::
   :header-rows: 1

   * - parameter
     - kpar (unit um)
     - kparw (um)
     - kparl (um)
     - TCM (unit um/K)
     - kpardl (unit um^2)
   * - nmos VTH0 (mV)
     - 3.839
     - -0.0098
     - -0.0018
     - 0.00010
     - 0.045
   * - pmos VTH0 (mV)
     - 2.235
     - -0.020
     - 0.029
     - -0.00029
     - 0 (at its bound)
   * - nmos beta (%)
     - 0.689
     - -0.127
     - 0.197
     - 0.00026
     - 0 (at its bound)
   * - pmos beta (%)
     - 0.618
     - -0.137
     - 0.243
     - 0.00013
     - 0.045

At 100 C the proof's worst error was 5.5 % +/- 1.0 % (pmos dIdsat). The model's own Monte Carlo agreed with the
kit's within 15 % at 100 C for every figure (worst +11.5 % +/- 1.5 %, pmos dIdsat) and missed at -40 C on pmos
dIdsat by +16.5 % +/- 1.6 %.

.. figure:: images/pelgrom_dvth_nmos.png

   sigma(dVth) of the nmos pairs against 1/sqrt(W L), measured and modelled (full profile).

.. figure:: images/length_didsat.png

   sigma(dIdsat) against L at W = 10 um for the three fit temperatures (full profile).

.. figure:: images/errors.png

   Relative error of the fitted model over every geometry and temperature (full profile).

Limits
------

- A temperature below -40 C or above 125 C lies outside the range of the temperature term and is model
  extrapolation.
- dIoff does not follow a linear TCM below 27 C. At -40 C the fitted model is +123 % off for the nmos and +41 %
  for the pmos at the held-out geometry. The model's own Monte Carlo, which carries the physics of the device,
  is within 15 % there.
- At long L the pmos drain current at Vgs = 0 is mostly gate and junction leakage, which carries no mismatch
  (at W 10 um, L 5 um and -40 C, 5.4 pA at the drain against 0.03 pA at the source). sigma(dIoff) of those
  devices follows no area law, and the pmos dIoff fit has chi2/dof of 891.
- The kit draws VTH0 by a pure area law, so kparw and kparl of the threshold figures are about 0.01 um, and
  where the current figures carry larger terms the form does not follow them. The swap check is therefore a
  matter of the sample. At the CI profile's own seed it is judged on nmos dVth at 4.1 standard errors and
  catches the swap fault. The same profile at four other base seeds (``make seed-study``, 200 samples each,
  ``reports/seed-study.md``) gives:

  .. list-table::
     :header-rows: 1

     * - base seed
       - largest separation
       - swap check
     * - 1000
       - 4.1 (nmos dVth)
       - judged, pass
     * - 31000
       - 3.7 (pmos dVth)
       - not judged
     * - 41000
       - 3.5 (pmos dVth)
       - not judged
     * - 51000
       - 5.7 (pmos dVth)
       - judged, fails the clean fit (kparl ratio 0.47)
     * - 61000
       - 4.1 (pmos dVth)
       - judged, fails the clean fit (kparw ratio 0.46, kparl 0.26)

  The full profile (520 samples) reaches 1.9 at most. Narrow long devices (0.15/1 and 0.15/5 um) make the
  terms visible, but they move the proof at the held-out geometry from 3.7 % to 6.1 % and 12.8 %, and no cell
  uses such a device, so they are not in the grid (design review E1 names the pilot runs).

Not run
-------

The -40 C remedy of the plan, in which -40 C joins the fit, was tried once on the CI-profile device figures and
not adopted: the worst error of the 100 C proof rose from 3.7 % to 12.3 % (dIoff), because no straight line in
temperature follows dIoff from -40 to 125 C. No cell was
simulated with the model yet; that is release 2.
