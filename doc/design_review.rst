Design review
=============

Each row is a case that fails the design as it was planned, its severity, the fix or the reason for none, and
the test or run that covers it. R1 to R10 come from the review of the plan before any design work. R11 to R14
were found while the first part of release 1 was built and run, and R15 to R18 with its second part. C1 to C4 are cases from a second reading of the plan, checked
against the specification and, where release 1 reaches them, against measured runs. E1 and E2 were found on the
landed release 1. D1 to D5 come from the plan's second review round, before release 2, and F1 to F4 were found
while the sigma and the full profile of release 2 were built and run. G1 to G3 come from the plan's third round,
which followed a device measurement of the model at the slow corner, and led to the three-parameter model. G4 and
G5 come from a reading of the changed plan against the specification and the work orders. A row
whose part is not built yet names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The kit-table median gate never ran in CI, because the only CI corner was a low corner that the kit
       does not ship.
     - high
     - CI characterises at slow_1p08V_125C, and every CI configuration holds a shipped corner.
     - ``signoff run signoff/lib_ci.toml`` in ``make check``: its reference item shows the median of 812
       entries against the kit's tables, 1.66 % (release 2 base).
   * - R2
     - An AOCV derate of 1 +/- 3 (s/m)/sqrt(D) understates a path led by a slow flop by 0.06 at depth 4.
     - high
     - Each depth entry is 1 +/- 3 sqrt(sum s_i^2)/sum m_i over a stated reference path.
     - Not built: ``vemta aocv`` (pending row ``vemta:stage:aocv``).
   * - R3
     - The ns-for-ps fault could not fail on value, because the sigma check read the sigma stage's own tables.
     - high
     - The sigma gate reads the ocv_sigma tables back from the written Liberty, scaled by its time_unit.
     - ``vemta verify`` in ``make check`` and the ``[[fault]]`` entry ``sigma_ns_for_ps`` of
       ``signoff/lib_ci.toml``, whose build step rewrites the library with the patched writer (see D1).
   * - R4
     - Low corners copied the typ header's operating conditions, which signoff refuses.
     - high
     - Thresholds and templates come from the shipped header, conditions and voltage_map from the corner.
     - ``tests/test_liberty.py`` (``test_low_corner_takes_typ_header_and_own_conditions``), signoff's liberty
       item on the CI corner, and ``signoff run signoff/lib.toml`` on ``lib/low_1p08V_m40C.lib``, the first low
       corner built (``lib/signoff-lib.txt``).
   * - R5
     - CI did not fit its 45 minutes.
     - high
     - Stage budgets in core-seconds, measured per stage in the run manifest. The device stage measured
       2383 core-s against its 1200 (see C4).
     - ``build/runs/ci/manifest.json``, the cost table of ``reports/devices.md`` and the characterize stage's
       line, which prints its core-seconds against its budget of 1000.
   * - R6
     - The full profile took about 6.8 hours on 8 cores.
     - high
     - Screened sensitivities, sized windows and one committed fragment per cell and corner.
     - The library report's cost table (``lib/slow_1p08V_125C.md``). The corner's characterisation and sensitivity
       are over their budget (pending row ``vemta:budget:corner``, and G4).
   * - R7
     - The sigma gate had no statistical headroom at 200 samples.
     - high
     - 800 samples at judged points in the full profile, and each error printed with its standard error.
     - ``vemta verify`` prints each error with its standard error and the chance of a miss by sampling alone,
       and ``reports/sigma.md`` holds them for the CI profile. CI judges two points of one arc pair. The full
       profile's 800 samples at four points judge every LVF table at slow_1p08V_125C and low_1p08V_m40C, and
       each library report lists every table's comparison nearest its bound with its standard error
       (``lib/slow_1p08V_125C.md``, ``lib/low_1p08V_m40C.md``).
   * - R8
     - Two device faults and the device proof were left to sample noise.
     - high
     - Ten pairs a geometry in every sample deck, the TCM hand check on the paired two-temperature slope,
       the kparw and kparl hand check on the figure where they differ by four standard errors or more, and
       the mean-square bench in ``signoff/devices.toml``. The known-answer case of E1 and E2 has since replaced
       the kparw and kparl hand check.
     - The ``[[fault]]`` entries ``tcm_sign`` and ``kparw_kparl_swap`` and the spec rows of
       ``signoff/devices.toml``; ``tests/test_fitting.py``.
   * - R9
     - ``[[rebuilt]]`` compared a 200-sample library with a 520-sample one.
     - medium
     - The committed CI Liberty comes from a CI-profile run with the same seeds and counts.
     - ``lib/ci/slow_1p08V_125C.lib`` (``make ci-library``) and ``[[rebuilt]]`` in ``signoff/lib_ci.toml``. The
       nominal tables draw no samples, so only the LVF tables will test the seeds.
   * - R10
     - The Vth sweep could miss its crossing at the temperature limits.
     - medium
     - The sweep runs from 0 to VDD for each polarity, and an unbracketed crossing fails the sample.
     - ``tests/test_threshold.py`` (crossings below and above the sweep) and the CI device run, which
       measures every device at -40, 27, 75, 100 and 125 C.
   * - R11
     - The Pelgrom form kpar/sqrt((W + kparw)(L + kparl)) misses pmos sigma(dIdsat) at the held-out
       geometry by +20.4 % at 100 C (CI run, 200 samples), so the proof fails. The kit draws each device's
       length with an absolute sigma of 2 nm, whose effect no width averages out, and at L = 0.13 um
       sigma(dIdsat) of the pmos flattens near 3.8 % from W = 3 um up.
     - high
     - A drawn-length term is added in quadrature, (kpardl/L^2)^2, beside the paper's Pelgrom term. The
       worst proof error fell to 3.7 %, and chi2/dof of nmos dVth from 11.6 to 0.3. This changes the model of
       the plan, and the hand check of kparw and kparl subtracts the fitted term before its two-point
       solution. The form was chosen with the failed proof in view, so the CI sample's proof no longer judges
       the choice blind. The 520-sample run, drawn afterwards with other seeds, gave a worst error of 5.5 %.
     - The proof of ``vemta fit`` in the CI run, the full-profile run and ``tests/test_fitting.py``.
   * - R12
     - The TCM hand check at the geometry with the most significant paired slope failed on figures whose
       fitted TCM is indistinguishable from zero (dVth and dIdsat, ratios 0.06 to 0.43), because the paired
       slopes are measured far more tightly than a single TCM can follow across geometries.
     - medium
     - A figure is judged only where its fitted TCM lies four standard errors from zero, and at least one
       figure must be judged. In the CI run only nmos dIoff qualifies.
     - ``tests/test_fitting.py`` (just inside and just past four standard errors).
   * - R13
     - A hand check that evaluates the model through ``predict`` cannot see a fault planted in ``predict``,
       because the fit absorbs the fault and ``predict`` undoes it.
     - high
     - The TCM check computes the slope of the written coefficients from the published form, written out
       in the check itself.
     - The ``tcm_sign`` fault entry, caught on value.
   * - R14
     - ngspice drops an instance line that it can't parse with only a warning and simulates the rest.
     - medium
     - The runner treats "ignored", "not a valid" and "unknown" in the log as a failed run.
     - ``tests/test_spice.py``.
   * - R15
     - Backward propagation of variance has no positive solution at W = 0.15 um, because at the kit's minimum
       width a width change of +1 % also moves Vth by +1.1 mV (nmos), so it is no pure current-factor change.
     - medium
     - Such points were left out of the VTH0 and beta fits and named in the report, and none was filled in.
       The joint propagation of G2 has since replaced the solve at each point, and 0.15/0.13 um stays out of it.
     - See G2.
   * - R16
     - The kparw and kparl swap check judged nmos dVth at 4.1 standard errors in the CI sample, but the
       520-sample run shows no figure above 1.9, so the CI catch of the swap rests on a sampling excursion.
     - medium
     - None on the kit's data: the kit's delvto follows a pure area law and its w and l draws go into kpardl, so
       no figure carries a real difference. The swap is now caught on the known-answer case of E1.
     - See E1.
   * - R17
     - At long L the pmos drain current at Vgs = 0 is mostly gate and junction leakage without mismatch, so
       sigma(dIoff) follows no area law and the pmos dIoff fit has chi2/dof near 900.
     - low
     - None: Ioff is defined at the drain. The proof at the held-out geometry is unaffected (-1.8 % in the full
       profile).
     - A nominal run of W 10 um, L 5 um at -40 C (5.4 pA at the drain, 0.03 pA at the source) and pending row
       ``vemta:devices:pmos_ioff_leakage``.
   * - R18
     - The model's own Monte Carlo through the rewriter misses the kit at -40 C on pmos dIdsat (+16.5 %, full
       profile) and on nmos dIoff (-17.1 %, CI profile), while it agrees within 12 % at 100 C.
     - medium
     - None yet. The cause was not isolated; beta carries the kit's length draw as a width change, and
       that stand-in was not checked at -40 C on its own.
     - ``vemta inject`` and pending rows ``vemta:inject:*``.
   * - C1
     - An arc whose sensitivity model misses is left out of the written library, and the audit reads only
       that library, so the cells with the worst spread are the likeliest to vanish from the findings.
     - high
     - The audit must fail when an S3.1 cell, an LVF arc or a low corner is absent, and the direct Monte
       Carlo sigma is reported where the sensitivity model misses.
     - ``vemta audit`` (``make audit``): ``tests/test_audit.py`` (``test_missing_required_cell``,
       ``test_missing_lvf_arc``, ``test_missing_corner``, ``test_left_out_table``), and the audit of the
       committed libraries, which fails naming the three low corners not built (pending row
       ``vemta:audit:absent``).
   * - C2
     - AOCV tables keyed to the launching flop hold whole-path derates, but a timer applies a table to the
       cell being derated. With a 200 ps flop of sigma 5 ps and seven 20 ps inverters of sigma 1.5 ps, the
       depth-8 derate 1.056 applied to the flop alone adds 11 ps where the path needs 19 ps, a ratio
       optimistic by 0.023.
     - high
     - Tables for sg13g2_inv_1 as well as the flops, and a check that applies the file cell by cell along
       each path and holds the ratio to 0.02.
     - Not built: ``vemta aocv`` (pending row ``vemta:stage:aocv``).
   * - C3
     - With no threshold, an error of 3 % at 75 C, well inside the sigma bound, turns a steadily falling
       sigma/mean (2.60, 2.55, 2.50, 2.45 %) into a trend that reverses twice.
     - medium
     - A reversal is reported only where both slopes exceed their standard errors, with direct Monte Carlo
       on common seeds deciding doubtful points.
     - Not built: ``vemta audit`` (pending row ``vemta:finding:reversing_trend``).
   * - C4
     - The device stage budget of 1200 core-s is half of what 200 decks take.
     - medium
     - The plan rebaselined the device row at 2400 core-s, and ``vemta.toml`` holds that budget. Measured
       11.8 core-s a deck and 2383 core-s for the stage on a loaded 2-core run, 2129 on an idle 8-core one.
       The 200 samples that the plan sets stay. The AOCV and full-profile parts of the case are not built and
       not measured.
     - ``reports/devices.md`` and the pending row ``vemta:budget:devices``.
   * - E1
     - The kparw and kparl swap is caught only at the CI profile's own seed. At base seed 31000, with nothing
       else changed, the largest separation is 3.7 standard errors (pmos dVth), the hand calculation is not
       judged, and ``signoff run signoff/devices.toml`` fails its faults check with the patch surviving.
     - high
     - The swap is caught on a known-answer case instead of the kit's data. ``tests/cases/fit/known_answer.json``,
       written by its generator ``tests/cases/fit/known_answer.py``, holds noise-free sigma tables on the fit's
       own grid from stated coefficients whose kparw and kparl differ by 19 to 36 standard errors, and the fit
       must recover every coefficient within 1 %. A swap fails there on value at every seed. No lever on the
       kit's data was adopted, because every one that was measured either left the separation below four or
       weakened the model where the cells use it. More pairs: doubling them at 0.15/0.13 and 10/0.13 um
       lowers the standard error of kparw - kparl on pmos dVth only from 0.0052 to 0.0049 um (the fit's
       information at the full-profile coefficients), because both terms trade against kpar and kpardl, and the full profile puts
       the difference itself at 0.0001 um (nmos) and 0.0099 um (pmos). VTH0 and beta: at most 3.6 standard
       errors, and beta's two-point solutions disagree with its own fit (sigma_beta of the nmos at W 10 um is
       0.10 % at L 0.13 um and 0.38 % at 0.35 um, so 1/sigma^2 does not rise), so judging beta would fail the
       clean copy. Grid near the short and narrow corners (0.2/0.13, 0.6/0.13, 10/0.18, 10/0.25, 0.3/0.35,
       3/0.25, a pilot of 200 samples from seed 70000): no electrical figure above 3.6. Narrow long devices
       (0.15/1 and 0.15/5, a pilot of 200 samples from seed 80000) carry the kit's width draw into Vth and
       Ioff, and reach 5.6 (nmos dIoff, 0.15/1 added) and 7.1 (pmos dVth, 0.15/5 in place of 0.3/1), but they
       raise the proof's worst error at the held-out 0.42/0.13 um from 3.7 % to 6.1 % and 12.8 %, while every
       device of the S3.1 cells has L = 0.13 um. The pilots were fitted with the seed-1000 sigmas by the fit of
       ``vemta fit`` in a script that is not part of the repository.
     - The ``[[fault]]`` entry ``kparw_kparl_swap`` of ``signoff/devices.toml``, which expects
       ``FAIL known-answer kparw``, and ``tests/test_known_answer.py`` (``test_swap_fails_on_kparw_and_kparl``,
       ``test_committed_case_is_what_its_generator_writes``). ``make seed-study`` fits the CI profile at base
       seeds 31000, 41000, 51000 and 61000, each also with the swap planted. In ``reports/seed-study.md``
       (200 samples a seed) the planted swap fails the known-answer case at all five base seeds, on kparw and
       kparl of every figure and parameter.
   * - E2
     - The swap check fails the clean fit at two of the four study seeds. At base seeds 51000 and 61000 it is
       judged on pmos dVth (5.7 and 4.1 standard errors), and the two-point kparl is 0.0333 and 0.0345 um
       against fitted 0.0158 and 0.0091 um (ratios 0.47 and 0.26), so ``vemta fit`` exits 1. The terms of dVth
       are about 0.01 um, near the noise of a two-point solution at 2000 pairs a geometry (about 0.007 um, estimated
       from the standard error of 1.6 % on each sigma), and the two-point kparl also depends on the fitted kpardl that
       it takes out, with which the fit trades kparl.
     - high
     - The check no longer gates. The two-point solutions on the kit's data are printed with their standard
       errors as a score, and the swap is caught on the known-answer case (E1).
     - ``tests/test_fitting.py`` (``test_score_gates_nothing``). ``make seed-study`` shows per seed whether the
       clean fit passes every gate of ``vemta fit``, and in ``reports/seed-study.md`` it does at all five base
       seeds, 51000 and 61000 among them.
   * - D1
     - The ns-for-ps fault could not be caught by its entry, because signoff copies the project with its build,
       and the copy's library was the clean writer's.
     - high
     - The fault entry has a ``build`` step that reruns ``vemta liberty`` on the patched copy before
       ``vemta verify``. The writer reads the sigma records and simulates nothing, so the copy needs no cache.
     - The ``[[fault]]`` entry ``sigma_ns_for_ps`` of ``signoff/lib_ci.toml``: caught in
       ``signoff run signoff/lib_ci.toml`` (19 s).
   * - D2
     - A sigma taken from the total finger width gives each extracted half of a two-finger device about half the
       variance that the kit draws for it.
     - high
     - Each instance's sigma comes from its own W and L as they stand in the simulated netlist.
     - ``tests/test_sigma.py`` (``test_split_fingers_take_the_sigma_of_their_own_width``) on a small netlist,
       and ``test_extracted_drive_2_fingers_take_the_sigma_of_their_own_width`` on the extracted
       sg13g2_dfrbpq_2 (``tests/fixtures/sg13g2_dfrbpq_2.spice``), whose output nmos X13 and X33 of 0.74 um each
       take sqrt(2) times the sigma of one 1.48 um device. The full-profile sigma of sg13g2_dfrbp_2 and
       sg13g2_dfrbpq_2 ran on such netlists.
   * - D3
     - The CI budget no longer closed: the plan assumed 1200 core-s for devices and measured 2383, and the
       project's own model through the rewriter was to run at the sigma gate points in CI.
     - high
     - The budget table is rebaselined at 6000 core-s with 2400 for devices and 1000 for the nominal tables,
       and the own-model run belongs to the full profile only.
     - ``vemta.toml`` (``budget_devices``, ``budget_characterize``, ``budget_sensitivity``,
       ``budget_montecarlo``) and the run manifest. The characterize stage measured 1005 core-s on 6 jobs
       (pending row ``vemta:budget:characterize``), the sensitivity stage 787 against 700 (pending row
       ``vemta:budget:sensitivity``) and the kit's Monte Carlo 446 against 600. The own-model run is the
       ``model_samples`` setting of the full profile. The AOCV row is not built.
   * - D4
     - The full profile could not hold 800 samples in 15 core-minutes a cell and corner.
     - high
     - One kit Monte Carlo a cell and corner serves the direct method and the gate, and the budget is 45
       core-minutes a cell and corner, built in parts.
     - The cost table of each fragment report under ``lib/slow_1p08V_125C/`` and of ``lib/slow_1p08V_125C.md``:
       326 to 12169 core-s, 5422 on average, against 2700, with six of eight cells over. The 2700 is withdrawn
       (G4). The model's own Monte Carlo was cut from 800 to 200 samples, which took
       about 2000 to 2800 core-s off each flop. The kit's 800 samples alone take 2595 to 3886 core-s a flop.
   * - D5
     - A RESET_B to Q_N arc written as ``clear`` vanishes in OpenSTA without a warning, because OpenSTA builds a
       clear arc only from its fall table.
     - high
     - timing_type follows the level that the output goes to: ``clear`` when low, ``preset`` when high. The
       writer refuses a misnamed arc.
     - ``tests/test_sta.py`` (``test_every_written_arc_is_listed`` and ``test_preset_written_as_clear_is_not_listed``)
       and ``tests/test_liberty.py`` (``test_reset_to_q_n_written_as_clear_fails``), on sg13g2_dfrbp_1, and
       ``tests/test_scan_flop.py`` on the SET_B and RESET_B arcs of sg13g2_sdfbbp_1 (SET_B to Q ``preset``,
       SET_B to Q_N ``clear``). signoff's liberty check on the assembled library finds every arc of
       ``lib/slow_1p08V_125C.lib`` (``lib/signoff-lib.txt``).
   * - F1
     - Retaining, for each delay and slew and each screening point, the parameters that carry 99.5 % of its
       variance kept all 68 of sg13g2_dfrbp_1, because the sub-picosecond output slews at the fastest point
       spread over 24 to 50 parameters, and the grid then took 1458 core-s against 700.
     - high
     - The variance of a screening point is summed over the delays and slews of both arcs, and the parameters
       that carry 99.5 % of it at either point are retained: 31 of 68.
     - ``vemta sigma`` in the CI profile and ``reports/sigma.md``. The retained parameters cost 787 core-s
       (pending row ``vemta:budget:sensitivity``).
   * - F2
     - Adding the larger of the left-out parameters' screening variances at the two points to every grid point
       raised the delay sigma at the fastest points by up to 27 %, because the slowest point's variance is
       about a hundred times larger.
     - high
     - The left-out parameters stay out of the tables, and their screening variance is reported beside each
       table. On a run with every parameter on the grid, leaving out the 37 lowered a delay sigma by at most
       0.5 % and a sub-picosecond slew sigma by at most 7.7 % (the comparison was made by a script outside the
       repository on that run's cached decks).
     - ``reports/sigma.md``, column "left out".
   * - F3
     - At heavy loads the rise transitions of sg13g2_dfrbp_1 miss the sigma gate. At 0.13 ns and 0.09 pF the
       sensitivity sigma of CLK to Q is 17.2 ps against 13.4 ps from 200 kit samples, and 0.5 sigma of the
       pmos driver's beta carries 83 % of the variance at the slowest point. The fitted pmos sigma_beta at
       L = 0.13 um is 2.8 %, mostly the term of the kit's length draw. The model's own Monte Carlo through the
       rewriter gave 15.7 ps there (200 samples from seed 571000, run once by a script outside the repository
       with the stage's own functions), so the excess is the model's, not the linear sum's.
     - high
     - The two ocv_sigma_rise_transition tables were left out of the library by ``[[sigma.omit]]`` until the
       drawn length became a parameter of its own (G1). With it both are written again and pass the gate.
     - ``vemta verify`` in ``make check``: +4.4 % and -1.3 % at 0.13 ns and 0.09 pF (CI profile, kit seeds
       71000 to 71199, ``reports/sigma.md``).
   * - F4
     - The characterise stage's own check fails on sg13g2_dfrbpq_2 at slow_1p08V_125C: the hold of D rising at
       grid point (1, 1) is -108.4 ps from the grid search and -112.7 ps from the fine search in a deck of its
       own, 4.2 ps apart against the bound of 3.2 ps. Near the 10 % push-out this hold moves the CLK to Q delay
       by only 0.23 ps a picosecond of offset. At a largest step of 0.02 ns the delay jittered by about 0.2 ps
       from one offset to the next (a scan of 24 offsets 0.25 ps apart, run by a script outside the repository
       with the stage's own functions), which is 2 ps of hold, and a reference shared from another constrained
       slew differed by 1 ps.
     - high
     - Every point of a search takes its own far end as its reference, and the full profile's searches run at
       a largest step of 0.01 ns (``search_step``), at which the same scan was smooth. The stage's own check
       then gave -107.2 ps against -109.5 ps, 2.3 ps apart. The full profile's characterise stage costs about
       a third more (sg13g2_dfrbpq_1: 1148 core-s against 843).
     - The characterise check of sg13g2_dfrbpq_2 in its full-profile record, and its fragment
       ``lib/slow_1p08V_125C/sg13g2_dfrbpq_2.md``.
   * - G1
     - The current-factor term, applied as a width change, carried the kit's length draw with no bias
       dependence. On pmos 1.12/0.13 um at ss, 1.08 V and 125 C the two-parameter model (sigma_beta 2.84 %)
       overstated sigma(Idlin) by 36.5 %, sigma(Id) at abs(Vds) = VDD/2 by 19.8 % and sigma(Idsat) by 8.4 %
       against 300 kit samples, the sign and size of the left-out LVF tables (+15.1 to +33.6 %). The kit's own
       parameters through a gate offset, a width change and a length change matched the three currents within
       3.2 %.
     - high
     - A third parameter, the drawn length, one sigma a polarity with its own TCM, applied as a length change
       l' = l + dL on every transistor. Idlin joins the device figures, and the three parameters come from one
       propagation over Vth, Idlin and Idsat. The sensitivity sum of a cell has one length perturbation per
       transistor, screened like the others, and the model's own Monte Carlo draws all three parameters.
     - The forward prediction of G3. ``tests/test_mismatch.py``
       (``test_every_transistor_gets_one_source_one_width_and_one_length``,
       ``test_length_change_of_zero_leaves_the_currents_and_a_longer_device_carries_less``) and
       ``tests/test_sigma.py`` (``test_length_is_screened_and_recorded_like_the_others``,
       ``test_model_sample_deck_carries_one_length_change_a_transistor``). The sigma gate judged every table
       that was left out again with the same kit samples, and all of them pass: both rise transitions of
       ``lib/ci`` (+4.4 % and -1.3 % at 0.13 ns, 0.09 pF, seeds 71000 to 71199) and the 16 tables of the slow
       corner (44 of 44 written, 132 of 132 comparisons, nearest 0.77 of the bound, seeds 72000 to 72799). A CI
       profile at base seed 47000 with kit seeds from 84000, where the two-parameter model failed CLK to Q_N
       cell_rise by +17.6 %, passes all 16 comparisons, the nearest at +6.9 %.
   * - G2
     - The three figures cannot pin the nmos length at one geometry, and the width hook runs backwards at
       0.15 um. At L = 0.13 um an nmos length change acts almost like a gate offset (Vth -1.23 to -1.45 mV/nm,
       Idsat -0.12 to -0.16 %/nm), so a solve at each geometry gave length variances from -12.8 to +45 nm^2
       where the kit draws 4. At W = 0.15 um Idlin rose 2.41 % at 0.147 um and fell 1.96 % at 0.153 um. A solve
       that refuses a negative variance would have failed the kit's own data.
     - high
     - The propagation is one joint fit a polarity over every geometry used and the three fit temperatures, with
       kpar and sigma_L bounded at zero and reported at the bound. 0.15/0.13 um stays in the direct fits and out
       of the propagation (``propagation_exclude`` in ``vemta.toml``), because no cell device is narrower than
       0.42 um. The factor-of-2 check of the length sigma is made at pmos 10/0.13 um.
     - ``tests/test_parameters.py`` (``test_propagation_recovers_stated_sigmas``,
       ``test_length_driven_to_its_bound_is_reported_there``, ``test_singular_system_fails``,
       ``test_length_hand_calculation_catches_a_factor_of_two``) and the fit report's sigma_L with its standard
       error. The CI profile (200 samples, seeds 1000 to 1199) gave 1.938 +/- 0.029 nm (nmos) and
       2.010 +/- 0.023 nm (pmos), and the full profile (520 samples, seeds 20000 to 20519) 1.923 +/- 0.032 nm and
       2.007 +/- 0.020 nm, with no coefficient at its bound. The length hand calculation gave ratios of 0.99 and
       0.997.
   * - G3
     - The device gates judged the fits of the electrical figures, not the model that the cells use. The
       two-parameter model passed the proof (3.7 %) and ``signoff/devices.toml`` while its applied form
       overstated pmos sigma(Idlin) by 36.5 % and 16 LVF tables were left out. A proof of the direct fits passes
       whatever the parameter model does.
     - medium
     - ``vemta fit`` predicts the pair sigma of dVth, dIdlin and dIdsat at the held-out geometry (0.42/0.13 um)
       and 100 C from the applied model, sqrt(2 sum_P (S_F,P sigma_P)^2) over the three hooks, and judges it
       with the proof's 15 % bound as an accuracy gate. The same prediction at -40 C is reported.
     - The forward-prediction gate of ``vemta fit`` in CI: worst 3.4 % +/- 1.6 % (nmos dIdlin) in the CI profile
       and 3.2 % +/- 0.9 % (nmos dIdsat) in the full profile. ``tests/test_parameters.py``
       (``test_forward_prediction_is_twice_the_device_variance``) and ``tests/test_fitting.py``
       (``test_failures_name_each_gate``).
   * - G4
     - One corner's eight cells at the slow corner's rates cost 38708 core-s without the model's own Monte
       Carlo, and the plan's 45 core-minutes a cell (2700 core-s) lay below the kit's 800 samples alone (2595 to
       3886 core-s a flop).
     - high
     - Corners are built one at a time. Characterisation and sensitivity of a corner's cells have a budget of
       15000 core-s (``budget_corner``), and the kit's samples have none. The searches interpolate the logarithm
       of the push-out (``vemta/search.py``), every cell of a corner is characterised in the same rounds, and the
       model's own Monte Carlo runs at the slow corner only (``model_corners``). The sensitivity pass is
       unchanged, because no cheaper screening that was measured kept the retained set.
     - ``lib/slow_1p08V_125C.md``, from ``make full-cells`` at commit 0f1961d on 8 jobs with nothing else
       running: characterisation 7459 and sensitivity 12711 core-s, 20171 against 15000, and 20658 with the
       fourth judged point. ``lib/low_1p08V_m40C.md``: 9582 and 12425, 22006 against 15000 (pending row
       ``vemta:budget:corner``). The searches took 6918 transients for 936 points against 10284 by halving, and
       each of the 850 constraints and pulse widths moved by at most 1.9 ps. ``tests/test_search.py`` and
       ``tests/test_characterize_spice.py`` (7 transients against 12 on one real setup point).
   * - G5
     - The audit could not see the high-spread region of a left-out table, and the gate never judged there. In
       the slow corner's library sg13g2_dfrbp_1 reached 5.59 to 6.06 % sigma/mean at 2.5074 ns and 0.001 pF,
       while the three judged points sat at 1.4 to 3.1 %. The swap rule compared cells whose LVF load axes differ.
     - high
     - A fourth judged point, (2.0 ns, 0.002 pF), with 800 kit samples in decks of its own at every corner of the
       full profile. For a left-out table the audit reports the judged points from the kit's Monte Carlo, the
       rest of the grid as not determined with the sensitivity table as a bound, and is not clean. The swap
       rule interpolates the drive-2 cell's own ocv_sigma and nominal tables at each point of a finding.
     - The sigma gate at four points in ``make full-cells`` at the built corners (``lib/slow_1p08V_125C.md``,
       ``lib/low_1p08V_m40C.md``, ``lib/low_1p08V_125C.md``), ``tests/test_sigma.py``
       (``test_a_group_of_its_own_gives_the_same_sigma_as_the_grid_decks``), ``tests/test_sigma_spice.py`` and
       ``tests/test_audit.py`` (``test_left_out_table``, and for the swap
       ``test_swap_between_grid_points_against_a_hand_calculation``,
       ``test_swap_in_the_last_interval_against_a_hand_calculation`` and
       ``test_one_committed_swap_against_a_hand_calculation``).
   * - H1
     - Clock-arc power at heavy loads read 28 % low (slow_1p08V_125C): windows began on reset settling
       current, ended before Q settled.
     - high
     - Windows must start and end quiet, or the measurement fails.
     - Proof case, ``make power``.
   * - H2
     - The hold of D read 17 ps high between grid points (low_1p08V_125C), since the committed corners kept 4 x 4
       grids.
     - high
     - ``make constraints`` rebuilt them on grids probed in every interval; the case passes at +1.6 ps.
     - Proof case, ``make constraints``.
   * - H3
     - Seven hold tables missed by up to 6 ps between rows that refinement never probed.
     - high
     - Probes on every row and column; proof searches at a quarter step.
     - Seven proof cases, ``make constraints``.
   * - H4
     - Two hold tables at -40 C missed by 3 ps inside the last round's halves, which nothing probes.
     - high
     - Not mended: refinement until no round adds a point took over an hour of CI's characterisation. Both
       tables are left out.
     - Two proof cases.
