Design review
=============

Before any design work, people who had no part in the plan worked concrete failing cases through it. Each finding below is one such case, with the fix that the plan took and the test or run that covers it. Where the part is not built yet, the last column names the issue part that will build its test, and the case stands on ``signoff/pending`` or in the reason of a pending row.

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
     - The RC-spread study of ``leida system`` over H_inf 1.5 to 2.5 at RC x0.65, x1 and x1.55, untuned and tuned, in ``build/report/proving.md``. ``tests/test_scaling.py`` holds H_inf 2 unstable or under 56 dB untuned and above 56 dB tuned at both ends.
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
     - The DAC sizing picks W/L on that rule and then prints the source margin and unit current at ss and ff, -40 and 85 C, 1.62 and 1.98 V (``leida run designs/proving.toml``). The smallest margin was 158 mV at ss, 85 C, 1.62 V. ``tests/test_dac_sizing.py`` holds a 49 mV margin to be a failure.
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
     - The tuning code is set at one temperature and the die then warms. With the model card's -2470 ppm/K and 2.7 ppm/K² the resistor falls 13.4 % from 27 to 85 C and 26.5 % from -40 to 85 C (computed by ``leida.kit.xhigh_po``), beyond the 3 % residual that sets H_inf. ngspice ignores the coefficient and the planned loop bench calibrates afresh at each temperature, so no row would show it.
     - high
     - The loop bench keeps each corner's 27 C code at -40 and 85 C with R scaled by the model card's coefficient, and H_inf and the scaling allow for that drift.
     - ``leida system`` now adds the drift since calibration at 27 C to the tuned spread that sets H_inf and the scaling (columns "tuned, 85 C" and "tuned, -40 C" of the study), which ruled out H_inf 1.5 (55.7 dB at -40 C) and 2.25 and above (unstable at 85 C). The loop bench that keeps the 27 C code at -40 and 85 C is not built yet, and the rule stands in the reasons of the ``stable_corners`` and ``sndr_corners`` pending rows.
   * - S2
     - A plain base-emitter threshold moves the brown-out trip point by about a quarter over temperature. A kit ``pnp_05v5`` (W0p68L0p68) at 1 uA gives 0.854, 0.743 and 0.640 V at -40, 27 and 85 C (ngspice operating points, tt), so a trip point of 1.62 V at -40 C falls to about 1.21 V at 85 C, where the opamp no longer works.
     - medium
     - A PTAT term from two ``pnp_05v5`` at different current densities makes the threshold flat, and the trip-point Monte Carlo runs at -40, 27 and 85 C.
     - Not built yet: the rule stands in the reasons of the brown-out pending rows.
