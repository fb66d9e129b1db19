Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the
plan, and a second set of cases came later from a reading of the plan. Every case below was shown by hand
calculation on the SG13G2 device cards or by the shortest simulation that exposes it. The plan carries each
fix, and no limit was eased. The last column names the test or run that covers the case today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pol_sense built as an npn pair with an inverter on vdd_dig never sees a low, because the pair's
       collector cannot fall below its emitter (1.2 to 1.7 V). The search then ends on code 0 or 31.
     - serious
     - The pair's currents are folded through sg13_hv mirrors to a node that swings rail to rail, and an
       sg13_hv inverter on vdd_dig gives pol.
     - Row ``pol_decision`` (bench pol_step, every corner) and ``make trim-sweep``, which compares the
       searched code with the best of all 32 codes.
   * - R2
     - With thalf adding half an LSB, a search that keeps a bit while pol keeps its sign ends up to
       2.25 mV off. Five steered bits alone also give only odd multiples of LSB/2, so no code is zero.
     - serious
     - thalf takes half an LSB off during the search, and a fixed half unit makes code 10000 exactly zero.
     - Rows ``logic_bench`` and ``logic_reset`` (rtl/tb_sar_trim.sv in Icarus: offsets of +/-24 mV in
       0.1 mV steps, residual at most LSB/2) and row ``dac_zero`` (bench dac_levels).
   * - R3
     - Reading the trim residual as output offset over gain fails good trims, because the chain limits at
       about 1 mV referred to the input.
     - serious
     - The residual is measured by a null: a 2 mV, 625 MHz sine through the TIA model, and
       x = a sin(pi (D - 1/2)) from the output duty cycle D.
     - tests/test_null.py (tanh chain with +/-0.3 and +/-0.9 mV, and a one-code step).
   * - R4
     - 1 uA npn sinks under the p hold and npn follower sinks see Vce up to 1.77 V at 2.625 V.
     - serious
     - Every sink under a node that can rise above 1.3 V is an sg13_hv NMOS.
     - Row ``npn_vce`` at every corner with VCC at 2.625 V; burst_duty prints each npn13G2's largest Vce.
   * - R5
     - Input followers in cml_drv put the off side of the output pair at 1.5 to 1.8 V Vce at slow_cold.
     - serious
     - The driver pair is driven straight from the second Cherry-Hooper stage.
     - Row ``npn_vce`` and the per-instance printout.
   * - R6
     - The threshold was read at the readout outputs, which sub_net loads, and with rst ending 1.6 ns
       early the holds waste half their climb in the dark.
     - serious
     - The threshold is read from the labelled hold nets and from lap/lan, and rst ends 0.8 ns before the
       first bit.
     - atc_settle prints the error at 4 and 8 ns from lap/lan (row ``atc_residual``) and from the holds.
   * - R7
     - With tails that follow a constant ibias, gm falls as 1/T, and the chain gives only 44.5 dB at
       fast_hot.
     - moderate
     - Each Cherry-Hooper stage is sized at fast_hot and checked for peaking at slow_cold.
     - Rows ``limiter_gain`` and ``limiter_peaking`` (bench la_ac, every corner).
   * - R8
     - In .noise the holds track the input below 6 MHz, so referring all output noise through the
       low-frequency gain reads 0.56 mVrms.
     - moderate
     - The figure is the output noise from 1 MHz to 1 GHz over the 625 MHz gain.
     - Bench noise, which also checks one rppd against 4kTR.
   * - R9
     - sub_net draws up to 0.4 mA from a readout at 600 mVpp, which starves a 0.4 mA source follower.
     - moderate
     - The readout and level-shift followers run at 0.7 to 0.8 mA.
     - Row ``readout_current`` (atc_settle's pk_least_ma, every corner and amplitude).
   * - R10
     - About 45 whole-circuit transients run in CI, so each must take at most about 4 CPU-minutes.
     - moderate
     - A run-time budget, recorded in the README.
     - The README's table of run times.
   * - C1
     - Each trim bit is decided on one pol sample. With 0.32 mVrms of input noise, an offset 0.35 mV from
       a decision point flips a bit in about one search of seven, and the part leaves the tester outside
       the 1 mV limit.
     - serious
     - sar_trim decides each bit by a majority of a vote count set at its input (1 in the noiseless
       transistor run, 63 on the tester).
     - The logic bench runs the sweep again with 0.32 mVrms of seeded noise and 63 votes and prints the
       share of searches that end over 1 mV (none of 473 in range).
   * - C2
     - A 10% mismatch of the two hold biases gives 2.5 mV in the dark, which the trim cancels, but only
       about a quarter of it exists at bit 16 of a burst, so the trim is then about 1.9 mV wrong.
     - serious
     - The hold-bias sinks are long and at high overdrive (2/20 um), sized for about 1% sigma.
     - Rows ``trimmed_data_tt``, ``trimmed_duty_tt`` (5 samples at tt), ``trimmed_data`` and
       ``trimmed_duty`` (3 samples at each extreme), bench trimmed_burst (case F2).
   * - C3
     - The threshold was read before the readouts, so a readout whose current source collapses at
       600 mVpp would move the real threshold unseen.
     - serious
     - thr_err_pct is taken from v(lap) - v(lan), and the readouts sit at least 0.35 V below vcc.
     - Row ``atc_residual`` and ``readout_current``.

Review of the first cut
-----------------------

The landed first cut was read and simulated once more, and six cases came back. Each is mended or
listed below, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The trim step read 0.95 to 1.01 mV a code at the input on offset_dc's DC scale and 1.47 mV on an
       earlier sine null, against the 1.5 mV LSB.
     - serious
     - The unit current is sized on the 625 MHz sine null, which is how row 5 reads the residual
       (1.39 to 1.62 mV over the corners). offset_dc now reports codes, because its .ac scale moved
       between runs and misses the npn13G2 self-heating that the sine sees.
     - Row ``dac_step`` (bench dac_step, every corner, 1.35 to 1.65 mV) and row ``offset_range``.
   * - F2
     - No bench received a burst on a mismatched circuit after its own trim, so a dark-state trim
       that misses the acquisition threshold went unseen.
     - serious
     - Bench trimmed_burst searches in the dark through d_cosim, keeps the code, then receives the loud
       burst, the guard with rst and the quiet preamble in the same run.
     - Rows ``trimmed_data_tt`` and ``trimmed_duty_tt`` (5 samples at tt), ``trimmed_data`` and
       ``trimmed_duty`` (3 samples at slow_cold and fast_hot). One tt sample misses the duty limit and
       is listed in signoff/pending.
   * - F3
     - The adaptive charging was idle: at 10 mVpp the follower never reached its 0.45 mA quiet limit
       after a 110 mV reset, so a fully-on gate did as well as the amplitude detector.
     - serious
     - A deeper reset (1 mA sink, the holds end 190 to 215 mV down) keeps the followers in their limit
       until the first bit, the quiet limit falls to 0.15 to 0.21 mA and the loud one is 0.5 mA, and
       the average in amp_det is faster.
     - ``make gate-study`` and its table (doc/gate_study.csv), summarised in the design notes.
   * - F4
     - atc_settle read the readout current as a device current, which the extracted netlist renames,
       and hold_p and hold_n were no nets of atc_core.
     - moderate
     - The holds, collectors and readout clamps are nets of atc_core, labelled in its layout, and the
       readout current is read through a replica clamp driven from the clamp net.
     - Row ``readout_current`` on the extracted core.
   * - F5
     - lvl_shift, sub_net, trim_dac, pol_sense and bias carried no estimated wire loads.
     - moderate
     - Every block that stays schematic carries marked estimates. With them pol_sense took 2.06 ns at
       slow_cold, and its threshold stage was rebuilt.
     - Every row, rerun; row ``pol_decision``.
   * - F6
     - CI took 236 CPU-minutes under load in a clean clone, close to the limit on a 2-core machine.
     - moderate
     - atc_settle runs at a 5 ps step (same figures within 0.01 points), the trimmed-burst and trim
       runs at 100 and 20 ps, the extracted core with its MOS fingers merged.
     - The README's run-time table.
   * - X1
     - The crossings of the specification's ranges (ss at 85 C, ff at -40 C, ff and 85 C at 2.375 V,
       ss and -40 C at 2.625 V, tt devices with wcs and with bcs passives) were never simulated.
     - moderate
     - Each block's shortest bench was run at every crossing (``make crossed``). Only pol_sense failed
       (2.10 ns at ss and 85 C) and was mended with F5.
     - ``make crossed``, whose table is in the design notes.

