Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete failing cases through it. Each finding below is one such case, with the fix that the plan took and the test or run that covers it. Where the part is not built yet, the last column says so, and the case stands on ``signoff/pending`` or in the reason of a pending row. Later reviews of the revised plan and of the landed tool follow in their own sections.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An unwindowed FFT of 4096 points reads 53.1 dB where a Hann window gives 65.9 dB and the NTF integral about 67 dB, and both loop models share the method.
     - high
     - Hann window, 2^14 samples, signal bins k-3 to k+3, DC bins 0 to 3 out, one check against the NTF-integral SQNR.
     - ``tests/test_spectrum.py`` measures a synthetic spectrum of known SNDR and keeps the rectangular window only as a contrast (it read 42.0 dB against 56.0 dB with Hann on a second-order sequence). ``tests/test_loop.py`` holds the Python loop's Hann SNDR at -3 dBFS within 1.5 dB of the NTF integral (60.10 dB against 59.77 dB when written).
   * - R2
     - ``dac_unit_double_width`` planted where the netlister reads the placement: LVS is clean and the sigma about the mean stays near 0.33 %, so neither fault entry can fail.
     - high
     - The schematic is written from ``Sizes`` alone and the fault is planted in the leaf parameters only. ``dac_mc`` prints the error of unit (seed mod 7) and the largest unit error of each sample, which a project row holds at 2 % or less.
     - The fault entries ``dac_unit_double_width_lvs`` and ``dac_unit_double_width_sigma`` in ``signoff run``. In the run of 2026-12-19 on this machine LVS reported W 2.02 against 1.01 on all four sub-units of unit 3, and ``dac_unit_sigma`` read 40.4 % against 0.5 %.
   * - R3
     - Whole-stage benches have no DC operating point, because the integrator has no DC feedback and the DAC has no zero code.
     - high
     - Bench-only DC servo across each bank with the input set to cancel the code, ``.ic`` at the Python states for the transient.
     - Not built yet: the noise, supply and transient benches of the stage.
   * - R4
     - Scaling at nominal RC: at RC x0.75 and -2 dBFS the first state reaches 108 % of the swing while the instability test fires only at 140 %.
     - medium
     - Scale at the largest state over the residual RC spread, clip at the measured swing, unstable at the clip level.
     - ``leida system`` scales each candidate at its largest state over the tuned spread (RC x0.847 to x1.204 for the proving case) and runs every column of the study with the states clipped at the swing. ``tests/test_scaling.py`` runs the scaled, clipped loop at the smallest RC and prints peak x1 against the swing and the stable flag, and ``tests/test_loop.py`` holds a run that reaches its clip level to be unstable.
   * - R5
     - ``trnoise`` in the gating loop gives 57.8 to 60.9 dB over eight draws of one design.
     - medium
     - Seeded noise in the Python loop, ``trrandom`` and seeded PWL in the gating ngspice loop, ``trnoise`` as a score only.
     - ``tests/test_loop.py`` runs the Python loop twice with white and flicker noise and one seed and requires the same bitstream, and a different bitstream with another seed. The ngspice comparison with ``trrandom`` comes with the ``loop_spice`` bench (not built yet).
   * - L1
     - The RC product spans 0.65 to 1.55 and no fixed NTF meets 56 dB over it with all three integrators moved.
     - high
     - 5-bit capacitor tuning banks, foreground calibration in the loop bench, H_inf chosen on the residual spread.
     - The RC-spread study of ``leida system`` over H_inf 1.5 to 2.5, untuned and tuned, at the ends of the RC span, in ``build/proving/report/report.md``. The span is now taken from ngspice runs of the kit's instances with the model card's coefficient on the res_xhigh_po body (x0.649 to x1.551, see T1), which bears out the premise of this case. ``tests/test_scaling.py`` holds H_inf 2 unstable or under 56 dB untuned and above 56 dB tuned at RC x0.65 and x1.55.
   * - L2
     - The same gap as R2, seen from the fault list.
     - high
     - As R2.
     - As R2.
   * - L3
     - ``eld_sign_flip`` planted in the synthesis moves H_inf and the scaling to a weaker loop, or stops the build.
     - medium
     - One entry flips k0 in both loop models with the clean design frozen; a second flips it in the synthesis and is caught by the pulse-response check.
     - The fault entry ``eld_sign_flip_synthesis``, caught by the pulse-response check of ``leida realize`` as a ``command`` fault in ``signoff run``. ``eld_sign_flip`` in both loop models waits for the loop bench and stands on ``signoff/pending``.
   * - L4
     - Clipping is invisible to the scaling and the instability test.
     - medium
     - As R4.
     - As R4.
   * - L5
     - DAC compliance is worst hot: a 0.8 x 16 um source at 3.6 uA has -99 mV of margin at ss 85 C.
     - medium
     - Source VDSAT under 0.45 V at ss 85 C with the largest ``iref``, checked at 85 C and both supply ends.
     - The DAC sizing picks W/L on that rule and then prints the source margin and unit current at ss and ff, -40 and 85 C, 1.62 and 1.98 V (``leida run designs/proving.toml``). The smallest margin was 162 mV at ss, 85 C, 1.62 V, with the largest ``iref`` of the model card's drift (``make run`` of 2026-12-20). ``tests/test_dac_sizing.py`` holds a 49 mV margin to be a failure.
   * - B1
     - The sign-off needs 78 to 82 minutes on two cores against 60.
     - high
     - The Python loop runs the sweep inside the ``loop`` bench, fault builds remake only what they touch, every bench is timed.
     - The CI log's time per check. The DAC fault builds remake only the leaves and the array (``leida layout``, about 4 s).
   * - B2
     - Both planted-fault gaps of R2 and L3, found independently.
     - high
     - As R2 and L3.
     - As R2 and L3.
   * - B3
     - The opamp sized at ss -40 C for speed falls from 100 MHz to about 76 MHz at ss 85 C.
     - medium
     - gm, UGF and phase margin sized at ss 85 C, headroom at ss -40 C, phase margin checked at ff -40 C.
     - The ``loopgain`` bench over the 15 points of ``signoff run``, on the schematic until the opamp is drawn. The sizing sets gm, UGF and phase margin at ss, 85 C, and its verification runs ss and ff at -40 and 85 C. The worst UGF was 109.5 MHz at ff_rc_high, 85 C.
   * - B4
     - Scaling the first state to 70 % at nominal RC clips at integrator gains of x1.35.
     - medium
     - As R4 and L1.
     - As R4.
   * - B5
     - A 60 uV noise budget fails: the kit's ``.noise`` gives 70.5 uV before the opamp, mostly DAC-unit and return-source flicker noise.
     - medium
     - A 70 uV budget, with the DAC units and return sources sized for flicker noise as well as matching.
     - Not built yet: the ``noise`` bench on the first sized stage. Note that the DAC units are sized for matching only so far.

