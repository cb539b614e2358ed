..  --------------------------------------------------------------------
    design_review.rst         findings on the plan and their tests
    --------------------------------------------------------------------

========================================
Yanbal design review: findings and cover
========================================

1. Scope
========

This table keeps the faults found in the plan of the balun LNA and its
specification, before any design work, together with the test or run that
covers each. A finding is closed when its test exists and passes in CI. Where
the part is not built yet, the build step of the plan that brings it is named
and the item stays in ``signoff/pending``.

2. First review
===============

The findings below were shown by short ngspice runs on the kit's models and
by working cases of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 12

   * - #
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R1
     - high
     - The DAC took its unit currents from an NMOS mirror, which can only
       sink, so the NMOS replica of ``m_cs`` sat at 0 V and no code could
       calibrate.
     - A pfet_01v8 mirror turns IBIAS around and the DAC switches PMOS
       unit sources into the replica. The mirror primitive has both
       polarities.
     - ``.op`` at all 16 codes at tt, ss_hot and ff_cold, the CS current
       rising with the code and within 10 % of the sizing at 1000b.
     - built: ``tests/test_block.py`` runs ``calibrate.dac_table`` on the
       committed netlist of ``lna`` at the three corners. At 1000b the CS
       replica takes 253.1, 257.0 and 250.1 µA at tt, ss_hot and ff_cold
       against 256.25 µA, the CG replica 213.2, 215.7 and 211.1 µA
       against 218.75 µA, and the current rises at every code. These
       figures are of the DAC that switched its bits with NMOS switches in
       the drains. Its bits are now switched at their gates (R15), and
       ``tests/test_dac.py`` holds the 16 codes at twelve conditions
   * - R2
     - high
     - Phase imbalance taken as a magnitude before the wrap gave −5° for
       a true 5° error, which passes 4°.
     - Wrap the difference into (−180°, 180°] first, then take the
       magnitude.
     - Unit cases (−15°, 160°) → 5°, (−15°, 170°) → 5°, (−15°, 165°) → 0°,
       (175°, −10°) → 5°, and a negative result fails.
     - built: ``tests/test_measure.py`` holds the four cases through
       ``measure.phase_imbalance_deg`` and ``measure.phase_imbalance_of``,
       which the ``ac`` bench prints as ``phase_imb_deg``
   * - R3
     - high
     - A source resistor at instance ``temp=16.85`` runs at 317 K in
       ngspice 45, so a true NF of 5.58 dB reads 5.31 dB.
     - The source resistor is noiseless and N_src = 4k·290 K·Rs·\|H\|² is
       added from the same run.
     - A lone 50 Ω source at −40 °C and 125 °C gives 4k·290 K·50 Ω within
       0.01 dB, and a matched pad at 125 °C gives 1 + (L − 1)·T/290 within
       0.05 dB.
     - built: the ``noise`` bench keeps its source resistor noiseless
       and ``measure.nf_db`` adds N_src at 290 K. ``tests/test_measure.py``
       runs the lone source at ff_cold and ss_hot and a matched pad of
       loss 2 and 4 at ss_hot against the hand values
   * - R4
     - high
     - The res_xhigh_po_0p35 body shows about 1 % of 4kTR in ``.noise``,
       so xhigh_po loads read the NF 0.5 to 0.9 dB low.
     - Every resistor whose noise reaches an output is res_high_po_0p35,
       and xhigh_po stays out of the noise path.
     - ``.noise`` of each resistor primitive against 4kTR within 2 %, with
       xhigh_po listed as the kit model's known limit.
     - built: ``tests/test_resistor.py`` (``test_r4_noise_is_4ktr``) and
       the sign-off row ``resistor_load_noise``. The high_po load array
       gives 1.000 of 4kTR. The xhigh_po bias array gives about 0.02 and
       stays as a listed miss, because the kit's model writes its body as a
       voltage-dependent resistor, to which ngspice gives no noise. The
       same model drops the body's temperature coefficients, which is a
       second listed miss (``test_xhigh_tempco_follows_its_body``).
   * - R5
     - high
     - With a transistor sink on IN, NF, S11 and supply closed only on a
       sliver of the sizing grid, and the sink carried 26 % of the output
       noise at ss_hot.
     - The sizing chooses between a long NMOS sink and a res_high_po sink
       from a budget of NF and IN capacitance shares with an extraction
       margin, and the CG gate is decoupled by a MIM capacitor.
     - The sizing prints the budget, signoff's noise and s11 rows on the
       extracted view at ss_hot and ff_cold, and the crossing run at ff_hot
       for S11.
     - The sizing's budget keeps a res_high_po sink of 5 units. On the
       extracted parts at ss_hot it takes 0.150 of the noise factor less
       one and 2.2 fF on IN, against 0.478 and 54 fF for a long NMOS sink at
       the same current and input voltage (Yanbal LNA sizing, section 10).
       The chosen core keeps 0.24 dB of NF margin and 0.46 dB of S11 margin
       at ss_hot on the extracted parts, short of the 1 dB and 2 dB held for
       the layout (section 8). The extracted rows at build step 6 and the
       crossing run at build step 8, pending
   * - R6
     - high
     - A 128-code table on a netlist of extracted size took 11 to 46 s, so
       the short form came to about 69 min against CI's 60.
     - Coordinate search of about 33 codes, one 100 ns two-tone window,
       the W-halved fault caught by a one-table trim-reach test, budgets
       set from a measured run.
     - ``cal`` timed at ff_cold with 2 samples on the extracted view, the
       coordinate search against the full grid at tt, and stage times
       printed by ``.ci/run``.
     - built on the schematic: ``calibrate.search`` takes 42 or 43 points
       in three runs and meets the 128-code grid at tt and at one ss_hot
       sample (``tests/test_calibrate.py``). Run alone on one core for the
       change that brought it, one sample's code table at ff_cold took
       10.2 and 13.8 s, and the two IIP3 windows at tt 119 s. The
       ``cs_width_halved`` fault entry took 8 to 16 s in the sign-off
       runs, and ``.ci/run`` prints every stage's time. The timing on the
       extracted view at build step 6, pending
   * - R7
     - medium
     - ``choose()`` minimised J alone, so a code failing both thresholds
       (J = 1.10) beat one failing one (J = 1.20).
     - Rank by thresholds met, then J equal within 0.001, then the lower
       DAC and trim codes.
     - The pair in both orders returns the code failing one threshold,
       and a near tie returns the lower DAC code.
     - built: ``calibrate.choose`` with the A and B pair in both orders and
       a near tie in ``tests/test_calibrate.py``
   * - R8
     - medium
     - The Magic generator's own ring around each device let a deleted
       project ring pass, and a check keyed on cell names misses resized
       devices.
     - RF devices are drawn without the generator's ring, inside the
       project's guard-ring primitive. The check takes the RF devices from
       the matched extraction and names each device without a ring.
     - Each RF device class with its ring deleted must fail, naming the
       device, and a renamed switch cell must fail.
     - The nfet, switch and mirror primitives draw no generator ring
       (tests ``test_tcl_draws_fingers_dummies_and_ports`` and
       ``tests/test_mirror.py``). The guard-ring primitive is built, signed
       off around the RF nfet, the PMOS DAC and the trim switch, and refuses
       a ring with a gap (``tests/test_rings.py``). The tap-ring check of
       the LNA comes at build step 5, pending
   * - R9
     - medium
     - spicelib's default ``kiltpsa`` mode cannot load the kit's combined
       library, and turning the mode off changed the drain current by
       10 %.
     - ``yanbal.spice`` runs in the ``hsa`` mode with the ``.spiceinit``
       lines that signoff uses.
     - An nfet ``.op`` through ``yanbal.spice`` and through plain ngspice
       with signoff's ``.spiceinit`` agree within 0.1 %.
     - built: ``tests/test_spice.py``

