LEIDA user guide
================

LEIDA turns a handful of system inputs into a sized, netlisted and drawn continuous-time sigma-delta front end on SKY130. You describe the modulator in a design file, run one command, and get the sizes, the SPICE of every cell and the GDS of every drawn block under ``build/``. The sign-off command ``signoff`` then judges the drawn cells against the specification.

Today LEIDA synthesizes the loop of the proving case, sizes, draws and signs off its main feedback DAC and the first integrator's opamp, and writes a sizing report with the system study. The passives of the first integrator and the first-stage top cell are not built yet, and ``signoff/pending`` lists each open row, bench and fault.

Running the flow
----------------

From the repository root you run::

   make run        # size, netlist and draw designs/proving.toml
   make test       # run every test
   make test-unit  # run the tests that need no PDK and no EDA tool
   make signoff    # signoff run signoff/frontend.toml on the last build

``make run`` calls ``python -m leida.cli run designs/proving.toml``, which runs the system step and then the wiring loop (see Wiring loop): sizing, netlists, layout and the opamp's extraction, until the opamp's wiring holds. You can run its steps one at a time with ``leida system``, ``leida size``, ``leida netlist`` and ``leida layout`` (the last two reuse ``build/NAME/sizes.json`` when it exists). The sizing reads the scaled loop from ``build/NAME/loop.json``, so ``leida system`` must have run first. When the record is missing or garbled, the step stops with exit code 1 and names the ``leida system`` command that writes it. ``leida check`` reads the design and applies every rule that the file alone decides, and ``leida realize`` also prints the k0 and pulse-response match of every H_inf candidate. ``make bench`` times the Python loop. Every step prints what it does as it goes.

Every output of a design goes under ``build/NAME/``, where ``NAME`` is ``design.name``, so two designs never share a file. A step builds into a copy of that folder (``build/.NAME.staging``) and moves it into place only when it finishes. A step that fails leaves ``build/NAME/`` exactly as it was, and writes nothing at all when the design is refused.

The pools of ngspice, Magic and loop runs each start at most one worker a core. You can cap them all with ``LEIDA_JOBS=N`` in the environment or ``--jobs N`` on the command line, for example when sign-off runs beside the flow.