Two later changes have not been through a review of this kind. ch_stage now cascodes its input pair,
builds both pairs from Nx=2 units and shifts the transimpedance pair's bases down behind a bypassed rppd
(design notes, Limiter), and the Verilog-A model with its block benches was added (design notes,
Model). Both were checked only by the sign-off run and the benches named there. The crossed corners
were rerun on the drawn signal path (design notes, Crossed corners). The drawing of lvl_shift, sub_net,
ch_stage and cml_drv, with lvl_shift's new clamp, trim_dac's bleed and sub_net's 930 ohm, has not been
through a review of this kind either. Nor has the later split of ch_stage's input pair into twelve Nx=1
units a side and of lvl_shift's followers into eight units a leg (design notes, Signal path layout).

Review of the first release
---------------------------

The released design was read again and its clean-clone sign-off run repeated. Cases G1, G2, G4, G5, G6, G7
and G9 are taken by the revision of the ATC described in the design notes (Second revision), and G3, G8 and
G10 by the drawing of the signal path (design notes, Signal path layout). The cases S1 to S4 of the next
table go with the loss-of-signal detector, which is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 600 mVpp burst settled to 15% in 1.80 to 1.98 ns. vgc turned loud about 3 ns after the first loud
       bit, and the followers never reached their 0.5 mA loud limit.
     - serious
     - amp_det's max detector drives the pair from its emitter with no average in the path, and a 1:8
       mirror steers vgc, which idles hot. The dark limit (0.32 to 0.45 mA) and the charge of the
       follower's collector settle a 600 mVpp burst inside its first bit. vgc itself reaches its loud
       level only 1.2 to 1.4 ns after the first bit, so the 0.2 ns attack is not reached. The hot gate no
       longer limits a quiet burst in the dark, so a 10 mVpp burst settles in 1.9 to 2.1 ns. That row is
       open.
     - Rows ``settle_loud`` (met) and ``settle_quiet`` (listed in signoff/pending), bench atc_settle
       on the extracted core; ``make gate-study`` on the revised detector (design notes).
   * - G2
     - Each charging follower sat in hard saturation (Vce 11 to 18 mV) through every reset and loud start,
       so the TIA supplied its base current (inp sagged 4.8 to 5.8 mV in the first loud bit).
     - serious
     - An npn13G2 cascode (Nx = 2) between each follower and its limiter, with its base on vcc through
       10 kohm. With the hot gate the followers carry their own current through the reset, and the input
       sags about 1.6 mV in the first loud bit. The p follower still saturates while the first loud bit
       lasts (Vce about 20 mV).
     - Row ``follower_vbc`` (largest forward Vbc in the guard, at most 0.4 V). atc_settle prints the
       followers' least Vce and the sag in the first loud bit. The trimmed burst's slow_cold samples
       run through under gear.
   * - G3
     - sg13_lv devices see more than 1.2 V: lvl_shift's PMOS follower (1.225 V at fast_hot) and trim_dac's
       dump node (1.30 V at tt).
     - moderate
     - lvl_shift's clamp is a Vbe multiplier that its follower's emitter lifts at the top of the swing
       (largest lv pair 1.00 V at fast_hot). trim_dac's dump cascode bleeds one unit all the time, its
       switch drains sit 75 mV above vref, and 74 fF on each takes up the code edges' kick (1.04 V at
       slow_cold). Pairs of two vdd_dig logic nets are left out, because they see vdd_dig (1.32 V at
       fast_hot) by design, as the trim logic's standard cells do.
     - Rows ``lv_terminal_v`` (burst_duty at 2.625 V) and ``lv_terminal_dac`` (dac_levels through every
       code state and thalf), which print each thin-oxide device's largest pair voltage.
   * - G4
     - The core's layout had less matching than the plan asked for.
     - moderate
     - The readouts are split p n n p with a shorted dummy at each end, the charging followers and their
       cascodes are interdigitated with an npn dummy at each end, and the two source mirrors are split
       and interleaved. The hold array is unchanged.
     - DRC and LVS of the redrawn core in both configurations; layout/atc_core.py's placement.
   * - G5
     - The largest npn13G2 Vce was 1.477 V in amp_det's replica follower at slow_cold and 2.625 V.
     - moderate
     - amp_det's followers now hang under a diode-connected npn13G2, so their Vce is about 0.6 V.
     - Row ``npn_vce``. The rst window at 2.625 V is rerun with the loss-of-signal work.
   * - G6
     - The pending row of the drawn core's row 4 blamed signoff for reporting listed loads without a layout.
     - serious
     - lvl_shift, sub_net and ch_stage are drawn, and the core's own configuration judges row 4 with
       their extracted netlists. The pending row is gone.
     - Row ``atc_residual`` in the drawn core's configuration.
   * - G7
     - The attempts recorded for the trimmed burst's slow_cold miss were made on other samples or on the
       earlier circuit.
     - serious
     - Rerun on the revised circuit; see the design notes (Second revision).
     - Rows ``trimmed_data`` and ``trimmed_duty`` at slow_cold.
   * - G8
     - No row shows that the planted ch_stage fault moves the model's gain on the current circuit.
     - moderate
     - Row ``model_gain`` holds the model's fitted gain to limiter_gain's 46 dB. The fault's patch makes
       the slip in ch_stage's layout as well as its schematic, since the block is drawn, and rebuilds it.
     - Fault entries ``ch_feedback_short`` (limiter_gain) and ``ch_feedback_short_model`` (model_gain).
   * - G9
     - rst drove the core with no source impedance in atc_settle and the model's benches.
     - moderate
     - rst comes through 50 ohm in atc_settle, acquire and model_settle, as in the whole-circuit fixture.
     - Benches atc_settle and model.
   * - G10
     - The README claimed more for DRC and for what CI installs than is true.
     - moderate
     - The README says that signoff's DRC runs no antenna rules and density rules only on cells marked
       for them, and that .ci/run installs Debian's patch package with apt when it is missing.
     - Reading.