3. Second review
================

The cases below were found by reading the plan and the specification. None
of the three parts is built yet, so each rule is written here for the part
that will carry it and each case is a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 20

   * - #
     - case
     - rule for the part
     - pending row
   * - S1
     - A PTAT bias cell giving 50 µA at 27 °C gives 39 µA at −40 °C and
       66 µA at 125 °C, which takes an LNA of 6.5 mA to about 8.6 mA when
       hot. A self-biased cell can also stay at zero current after
       power-up.
     - The pnp_05v5 bias cell sources 50 µA into IBIAS with a tolerance
       stated over the 11 corners. Its rows measure that current and a
       start-up from a VDD ramp, and the LNA rows are run again with the
       cell in place of the ideal source.
     - ``yanbal:bias_cell:output_current``, ``yanbal:bias_cell:startup``,
       ``yanbal:bias_cell:lna_behind``
   * - S2
     - ``cal`` searches a new code at each corner, so a chip balanced at
       DAC code 5 cold and code 11 hot counts as good at both, although no
       single code holds 0.5 dB at both temperatures.
     - ``cal`` chooses the code at 27 °C with the sample's process and
       mismatch, then holds that code and judges the flags at the corner
       temperature. The datasheet states that the trim is set once at room
       temperature.
     - ``lna:spec:gain_imbalance``, ``lna:spec:phase_imbalance``
   * - S3
     - ``att.range_db`` is one figure for three frequencies with a limit on
       both sides. The minimum passes 14.0, 14.6 and 15.6 dB, and the
       maximum passes 12.4, 13.5 and 14.0 dB.
     - ``att.range_db`` is the attenuation among 0.5, 1.5 and 2.4 GHz that
       lies farthest from 14 dB. Its tests take one outlier above 15 dB and
       one below 13 dB.
     - ``attenuator:spec:range``

