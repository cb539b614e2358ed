..  --------------------------------------------------------------------
    design_review.rst         findings on the plan and their tests
    --------------------------------------------------------------------

=======================================
Yanbal design review: findings and cover
=======================================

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
     - build step 3 (LNA netlist with the DAC), pending
   * - R2
     - high
     - Phase imbalance taken as a magnitude before the wrap gave −5° for
       a true 5° error, which passes 4°.
     - Wrap the difference into (−180°, 180°] first, then take the
       magnitude.
     - Unit cases (−15°, 160°) → 5°, (−15°, 170°) → 5°, (−15°, 165°) → 0°,
       (175°, −10°) → 5°, and a negative result fails.
     - build step 4 (``yanbal.measure``), pending
   * - R3
     - high
     - A source resistor at instance ``temp=16.85`` runs at 317 K in
       ngspice 45, so a true NF of 5.58 dB reads 5.31 dB.
     - The source resistor is noiseless and N_src = 4k·290 K·Rs·\|H\|² is
       added from the same run.
     - A lone 50 Ω source at −40 °C and 125 °C gives 4k·290 K·50 Ω within
       0.01 dB, and a matched pad at 125 °C gives 1 + (L − 1)·T/290 within
       0.05 dB.
     - build step 4 (``noise`` bench), pending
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
     - The sizing's budget chose a res_high_po sink of 5 units. At ss_hot
       it takes 0.174 of the noise factor less one, against 0.461 and
       74 fF more on IN for a long NMOS sink at the same current and input
       voltage (Yanbal LNA sizing, section 4). The core then keeps 0.51 dB
       of NF margin at ss_hot and 1.64 dB of S11 margin at ff_cold before
       extraction, short of the 1 dB and 2 dB held for it (section 5). The
       extracted rows at build step 6 and the crossing run at build step 8,
       pending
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
     - stage times printed by ``.ci/run`` now; the rest at build steps 4
       and 6, pending
   * - R7
     - medium
     - ``choose()`` minimised J alone, so a code failing both thresholds
       (J = 1.10) beat one failing one (J = 1.20).
     - Rank by thresholds met, then J equal within 0.001, then the lower
       DAC and trim codes.
     - The pair in both orders returns the code failing one threshold,
       and a near tie returns the lower DAC code.
     - build step 4 (``yanbal.calibrate``), pending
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

The sizing ran the S2 case on the static core (Yanbal LNA sizing, section 8).
Balanced in gain by the DAC code at 27 °C and held at that code, the core
drifts by +0.10 dB and +0.34° at ss and 125 °C, and by −0.15 dB and −0.32° at
ff and −40 °C. That is under a third of the 0.5 dB threshold and under a
tenth of the 4° threshold, so the design keeps one bias reference for both
branches and needed no change for S2.