Two lesser findings were fixed as well. Phase 1 overflowed plain floats near order 50, so it is evaluated in the log domain and ``tests/test_resolution.py`` holds it to a 50-digit evaluation up to order 60. ``opamp_cc_halved`` may go uncaught if the phase margin is far above 55 degrees, so the opamp sizing holds its worst phase margin between 58 and 68 degrees (59.2 degrees for the proving case). The fault itself waits for the opamp layout.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tuning code is set at one temperature and the die then warms, beyond the residual that sets H_inf, while a loop bench that calibrates afresh at each temperature would never show it. The drift is the model card's -2470 ppm/K on the res_xhigh_po body (see T1).
     - high
     - The loop bench keeps each corner's 27 C code at -40 and 85 C, and H_inf and the scaling allow for the drift since calibration.
     - ``leida system`` adds the drift since calibration at 27 C to the tuned spread that sets H_inf and the scaling (columns "tuned, 85 C" and "tuned, -40 C" of the study). With the model card's drift (x0.866 hot, x1.177 cold, see T1) H_inf 2.25 went unstable at 85 C, and LEIDA chose 2 (see F3 below). The loop bench is not built yet, and the rule stands in the reasons of the ``stable_corners`` and ``sndr_corners`` pending rows.
   * - S2
     - A plain base-emitter threshold moves the brown-out trip point by about a quarter over temperature. A kit ``pnp_05v5`` (W0p68L0p68) at 1 uA gives 0.854, 0.743 and 0.640 V at -40, 27 and 85 C (ngspice operating points, tt), so a trip point of 1.62 V at -40 C falls to about 1.21 V at 85 C, where the opamp no longer works.
     - medium
     - A PTAT term from two ``pnp_05v5`` at different current densities makes the threshold flat, and the trip-point Monte Carlo runs at -40, 27 and 85 C.
     - Not built yet: the rule stands in the reasons of the brown-out pending rows.

Review of the revised plan
--------------------------

After the first landing, the plan was revised, and a reviewer who had no part in the revision worked failing cases through it. The findings are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - Off tuning units with their virtual-ground plate tied to vcm hang up to 4.4 pF more on each opamp output at code 0, and the second pole falls from about 290 to 92 MHz.
     - high
     - An off unit carries no signal and does not load the output. ``loopgain`` models the bank and runs at codes 0 and 31.
     - Not built yet: the tuning banks and the in-circuit ``loopgain``.
   * - R7
     - The kit's res_xhigh_po body is noiseless in ngspice (1.93 against 34.9 nV/rtHz for 73.5 kOhm), so a ``noise`` bench would read the input resistors' share about ten times low.
     - high
     - The noise bench adds a 4kTR source for each res_xhigh_po body at its simulated value and temperature.
     - Not built yet: the ``noise`` bench.
   * - R8
     - The resistor's temperature coefficient was taken from the model card's ``resbody`` model (-2470 ppm/K), which no instance uses, so the drift after calibration (x0.866 at 85 C), the RC span, the bank and the DAC's largest reference current were all off. This finding was wrong, and T1 below corrects it: every res_xhigh_po body carries that coefficient, and ngspice drops it.
     - high
     - R(T) and the R and C corners come from ngspice runs of the kit's instances (``data/passives/generate.py``). The drift, the RC span, the tuning range, the scaling spread and the largest ``iref`` are derived from them. Since T1 the runs that the design follows are those of the combined library with the model card's coefficient on the body, and the two libraries' own runs are kept beside them for comparison.
     - ``tests/test_passives.py``: ``test_table_matches_live_run`` runs the instance of the kit's ngspice library at tt, 85 C against the table, and ``test_signoff_library_holds_resistor_flat`` shows the combined library of the sign-off header holding res_xhigh_po flat (73519, 73525 and 73509 ohm at -40, 27 and 85 C). The drift, span and largest ``iref`` that the design now follows are covered under T1.
   * - R9
     - The noise budget closes only at 27 C (68.2 uV there, about 70.5 uV at 85 C).
     - medium
     - Shares set at 85 C and the high-resistor corner.
     - Not built yet: the ``noise`` bench and the noise split of the sizing.
   * - R10
     - A 1 GOhm resistor across the bank is no DC servo: its DC loop gain is about 0.02, so the outputs sit at a rail.
     - medium
     - A bench-only behavioural integrating servo with its corner under 100 Hz.
     - Not built yet: the whole-stage benches.

Review of the first landing
---------------------------