The sizing ran the S2 case on the core of extracted parts (Yanbal LNA
sizing, section 12). At each extreme corner the DAC code that balances the
gain at 27 °C, with the corner's process, resistors and capacitors, was held
at the corner's temperature. The gain imbalance then drifts by at most
0.26 dB (ff_hot) and the phase imbalance by at most 0.52° (ff_hot), under
the 0.5 dB and 4° thresholds, so the design keeps one bias reference for
both branches.

4. Third review
===============

The findings below were shown by rerunning the sizing's corners with a
separate bench and by working the plan of the block, its calibration and
its layout against the sized core. R10 and R11 are covered by the sizing
on extracted parts. The others belong to build steps that are not built
yet and stay in ``signoff/pending`` through the LNA's rows.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 12

   * - #
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R10
     - high
     - The project's ngspice runs loaded the combined library's ``.lib
       ss`` and ``.lib ff``, whose resistors and capacitors are nominal,
       so the sizing's ss_hot and ff_cold were not the specification's.
     - Every own run takes its corner from the locked file and loads the
       model files that signoff's deck header loads. The DAC span and the
       trim range are set from 40 samples at 27 °C at the ss and ff
       processes with two LSBs to spare.
     - A res_high_po unit and a MIM unit at tt, ss_hot and ff_cold against
       the kit's parameter files, and the ``.lib`` sections missing the
       same hand values. The sizing run again.
     - built: ``yanbal.spice.model_header`` and ``tests/test_corners.py``.
       The hand values match to 1e-3, and ``.lib ss`` at 125 °C misses
       ss_hot by 12 % in both values. The sizing names its corners as the
       locked files do and runs all 11 of the full form. The sizing of
       the input network (R16, R17) needs 143 to 376 µA of IBCS at 27 °C,
       which a DAC of a fixed group of 10 units and an LSB of 4 units
       holds between codes 3.2 and 12.5, and its trim bank of 2.75 µm
       units spans 4.98° of phase imbalance in steps of 0.83° (Yanbal LNA
       sizing, section 12). Both cells are signed off in
       ``signoff/primitives.toml``
   * - R11
     - high
     - On the schematic core, adding only the capacitance that the
       signed-off cells carry took S11 at ss_hot from −11.8 dB to
       −9.92 dB at the balancing code.
     - The sizing, its feasibility table and the DAC and trim sweeps run on
       a core of the primitives' extracted views, and the aims of 2 dB on
       S11 and 1 dB on NF hold at every corner of the short form.
     - The feasibility table on extracted parts, and one run of S11 at
       ss_hot against a schematic view with the drawn parasitics. The
       layout's capacitance on IN as a figure.
     - built: the sizing extracts every part with ``signoff extract``.
       A schematic view with parasitics computed from the drawing was
       run against it once at ss_hot, where the worst S11 differed by
       0.011 dB, and was then removed, since the project keeps no second
       extractor. On extracted parts the
       core of the schematic sizing falls to −9.32 dB at ss_hot. The
       chosen core reaches −10.46 dB and 5.26 dB of NF there, short of
       both aims, and neither aim is reached by any candidate (Yanbal LNA
       sizing, sections 5 and 6). The layout's capacitance on IN at build
       step 5, pending
   * - R12
     - high
     - ``choose()`` compared neighbours within 0.001 of J, which is not
       transitive, and a single batch run could not call ``choose()``
       between the search's steps.
     - ``choose()`` takes the least J among the codes meeting the most
       thresholds and keeps those within 0.001 of it. The search runs as
       three batch runs on one seed with ``choose()`` between them.
     - The three-code chain in both orders gives one result, and the
       coordinate search against the 128-code grid.
     - built on the schematic: ``tests/test_calibrate.py`` gives the chain
       of J 0.3000, 0.3008 and 0.3016 one result in both orders, and the
       three runs of ``calibrate.search`` meet the 128-code grid at tt and
       at one mismatch sample at ss_hot. The extracted view at build step
       6, pending
   * - R13
     - high
     - Extraction renumbers devices and splits nets, so a list of RF
       devices by name came out empty and the ring-deleted faults could
       not fail.
     - The tap-ring check finds RF devices by kind and terminal nets with
       the piece suffix stripped, and fails when a class is empty or short
       of the schematic's count.
     - The ring-deleted faults per RF device class, and the renamed-switch
       pair.
     - build step 5 (``yanbal.taps``), pending
   * - R14
     - medium
     - At −30 dBm the IM3 products lay near the transient's numerical
       floor, and a slope check stepping down to −40 dBm failed a correct
       circuit. Neither the IIP3 windows nor the fault entries had a
       budget.
     - The slope step goes up to −20 dBm on the mean of the two sidebands,
       each IM3 bin must stand 20 dB above its neighbours' median, and the
       windows and fault entries get measured budgets.
     - The slope check on the extracted view at three corners, and the
       stage times of the first extracted run.
     - built on the schematic: the ``iip3`` bench steps from −30 to
       −20 dBm. The ``signoff run signoff/lna.toml`` of the change that
       brought the bench gave slopes of 3.02, 3.06 and 3.02 at tt, ss_hot
       and ff_cold, with the IM3 bins 25.8 to 27.3 dB above their
       neighbours' median, and its two windows took 113 to 123 s a corner
       beside the run's other benches. The extracted view at build step 6,
       pending