Review of the second revision
-----------------------------

These cases concern the loss-of-signal detector, which is not built yet. Each stays open until that work
lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A rectifier on the first stage alone works in its square-law region between 2.5 and 10 mVpp.
     - serious
     - Successive detection on both Cherry-Hooper stages, budgeted in dB against the 12 dB window.
     - Open.
   * - S2
     - After a 600 mVpp burst that ends without rst the held peak keeps the first stage limited for
       0.35 to 0.4 us.
     - serious
     - The rectifiers are AC-coupled near 20 MHz.
     - Open.
   * - S3
     - Through a two-flop synchroniser, los cannot fall within two clk_sys periods of sd rising.
     - moderate
     - The bounds are stated as three periods plus clock-to-output.
     - Open.
   * - S4
     - A whole-circuit LOS transient would take CI over its CPU budget.
     - serious
     - New checks go into block benches and recorded make targets.
     - Open.

Review of the second revision's landing
---------------------------------------

The datasheet was read against the landed second revision.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The datasheet allowed rst 3.2 ns early, where row 4 fails (16.0% at tt, extracted), and omitted the trim
       residual's reading and temperature.
     - serious
     - The datasheet gives rst's 0.8 ns timing and the trim's reading and temperature.
     - Reading; ``make rst-window`` at 3.2 ns.