The landed tool was run on 42 design files as a new user would write them, and its results were compared with those of another tool. The findings are numbered as in that review, and each repair came with a test that failed before it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two designs run in one folder share ``build/report/*.png``, the netlists, the decks and the GDS, so one design's report shows the other's plots.
     - high
     - Every output of a design goes under ``build/NAME/`` (``leida/outputs.py``), and ``signoff/frontend.toml`` reads ``build/proving/``.
     - ``tests/test_cli.py``: ``test_output_paths_of_two_designs_share_nothing``, ``test_reports_of_two_designs_stay_apart``, ``test_netlists_of_two_designs_stay_apart``
   * - 2
     - The name ``../../escaped`` makes ``leida system`` write outside ``build/``.
     - high
     - ``design.name`` must be letters, digits, ``_`` and ``-``.
     - ``tests/test_design.py``: ``test_name_that_is_not_plain_is_refused``, ``test_plain_name_is_accepted``; ``tests/test_cli.py``: ``test_name_outside_build_is_refused``
   * - 3
     - ``leida check`` passes designs that fail later (3 sub-units, a 1-bit design above Lee's limit, OSR 4096, order 60), and a failing ``leida run`` leaves partial output.
     - medium
     - The check refuses odd sub-units, a 1-bit H_inf list above 1.5, an OSR with no signal bin clear of the DC bins (above 819), and any H_inf candidate that does not synthesize and realize. A step builds into ``build/.NAME.staging`` and moves it into place only when it finishes.
     - ``tests/test_cli.py``: ``test_check_refuses_what_would_fail_later`` (also order 8), ``test_failed_sizing_leaves_no_output``, ``test_failed_step_leaves_the_folder_as_it_was``, ``test_failed_first_step_removes_the_folders_it_made``, ``test_finished_step_replaces_the_folder``; ``tests/test_design.py``: the limit cases of OSR, sub-units and Lee's rule
   * - 4
     - Every command shows a Python traceback on a binary design file.
     - low
     - A file that is not UTF-8 TOML is refused with exit code 2 and one line that names it.
     - ``tests/test_cli.py``: ``test_binary_file_is_one_line_naming_the_file`` for all eight commands; ``tests/test_design.py``: ``test_binary_file_names_the_file``
   * - 5
     - ``leida size`` with ``excess_loop_delay = 0`` stops on ``Error: 6.36837e+170, 2 out of range for ^``, which ngspice printed in a kit resistor before gmin stepping recovered and printed every figure.
     - high
     - ``leida.spice.check_log`` fails on ngspice's own error lines, aborted analyses, failed measurements, ignored instance lines, a non-zero exit and missing or garbled figures. A range error counts as recovered only when gmin or source stepping completes after it.
     - ``tests/test_spice.py``: the recorded log of that run (``tests/cases/spice_recovered_gmin.out``) passes, and recorded and live logs with real errors, a missing figure or a garbled figure fail
   * - 6
     - A 1e15 Hz clock gives SNDR -18 dB and is reported as stable to 0 dBFS.
     - medium
     - The clock must be at most 213 MHz, because the opamp needs a UGF of twice the clock and reaches about a tenth of its input pair's fT (4.26 GHz). A stable loop whose SNDR is under the floor is reported as such in the log and in the study table.
     - ``tests/test_design.py``: ``test_clock_bound_by_hand``, ``test_clock_just_past_the_bound_is_refused``, ``test_clock_at_the_bound_is_accepted``; ``tests/test_study_text.py``
   * - 7
     - 1-bit DACs of orders 1 and 2 stop with ``no W/L up to 1.0 keeps VDSAT under 0.45 V``.
     - medium
     - The W/L search goes on to 34 in 5 % steps, and the switches widen by 1.5 a pass (up to 6 passes) until the source keeps 50 mV above VDSAT at every point.
     - ``tests/test_dac_sizing.py``: ``test_one_bit_dac_sizes_on_the_kit`` (W/L 2.786, switches 1.5 um at 50 uA), ``test_switches_widen_until_the_margin_holds``, ``test_switches_that_never_reach_the_margin_fail``
   * - 8
     - GDS and Magic files differ between two runs only in their timestamps.
     - low
     - KLayout writes no timestamps, LEIDA clears the dates that Magic writes into each GDS, every Magic cell carries timestamp 1, and Magic runs in the leaf folder so no path reaches a file.
     - ``tests/test_repeatable.py``: two builds in two folders and a rebuild in place are byte-identical, no file holds its folder, every date is zero, and Magic reads the cells back
   * - 9
     - The loop's input noise is drawn for half-clock segments whatever the loop delay, so at a delay of 0 the in-band noise reads 3 dB high (-6.09 against -9.06 dB).
     - medium
     - White noise is drawn for each segment's own length, and flicker noise once a clock and held over it.
     - ``tests/test_loop.py``: ``test_input_noise_does_not_move_with_delay`` at delays 0, 0.25 and 0.75 against 0.5 and against the hand figure of -9.12 dB, ``test_white_noise_level_by_hand``, ``test_flicker_noise_held_over_the_clock``
   * - 10
     - ``sndr`` accepts a signal bin that shares a factor with the record length and then reads a periodic output as a clean tone.
     - medium
     - ``sndr`` refuses such a bin. The 203.4 dB of the review was not reproduced on the proving loop (39 to 77 dB at bin 1024 of 2^16), so the test uses a quantized tone, which read 326.6 dB before the repair.
     - ``tests/test_spectrum.py``: ``test_bin_sharing_a_factor_fails``, ``test_coprime_bin_is_measured``
   * - 11
     - The DWA table costs about units^3 and is rebuilt on every run, so 16 bits would need 34 GB.
     - medium
     - A rotating pointer over prefix sums of the unit weights, one step a clock. ``loop.quantizer_bits`` is bounded to 5, because the DAC has one unit a level and LEIDA draws no segmented DAC.
     - ``tests/test_loop.py``: ``test_unit_dac_by_hand`` (3 bits worked by hand), ``test_unit_dac_matches_old_table``, ``test_bitstream_matches_old_table``, ``test_wide_dac_needs_no_square_table``; ``tests/test_design.py``: ``test_quantizer_bits_message_gives_the_reason``
   * - 12
     - The drift since calibration uses -2470 ppm/K from a model no instance uses.
     - high
     - As R8.
     - As R8.
   * - 13
     - Five worker pools each size themselves from the machine's cores, and nothing caps them.
     - low
     - ``LEIDA_JOBS`` or ``--jobs`` caps every pool through ``leida/jobs.py``.
     - ``tests/test_jobs.py``: ``test_cap_of_one_runs_in_the_caller``, ``test_cap_bounds_the_threads``, ``test_garbled_cap_is_refused``, ``test_every_pool_goes_through_the_cap``
   * - 14
     - The design-review page said who did the review instead of what was done, the user guide spoke of the plan's budget and listed the sizing report as not built, the README named a folder that did not exist, and the code kept unused arguments.
     - low
     - The documents are reworded in the project's own terms, ``tests/cases/`` now holds the project's own test inputs, and the unused arguments (``vcm`` of the bench load, ``levels`` of the NTF's SQNR, ``gm1_hot`` of the opamp sizing, the tiler's ``log``) are gone.
     - This page and the user guide

Review of the cell structure
----------------------------

Before the next cell is drawn, the code was checked for the places a new cell would have to touch. Each finding is a structural case rather than a wrong figure, and the repair changed no design. The committed netlists and bench decks, the leaf and array GDS and the array datasheet of the proving case came out byte-identical to those of the code before the repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The DAC is wired into the leaf table, the command line, a tiler that tiles only the DAC and a leaf Tcl that names ``nfet_01v8``, so a new cell would touch about seven files.
     - medium
     - One cell registry (``leida/cells/``) names each cell's part of ``Sizes``, ports, schematic, leaves, placement and datasheet. The netlister, the compiler, the tiler and the layout step walk it, and the tiler follows the routing that the placement gives. The leaf Tcl takes the device as a parameter.
     - ``tests/test_cells.py``: the parametrised checks of every registered cell and ``test_throwaway_cell_builds_its_netlist_and_gds``, which adds a single res_xhigh_po through the registry and its Tcl alone
   * - S2
     - The dummy ring is counted twice, once in the compiler and once in the netlister.
     - medium
     - The netlister writes the array from the placement's groups and dummies, and still from the intended circuit, never from the drawn shapes.
     - ``tests/test_netlist.py``: ``test_array_counts_come_from_the_placement`` for 7 x 4, 3 x 2 and 1 x 6; ``tests/test_compiler.py``: the checks of ``place``; the ``dac_unit_double_width_lvs`` fault in ``signoff run``
   * - S3
     - Layers, device names, grid snapping, the default ``PDK_ROOT`` and the corner-header insertion are each repeated in three to five files.
     - low
     - ``leida/tech.py`` holds them once, and the tests, the data generators and the bench scripts read it.
     - ``tests/test_guard_ring.py``, ``tests/test_tiler.py`` and ``tests/test_opamp.py`` use the module's layers and headers
   * - S4
     - The command line computes the integrator bank, quietly runs the system step when ``loop.json`` is missing, and writes the DAC array report.
     - medium
     - Each step has its own module, and ``leida/cli.py`` only dispatches. A missing or garbled ``loop.json`` stops the sizing with the ``leida system`` command that writes it, and the layout step writes the datasheet.
     - ``tests/test_cli.py``: ``test_missing_loop_record_names_the_system_step`` for size, netlist and layout, ``test_garbled_loop_record_is_named``, ``test_integrator_bank_from_the_record``; ``tests/test_cells.py``: ``test_no_module_imports_back_up_the_flow``
   * - S5
     - The report runs the loop again for its spectrum, and the study repeats inline the stable-amplitude search that only the tests call.
     - low
     - One search, ``scaling.stable_reach``, serves both searches of the study. The study keeps the bitstreams of its nominal runs, and the report plots the peak one.
     - ``tests/test_scaling.py`` (the search's cases and refusals), ``tests/test_report.py``; ``loop.json``, ``report.md`` and the three plots byte-identical to the code before the repair
   * - S6
     - The leaf Tcl uses short names (``g``, ``hw``, ``sb``, ``st``, ``xp``, ``gx``).
     - low
     - Whole words throughout, with the shared procedures in ``layout/leaf/leaf_common.tcl``.
     - ``tests/test_repeatable.py`` and the byte-identical leaf GDS

Review of the opamp in its integrator
-------------------------------------

The opamp of the first landing met its rows on a bench that closed the loop through ideal sources. Measured in the first integrator as it will be built, it fell short, and it drew twice its current budget. The findings below, and findings R6 and R10 of the review of the revised plan, are covered by the in-circuit benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - With a feedback factor of 1 and no load on the pair's gates, the bench reads 109.5 MHz at ff_rc_high 85 C where the real integrator gives 98.9 MHz. Each input device's gate holds about 0.45 pF at ff 85 C.
     - high
     - ``loopgain`` runs the opamp inside the first integrator: input resistors, the bank at codes 0 and 31, the DAC array, the next stage's resistor and load, and the pair's own gates. The sizing counts each input device's gate capacitance (gm over fT from the tables) in the feedback factor, and verifies every pass on the same bench.
     - ``tests/test_opamp.py``: ``test_code_31_has_the_larger_feedback_factor``, ``test_cmfb_bench_runs_in_the_integrator``, ``test_probe_agrees_with_lc_break``; ``signoff run`` over the 15 points (109.9 MHz at worst)
   * - O2
     - At 0.9 V differential the DC loop gain falls from 61.65 to 55.4 dB at ff_rc_high 85 C, and the input common mode 30 mV under vcm costs another 1.4 dB.
     - high
     - ``loopgain`` also prints the gain with the outputs 0.45 V either side of vcm and with the input common mode 30 mV above and below vcm, which two project rows hold at 55 dB. The sizing raises the second stage's gm/ID (lower VDSAT) while the gain at swing is short, because longer input devices load the virtual ground.
     - ``opamp_swing_gain`` and ``opamp_common_mode_gain`` in ``signoff run`` (65.2 and 70.4 dB at worst); ``tests/test_opamp.py``: ``test_swing_gain_raises_the_second_stage_gm_id_until_its_limit``
   * - O3
     - The opamp and CMFB draw 0.997 to 1.033 mA against the 0.5 mA budget. A nulling resistor of 202 ohm sits far below (1 + CL/Cc)/gm2, so the sizing bought phase margin with second-stage current.
     - medium
     - Rz is (1 + CL/Cc)/gm2, which puts the Miller zero on the second pole, and the sizing trades phase margin above the band's floor for second-stage current. A constant-gm bias cell replaces the ideal 10 uA.
     - ``tests/test_opamp.py``: ``test_integrator_starts_up_from_a_supply_ramp``, ``test_nulling_resistor_by_hand``, ``test_nulling_resistor_from_the_formula_has_the_best_margin`` (77.0 degrees at the formula's Rz against 66.0 at half and 72.9 at twice, tt 27 C); ``tests/test_bias.py``; ``supply`` in ``signoff run``: 0.395 mA at tt, 27 C, and up to 0.555 mA at ff_rc_low, 85 C, so the budget is held at tt and missed by up to 11 % at low RC and 85 C
   * - R6
     - Off tuning units whose virtual-ground plate is tied to vcm hang up to 4.4 pF on each output at code 0 and pull the second pole from about 290 to 92 MHz.
     - high
     - An off unit's virtual-ground plate is switched to the output, so both plates move together. The bench models every unit with its switches and runs at codes 0 and 31.
     - ``tests/test_opamp.py``: ``test_off_units_tied_to_vcm_load_the_output``, which shows the phase margin falling when the plates are tied to vcm instead; ``loopgain`` at codes 0 and 31 in ``signoff run``
   * - R10
     - A 1 GOhm resistor across the bank gives a DC loop gain near 0.02 and leaves the outputs at a rail.
     - medium
     - A behavioural source drives each virtual ground through an inductor, which closes the loop at DC only. It integrates the differential error, holds the input common mode, and corners at 1e-5 Hz with the input resistor.
     - ``tests/test_opamp.py``: ``test_servo_corner_moves_no_figure`` (every row figure the same with the corner ten times higher)

Drawing the opamp
-----------------

These cases came up while the opamp was drawn and extracted for the first time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The first drawn opamp put about 100 fF of wiring on each first-stage output, mostly the drain strips beside the input pair's gates and sources, the row buses and the trunks. Its phase margin fell from 59.7 degrees on the schematic to 50.5 degrees after extraction at ss_rc_low, 85 C, below the 55-degree row. Raising gm2 did not help, because a wider second stage adds its own gate to that node.
     - high
     - The sizing runs its benches with the wiring capacitance of the last extraction inside the opamp (``opamp.wiring`` in the design file), and a phase margin under the band's floor raises Cc, so that Rz falls and the pole at the first-stage output moves out. The router taps each bus at the end toward its net's trunk and puts every trunk just clear of the floors beside it.
     - ``opamp_phase_margin`` in ``signoff run`` on the extracted opamp (56.9 degrees at worst, ff_rc_low, 85 C, 2026-12-20); ``tests/test_wiring.py``; ``tests/test_opamp.py``: ``test_low_phase_margin_raises_cc_and_leaves_the_second_stage``. The fix costs current: 0.787 mA at tt, 27 C against the 0.5 mA share.
   * - P2
     - The CMFB bench refused the extracted opamp: it found the gates of 43 load fingers on ``cmfb`` where it expected two devices, some of them listed with drain and source swapped.
     - high
     - The break moves the gate of every NMOS finger whose gate is on ``cmfb`` and whose drain and source are not, and requires those fingers to reach exactly the two first-stage outputs.
     - ``tests/test_opamp.py``: ``test_cmfb_break_takes_every_finger_of_an_extracted_load`` and the garbled cases; ``cmfb_phase_margin`` in ``signoff run``
   * - P3
     - After a full DRC check, Magic 8.3.629 writes GDS without the layers it grows with bloat-all, so an xhigh resistor loses its implant and reads back as a generic poly resistor with no body terminal.
     - high
     - Every leaf checks again in Magic's fast style before it writes its GDS.
     - ``lvs`` of ``opamp`` in ``signoff run``, where RS1, RS2 and RB match as res_xhigh_po
   * - P4
     - At one sizing pass the loop-gain bench found no crossing at -0.9 V of swing: from the outputs alone, gmin stepping settled on a false point with the outputs beyond the rails, at that sign only.
     - medium
     - Every run also starts the opamp's inner nodes near their levels (``cms``, ``cmfb``, ``d1``, ``d2``, ``tail``).
     - ``tests/test_opamp.py``: ``test_swing_reads_the_same_gain_at_both_signs``; the sizing run of ``make run``
   * - P5
     - Rounding the opamp's widths to whole fingers after the sizing would leave the drawn mirrors up to 7.7 % off the ratios that the sizing's benches judged, and a mirror ratio that no unit count meets stopped a sizing run.
     - medium
     - The widths are rounded before each verification pass, so the benches judge the drawn sizes. A ratioed row splits its reference into up to eight times as many units until every ratio rounds within 5 %, and stops with the device and its error otherwise.
     - ``tests/test_fingers.py``
   * - P6
     - A transistor row's supply bus was 0.4 um of metal2, 1.12 mA at the kit's average-current limit, and the source row's ``vdd`` bus carries the whole opamp's current, 1.10 mA at ff_rc_low, 85 C. The supply stubs had three cuts (1.44 mA).
     - high
     - A row's bus on ``vdd`` or ``vss`` is 1.2 um wide (3.36 mA), and supply stubs, tracks and trunks are 2 um wide with five cuts at every via (2.4 mA). ``build/NAME/opamp.md`` lists every kind of wire with its limit and the current it carries by design.
     - ``tests/test_layout_opamp.py``: ``test_datasheet_currents_against_a_hand_calculation``; ``drc`` and ``lvs`` of ``opamp`` in ``signoff run``
   * - P7
     - Magic's ``port NAME make INDEX`` numbers ports in the order they are made and ignores the index, so a second pin of a net given that index by hand joined another net's port in a transistor row (ibias on vdd's index), and the leaf wrote the second bus without a pin.
     - medium
     - ``leaf_port_again`` in ``layout/leaf/leaf_common.tcl`` reads the net's index from Magic before it makes the second pin, and both row generators use it. The router takes pads from pin boxes only.
     - ``tests/test_router.py``: ``test_label_without_metal_under_it_fails``; ``lvs`` of ``opamp`` in ``signoff run``

Review of the landed opamp
--------------------------

The landed opamp and DAC were measured again: one-resistor decks in both of the kit's libraries, the loopgain and supply circuits with the resistors drifted, supply-ramp start-ups, samples of the bias resistor, the DAC reference's noise and the sign-off header itself. Findings T1 to T3 come from the measurements and V1, V2 and V4 from a reviewer of the revised plan (T4 to T7, V3 and V5 are covered by later work). F1 to F4 came up while these were mended. The figures of the sign-off run are those of ``signoff run signoff/frontend.toml`` on this machine on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The sign-off header's res_xhigh_po is flat over temperature (73519, 73525 and 73509 ohm at -40, 27 and 85 C for a 0.35 x 10 um tt unit), because ngspice makes the body a behavioural resistor, whose value depends on its own voltage, and drops the coefficient of its model card. With that coefficient on RB and the input resistors, the landed opamp read about 99 MHz at ss_rc_high, -40 C, where sign-off read 122.9 MHz. This corrects R8.
     - high
     - ``leida.kit.with_drift`` rewrites a deck so that every res_xhigh_po instance and every width wrapper of it uses a copy of the kit's subcircuit, made at run time, with the card's coefficient on the body instance. The passive table gains the ``drifted`` library, which the synthesis and the DAC sizing follow: RC span x0.649 to x1.551, drift x1.177 cold and x0.866 hot, bank 0.64 to 1.54, H_inf 2, largest ``iref`` 9.606 uA. The sizing's benches, the bias cell's runs and the ``cmfb``, ``drift`` and ``mismatch`` command benches run through the rewrite. The ``*_drift`` rows hold the opamp's figures at -40 and 85 C, and a ``tool:`` row on ``signoff/pending`` says that the header is flat.
     - ``tests/test_kit.py``: ``test_drift_rewrite_by_hand`` (86538 and 63673 ohm against 86577 and 63645 ohm by hand, within 0.5 %, and the 27 C value unchanged); ``tests/test_passives.py``: the drift and the span by hand; ``tests/test_dac_sizing.py``: the largest ``iref`` by hand. In the sign-off run the drift rows read at least 63.46 dB of DC gain, 60.22 dB at swing, 65.02 dB off vcm, 110.6 MHz, 57.06 degrees and 49.85 degrees of CMFB phase margin.
   * - T2
     - RB, 0.35 x 1.83 um of res_xhigh_po, spread 5.1 % over 30 samples, which moves every gm and current, and no corner covers it.
     - high
     - RB is a res_high_po 0.69 x 27.1 um, 29 times the area, whose matching coefficient is 2.06 % um against 4.64 % um (see F2 for the choice of device). The opamp's unity-gain frequency and phase margin are shown over 40 fixed-seed samples at the points where their drifted margins are thinnest, ff_rc_high, 85 C and ff_rc_low, 85 C (``*_mismatch`` rows).
     - ``tests/test_bias.py``: ``test_bias_resistor_matches`` (40 copies in one deck: 5.37 % for the first landing's RB, 0.54 % for the drawn one, 0.52 % by hand); the mismatch rows in the sign-off run (unity-gain frequency at least 102.0 MHz, phase margin at least 55.9 degrees).
   * - T3
     - The double-injection deck holds two copies of the integrator, which draw independent mismatch, so it can't give a mismatch figure.
     - medium
     - ``benches/mismatch.sp`` holds one copy with both probes, and runs the voltage and the current injection one after the other, so both see the same sample. It reads the two-copy probe's figures exactly without mismatch, where an LC break with replica loads agreed within 1.1 % and 1.3 degrees.
     - ``tests/test_opamp.py``: ``test_single_copy_agrees_with_the_probe`` (within 1e-4) and ``test_two_copies_draw_different_mismatch`` (the two copies' virtual-ground offsets differ at seed 3).
   * - V1
     - The DAC reference is common to every unit, so its noise grows with the code difference: 158.5 uV at code 7 against 22.6 uV at code 4 on the committed DAC at tt, 27 C, through 20 kOhm from 1 kHz to 625 kHz (``tests/test_reference_noise.py``).
     - high
     - The reference has its own 15 uV line of the noise budget at code 7 (``leida.sizing.noise``, the five lines add to 69.8 uV). The mirror's gate line runs through a MOS resistor (four pfet_01v8_lvt 0.42 x 15 um in weak inversion at no drain-source voltage, 1.25 to 6.46 GOhm at the seven points of the test) onto a 9.9 pF MIM capacitor, a corner of about 2 to 15 Hz, with a bypass that shorts the resistor while the stage powers up. The benches draw the mirror and its filter with kit devices.
     - ``tests/test_reference_noise.py``: the code-7 share is seven times the code-4 share without the filter, and 3.5 to 11.9 uV with it at tt 27 C, the four extreme corners at 85 C, ss_rc_high -40 C and ff_rc_low -40 C, the most at ff_rc_low, 85 C. The deck adds a full 4kT/R across the MOS resistor on top of the model's own noise, so the share reads high. The stage's ``noise`` bench, which will run at codes 4 and 7, comes with the first stage.
   * - V2
     - The drift was applied in one bench only: the mismatch rows would sit at the flat header's thinnest point, the loop bench would get the flat header's UGF, and an ``iref`` that does not follow its R_ref puts the input 1.25 dB high against full scale at 85 C.
     - high
     - One rewrite serves every command bench and the sizing. The benches' reference current is a behavioural copy of V_ref across R_ref, a res_xhigh_po drawn like the input resistor, so it follows the corner and the drift, and the return sources follow it. The mismatch rows sit at the drifted thinnest points. The loop bench will use the same rewrite.
     - ``tests/test_opamp.py``: ``test_reference_follows_its_resistor`` (``iref`` at ss_rc_low, 85 C and ff_rc_high, -40 C moves against tt, 27 C as 1 / R of the table's unit, within 0.2 %). The loop bench is not built yet, and the rule stands in the reasons of the loop rows on ``signoff/pending``.
   * - V4
     - The DAC current line (0.07 mA) and the resistors' 20 uV noise share at 85 C on the high-resistor corner can't both hold: the share needs R of at most about 14 kOhm, so the DAC, return sources and reference draw about 0.15 mA.
     - medium
     - The plan's line is 0.15 mA. The input resistor still comes from the design file (20 kOhm) until the first stage sizes it from the noise budget.
     - Not built yet: the input resistor from the noise budget and the stage's ``supply`` figure come with the first stage.
   * - F1
     - After extraction the opamp drew 1.100 mA at ff_rc_low, 85 C against 1.015 mA on the schematic. The cause was not RB, which read 11.274 kOhm in both views, but the schematic: it wrote each mirror output as one device of the whole width, and the kit bins its models by the width of one device, so a 124 um PMOS source carried 8 % less current than the 6.2 um fingers that the layout draws.
     - medium
     - The netlister writes a transistor of several fingers as one finger's width times ``m``, so the schematic, the sizing's benches and LVS see the drawn fingers.
     - ``tests/test_netlist.py``: ``test_one_wide_device_takes_another_model_bin_than_its_fingers`` (180.9 uA for one 124 um device against 199.2 uA for ``m=20`` and for 20 separate fingers at ff_rc_low, 85 C); ``lvs`` of ``opamp`` in the sign-off run.
   * - F2
     - With a res_xhigh_po RB drifting by the model card, every gm and current followed -2470 ppm/K: the opamp's unity-gain frequency spread from 107 MHz (ss_rc_high, -40 C, code 0) to 238 MHz (ss_rc_low, 85 C, code 31), the second stage's current 2.5 to 1, and no sizing reached 58 degrees of phase margin in ten passes (``make run`` of 2026-12-20). The loop gain's phase fell alike at both ends, from 96 degrees of margin at 10 MHz to about 50 at 170 MHz, so a pole near 200 MHz that no bias current moves set the margin wherever the crossing went.
     - high
     - RB is a res_high_po, whose +514 ppm/K the header keeps. The sizing then held every point in five passes.
     - The sign-off run: unity-gain frequency 106.95 to 191.89 MHz and phase margin 56.8 to 77.8 degrees over the 15 points on the extracted opamp; ``tests/test_bias.py``: ``test_resistor_keeps_its_own_coefficient``.
   * - F3
     - With the drift, H_inf 2.25 went unstable near full scale at 85 C while 2.5 stayed stable in its records, and the largest feasible candidate, 2.5, left the opamp search 1.16 dB off the ideal integrators, so ``leida system`` stopped.
     - medium
     - LEIDA takes the largest feasible H_inf below the smallest one that went unstable, and the report marks the candidates above it.
     - ``tests/test_scaling.py``: ``test_choice_stops_below_the_first_unstable_candidate`` in both orders, ``test_choice_takes_the_largest_under_a_floor_miss``.
   * - F4
     - The loopgain deck started the input pair's tail at 1.15 V at every corner, where it sits from 1.04 V (ff, 85 C) to 1.37 V (ss, -40 C). At ss_rc_high, -40 C the first Newton solve failed and true gmin stepping took 59 s of a 59 s run, and at one sizing pass the swing point settled on the latched state (outputs at ground, a sense node at 8e14 V).
     - medium
     - The tail has no starting value; the outputs and the other inner nodes keep theirs.
     - One loopgain run on the extracted opamp took 8.2 s at ss_rc_high, -40 C against 58.4 s, with every figure within 0.009 dB, 0.07 degrees and 0.32 % (one ngspice run on one core); the sizing of ``make run`` held every pass.

Structure, wiring loop and run time
-----------------------------------

After the drift landed, findings T4 (its wiring part), T5, T6 and V3 of the third review were repaired before the first stage is drawn, because the stage and the loop bench will land on the package, the wiring back-annotation and the run time. They are numbered as in that review, and W1 came up while they were repaired. The committed netlists, bench decks, DAC GDS, ``sizes.json`` and ``loop.json`` came out byte-identical after the restructuring (T6), and the sign-off report matched the one before check for check (47 of 47 items, every figure to the printed digits).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T6
     - One circle of eight files (the opamp sizing imported the benches, which imported the cells, whose opamp imported the sizing; the netlister imported the compiler; the bias and bank sizing took ``Device``, ``Passive`` and the resistor rule from the opamp sizing), with the closing imports inside functions, and five imports that ran back up. The design's and the limits file's values were typed again in six modules (1.62 V, 0.65 V and 15 points in the bias sizing, 9 points in the opamp sizing, own ``.lib`` lines in the bank and DAC sizing, the 55 dB and 100 MHz rows, 0.9 V and 30 mV in the benches).
     - medium
     - Six layers (ground, kit, blocks, makers, flow, face). The records and their readers live in ``leida/records.py``, the resistor length rules in ``leida/tech.py``, each cell's arrangement in its cell, the steps in ``leida/flow/``. The opamp sizing takes a ``measure`` from its step. The design names its specification table, whose corners, temperatures and rows ``leida/limits.py`` reads once, with named subsets of points. The bank and DAC decks take the technology module's corner header, which gives the same figures as the ``.lib`` lines and loads in a fraction of the time (the DAC sizing took 51 s of ``make run`` on two cores and now takes about 2 s).
     - ``tests/test_layers.py`` reads every import, also inside functions; ``farm-studio look`` draws no circle and no import that runs up; ``tests/test_limits.py``; the byte comparison and the sign-off report above.
   * - T4
     - The opamp was sized with a wiring file written from an extraction by a command run by hand, one sizing behind the layout, and the phase margin after extraction stayed under the 58 to 68 degrees that the sizing aims for (56.8 degrees at ff_rc_low, 85 C).
     - medium
     - ``leida run`` sizes, draws, extracts the opamp with Magic and sizes again until no node's wiring moves more than 5 % (three passes at most). The router labels every net, so Magic names the schematic's nets. The view ``build/proving/opamp_wiring.spice`` is the wiring of the last sizing, and sign-off holds the committed copy equal to it, so a clean build converges in one pass.
     - ``tests/test_wiring_loop.py`` (one pass at 4.9 %, a second at 5.1 %, three at most, garbled and missing files); ``tests/test_layout_opamp.py``: every net named by Magic; the ``[[rebuilt]]`` item of the wiring file in ``signoff run``. The phase margin after extraction is not mended (see below).
   * - T5
     - CI took 31 min 57 s on two cores before the stage, noise, loop and transient benches, and one loopgain run on the extracted opamp took 59 s at ss_rc_high, -40 C, where dynamic gmin stepping failed.
     - high
     - The tail's fixed start went earlier (F4). The committed loopgain and mismatch decks now start every inner net of the opamp and the DAC reference line from one operating point of the schematic at the slow, high-resistance corner when coldest, converge with ``reltol`` 1e-5 and end their sweeps at 1 GHz: ngspice took 7 to 13 s a run over the 15 points against 9 to 15 s, with every figure within 0.03 dB, 0.35 % and 0.15 degrees. The bank and DAC sizing use the corner header instead of ``.lib`` lines (51 s to about 2 s). The tests are split into kit-free ones and kit ones, which run in two halves side by side, and the fault builds redraw only the cells their patch touches. ``.ci/run`` prints each stage's time.
     - ``tests/test_opamp.py``: ``test_cold_start_gives_the_figures_of_the_plain_deck`` at ss_rc_high, -40 C and ff_rc_low, 85 C; the stage times of ``.ci/run`` on a clean clone on two cores, in the user guide's table (22 min 18 s for commit b71f658, against 28 min 44 s for cab8c70). ``make run`` (374 s) is still over the 5 min line of the plan and the 6 min of the repair, because the system study's loop runs one at a time; the batched loop is the fix.
   * - V3
     - The run-time table could not close: the loop bench, the ``eld_sign_flip`` entries, drift and mismatch and the example designs added up to about 75 min against 60.
     - high
     - The table is rebuilt from the stages that run today, with the plan's lines for the benches still to come, and each stage's time is printed by CI.
     - The user guide's table (Tests and run time). The loop bench, its single ``eld_sign_flip`` entry and the example designs are not built yet, so their lines are the plan's.
   * - W1
     - With the router's new labels, Magic's extraction lists the opamp's devices in another order, so the sign-off's fixed-seed mismatch samples fell on other devices, and ``opamp_unity_gain_frequency_mismatch`` read 99.95 MHz (sample 15) against 102.03 MHz before. The row had been met by chance: over 40 samples at ff_rc_high, 85 C the unity-gain frequency spread 4.7 % (one sigma) about 110 MHz. A sensitivity run on the schematic (a gate offset of one sigma on each device in turn, 0.997 correlation with 40 drawn samples) put 36 % of the variance in the bias cell's NMOS mirror (MBN1, MBN2 and MBO, 3.04 x 2 um), 26 % in the nulling resistors (res_generic_po 0.5 x 9.2 um, 5.6 % sigma each) and 26 % in the bias diode MB, and under 0.2 % in the input pair, loads, second stage and CMFB.
     - high
     - The bias cell's NMOS mirror is 4 um long at the same gm/ID, four times the area, and Rz is drawn 1 um wide at the same value. By the per-device sensitivities the schematic's sigma falls from 4.34 % to about 3.2 % (3.02 % with Rz 2 um wide, the case that was run), with no extra current.
     - ``opamp_unity_gain_frequency_mismatch`` in ``signoff run``: 102.59 MHz at worst (sample 32) on the build of d0a290f, and 102.36 MHz with the cold-started mismatch deck of 9ad4c91. The sizing that followed took more current, because its first pass landed closer to the phase-margin floor and made no saving pass (see below).
   * - D1
     - ``dac_unit_sigma`` read 0.586 % at ff_rc_high, -40 C; source sized at tt, 27 C.
     - high
     - Sized where gm/ID is highest over all points, 0.33 % with the 40-sample spread at 99.9 %.
     - ``dac_mc`` at every point in ``signoff run``.

Two targets of this review are not met, and one figure got worse. ``make run`` takes 374 s on two cores, over 6 min (see T5). The phase margin after extraction stays under the 58 to 68 degrees that the sizing aims for: 57.0 degrees at ff_rc_low, 85 C (57.3 with the drift, sign-off of commit 0c8f5a3), where the sizing's schematic with the wiring file read 58.5. The schematic carries the wiring between nets, but it writes no drain and source areas, so ngspice gives its transistors no junction capacitance, while the extraction gives every finger its own (the input pair's fingers 2.9 to 5.8 um² of drain). Writing the drawn areas into the schematic, or holding the sizing's floor a measured margin higher, would close the gap. The opamp's supply current also rose, from 0.757 to 0.993 mA at tt, 27 C, after the mismatch repair (W1): the sizing's first held pass landed under the 2 degrees of margin that a saving pass needs, so the second stage kept 321 uA a side, and the wider source row that followed widened the opamp from 183 to 235 um.