5. Fourth review
================

The findings below were shown on the block built from the primitives'
extracted views, before any top-level wiring, with a separate bench. R15,
R18 and R19 are built. R16 and R17 are built on the sizing's core of
extracted parts. Their runs on the extracted layout belong to the layout
and stay in ``signoff/pending`` through the LNA's rows and
``yanbal:crossings``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 12

   * - #
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R15
     - high
     - Each NMOS DAC switch had its source at the replica's gate, near
       0.95 V, and ran out of drive at the high codes where the code
       table is made. At ss, 27 °C and high passives the step fell to
       0.08 mA of supply a code, and at ss and −40 °C to 0.065 mA.
     - The bits are switched at their gates. The mirror primitive gives a
       group a gate net of its own, and one gate switch a bit joins that
       net to the mirror line or holds it at VDD. The switch carries no DC
       current, and no switch sits in the path of the replica's current.
       Every step adds at least half a nominal LSB at each process at
       27 °C, at every −40 °C corner and at 1.71 V.
     - ``.op`` of the DAC at all 16 codes at those twelve conditions, the
       least step printed against half an LSB.
     - built: ``tests/test_dac.py`` runs the twelve conditions on the
       committed netlist, and ``python -m yanbal.dac`` prints them and
       writes Yanbal CS bias DAC at code. The least step is 0.961 LSB at
       ss_cold on the schematic and 0.942 LSB at ss_cold on extracted
       parts (sections 2 and 3 there). The earlier NMOS switching, rebuilt by
       ``dac.earlier_netlist``, gives 0.199 LSB at ss_cold and 0.174 LSB
       at ss_hot_lv@27, and a test holds its miss at ss_cold. The gate
       switch cell ``yanbal_gateswitch_w0p5_l0p15_f2_d1`` and the DAC with
       its gates apart are signed off in ``signoff/primitives.toml``. The
       sizing's spread at 27 °C, run again with the new chain at the time,
       needed 146.5 to 369.4 µA of IBCS, which the DAC of 9 fixed units
       and an LSB of 4 units held between codes 3.6 and 12.5, two LSBs
       inside each end. The sizing of the input network chose the DAC of
       10 fixed units named in R10
   * - R16
     - high
     - Two crossings missed binding rows on the extracted parts at their
       27 °C code: ss_hot_rcl an NF of 5.66 dB and ff_hot_rch an S11 of
       −9.95 dB.
     - ss_hot_rcl and ff_hot_rch join the sizing's feasibility table and
       its aims, so the sink and the loads are sized against the
       low-resistor NF case and the high-passive S11 case.
     - The sizing's table with both crossings, and ``make crossings`` on
       the extracted layout.
     - ``signoff/lna_crossings.toml`` holds the six crossings as corners of
       the short form, and ``make crossings`` ran on the schematic
       block, its only view so far. There the worst NF is 5.31 dB at
       ss_hot_rcl and the worst S11 −12.24 dB at ff_hot_rch. The
       ``iip3`` bench gave no value at ff_hot_rch while it read its window
       through ngspice's linearize (IM3 bins 6.2 dB above their
       neighbours); read through a cubic spline since R18, it gives
       8.19 dBm there, the bins 23.9 dB above their neighbours and the
       slope 3.02 (``make crossings`` at commit ``928724b``). Built on the
       extracted-part core: the sizing screens at ss_hot_rcl and
       ff_hot_rch and judges five aim corners with 12 fF on IN. At the
       calibrated code the chosen core gives NF 5.31 dB at ss_hot_rcl and
       S11 −10.35 dB at ff_hot_rch, both within the limits and short of
       the aims (Yanbal LNA sizing, section 9). ``make crossings`` on the
       new schematic block at commit ``bf985ec`` meets every row at the
       six crossings and the short form, with the worst NF 4.97 dB at
       ss_hot_rcl and the worst S11 −11.69 dB at ff_hot_rch. The
       crossings on the extracted layout, pending
   * - R17
     - medium
     - With the half-plate coupling and 20 fF on IN, ss_hot gave S11
       −10.95 dB and NF 5.15 dB against aims of −11 dB and 5.0 dB, and no
       coupling capacitor reaches the NF aim.
     - The NF margin comes from the NF budget, the wiring on IN gets a
       budget of 12 fF, and where both aims cannot be had the lesser
       margin is maximised with three recorded attempts.
     - The sizing's trade table on the extracted-part core, and the
       layout's capacitance on IN.
     - built: a cap_mim_m3_2 array and a stacked cap_mim_m3_1 under
       cap_mim_m3_2 array are signed off beside the cap_mim_m3_1 array,
       with 15.3 and 14.6 fF of plates to VSS per pF against 37.1 fF
       (Yanbal primitives, section 9). The sizing takes the coupling kind,
       size and sense, the sink, the loads, the device sizes and the CS
       current as levers, lists the NF shares part by part, and shows the
       trade, the best of each coupling kind and three recorded attempts
       on each aim. No candidate meets both aims. The best S11 margin is
       0.85 dB with an NF margin of −0.10 dB, the best NF margin 0.59 dB
       with an S11 margin of −0.40 dB, and the chosen core keeps the lesser
       margin at 0.19 dB, NF at ss_hot_rcl (Yanbal LNA sizing, sections 4
       to 7 and 9). The layout's capacitance on IN, pending
   * - R18
     - high
     - On the extracted-part block one code costs 3.4 to 3.7 CPU-s and a
       model load with mismatch about 12 s, so the code table takes about
       190 s a sample and one two-tone window about 85 CPU-min.
     - Every own deck selects KLU, every stage is measured on the
       extracted-part block before the layout, the code search bisects,
       and the budget table is set again from those runs.
     - A measured run of each stage on the extracted-part block, and
       ``.ci/run`` on a clean clone within 60 minutes.
     - built: every deck template selects KLU
       (``test_every_deck_template_selects_klu``), and
       ``test_klu_gives_the_figures_of_the_default_solver`` in
       ``tests/test_block.py`` meets gain, imbalances, NF and supply of the
       default solver on the extracted parts at tt; ngspice 45 refuses
       ``.noise`` under KLU, so the noise decks switch to the sparse solver
       for that analysis. The code search is one run
       (``benches/lna_search.sp.j2``) of three bisections on the signed
       imbalances and the 3 × 3 neighbourhood, replayed step by step in
       ``calibrate.searched``. The two-tone window is read at ngspice's
       own time points through a cubic spline, and the bench runs 40 ps
       steps, within 0.03 dB of the 5 ps, reltol 1e-5 reference. The runs
       are ``python -m yanbal.budget tones`` (commit ``a4a8f05``),
       ``python -m yanbal.budget stages`` (commit ``6697934``) and a
       clean-clone ``.ci/run`` (commit ``928724b``), written into Yanbal
       LNA simulation budget: a code table of 34.5 s against 92.8 s for
       the three-run search with the default solver, one window 79 s
       against 1666 s, the fault entry 13 s, and the whole ``.ci/run``
       projected at 49.0 min on 2 cores for the layout (52.0 min with the
       wiring doubled). The search agrees with the 128-code grid at tt and
       at an ss_hot sample on the extracted parts. The code table's 15 s
       and the LNA sign-off's 30 min are missed and set again to 40 s and
       40 min there
   * - R19
     - medium
     - Every run took its corner's supply from the locked file, where VDD
       is 1.8 V, so a bench at ss_hot_lv ran at 1.8 V and hid R15.
     - Every run takes its corner, VDD included, from the configuration
       that it serves, VDD feeds the supply source and the code lines'
       high level, and the sizing can run the project's own corners.
     - One bench at a 1.71 V corner reads its supply back against a
       second simulation of the same corner.
     - built: ``yanbal.spice.corner`` reads a configuration with its
       included files, and a corner moved to another temperature as
       ``NAME@TEMP``. The sizing, the DAC table and the benches' own runs
       find the crossings there. The ``ac`` bench prints the supply
       voltage it ran at. ``tests/test_block.py``
       (``test_low_supply_corner_reads_its_supply_back``) runs the ``ac``
       bench at ss_hot_lv, which reads 1.71 V and 5.835 mA at the default
       code, checks the code lines' high level of the code table at
       1.71 V, and meets a second deck of the same corner within 0.1 %,
       against 6.001 mA at ss_hot and 1.8 V