.. list-table:: What a run writes under ``build/NAME/``
   :header-rows: 1

   * - File
     - Contents
   * - ``loop.json``
     - NTF, loop filter with k0, scaled ABCD, scale factors, H_inf and tuning range, read by both loop models
   * - ``report/report.md``
     - The sizing report, with the RC-spread study and its plots beside it
   * - ``sizes.json``
     - The ``Sizes`` record that every later step reads
   * - ``sizing/``
     - The ngspice decks and logs of the sizing sweeps
   * - ``netlist/*.spice``
     - Schematics written from ``Sizes`` by ``leida.netlist.writer``
   * - ``benches/*.sp``
     - The bench decks (``dac_mc``, ``loopgain``, ``cmfb``, ``supply``, ``mismatch``), written from ``Sizes``
   * - ``leaf/``
     - One Tcl parameter file, Magic cell and GDS for each leaf, and the Magic cells of the generated devices
   * - ``gds/dac_unit.gds``, ``gds/dac_array.gds``
     - The drawn cells that sign-off reads
   * - ``dac_array.md``
     - The array's pattern and each unit's centroid error, written by the layout step
   * - ``opamp_wiring.spice``
     - The opamp's wiring capacitance that the last sizing used and the last extraction confirmed
   * - ``wiring/pass_N/``
     - Magic's extraction of the drawn opamp in each pass of the wiring loop, and the wiring file read from it

Each ngspice run keeps its deck and log (``deck.sp`` and ``deck.out``) in its own folder under ``build/NAME/sizing/``. The step stops with exit code 1, and names the folder and the log line, when ngspice exits with a non-zero code, prints an error line, aborts an analysis, fails a measurement or ignores an instance line it cannot read. It also stops when a figure the step needs is missing or is not a single number. An expression range error during the operating point (for example ``Error: 6.36837e+170, 2 out of range for ^`` in a kit resistor) is accepted when gmin or source stepping completes after it, because ngspice discards the iterate that raised it.

The committed schematics in ``netlist/`` and the committed decks in ``benches/`` must equal the ones built for the proving case under ``build/proving/``, which sign-off checks. After you change the sizing, run ``make views`` and commit the result.

Tests and run time
~~~~~~~~~~~~~~~~~~

The tests come in two groups. Those marked ``kit`` need the PDK or an EDA tool (ngspice, Magic or netgen), and the rest read only committed files and the KLayout Python module. ``make test-unit`` runs the second group, 730 tests in about 45 s, and you can run it without a PDK. ``make test`` runs both, the kit tests in two halves side by side, each line of their output tagged ``[kit 1]`` or ``[kit 2]``.

``.ci/run`` prints the time of each of its stages. The table gives them for a clean clone of commit 7989e21 on two cores (``taskset -c 0,1``, HOME empty, nothing else running on the machine), with the plan's budget beside them. The parts of ``make run`` come from a time-stamped run of commit b71f658 on two other cores while sign-off ran on four more, so they read high.

.. list-table:: Where the time of CI goes, two cores
   :header-rows: 1

   * - Stage
     - Measured (s)
     - Budget (min)
     - What takes the time
   * - ``make test``
     - 310
     - 6
     - 26 s for the 766 kit-free tests, then the two kit halves side by side (260 s for ``test_opamp.py`` and ``test_spice.py``, 212 s for the rest)
   * - ``make run``
     - 271
     - 5
     - in the time-stamped run of b71f658 (427 s): the system study 245 s, five opamp sizing passes 142 s, the cold start 1 s, the leaves and tiling 35 s, Magic's extraction and the wiring check 4 s
   * - DRC, LVS, extraction
     - 25
     - 3
     - three cells
   * - spec: ``loopgain``, ``cmfb``, ``supply``, ``dac_mc``, ``drift``, ``mismatch``
     - 476
     - 5
     - 15 loopgain runs of 7 to 13 s of ngspice each, 80 mismatch samples and 600 ``dac_mc`` runs (40 samples at each of the 15 points, under 1 s each), the largest parts
   * - faults (six entries)
     - 570
     - 14 for seven
     - a layout build each that redraws only the cells its patch touches, 15 loopgain runs, and the double-width unit's 600 ``dac_mc`` runs, most of the stage
   * - whole CI
     - 1629
     - 53
     - the stage, noise, loop and transient benches and the other designs are not built yet

The system study's Python loop is what keeps ``make run`` over its budget, because it runs about 470 loops of 2^14 clocks one at a time. The batched loop of the loop bench is planned to bring it under 30 s.

Design file
-----------

A design file is TOML. LEIDA checks every field before it writes anything. A missing, garbled or out-of-range field stops the run with exit code 2 and one line that names the field (for example ``loop.osr: must be an integer from 2 to 4096, got 16.5``). Unknown keys are refused as well, so a misspelt key can't pass silently, and a file that is not TOML text is refused with one line that names the file.

.. list-table:: Fields of ``designs/proving.toml``
   :header-rows: 1

   * - Field
     - Proving case
     - Range
   * - ``design.name``
     - ``proving``
     - letters, digits, ``_`` and ``-``, because it names the output folder
   * - ``design.kit``
     - ``sky130A``
     - a kit folder under ``$PDK_ROOT``
   * - ``loop.order``, ``loop.topology``
     - 3, ``ciff``
     - 1 to 60 that the loop filter realizes (see below), ``ciff``
   * - ``loop.quantizer_bits``, ``loop.osr``
     - 3, 16
     - 1 to 5, 2 to 819
   * - ``loop.clock_hz``, ``loop.excess_loop_delay``
     - 20 MHz, 0.5 Ts
     - up to 213 MHz, 0 to under 1
   * - ``supply.vdd_min``, ``supply.vdd_max``
     - 1.62 V, 1.98 V
     - up to 1.98 V
   * - ``yield.samples``, ``yield.passing``
     - 40, 38
     - passing at most samples
   * - ``frontend.full_scale_v``
     - 1.0 V
     - peak differential input full scale
   * - ``frontend.input_resistor_ohm``
     - 20 kOhm
     - a design input until the loop sizing exists
   * - ``frontend.vcm_v``
     - 0.65 V
     - under ``vdd_min``
   * - ``dac.units``, ``dac.subunits``
     - 7, 4
     - 2^bits - 1, an even number of at least 2 for the common centroid
   * - ``dac.sigma_target_pct``, ``dac.vdsat_max_v``
     - 0.33 %, 0.45 V
     - above 0; the sigma target times the spread of the ``dac_unit_sigma`` row's samples at most the row's limit (the DAC sizing checks it)
   * - ``dac.switch_w_um``, ``dac.switch_l_um``
     - 1.0 um, 0.15 um
     - L at least 0.15 um
   * - ``system.h_inf``
     - 1.5 to 2.5
     - a rising list above 1, at most 1.5 for a 1-bit quantizer

Some ranges follow from the flow rather than from the field alone:

- The quantizer has at most 5 bits, because the DAC is a thermometer array of one unit a level (31 units at 5 bits) and LEIDA draws no segmented DAC.
- The OSR must leave an odd prime signal bin in band, clear of the 4 DC bins and 3 bins from the band edge, in the 2^14-point record of the study. That holds up to OSR 819.
- The clock must stay at or under 213 MHz. The first integrator needs an opamp UGF of at least twice the clock, and a two-stage opamp reaches about a tenth of its input pair's fT (4.26 GHz for pfet_01v8_lvt at ss, 85 C, from ``data/gmid/``).
- A 1-bit design whose H_inf list goes above 1.5 is refused by Lee's rule (thesis section 3.1.3).
- Every H_inf candidate must synthesize and realize with its pulse response held to the DT target (see Phase 3). Every case tried up to order 7 (OSR 4 to 256, H_inf 1.5 to 3, a loop delay of 0.5) realizes. At order 8 and OSR 16, H_inf 2 misses by 3.9e-7 against a limit of 1.4e-7, and from order 13 the pole family no longer reaches H_inf 1.5, so ``leida check`` refuses such designs with the reason.

System design
-------------

``leida system`` runs Phases 1 to 4 of the flow and the RC-spread study, and picks H_inf for you.

1. Phase 1 evaluates the dynamic-range estimate of eq. (3.1) of the thesis (chapter 3, opening) in the log domain, and ENOB by eq. (2.5).
2. Phase 2 places the NTF zeros at the Legendre nodes of the band, which minimise the in-band noise, and places the poles on a maximally flat high-pass family so that the NTF's magnitude at fs/2 equals H_inf. A 1-bit design above 1.5 is refused by Lee's rule (thesis section 3.1.3).
3. Phase 3 realizes a CIFF loop filter by impulse-invariant equivalence (thesis section 3.1.1) with an NRZ pulse from 0.5 Ts to 1.5 Ts. The third-order filter can't reach the first sample with that delay, so a direct path k0 with the same delayed pulse feeds the quantizer. Every run holds the sampled CT pulse response to the DT loop filter 1 - 1/NTF over 64 samples, to 1e-9 of its peak, and stops with an error when it misses.
4. Phase 4 scales each state so that its largest peak equals 70 % of the swing (0.9 V differential) over the amplitude list up to the maximum stable amplitude and over the tuned RC spread. The scaling keeps the NTF, which the pulse-response check confirms.

The Python loop (``leida/system/loop.py``) discretizes the filter exactly between the clock and DAC edges, with the input sine as two oscillator states. Each integrator can carry a single-pole opamp, which adds its virtual-ground state. The thesis's integrator model (section 4.1.3) is not in the copy, so the model is derived in the code from KCL at the virtual ground. The loop has a 3-bit quantizer, DWA over 7 units with given unit errors (a rotating pointer over the units, so a clock costs the same at any resolution), seeded input noise, and clipping. White noise is drawn for each segment of the clock at its own length, so its in-band level does not depend on the loop delay, and flicker noise is drawn once a clock. A run counts as unstable when a state reaches its clip level or the quantizer saturates for 16 clocks in a row. The SNDR comes from a coherent 2^14-point FFT with a Hann window, signal bins k-3 to k+3 and DC bins 0 to 3 left out, over the band 0 to fs/(2 OSR).

The RC product of res_xhigh_po and cap_mim_m3_1 spans 0.649 to 1.551 of typical over the R and C corners and -40 to 85 C, and no fixed NTF meets 56 dB over that span. LEIDA takes the span from ``data/passives/passives.csv``, which ``data/passives/generate.py`` makes from ngspice runs of the kit's own instances (a 0.35 x 10 um res_xhigh_po and a 10 x 10 um cap_mim_m3_1). Every integrating capacitor is therefore a 5-bit tuning bank from 0.64 to 1.54 of nominal, which leaves at most 2.20 % of residual. The code is set at 27 C and then held, so the study also moves R by its drift to 85 C (x0.866) and -40 C (x1.177). All three integrators move together, and every run uses a 55 dB, 100 MHz opamp and 70 uV rms of in-band input noise.

The kit's model card gives the res_xhigh_po body a coefficient of -1.47e-3 - 5e-7 times the sheet resistance (about -2470 ppm/K at the typical corner) and 2.7e-6 /K2. The body's value depends on its own voltage, so ngspice makes it a behavioural resistor and drops the coefficient of its model card. The combined library of the sign-off header therefore holds res_xhigh_po flat over temperature (73519, 73525 and 73509 ohm at -40, 27 and 85 C for the unit above), and the kit's older ngspice library applies a smaller coefficient (x1.110 and x0.924). LEIDA designs for the model card's drift. ``leida.kit.with_drift`` rewrites a deck so that every res_xhigh_po instance, and every width wrapper of it that an extraction names, uses a copy of the kit's subcircuit with the card's coefficient on the body instance, where ngspice keeps it. The unit then reads 86538 and 63673 ohm at -40 and 85 C, and every value at 27 C stays as it was. The passive table holds three libraries (``ngspice``, ``combined`` and ``drifted``), and the design follows ``drifted``. The sizing's benches and the ``cmfb``, ``drift`` and ``mismatch`` command benches run through the rewrite.

.. list-table:: RC-spread study: peak SNDR in dB (``leida system designs/proving.toml`` inside ``make run``, 2026-12-20)
   :header-rows: 1

   * - H_inf
     - x0.649 untuned
     - x1
     - x1.551 untuned
     - x0.649 tuned
     - x1.551 tuned
     - tuned, 85 C
     - tuned, -40 C
   * - 1.5
     - 62.6, stable only to -0.5 dBFS
     - 63.8
     - 47.3
     - 63.7
     - 63.7
     - 65.3
     - 55.7
   * - 1.75
     - 65.5, stable only to -4 dBFS
     - 70.0
     - 53.3
     - 69.6
     - 70.1
     - 70.3
     - 63.5
   * - 2
     - unstable
     - 72.0
     - 57.5
     - 72.0
     - 72.4
     - 72.9
     - 67.9
   * - 2.25
     - unstable
     - 73.9
     - 61.3
     - 74.5
     - 74.6
     - unstable near full scale
     - 69.6
   * - 2.5
     - unstable
     - 74.8
     - 61.3
     - 75.2
     - 74.3
     - 74.4
     - 69.7

LEIDA picks the largest H_inf that stays stable with at least 57 dB (the 56 dB floor plus 1 dB) in every tuned column and at least 61 dB at nominal RC, below the smallest H_inf that went unstable. For the proving case that is H_inf 2. H_inf 2.25 goes unstable near full scale at 85 C, and 2.5, which happens to stay stable in its records, lies above it and so at the edge of stability. A run of the same day that still took the largest feasible candidate chose 2.5, and its opamp search stopped at tuned, -40 C, where a 100 dB, 640 MHz opamp peaked 1.16 dB off the ideal integrators. The log and the report mark every stable column whose SNDR is under the floor, and every candidate above an unstable one.

.. list-table:: Loop of the proving case (same run)
   :header-rows: 1

   * - Quantity
     - Value
   * - Dynamic range of eq. (3.1), ENOB (computed)
     - 81.57 dB, 13.26 bits
   * - H_inf, infinity norm
     - 2, 2.000000 at fs/2
   * - k0
     - -0.579495
   * - State scale factors (x1, x2, x3)
     - 0.5726, 0.2697, 0.0383
   * - Maximum stable amplitude
     - -0.5 dBFS
   * - Peak SNDR at nominal RC
     - 72.0 dB at -1 dBFS
   * - Peak SNDR with ideal integrators and no noise
     - 73.6 dB

``make bench`` ran the loop at 20,000 to 37,000 clocks per second on one thread in two back-to-back runs on this machine on 2026-12-20 (2^14 clocks in 0.44 to 0.84 s), with ideal and with finite-gain integrators alike. The spread between the two runs shows that the figure is a benchmark only, never a bound.

Opamp targets
~~~~~~~~~~~~~

``leida system`` also sets the DC gain and UGF targets of the opamp sizing, so you don't give them in the design file, and a file that still has ``opamp.ugf_target_hz`` or ``opamp.dc_gain_target_db`` is refused as an unknown key. Once H_inf is chosen, the step runs every tuned column with ideal integrators at the three amplitudes around the nominal peak and compares them with the study's runs of the 55 dB, 100 MHz opamp. At the column where that opamp loses the most peak SNDR, it bisects the DC gain from 20 to 100 dB with the UGF held at 32 times the clock, then the UGF from 0.5 to 32 times the clock with the DC gain held at 100 dB, in at most 40 loop runs with the study's seed. A figure passes when the loop loses under 0.5 dB of peak SNDR against the opamp at the top of both ranges, which stands in for ideal integrators. Each target is the larger of the loop's need and the specification row (55 dB and 100 MHz), plus 2 dB on the DC gain and times 1.15 on the UGF. ``loop.json`` keeps them under ``opamp_targets``, and ``leida.records.LoopRecord`` reads them back for the sizing, refusing a target under its row.

In the proving case (``leida system designs/proving.toml`` inside ``make run`` on this machine, 2026-12-20, 39 loop runs), the 55 dB, 100 MHz opamp loses 0.39 dB at x1.551 tuned and at most -0.04 dB in the other tuned columns, so the search runs there. The loop needs 40 dB and 80 MHz, both under the rows, so the targets are 57 dB and 115 MHz. Note that these losses lie within the scatter of a single 2^14-clock record. The ideal loop's peak SNDR moves by 0.8 dB when RC moves by 0.4 %, and at x1.551 tuned a 100 dB, 640 MHz opamp reads 0.09 dB over the ideal integrators. That is why the probes are held against that opamp, and why you should take a need close to a row as approximate.

First-integrator opamp
----------------------

The first integrator's opamp is a fully differential two-stage Miller opamp. A pfet_01v8_lvt input pair sits in its own n-well, tied to its source, and drives NMOS loads. NMOS common-source second stages with PMOS current-source loads follow, each with a MIM Miller capacitor and a poly nulling resistor. A continuous-time CMFB senses the outputs through res_xhigh_po resistors and sets the gates of the first-stage loads. A constant-gm bias cell inside the opamp sets every current, so the opamp needs no bias pin. Sign-off judges the extracted layout.

.. list-table:: Ports of ``opamp``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - differential input, common mode ``vcm``
   * - ``outp``, ``outn``
     - output
     - differential output, held at ``vcm`` by the CMFB
   * - ``vcm``
     - input
     - common-mode reference (0.65 V)
   * - ``vdd``, ``vss``
     - supply
     - 1.62 V to 1.98 V

Bias cell
~~~~~~~~~

The bias cell is a beta multiplier whose reference device (MBP1) has the input pair's type, length and current density, so gm1 follows the core's gm at every inversion level. Its wide device (MBP2, eight times MBP1, in its own n-well) has the bias resistor RB in its source, and an NMOS mirror forces equal currents in both branches. The core's gm is then set by RB alone, about 1.9 / RB. An output device copies the core current into the opamp's PMOS mirror diode MB, 10 uA at tt, 27 C. A start-up branch (MBS1 to MBS3) pulls the core out of its zero-current state and turns itself off once the core runs.

RB is a res_high_po, 0.69 x 27.1 um (13.3 kOhm at tt, 27 C). Every gm and current follows 1 / RB, so RB's drift, corners and mismatch move the whole opamp. A res_xhigh_po RB carried the model card's -2470 ppm/K into every gm (x0.85 at -40 C and x1.15 at 85 C against 27 C), which spread the opamp's unity-gain frequency from 107 to 238 MHz over the corner points and left no sizing with 58 degrees of phase margin in ten passes. res_high_po has a coefficient of +514 ppm/K, which the sign-off header keeps, and a matching coefficient of 2.06 % um against 4.64 % um. Over 40 fixed-seed samples the first landing's RB, a 0.35 x 1.83 um res_xhigh_po, spreads 5.37 % and the drawn RB 0.54 %, against 0.52 % by hand from the kit's coefficients (``tests/test_bias.py``, 2026-12-20).

``tests/test_bias.py`` runs the 15 points and the start-up transient (supply ramped from 0 to 1.62 V in 1 us). Within one corner, gm1 moves over temperature as 1 / RB does, within 4 %, against 20 % or more with a fixed current. Without the start-up branch the core stays at zero current at ss_rc_high, -40 C.

Targets and sizing
~~~~~~~~~~~~~~~~~~

``leida size`` takes the opamp's DC gain and UGF targets from ``loop.json`` (see System design), 57 dB and 115 MHz for the proving case, and the phase-margin band of 58 to 68 degrees from the design file. It sizes the opamp by gm/ID from the tables in ``data/gmid/``, which ``data/gmid/generate.py`` makes from ngspice sweeps of the four device types at tt, ss and ff and -40, 27 and 85 C. The first pass sizes gm and the unity-gain frequency from the ss, 85 C tables and the current sources at ss, -40 C for headroom, and the passes that follow judge every point.

The first pass sizes for the bank at code 0, where the feedback factor is smallest. It counts each input device's gate capacitance (gm over fT from the tables) at the virtual ground with 0.3 pF of DAC, switch and wiring capacitance, and solves the loop of gm1, gate capacitance and feedback factor. The input pair runs at gm/ID 12, because at gm/ID 18 the tables give only 12 nA/um at ss, 85 C, which would need about 6.0 mm of gate width at the first pass (``make run``, 2026-12-20). The second stage runs at gm/ID 15 and L 0.3 um, which keeps its VDSAT low enough for the outputs to swing 0.45 V either side of vcm and its gate small at the first-stage output. Cc starts at 0.48 of the load. The nulling resistor is (1 + CL/Cc) / gm2, which puts the Miller zero on the second pole. The tail is drawn as whole copies of the bias diode MB, rounded down, so it never carries more current than the pair and the loads are sized for: loads that carry more than their size lose gain where the swing pulls their drain down (at ff, 85 C a tail one copy over the pair's 20.5 copies cost 0.75 dB at the swing, ``signoff sim`` of the schematic, 2026-12-21), and a UGF that the rounding leaves short raises gm1 on the next pass. Every transistor's width is then rounded to whole fingers of its layout row (see Opamp layout).

Each pass then runs the ``loopgain`` and ``cmfb`` benches on the schematic, with the wiring capacitance of the drawn opamp inside it (see Wiring loop) at the extreme points of the specification table: every corner but the typical at the coldest and the hottest temperature (ss and ff, -40 and 85 C, with high and low RC), and tt, 27 C. Every res_xhigh_po in these runs drifts by the model card's coefficient (``leida.kit.with_drift``), so the input resistors and the CMFB's sense resistors move with temperature as the design assumes. The schematic writes every transistor of several fingers as one finger's width times ``m``, as the layout draws it, because the kit bins its models by the width of one device. It changes one choice a pass, most binding first, until every gain is at least 57 dB (at swing, the second stage's gm/ID rises first), the UGF at least 104.5 MHz, the CMFB phase margin at least 50 degrees and the worst phase margin between 58 and 68 degrees. A phase margin under the floor raises Cc by 15 % (gm1 follows for the UGF), because that lowers Rz and moves the pole at the first-stage output out, where a wider second stage would add its own gate. While the worst phase margin stays 2 degrees or more over the band's floor, the sizing then moves the second pole in by 0.75 a pass, up to three passes, to save second-stage current, and keeps the last sizing that held. Every choice is printed with its reason.

Benches
~~~~~~~

The benches run the opamp inside the first integrator as it will be built. On each side, a res_xhigh_po input resistor (20 kOhm) and the DAC array's output drive the virtual ground, and the integrating bank closes the loop from the output. The bank is a fixed MIM capacitor and five binary-weighted MIM units, each with an nfet_01v8_lvt switch to the virtual ground and one to the output, so an off unit's two plates move together and it loads neither node. The next stage's 20 kOhm and 1 pF load each output. The decks instantiate ``dac_array``, so sign-off uses the extracted array.

Each bench idealises what is not built yet, and says so in the deck: the next stage's virtual ground is the ``vcm`` source, the DAC reference current is a behavioural copy of V_ref across R_ref, and behavioural sources return the DAC's common-mode current to the virtual grounds. R_ref is a res_xhigh_po drawn like the input resistor, so the reference follows the resistor's corner and drift and the DAC's full scale stays put, and the return sources follow the same reference. The reference current flows into one unit's four sub-units as a diode, whose gate line reaches the array through the reference filter (see DAC reference noise). Because the bank gives the stage no DC feedback, a behavioural source drives each virtual ground through an inductor. It feeds back a twentieth of the differential output error and holds the input common mode, and its corner lies at 1e-5 Hz. The servo aims past the wanted swing by what that gain leaves at 55 dB, so the swing point is never read below 0.9 V.

Every operating point starts from the outputs at vcm and from the opamp's first-stage outputs, CMFB node and sense node near their levels (``.nodeset``), because the opamp also has a latched state with its outputs at ground and its CMFB off, which a start from zero can reach. The input pair's tail has no fixed starting value. It sits from 1.04 V (ff, 85 C) to 1.37 V (ss, -40 C), and a fixed start of 1.15 V made the first Newton solve fail at the cold points, which left a loopgain run on the extracted opamp to true gmin stepping for 59 s where it now takes 8 s. The committed ``loopgain`` deck goes further: the netlist step runs one operating point of the integrator on the schematic at the slow, high-resistance corner when coldest (``leida.benches.cold_start``), and the deck starts every inner net of the opamp, the tail too, and the DAC reference line from those levels, rounded to 10 mV. Levels from a warm corner make the first Newton solve fail at ss, -40 C, while levels from the cold slow corner converge at all 15 points in 12 to 16 iterations, about half as many as the four fixed guesses. ngspice solves the operating point of every ``ac`` analysis again from the devices' own junction voltages, and neither ``noopac`` (linear circuits only) nor ``.ic`` hands one analysis's solution to the next, so the shared starting levels stand in for a shared operating point. The deck then converges every operating point with ``reltol`` 1e-5, because at the default the figures moved with the starting values by up to 0.35 % of UGF and 0.15 degrees. Over the 15 points on the extracted opamp the figures stayed within 0.03 dB, 0.35 % and 0.15 degrees of the deck before, and ngspice took 7 to 13 s a run against 9 to 15 s (medians of three runs on one core of this machine, 2026-12-21). The sizing's own decks keep the fixed guesses. A real start must not reach the latched state, and ``tests/test_opamp.py`` powers the whole integrator up from a supply ramp (0 to 1.62 V in 1 us, ``startup_deck``) at ss_rc_high, -40 C and ff_rc_low, 85 C, for the test's first-pass sizing and for the final sizes, with vcm, the input common mode and V_ref standing at their levels or ramping with the supply. The reference filter's bypass is closed through the run, as the power-on pulse will hold it. After 20 us the supply current and the output common mode equal those of the operating point within 2 % and 10 mV in every case.

.. list-table::
   :header-rows: 1

   * - Bench
     - Setup
     - Figures
   * - ``loopgain``
     - A differential Middlebrook double-injection probe between each output pin and its load. Two copies of the integrator share the deck, one with voltage and one with current injection. The deck runs at bank codes 0 and 31, then at code 0 with the outputs 0.45 V either side of vcm (both signs) and with the input common mode 30 mV above and below vcm. The code, the swing and the common-mode offset sit on voltage sources that the analyses change with ``alter``, so the deck is read once. No run has a separate operating point before its AC analysis, which finds its own, and the swing and offset runs sample 5 points a decade, since they read only the gain at 1 kHz and the flat feedback factor near the crossing. Dropping the separate operating point took one run on the extracted opamp at tt, 27 C from 108 s to 63 s on this machine (2026-12-20) with the same figures to the printed digits, and the coarser sampling moved the swing gain there by under 0.001 dB. Every run starts from the outputs and the opamp's inner nodes near their levels (``.nodeset``), because from the outputs alone the solver settled on a false point at one sign of the swing for one sizing pass. The sweeps end at 1 GHz, well past every crossing (106 to 192 MHz), which leaves every figure as it was.
     - ``ugf_mhz`` and ``pm_deg`` (codes 0 and 31); ``dc_gain_db`` (codes 0 and 31), ``swing_gain_db``, ``cm_gain_db``; ``open_gain_db`` and ``feedback_db``
   * - ``cmfb``
     - ``benches/cmfb.py`` copies the opamp netlist as ``opamp_cmfb`` with the gates of the first-stage loads moved to a net of their own, and probes the common-mode loop there at codes 0 and 31, through ``leida.kit.with_drift``. It includes the DAC array as its committed schematic, because a command bench gets only the opamp's netlist.
     - ``cmfb_ugf_mhz``, ``cmfb_pm_deg``
   * - ``supply``
     - Operating point of the integrator at code 0
     - ``idd_ma`` of the opamp with its bias
   * - ``drift``
     - ``benches/drift.py`` runs the ``loopgain`` and ``supply`` decks on the extracted opamp through ``leida.kit.with_drift``, at -40 and 85 C. It includes the DAC array as its committed schematic.
     - the ``loopgain`` figures and ``idd_ma``
   * - ``mismatch``
     - ``benches/mismatch.py`` runs ``benches/mismatch.sp``, one copy of the integrator with both probes, through the rewrite. The voltage injection and then the current injection run at code 0 and at code 31, so both see the same mismatch sample.
     - ``ugf_mhz`` and ``pm_deg`` (codes 0 and 31) cell

The DC loop gain is the opamp's own gain between its pins at 1 kHz (``open_gain_db``), loaded by the integrator, times the bank's feedback factor at the unity-gain frequency (``feedback_db``). The loop gain that the probe reads at 1 kHz is no use here, because the bank's impedance there is far above the input resistor's. A margin is read from the phase wrapped into -180 to 180 degrees at the crossing. The CMFB loop opened at the load gates has a right-half-plane pole at some corners, from the common-mode path through the bank and the input pair, so its phase rises from DC before it crosses. The closed loop is stable there, and the wrapped phase gives its margin.

``tests/test_opamp.py`` moves the servo's corner tenfold and finds every row figure the same, ties the off units' plates to vcm instead and finds the phase margin falling (82.3 to 61.9 degrees at tt, 27 C for its first-pass sizing, 2026-12-20), and checks that code 31 has the larger feedback factor. It also breaks the loop at the outputs with an inductor and a capacitor, while each output pin keeps a replica of its load, and the LC break agrees with the probe within 1.1 % and 1.2 degrees (131.2 MHz and 83.5 degrees against 129.8 MHz and 82.3 degrees, same run). Without the replica, the opamp drives nothing at the break, and for an earlier first-pass sizing the LC break read 131.5 MHz and 100.9 degrees where the probe read 116.1 MHz and 77.0 degrees. The one-copy deck of the ``mismatch`` bench reads the probe's figures to the printed digits (129.844 and 143.871 MHz, 82.29 and 79.55 degrees at codes 0 and 31).

.. list-table:: Opamp of the proving case (``leida run designs/proving.toml`` inside ``make run``, 2026-12-21, widths in whole fingers of their rows)
   :header-rows: 1

   * - Device
     - Type
     - W x L (um), fingers
     - Current by design
   * - M1, M2 (input pair)
     - pfet_01v8_lvt
     - 342.08 x 1, 16
     - 102.8 uA each
   * - MT (tail)
     - pfet_01v8
     - 124 x 1, 20
     - 200 uA, 20 copies of MB (the pair is sized for 205.6 uA)
   * - M3, M4 (first-stage loads)
     - nfet_01v8
     - 28.98 x 1, 6
     - 102.8 uA each
   * - M5, M6 (second stage, gm/ID 15)
     - nfet_01v8
     - 99.96 x 0.3, 12
     - 323 uA each
   * - M7, M8 (second-stage loads)
     - pfet_01v8
     - 198.4 x 1, 32
     - 323 uA each
   * - MB (bias diode)
     - pfet_01v8
     - 6.2 x 1, 1
     - 10 uA
   * - MCT, M9, M10 (CMFB tail and pair)
     - pfet_01v8, pfet_01v8_lvt
     - 86.8 x 1, 14 and 62.76 x 0.5, 4
     - 135 uA
   * - M11, M12 (CMFB diodes)
     - nfet_01v8
     - 19.32 x 1, 4
     - 67.5 uA each
   * - MBP1, MBP2 (bias core, K = 8)
     - pfet_01v8_lvt
     - 39.6 x 1, 4 and 316.8 x 1, 32
     - 10 uA each
   * - MBN1, MBN2, MBO (bias mirror and output)
     - nfet_01v8
     - 6.2 x 4, 2
     - 10 uA each
   * - MBS1, MBS2, MBS3 (start-up)
     - pfet_01v8, nfet_01v8
     - 0.42 x 20, 6.2 x 4, 1 x 0.5
     - 0.35 uA bleed
   * - RB (bias resistor)
     - res_high_po
     - 0.69 x 27.38
     - 13.42 kOhm
   * - CC1, CC2 (Miller)
     - cap_mim_m3_1
     - 21.66 x 21.66
     - 0.938 pF
   * - RZ1, RZ2 (nulling)
     - res_generic_po
     - 1 x 13.22
     - 637 ohm
   * - RS1, RS2 and CS1, CS2 (CM sense)
     - res_xhigh_po, cap_mim_m3_1
     - 0.35 x 27.18, 7.08 x 7.08
     - 200 kOhm, 0.1 pF

The sense capacitors put a zero at 8 MHz in the CMFB loop. Without them, and with 2 um load transistors, the CMFB phase margin was only 15 to 22 degrees, because the gates of the first-stage loads form a pole near 23 MHz.

.. list-table:: Bank and input resistor of the benches (same run)
   :header-rows: 1

   * - Part
     - Value
     - Drawn as
   * - Fixed capacitor
     - 2.794 pF (0.64 of 4.366 pF)
     - cap_mim_m3_1, 37.38 x 37.38 um
   * - Units, LSB first
     - 126.8, 253.5, 507.1, 1014.1 and 2028.2 fF
     - cap_mim_m3_1, 7.97 to 31.85 um square
   * - Switches, LSB first
     - pole at least 5 x 115 MHz with 3983 ohm um at ss, 85 C
     - nfet_01v8_lvt, 1.83, 3.65, 7.3, 14.6 and 29.19 x 0.15 um
   * - Input resistor
     - 20 kOhm
     - res_xhigh_po, 0.35 x 2.78 um

.. list-table:: Opamp in the first integrator at each point, worst of bank codes 0 and 31 (``signoff run signoff/frontend.toml -v`` on the extracted opamp, this machine, 2026-12-21, on the build of commit 0c8f5a3)
   :header-rows: 1

   * - Point
     - DC gain (dB)
     - At swing (dB)
     - Off vcm (dB)
     - UGF (MHz)
     - PM (deg)
     - CMFB PM (deg)
     - Current (mA)
   * - tt, -40 C
     - 67.3
     - 63.3
     - 67.3
     - 139.1
     - 66.4
     - 63.4
     - 0.841
   * - tt, 27 C
     - 66.2
     - 61.1
     - 66.1
     - 131.1
     - 64.6
     - 63.9
     - 0.993
   * - tt, 85 C
     - 65.1
     - 59.2
     - 64.8
     - 123.0
     - 62.6
     - 63.7
     - 1.073
   * - ss rc high, -40 C
     - 67.8
     - 63.8
     - 67.8
     - 121.1
     - 72.4
     - 66.4
     - 0.725
   * - ss rc high, 27 C
     - 66.9
     - 62.0
     - 66.8
     - 114.5
     - 70.5
     - 67.6
     - 0.852
   * - ss rc high, 85 C
     - 66.1
     - 60.3
     - 65.9
     - 108.0
     - 68.4
     - 67.4
     - 0.919
   * - ss rc low, -40 C
     - 67.8
     - 63.4
     - 67.7
     - 167.0
     - 61.4
     - 55.6
     - 0.974
   * - ss rc low, 27 C
     - 66.7
     - 61.1
     - 66.6
     - 157.4
     - 59.2
     - 57.9
     - 1.158
   * - ss rc low, 85 C
     - 65.8
     - 59.2
     - 65.6
     - 148.1
     - 57.1
     - 58.1
     - 1.256
   * - ff rc high, -40 C
     - 66.8
     - 63.0
     - 66.7
     - 118.3
     - 71.6
     - 68.4
     - 0.748
   * - ff rc high, 27 C
     - 65.5
     - 60.8
     - 65.2
     - 111.3
     - 70.0
     - 68.7
     - 0.879
   * - ff rc high, 85 C
     - 63.9
     - 58.6
     - 63.3
     - 104.4
     - 68.2
     - 68.7
     - 0.949
   * - ff rc low, -40 C
     - 66.6
     - 62.4
     - 66.5
     - 163.0
     - 60.5
     - 60.0
     - 1.011
   * - ff rc low, 27 C
     - 65.2
     - 59.9
     - 64.9
     - 153.2
     - 58.6
     - 60.4
     - 1.199
   * - ff rc low, 85 C
     - 63.3
     - 57.6
     - 63.0
     - 143.0
     - 57.0
     - 60.7
     - 1.301

Every row holds at every point on the extracted opamp. The DC loop gain, the gain at swing and the gain off vcm are least at ff_rc_low, 85 C (63.3, 57.6 and 63.0 dB), the UGF at ff_rc_high, 85 C (104.4 MHz), the phase margin at ff_rc_low, 85 C (57.0 degrees) and the CMFB phase margin at ss_rc_low, -40 C (55.6 degrees). The sign-off header holds res_xhigh_po flat, so the ``drift`` and ``cmfb`` benches repeat the -40 and 85 C points with the input and sense resistors drifting (see Drift and mismatch).

The sizing's own two-stage prediction for the final sizing is 137.8 MHz and 78.6 degrees at ss, 85 C with the bank at code 0. It counts neither the wiring nor the pole at the first-stage output that the wiring moves in, so it reads the phase margin far too high, and the sizing trusts only its benches.

The opamp with its bias cell draws 0.993 mA at tt, 27 C and 0.725 to 1.301 mA over the 15 points (``supply`` on the extracted opamp, same run), so it misses the architecture's 0.5 mA share at every point, and it draws more than the 0.757 mA of the sizing of 2026-12-20. The extracted current agrees with the schematic, because the schematic writes the drawn fingers (see the design review, F1). The wiring of the drawn opamp is what costs the current. The sizing's first pass read a UGF of 89.0 MHz at ff_rc_high, 85 C, and then the CMFB phase margin was short three times (36.5, 42.0 and 49.9 degrees), so gm1 rose and the CMFB current rose to 135 uA. The pass that held left the worst phase margin at 58.5 degrees, under the 2 degrees over the band's floor that a saving pass needs, so the second stage kept 323 uA a side where the earlier sizing had saved down to 232 uA. The earlier sizing reached its first held pass 1.9 degrees higher. The bias cell's longer mirror moved RB to about 13.4 kOhm and the first pass's UGF from 91.6 to about 89 MHz, so gm1 was raised further, and the larger source row that followed widened the drawn opamp from 183 to 235 um and added 250 fF of wiring (``make run`` of 2026-12-21).

Drift and mismatch
~~~~~~~~~~~~~~~~~~

Two project benches stand in where the sign-off header can't judge the design. ``drift`` runs the ``loopgain`` and ``supply`` decks of the extracted opamp through ``leida.kit.with_drift`` at the -40 and 85 C points, and the ``*_drift`` rows hold its figures to the opamp rows' limits. The ``cmfb`` bench runs through the same rewrite at every point, so ``cmfb_phase_margin_drift`` reads its -40 and 85 C figures. The opamp's supply current does not move with the rewrite, because no res_xhigh_po carries its DC current.

``mismatch`` runs one copy of the integrator over 40 fixed-seed samples at the points where the drifted margins are thinnest: ff_rc_high, 85 C for the unity-gain frequency and ff_rc_low, 85 C for the phase margin. With a res_xhigh_po RB the unity-gain frequency was least at ss_rc_high, -40 C. RB is now a res_high_po, whose positive coefficient lowers gm1 when hot, so the least moved to ff_rc_high, 85 C.

Opamp layout
~~~~~~~~~~~~

The opamp is drawn from two leaf generators and stacked by a floor router. ``layout/leaf/mos_row.tcl`` draws a row of units of one kit transistor, each unit one call of the PDK's ``sky130::`` generator with the same finger width, length and orientation. Every source and drain strip runs down to a metal2 bus of its net and every unit's gate contacts run up to a bus of the gate's net, all inside the row's own ring: a p-tap ring for an NMOS row, and for a PMOS row an n-tap ring on the row's body net inside a p-tap ring on ``vss``. Dummy units at both ends tie every terminal to the body. ``layout/leaf/passive_row.tcl`` draws MIM capacitors and poly resistors side by side with their terminals on buses above and below, inside a p-tap ring. Each bus is labelled with its net, and the leaf stops with an error when Magic finds a DRC error in it.

Before the sizing verifies a pass, it rounds every transistor's width to whole fingers of its row (``leida/sizing/fingers.py``), so that the benches judge the widths that are drawn. A matched row gives both devices the same units, and a mirror row sizes its reference in whole units and rounds every other device to the nearest unit, up to 5 % away. The rows of the proving case are:

.. list-table:: Transistor rows
   :header-rows: 1

   * - Row
     - Devices
     - Unit order
   * - ``pair``
     - M1, M2 (input pair), own n-well on ``tail``
     - ABBA twice between dummies
   * - ``second``
     - M5, M6
     - ABBA between dummies
   * - ``load``
     - M11, M12, M3, M4
     - spread so that every device's centroid lies within a unit of the middle
   * - ``source``
     - MB, MT, M7, M8, MCT, all on ``ibias``
     - spread
   * - ``cmfb``
     - M9, M10, own n-well on ``ctail``
     - ABBA between dummies
   * - ``bias_n``, ``bias_p``, ``start_n``, ``start_p``
     - the bias cell and its start-up
     - one unit each for the NMOS mirror, MBP1 and MBP2 apart because MBP2's n-well sits on its source

The floors, bottom first, are the second stage, the loads, the compensation (both Rz and Cc), the input pair, the CMFB pair, the PMOS sources, the sense network, and two floors of the bias cell. Each floor is centred on the cell's vertical axis, with a routing channel under, between and over the floors. The router (``leida/layout/router.py``) gives each bus a metal3 stub out to a metal4 track of its net in the channel it faces, and joins a net's tracks in several channels on a metal3 trunk just clear of the floors beside it. The differential nets (``inp`` and ``inn``, ``d1`` and ``d2``, ``outp`` and ``outn``, ``z1`` and ``z2``) are routed as mirror images about the axis, stubs, tracks and trunks alike. ``vdd`` and ``vss`` take stubs, tracks and trunks three times as wide, with three cuts at every via. Every net is labelled on metal4 in the top cell at its lowest track, so that an extraction names the inner nets as the schematic does. Only the ports have a pin shape under their label.

The drawn opamp of the proving case is 234.56 x 325.84 um (76429 um², ``build/proving/opamp.md`` of the build of commit 0c8f5a3, and ``opamp.area_um2`` in ``signoff run``). Most of it is channels and the long mirror rows, and a denser floor plan is left for later. ``leida layout`` writes ``build/NAME/opamp.md``, which lists the floors, each row's unit order and the current that each kind of wire carries against the kit's average-current limit at a junction temperature of 90 C (from the sky130_fd_sc_hd technology LEF, so it covers 85 C). It also draws the layout into ``build/NAME/gds/opamp.png`` with KLayout. You can draw any GDS the same way::

   python3 -c "from leida.layout.render import render; render('build/proving/gds/opamp.gds', 'opamp.png')"

Wiring loop
~~~~~~~~~~~

The wiring of the drawn opamp costs phase margin that the schematic does not show. The first extraction put about 100 fF on each first-stage output (finger strips beside the gates and sources, the row buses and the trunks), and the phase margin fell from 59.7 degrees on the schematic to 50.5 degrees after extraction at ss_rc_low, 85 C (``signoff run`` of the first drawn opamp, 2026-12-20). The sizing therefore runs its benches with the wiring capacitance of the drawn opamp inside it, and ``leida run`` closes that loop itself:

#. size the DAC, the bank and the opamp with the current wiring file (the design's ``opamp.wiring`` on the first pass),
#. write the netlists and bench decks and draw every cell,
#. extract the drawn opamp with Magic (``layout/extract/wiring.tcl``) and read the capacitance between the schematic's named nets,
#. compare each node's wiring (every capacitor that touches it) with the file the sizing used, and stop when no node moved by more than 5 %, or after three passes; otherwise size again with the new extraction.

When the first two passes have not converged, the third sizes with their envelope, the larger of the two extractions at each capacitor, and a layout whose wiring grows nowhere past the envelope by more than 5 % holds. This settles a sizing that alternates between two layouts, because one of its choices sits at its threshold: for the proving case the CMFB current stopped at 90 uA with one layout's wiring and rose to 135 uA with the other's (CMFB phase margin 49.8 against 50 degrees), and ``ctail`` alternated between 127.8 and 157.3 fF (``make run`` of 2026-12-21). The envelope file begins with a title line that marks it, so a later run that starts from it applies the same rule.

The router labels every net of the opamp on its lowest metal4 track, with a pin shape under the ports only, so Magic names every inner net as the schematic does. The script flattens the cell, extracts capacitance and coupling with no threshold, and writes every capacitor in farads, sorted by its nets, because Magic's own order changes from run to run. A node under 1 fF counts its change against 1 fF, so a few aF can't hold the loop open. The log prints each pass, the node that moved most and the six largest nodes, for example (``.ci/run`` of commit 3c29569, which starts from the committed envelope)::

   wiring: pass 1: 117 capacitors, 2407.1 fF; cmfb moved most, 88.3 to 74.9 fF (-15.2%)
   wiring: converged in 1 pass, no node grew past the envelope by more than 5%; wrote build/proving/opamp_wiring.spice

The view ``build/NAME/opamp_wiring.spice`` is the wiring file of the last sizing, which the last extraction confirmed, and each pass keeps its extraction and wiring file under ``build/NAME/wiring/pass_N/``. ``make views`` copies the view to ``designs/proving_opamp_wiring.spice``, and sign-off holds the committed copy equal to the view, so a clean build of the proving case starts from it and converges in one pass. A design without ``opamp.wiring`` is sized on the bare schematic first. Every capacitor must join two nets of the schematic, or the step stops.

On the opamp as drawn before the mismatch repair (the design review, W1), Magic's capacitance at every node over 1 fF was within 0.1 % of what ``signoff extract`` gave for the same GDS, except at ``vcm`` (8.15 against 8.12 fF), and the Magic run took about 3 s. You can still write a wiring file from sign-off's extraction with::

   signoff extract signoff/frontend.toml opamp
   python3 -m leida.netlist.wiring build/extracted/opamp.spice netlist/opamp.spice wiring.spice

``python3 -m leida.parasitics designs/proving_opamp_wiring.spice doc/opamp_parasitics.rst`` runs the opamp's benches at every point on the schematic and on the extracted layout with ``signoff sim``, and writes the comparison at the extracted layout's worst point of each row, with the wiring capacitance at the first-stage outputs, the outputs and the inputs against the file that the sizing used. It reads ``build/extracted/opamp.spice``, which ``signoff extract signoff/frontend.toml opamp`` writes.

.. include:: opamp_parasitics.rst

Main feedback DAC
-----------------

The DAC is a 7-unit NRZ current-steering array. Each unit sinks its current from one of the opamp's virtual grounds, chosen by its bit of the DWA-rotated thermometer code. A unit is split into four sub-units, and each sub-unit is an ``nfet_01v8`` current source with a pair of ``nfet_01v8`` switches.

.. list-table:: Ports of ``dac_array``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``d0`` to ``d6``
     - input
     - thermometer code, one bit a unit; high steers the unit's current to ``iop``
   * - ``db0`` to ``db6``
     - input
     - complement of each bit, steering the unit to ``ion``
   * - ``iop``, ``ion``
     - output
     - current outputs to the opamp's virtual grounds, held near ``vcm``
   * - ``vbias``
     - input
     - gate bias of the current sources, from a mirror of ``iref`` made of the same sub-units
   * - ``vss``
     - supply
     - ground, also the guard ring and every sub-unit's own tap ring

``dac_unit`` is one sub-unit with the ports ``d``, ``db``, ``iop``, ``ion``, ``vbias`` and ``vss``.

Sizing
~~~~~~

The unit current is set so that the DAC's full scale equals the input full scale, 7 I_u R = V_FS, which gives 1 V / (7 x 20 kOhm) = 7.143 uA. ``iref`` tracks the res_xhigh_po corner and drift, so the largest unit current is reached where the resistor is lowest, at the low corner and 85 C. The ngspice runs of the kit's instance with the model card's coefficient in ``data/passives/`` give 0.744 of typical there, so the largest current is 9.606 uA.

The source is sized in two steps, each on ngspice operating points of the kit's ``nfet_01v8``:

1. W/L is swept at a reference length, in steps of 0.025 from 0.2 to 1 and then of 5 % up to about 34 for the large units of 1-bit and 2-bit DACs. LEIDA takes the smallest W/L whose VDSAT stays under 0.45 V at ss, 85 C with the largest current, keeping 10 mV in hand for the grid snap. A smaller W/L raises VDSAT, and a larger one lowers gm/ID at a cost in area for the same matching.
2. The length is solved so that sigma(dI/I) = gm/ID x sigma(VT) meets ``dac.sigma_target_pct`` where gm/ID is highest. sigma(VT) is the kit's A_VT of 3.356 mV um with the model's own geometry factor, over four independent sub-units. gm/ID is taken at every corner and temperature of the specification table, each with the unit current that R_ref gives there. The least current, at the high-resistor corner and -40 C (0.733 of typical), and the higher mobility when cold both raise gm/ID, so the fast high-resistor corner at -40 C sets the length in the proving case. L and W are snapped up to a 0.01 um grid, and the length is solved again with the snapped device's gm/ID at every point until the target holds.

The target leaves room for the spread of the row's samples. The sigma of n samples reads up to sqrt(chi2(n-1) / (n-1)) times the true sigma, at 99.9 % one-sided, which is 1.359 for the 40 samples of ``dac_unit_sigma``. A fixed set of seeds does not average out: on two drawn arrays the first 40 seeds read 1.17 and 1.33 times the computed sigma, where 300 seeds read about 2 % under it (see Sign-off results). The sizing stops with an error when the target times that spread exceeds the row's limit, and it reads the limit and the sample count from the design's specification table. The proving case's 0.33 % reads at most 0.449 % against 0.5 %.

The sizing then prints the source's margin above VDSAT and the unit current at ss and ff, -40 and 85 C, at both supply ends. Where a margin is under 50 mV, the switches widen by 1.5 and the check runs again, because a large unit drops too much across a narrow switch (a 1-bit unit of 50 uA needs 1.5 um). The sizing stops with an error when six passes leave a margin under 50 mV.

.. list-table:: DAC sizes of the proving case (``leida run designs/proving.toml`` inside ``make run``, 2026-12-21)
   :header-rows: 1

   * - Quantity
     - Value
   * - Unit current, typical, least and largest
     - 7.143 uA, 5.233 uA (high resistors, -40 C), 9.606 uA (low resistors, 85 C)
   * - Source W/L
     - 0.45 (chosen from the sweep)
   * - Sub-unit source W x L
     - 1.48 x 13.1 um, so a unit is 5.92 x 13.1 um
   * - Switches W x L
     - 1.0 x 0.15 um
   * - Highest gm/ID of the sized source
     - 7.64 /V at ff, high resistors, -40 C
   * - sigma(VT) of a unit, computed
     - 0.430 mV
   * - sigma(dI/I) of a unit at the highest gm/ID, computed
     - 0.329 %
   * - Source VDSAT at ss, 85 C, largest current
     - 0.432 V
   * - Smallest source margin above VDSAT
     - 164 mV (ss, 85 C, 1.62 V)

Layout
~~~~~~

Each leaf is drawn by a Magic Tcl script in ``layout/leaf/`` that calls the PDK's ``sky130::`` device generator and then draws its own wiring, pads and port labels. LEIDA writes one parameter file for each leaf cell (``build/NAME/leaf/CELL.params.tcl``), so a leaf is a function of ``Sizes`` alone. The source has its own tap ring from the generator, so a lone sub-unit is clean in Magic's full rules. Every unit gets a cell of its own (``dac_unit_u0`` to ``dac_unit_u6``), drawn from the same parameters, and ``dac_dummy`` ties every terminal to ``vss``. The leaf script stops with an error when Magic finds a DRC error in the leaf.

Magic runs in the leaf folder and reads a parameter file that holds no path, so the leaf files do not depend on where you build. Every Magic cell carries the fixed timestamp 1 (Magic treats 0 as unset), and every GDS that LEIDA writes has zero creation and modification dates. Magic has no option for the modification date, so LEIDA clears the dates after each Magic run. Two builds of the same ``Sizes`` therefore give byte-identical ``.mag`` and ``.gds`` files, and you can compare builds by checksum.

The compiler places the 28 unit sub-units in four rows of seven and surrounds them with a ring of 26 dummy sub-units. Rows come in point-symmetric pairs, so every unit's centroid lies at the array centre. The tiler in KLayout reads the pads of each leaf from its labels, runs a vertical metal2 track over every column for each net that the column needs, drops a via onto each pad, joins the tracks on metal3 buses above and below the array, draws the p-tap guard ring and labels every port in the top cell.

.. list-table:: Pattern of the proving case, top row first (D is a dummy)
   :header-rows: 0

   * - D D D D D D D D D
   * - D 6 5 4 3 2 1 0 D
   * - D 2 1 0 6 5 4 3 D
   * - D 3 4 5 6 0 1 2 D
   * - D 0 1 2 3 4 5 6 D
   * - D D D D D D D D D

Every unit's centroid error is 0.000 um in x and in y, as computed from the placed leaf positions by ``leida layout`` (``build/proving/dac_array.md``). The guard ring's outer box is 144.34 x 41.71 um.

Guard-ring check
~~~~~~~~~~~~~~~~

``signoff`` does not look for guard rings, so LEIDA has its own check::

   python3 -m leida.layout.checks guard-ring build/proving/gds/dac_array.gds

It flattens the cell and merges the tap layer. It passes when one closed tap ring (a tap polygon with a hole) encloses every diffusion, poly and other tap shape, is covered by psdm, carries contacts, stays clear of nwell and is at least 0.15 um wide. A device-level tap ring around a single transistor does not count, because it leaves the other devices outside. A ring with a gap, no ring, a missing file or a file that is not GDS fails with a message that says why.

Monte Carlo bench
~~~~~~~~~~~~~~~~~

``benches/dac_mc.sp`` holds both outputs at ``vcm`` and steers one unit at a time to ``iop`` by altering the code sources between operating points, so one sample gives all seven unit currents. Its reference is drawn as in the stage benches: V_ref across R_ref, a res_xhigh_po drawn like the input resistor, with its current copied into a diode of four kit sub-units on ``vbias``, which stands in for the stage's bias mirror until that is drawn. The unit current therefore follows the resistor corner. ``signoff`` runs the deck through the command bench ``benches/dac_mc.py`` on the extracted ``dac_array``, once for each corner, temperature and sample. The command moves every res_xhigh_po by the model card's coefficient (``leida.kit.with_drift``), so the reference also follows the drift, and it prints two figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
   * - ``unit_error_pct``
     - error of unit (seed mod 7) against the mean of the seven, times sqrt(7/6)
     - ``dac_unit_sigma``: sigma over 40 samples at most 0.5 %, at every corner and at -40, 27 and 85 C
   * - ``max_unit_error_pct``
     - the largest magnitude of the seven scaled errors in the sample
     - ``dac_max_unit_error`` (project row): at most 2 % in every sample

Because each seed picks another unit, a unit that is constantly off shows in the sigma, which a sigma about each sample's own mean would hide.

DAC reference noise
~~~~~~~~~~~~~~~~~~~

The reference current enters a diode made of one unit's four sub-units, and that diode's gate sets every unit's current. Its noise is therefore common to all seven units and reaches the input in proportion to the code difference between the two outputs: one unit at code 4 (4 against 3) and seven at code 7. On the committed DAC at tt, 27 C, referred through 20 kOhm from 1 kHz to 625 kHz, the units alone make 52.5 uV at either code, and the reference adds 19.7 uV at code 4 and 137.9 uV at code 7 in quadrature (``tests/test_reference_noise.py`` on the sizes of commit 0c8f5a3, 2026-12-21). The noise budget gives the reference 15 uV at code 7.

The gate line therefore reaches the array through a filter. Its resistor is a stack of four pfet_01v8_lvt, 0.42 x 15 um each, in weak inversion with no voltage across them. A replica diode (MX, pfet_01v8_lvt 12 x 0.5 um), which a stack of eight nfet_01v8 0.42 x 15 um biases with some 50 nA from the reference's gate, holds the stack's gate a VSG under the reference, so that its resistance stays within 1.28 to 7.08 GOhm at the test's points. A 70.5 x 70.5 um MIM capacitor (9.9 pF) takes the line to ground, which puts the corner at about 2 to 15 Hz. A pfet_01v8_lvt bypass (0.42 x 0.35 um) shorts the resistor while its gate, ``dac_start``, is low, because the line would take one to three seconds to charge through the stack. A power-on pulse must hold it low for about 100 us. The 50 nA that MX takes from the reference lowers the DAC's full scale by 0.69 to 0.82 %, the same for every unit. The settling times and the full-scale change come from a transient and operating-point study of the filter at the 15 points on this machine (2026-12-20), which is not kept as a test.

.. list-table:: Reference share at code 7 with the filter (``tests/test_reference_noise.py`` on the sizes of commit 0c8f5a3, 2026-12-21)
   :header-rows: 1

   * - Point
     - Share (uV)
     - Filter resistor (GOhm)
   * - tt, 27 C
     - 5.17
     - 3.77
   * - ss rc high, 85 C
     - 3.01
     - 7.08
   * - ss rc low, 85 C
     - 4.90
     - 5.26
   * - ff rc high, 85 C
     - 7.04
     - 1.49
   * - ff rc low, 85 C
     - 10.26
     - 1.28
   * - ss rc high, -40 C
     - 3.33
     - 6.75
   * - ff rc low, -40 C
     - 7.85
     - 2.56

The kit's MOS model gives the stack only about two thirds of its 4kT/R at zero drain-source voltage, so the noise deck (``reference_noise_deck`` in ``leida/benches.py``) adds a full 4kT/R across the stack on top of the model's own, and the shares above read high. The deck also runs the units alone, with the array's gates on a noiseless source at the line's own voltage, and the share is the total over the units in quadrature. The benches draw the mirror and its filter with kit devices, and the drawn mirror comes with the first stage.

Cells and technology
--------------------

Every cell of the library is one entry of the cell registry (``leida/cells/``). An entry names the cell's part of ``Sizes``, its ports, the title and body of its schematic, its leaves with their Magic generators and parameters, its placement and, for an array, the datasheet that the layout step writes beside the GDS. The netlister, the compiler, the tiler, the layout step and the tests all walk the registry, so no other module names a cell.

.. list-table:: Registered cells of the proving case
   :header-rows: 1

   * - Cell
     - Leaves
     - Placement
     - Drawn
   * - ``dac_unit``
     - ``dac_unit`` from ``layout/leaf/dac_unit.tcl``
     - none, the cell is its leaf
     - yes
   * - ``dac_array``
     - ``dac_dummy`` and ``dac_unit_u0`` to ``dac_unit_u6``
     - common centroid inside a ring of dummies
     - yes
   * - ``opamp``
     - transistor rows from ``layout/leaf/mos_row.tcl`` and passive rows from ``layout/leaf/passive_row.tcl``
     - floors routed by ``leida/layout/router.py``
     - yes

To add a cell, you write its leaf Tcl in ``layout/leaf/`` and register a ``Cell`` in a module of ``leida/cells/``. A leaf script sources ``layout/leaf/leaf_common.tcl`` and hands ``leaf_build`` the names of the parameters it needs and the body that draws it. ``leaf_build`` reads the parameter file, opens the cell, runs the body, fails on any error in Magic's full DRC rules and writes the ``.mag`` and GDS. The kit device to place is a parameter (for example ``sky130::sky130_fd_pr__nfet_01v8``), so no leaf script names a device. ``tests/test_cells.py`` registers a throw-away cell, a single res_xhigh_po drawn by ``tests/cases/throwaway_resistor.tcl``, and builds its netlist and GDS with no other change.

An array's placement is the one place where its counts are defined. It gives every spot its leaf, the net on each pad and the group (unit) it belongs to, and the routing that the tiler follows. The netlister writes the array's schematic from the same placement and ``Sizes``, never from the drawn shapes, so LVS still catches a leaf that is drawn wrong.

The kit's layers, device names, grids, rule values, default ``PDK_ROOT`` and corner headers live in ``leida/tech.py``. Device sizes snap up to 0.01 um and layout coordinates to the 0.005 um grid. The corner header includes the kit's ``combined/continuous`` models of one process, R and C corner in the order of the kit's own library sections, and ``tech.with_header`` puts it between a deck's title line and its body.

Package layers
~~~~~~~~~~~~~~

The package stands in six layers, and a module imports only from its own layer or one below. ``tests/test_layers.py`` reads every import of every module, including the ones inside functions, and fails on one that runs up a layer or between parts that must stay apart.

.. list-table:: Layers of ``leida/``, from the ground up
   :header-rows: 1

   * - Layer
     - Modules
     - What they hold
   * - ground
     - ``tech``, ``tables``, ``jobs``, ``outputs``, ``limits``, ``records``
     - Kit names, layers and rules (with the resistor length rules), worker pools, output folders, the specification table's corners, temperatures and rows, and the sized records (``Device``, ``Passive``, ``DacSizes``, ``BankSizes``, ``OpampSizes``, ``Sizes`` and the loop record) with their readers and writers
   * - kit
     - ``spice``, ``kit``, ``design``
     - SPICE lines and ngspice runs, the kit's model data, and the design file
   * - blocks
     - ``cells/``, ``system/``
     - The cell registry with each cell's schematic, leaves and arrangement, and the loop synthesis
   * - makers
     - ``sizing/``, ``netlist/``, ``layout/``, ``benches``, ``bias_bench``, ``report``, ``parasitics``
     - Sizing, the netlister, the leaf runner, router and tiler, the bench decks and the report
   * - flow
     - ``flow/``, ``check``
     - The steps (system, size, netlist, layout and the wiring loop) and the design rules that need the synthesis
   * - face
     - ``cli``
     - The command line

Within the makers, the sizing never imports the benches, the netlister or the layout. An in-circuit sizing gets a ``measure(sizes, point, folder)`` function from its step (``leida.flow.size.in_circuit`` for the opamp), which writes and runs the decks. A cell never imports the sizing or the layout, so a DAC array's arrangement (its groups and dummies) is defined in its cell, and the netlister and the tiler both read it there.

Corners, temperatures and rows are read once. The design file names its specification table (``design.limits``, ``signoff/frontend.limits.toml`` for the proving case), and ``leida.limits`` reads its corners, the temperatures that its rows name and each row's bound. The sizing and the benches take named subsets of points from it: every corner at every temperature (the bias cell's table), the extremes (every corner but the typical at the coldest and the hottest temperature, then the typical point, where the opamp is sized), the bias cell's start-up points, and the slow and fast processes at both temperature ends (the bank's switches and the DAC's headroom). Supply, vcm, the output swing and the input common-mode window come from the design. The opamp rows (DC loop gain and unity-gain frequency) come from ``Design.rows``, which reads them from the table.

Sign-off results
----------------

.. list-table:: ``signoff run signoff/frontend.toml -v`` on this machine, 2026-12-21, on the build of commit 0c8f5a3
   :header-rows: 1

   * - Check
     - Result
   * - DRC (KLayout deck and Magic full rules)
     - ``dac_unit``, ``dac_array`` and ``opamp`` clean
   * - LVS
     - ``dac_unit``: 3 devices and 6 ports match; ``dac_array``: 162 devices and 18 ports match; ``opamp``: 32 devices and 7 ports match
   * - Extraction
     - 9.8 fF of wiring in ``dac_unit``, 889 fF in ``dac_array``, 2413 fF in ``opamp``
   * - Committed views
     - netlists, bench decks and the opamp's wiring file equal the built ones (9 of 9)
   * - Opamp rows on the extracted opamp
     - DC gain at least 63.3 dB, at swing 57.6 dB, off vcm 63.0 dB (limits 55 dB); UGF at least 104.4 MHz (100 MHz); phase margin at least 57.0 degrees (55); CMFB phase margin at least 55.6 degrees (45)
   * - Drift rows at -40 and 85 C
     - DC gain at least 63.6 dB, at swing 58.4 dB, off vcm 63.9 dB; UGF at least 107.9 MHz; phase margin at least 57.3 degrees; CMFB phase margin at least 55.6 degrees
   * - Mismatch rows, 40 samples each
     - UGF at least 102.0 MHz at ff_rc_high, 85 C (sample 13); phase margin at least 56.4 degrees at ff_rc_low, 85 C (sample 15)
   * - ``frontend_current`` (stretch)
     - 0.725 to 1.301 mA, the opamp alone (limit 1.5 mA)
   * - ``dac_unit_sigma``
     - 0.169 to 0.329 % over 40 samples at the 15 points, with the reference tracking res_xhigh_po and its drift; the most at ff_rc_high, -40 C, where the unit current is least (limit 0.5 %)
   * - ``dac_max_unit_error``
     - 0.732 % at most, in sample 31 (limit 2 %)
   * - Area (bounding box)
     - ``dac_unit`` 92.1 um², ``dac_array`` 8291 um² with its buses, ``opamp`` 76429 um²
   * - Faults
     - all six entries caught; with Cc halved in both views the phase margin fell to 26.8 degrees at ff_rc_low, 85 C, and with unit 3 drawn double width ``dac_unit_sigma`` read 36.3 to 40.9 %

Two more runs check the bench. A 300-sample ``signoff sim signoff/frontend.toml dac_mc --corner ff_rc_high --at temp=-40 --samples 300`` on this machine (2026-12-21, same build) gave 0.310 %, against the computed 0.329 % and 0.329 % from the first 40 seeds, so the row's figure is the computed sigma within the sampling error. On an array sized for 0.389 % in the same way, the first 40 seeds read 0.517 % and 300 seeds 0.381 %, and on the array before this sizing the first 40 read 1.17 times the computed sigma: that is the spread that the sizing's 99.9 % bound holds. ``tests/test_dac_mc_bench.py`` runs the committed deck on the committed schematic for 40 seeds and holds its sigma within 30 % of the hand value.

The mismatch rows are met with little to spare: the unity-gain frequency's least sample sits 2.0 % over its row and the phase margin's 2.5 % over its row. Over 40 samples at ff_rc_high, 85 C the unity-gain frequency spreads 2.3 % (one sigma, 2.42 MHz) about 107.4 MHz, after the bias cell's NMOS mirror went to 4 um and Rz to 1 um wide (the design review, W1). The run ends ``SIGNOFF OPEN``, because the loop rows have no bench yet, and the ``tool:`` row on ``signoff/pending`` says that the header's res_xhigh_po is flat. ``frontend_area`` is not measured until the first stage is drawn whole.

Planted faults
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Must fail
   * - ``dac_unit_double_width_lvs``
     - ``tests/faults/dac_unit_double_width.patch``: the leaf parameters draw unit 3 at twice the source width
     - ``lvs``
   * - ``dac_unit_double_width_sigma``
     - the same patch
     - ``spec:dac_unit_sigma``
   * - ``missing_guard_ring``
     - ``tests/faults/missing_guard_ring.patch``: the tiler leaves the ring out
     - the guard-ring check, which must print ``guard ring: FAIL``
   * - ``eld_sign_flip_synthesis``
     - ``tests/faults/eld_sign_flip_synthesis.patch``: the synthesis flips the sign of k0
     - ``leida realize``, whose pulse-response check must fail
   * - ``opamp_cc_halved_lvs``
     - ``tests/faults/opamp_cc_halved_drawn.patch``: the compensation leaf draws each Miller capacitor at half its area, while the sizes and the schematic keep it
     - ``lvs``
   * - ``opamp_cc_halved_phase_margin``
     - ``tests/faults/opamp_cc_halved_sized.patch``: the sizes are read back with both Miller capacitors at half their area, so the schematic and the layout agree on the halved Cc of an opamp that was sized with the full one
     - ``spec:opamp_phase_margin``

Each DAC fault build remakes only the leaves and the array with ``python3 -m leida.cli layout designs/proving.toml``, and so does ``opamp_cc_halved_lvs``. ``opamp_cc_halved_phase_margin`` also rewrites the schematic before the layout, because the halved Cc must reach both. ``eld_sign_flip`` on the loop models waits for the loop bench and stands on ``signoff/pending``.

Not built yet
-------------

The following parts of the specification are not built yet. Those that the locked pending list names stand on ``signoff/pending``, and the others are listed here:

- The input resistors, the capacitor tuning banks, the common-mode return sources and the first-stage top cell.
- The DAC bias mirror that turns ``iref`` into ``vbias``, with its gate-line filter and the power-on pulse of its bypass (the benches model the mirror and the filter with kit devices).
- The ``noise``, ``transient``, ``loop`` and ``loop_spice`` benches. The loop bench must run through ``leida.kit.with_drift`` and keep each corner's 27 C code at -40 and 85 C.
- The sizing report beyond the system design: ``build/NAME/report/report.md`` marks each loop figure as computed, simulated or taken from ngspice runs, but it does not list the opamp and DAC sizes yet.
- The ``eld_sign_flip`` entries on the loop models.
- The brown-out monitor, the full-loop layout and the clock-jitter model.