6. Fifth review
===============

The findings below were shown by a separate bench on the block built from
the primitives' extracted views, before any top-level wiring, with a full
128-code grid at 27 °C and the chosen code held at the corner (R20), and
by a review of the range's repair (R21 to R24). R20, R22 and R24 are
built. R21 stays open, since the step window is out of reach on this
core. R23 is built on the schematic view that the short form judges, and
its runs on the extracted layout belong to the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25 12

   * - #
     - severity
     - failing case
     - fix
     - test or run
     - state
   * - R20
     - high
     - The top DAC codes bought almost no gain and cost current. A
       full-grid search chose 1101b to 1111b for five of 20 samples at
       ss_hot, which drew 7.96 to 8.09 mA at 125 °C, and no sign-off run
       saw it, since the supply row is judged without mismatch.
     - The range is fitted to the codes in use, no code may break 8 mA,
       the default code sits at the median chosen code, and the supply at
       each sample's chosen code is a project row.
     - ``cal`` prints ``idd_ma``, and the project row takes the most over
       the samples. The range rules are judged on the short form's report.
     - built: ``cal`` prints the supply at the chosen DAC code at the
       corner's temperature from the search run
       (``benches/lna_search.sp.j2``), and
       ``test_cal_supply_against_the_ac_bench`` meets the ``ac`` bench at
       the same code and corner within 0.5 %. The rows ``sample_supply`` of
       ``signoff/lna.toml`` and ``signoff/lna_full.toml`` and
       ``crossing_sample_supply`` of ``signoff/lna_crossings.toml`` take
       the most over the samples, and ``top_supply`` reads the supply at
       1111b with the trim at 000b and 111b from the ``range`` bench at
       every corner. The DAC's top now lies at 46 units of 6.25 µA in
       place of 70. In the ``signoff run signoff/lna.toml`` of the change
       the samples draw at most 6.26 mA and 1111b at most 6.92 mA
       (ff_cold), on the schematic
   * - R21
     - high
     - The step window and "no chosen code at either end" could not both
       hold. The gain gm·(R‖ro) of the 0.15 µm CS device peaks at the
       top codes, so the last steps bought 0.001 dB.
     - The cause is named as the gain peak, 1111b must sit two LSBs below
       it, and the CS device, the CS load and the DAC are the levers.
     - The range study in Yanbal CS bias DAC at code with three ways
       compared, and the step rule at each code-setting condition.
     - open: the ``range`` bench judges every step, the peak margin and
       the top supply at 27 °C at every corner of each form. The DAC of
       16 fixed units and an LSB of 2 units keeps every step under
       0.5 dB (at most 0.376 dB) and 1111b more than four LSBs below the
       gain peak, but its least step is 0.038 dB at ff_cold on the
       schematic. The study (section 5 there) compares the block, a way
       fitted to the extracted parts, a wider CS device and a lighter CS
       load, and shows that no linear DAC meets the floor of 0.1 dB on
       this core. The row ``dac_step_least`` stays pending with the
       records of the three attempts in ``doc/attempts``. The sizing's DAC
       rule now takes the currents within 0.1 dB of each sample's balance
       and spans the trim over ss_hot_rcl and ff_hot_rch with the short
       form. Run on a clean clone at commit ``5dc1e7b``
       (``python -m yanbal.sizing --workers 6``), it found no DAC of up to
       63-unit steps that holds every need at codes 0001b to 1110b below
       the gain peak for any finalist, the needs spanning 21.8 to 69.6
       units of 6.25 µA, so that run ended without a choice and Yanbal LNA
       sizing was not written again
   * - R22
     - high
     - ``choose()`` with ties of 0.001 in J still landed on 1111b along
       the valley of nearly equal imbalance, at 8.09 mA on one ss_hot
       sample.
     - ``choose()`` keeps the codes within 0.1 of the least J and returns
       the lowest DAC code among them.
     - A valley of three codes within 0.1 of J returns the lowest DAC
       code in both orders, and a code 0.11 worse loses.
     - built: ``calibrate.TIE`` is 0.1, and ``tests/test_calibrate.py``
       holds the valley, the chain of three codes and a pair just inside
       and just past the tie in both orders. With the larger trim step the
       search's 3 × 3 neighbourhood around the first codes past balance
       missed the valley: at an ss_hot sample (seed 7) it ended at
       1000b/010b with J 0.365 against the grid's least J 0.176 at
       0111b/010b. The neighbourhood now lies one code below the first
       codes past balance (``calibrate.near``), so it holds the codes
       either side of balance, and the search agrees with the 128-code
       grid at tt and at that sample (``test_search_against_the_full_grid``)
   * - R23
     - high
     - The trim range was passed at both ends: 111b at ff_cold and
       ss_hot_rcl, 000b at ff_hot_rch, and one sample kept 0.510 dB of
       gain imbalance after trim.
     - The trim's unit is sized from the 27 °C phase of the samples and
       the crossings together, near 1.5° a step.
     - No chosen trim code at 000b or 111b on the short form's report,
       and ``make crossings`` and ``make characterise`` on the extracted
       layout.
     - built on the schematic: the trim bank has 3.4 µm units in place of
       2.75 µm, with one 2 µm unit of counter compensation on OUTP that
       centres the codes, and the phase step runs 1.4° to 2.7° over the
       code-setting conditions. The short form's 80 samples choose trim
       011b to 110b and DAC 0001b to 1110b, with medians of 0111b and
       100b. The sizing spans the trim over
       ss_hot_rcl and ff_hot_rch with the short form (Yanbal LNA sizing,
       section 12). The crossings and the full form on the extracted
       layout, pending
   * - R24
     - medium
     - Rules judged on the full form's 400 samples would need their code
       tables in CI, about 115 minutes on 2 cores.
     - CI judges the rules on the short form's corners and samples from
       the same run's report, and the full form and the crossings outside
       CI.
     - The rules' time printed by ``.ci/run``.
     - built: ``python -m yanbal.rules`` reads the codes that ``cal``
       printed for every sample of a run and judges the default code
       against their median. ``.ci/run`` runs it as the stage ``rules``,
       which prints its time, and ``make characterise`` and ``make
       crossings`` run it on their own runs. It reads the short form's 80
       samples in under 0.01 s
