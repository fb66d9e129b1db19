Design notes
============

Each note records a design failure that was met while the first cut was built, its cause and the fix.
Figures are from schematic simulations at the corner named.

Limiter
-------

Self-heating read as peaking
   The npn13G2 model's self-heating lowers a stage's gain below about 30 MHz by 1.1 to 1.3 dB with
   Nx = 1 or 2 devices. Peaking is taken against the 1 MHz gain, so it read over 1 dB with no real
   peaking at all. The input pair was made Nx = 6 and the feedback pair Nx = 4, which brings the step to
   0.5 to 0.7 dB. The real peaking above 100 MHz is about 0.1 dB.

First Cherry-Hooper stage saturated in limiting
   With 840 and 480 ohm loads the feedback pair saturated and the whole input-pair current fell across
   one load, so the inner node swung 0.9 V and the next stage reached Vbc = 0.88 V. Both load pairs are
   now 235 ohm for a 0.35 V swing, with the levels set by shared common-mode resistors.

pol_sense pair saturated
   A PMOS diode load puts the pair's collector up to 1.1 V below vcc while the CML high level is about
   vcc - 0.27 V. A 0.45 V rppd level shift, bypassed by a small cap_cmim, now sits in front of the pair.

pol_sense too slow
   With a fully switched pair the off-side PMOS mirror cut off and recovered on its own gate charge, which
   took 1.3 to 1.7 ns. 3 kohm of emitter degeneration keeps both mirrors conducting.

Resistor pull-up to vdd_dig failed at slow_cold
   The compare node only fell to 0.26 V, and the sg13_hv inverter's PMOS at |Vgs| = 0.82 V passes about
   0.5 uA/um, so pol took 5 ns. The compare node is now a push-pull mirror output that swings rail to
   rail, and the inverter on vdd_dig has its threshold set near vdd_dig/2.

pol_sense too slow once its wires were loaded
   With estimated wire loads on pol_sense (8 fF on pol, 3 fF on the compare node x) the decision took
   2.06 ns at slow_cold and 2.10 ns at ss and 85 C, against the 2 ns of row pol_decision. The output
   crossed zero 0.14 ns after the input step, and the rest went on x, which had to fall from vcc to within
   0.3 V of vee before the sg13_hv inverter's PMOS turned on at vdd_dig = 1.08 V. Wider mirrors and a
   wider inverter gained under 0.1 ns. The first stage on vdd_dig is now an sg13_hv NMOS against a fixed
   sg13_hv PMOS load, which trips near the NMOS threshold, followed by two sg13_lv inverters that drive
   pol. The decision now takes 0.9 to 1.3 ns over the locked corners and the crossed ones.

A control vector named gt
   ngspice reads ``gt`` in a ``.control`` expression as the greater-than operator, so ``wrdata`` gave a
   syntax error. The vector was renamed.

Front end
---------

sg13_hv readouts had no headroom
   An sg13_hv PMOS needs 0.69 to 0.92 V of |Vgs| at 0.7 to 0.8 mA, even at W = 400 um, which is more
   than the charging follower's Vbe at 1 uA (0.57 to 0.76 V). pkp then sat 0.11 to 0.15 V below vcc at
   600 mVpp, below the 0.3 V that its current source needs. The readout and level-shift followers are
   sg13_lv PMOS with the body on the source, and a clamp in each drain (an sg13_hv NMOS diode in pk_det,
   an npn diode and 95 ohm in lvl_shift) keeps every terminal pair under 1.2 V.

npn pair in amp_det had no tail headroom
   An npn pair against the set voltage sits two Vbe below the input common mode, which leaves under
   0.1 V for its tail at slow_cold. The pair is sg13_hv PMOS.

amp_det steered the wrong way
   The knee resistor on the replica side put the set voltage below the dark average, so the charging
   limit was 0.61 mA for a quiet burst and 0.74 mA for a loud one. The resistor moved to the detector
   side.

amp_det range too small
   The first PMOS pair (20/1 um) ran in strong inversion and moved the limit only from 0.51 to 0.65 mA.
   It is now 100/0.5 um with a 100 uA tail, a 20 uA floor and a 3 kohm knee.

lvl_shift follower Vce of 1.53 V
   The sg13_lv PMOS gate load starved the npn follower on falling edges, so its collector went to vcc.
   A 0.5 pF cap_cmim on each collector, under the 1.3 kohm collector resistor, holds Vce.

sg13_lv Vsd of 1.245 V in lvl_shift at fast_hot
   The npn clamp dropped too little. 95 ohm in series with the clamp lifts it by 75 mV.

Readout starved at fast_hot
   The least readout current was 0.33 mA at a 0.7 mA bias, because sub_net draws current from it at
   600 mVpp. The readout and level-shift followers now run at 0.8 mA.

atc_settle stopped on a ch_stage load
   An early copy of ch_stage as the lap/lan load stopped with "timestep too small" at the first edge after
   a long run of the 600 mVpp burst. With the final ch_stage (load pairs that no longer saturate) the
   bench runs clean at every corner with the real stage as the load.

Trim
----

False operating point in the bias block
   With a resistor-biased NMOS cascode at ibias, a fresh operating point at tt and 2.375 V converged to a
   false solution (-475 V on an inner node). The input mirror is now plain long-channel diodes (L = 4 um),
   which hold each output within 0.6% over supply.

DAC step too large
   The DAC was first sized for an ideal 500 ohm at lap/lan and a gain of 0.5 from the input, and its step
   read 2.13 mV at the input (the step is now set on the sine null, below). The followers behind sub_net raise lap/lan to about 570 ohm, and the input
   reaches lap at a gain of 0.47 at 625 MHz. The unit current went from 0.75 to 0.54 uA, and the 10 uA
   reference mirror was resized with it so that the units keep their 0.4 V of headroom.

DAC step read on two scales
   offset_dc read 0.95 to 1.01 mV a code at the input and an earlier sine null 1.47 mV. The npn13G2
   self-heating in the limiting stages makes a static offset count about 13% more under the 625 MHz
   null sine than at the balanced point that .ac linearises (a transient with self-heating off read
   1.25 mV against 1.42 mV with it), and each ``ac`` solves its own operating point, so two runs of the
   same offset_dc deck read 0.98 and 1.23 mV a code. The unit current is now sized on the sine null,
   which is how row 5 reads the residual (unit 2/176 of 50 uA, 1.39 to 1.62 mV over the corners in
   bench dac_step), and offset_dc reports the offset before trim in codes from its null-current ratio.
   On that scale the 40 samples at tt gave a mean of 0.69 codes and a sigma of 4.14 codes (6.2 mV),
   3 sigma from -11.7 to +13.1 codes (``signoff sim signoff/burst_la.toml offset_dc --samples 40``,
   schematic core, before the layout).

Trimmed burst read a moved code
   The last decision reaches the DAC pins 1.2 ns after the nominal end of the search, so the first
   check that the code stays put through the bursts fired on it. The check starts half a clock later.

Trim run too slow
   ``tran 2p`` makes 2 ps ngspice's largest step, so one trim run took over 6 CPU-minutes. With a 20 ps
   step it takes 80 to 110 s, and the null moves by 0.3 uV against 5 ps steps.

Code sweep compared the wrong node
   The check that a search ends on the best of all 32 codes first compared the chain's output at DC,
   which limits within 1 mV and tells nothing, and then the first stage's output, which ignores the later
   stages' offsets. It now takes the sign of the output with thalf high.

vlnggen names its library after the first .v file
   With .sv sources it wrote a hidden ``.so``. The Makefile copies the wrapper as ``sar_trim_cosim.v``
   and passes ``-sv``.

$isunknown in Icarus 13
   ``$isunknown`` on a concatenation reported known values as unknown, so the reset test counted outputs
   that were set. The bench uses a reduction XOR compared with ``1'bx`` instead.

Offset before trim
------------------

npn13G2 offset does not shrink with Nx
   The first mismatch runs put the offset before trim at 9.6 mV sigma (40 samples at tt), so the trim
   search ended on code 0 in some samples. With mismatch switched on one device group at a time, the
   npn13G2 group alone gave 8 mV. The kit draws npn13G2 mismatch as a 10% spread of emitter area for
   each instance whatever its Nx, which is 2.6 mV of Vbe a device, so a larger device matches no better.
   Matched npn13G2 are now built from separate Nx = 1 units in parallel: four for each charging and
   level-shift follower and six for each side of the first Cherry-Hooper pair. Together with larger
   rppd loads in ch_stage and sub_net and a larger source mirror in pk_det, the offset came to 4.3 mV
   sigma on the same seeds.

A longer readout source slowed the peak path
   pk_det's 0.8 mA source at 320/2 um, chosen for matching, took 3.7 points off the quiet burst's duty
   cycle at bit 16 (45.6% against 49.3%). The source stays at 160/1 um, and its mirror runs at 100 uA on
   twice the area instead.

A larger lv follower in lvl_shift cost bandwidth
   At 240/0.4 um the level-shift follower cut the chain's bandwidth from 1.83 to 1.71 GHz at tt, for
   0.3 mV less offset. It stays at 120/0.2 um.

Four charging-follower units deepen the reset
   Four units lower the follower's Vbe by 36 mV, so the reset ends 36 mV deeper, and with the small
   readout the error at 8 ns rose to 10.2% at 10 mVpp. With the readout at 240/0.4 um it stays at 6.5%,
   so the two changes go together.

Measure results are lost after the next analysis
   A .meas result lives in the plot of its own analysis, so offset_dc copies each one into a ``set``
   variable right after it.

Whole circuit
-------------

"Timestep too small" at a PWL corner
   At fast_hot, and at tt with a planted fault, ngspice stopped exactly at a corner of the input's PWL
   source (the first edge after six zeros of the PRBS, or the end of the first edge of a burst), with the
   trouble in pol_sense or in a charging follower. Every failure reported the same last step of
   6.25e-24 s, one eighth of ngspice's least step, so Newton failed at the breakpoint for every step size.
   A 4 ps step or a tighter charge tolerance moved the failure elsewhere rather than curing it. The
   stimuli are now smooth tanh edges written as B-sources, which set no breakpoints, and both failing runs
   pass with the default options. pol_sense's on side also sat in soft saturation (Vbc = 0.36 V at
   fast_hot), so its level shift went from 0.45 to 0.6 V (24 kohm), with no change to its decision time.

Adaptive charging
-----------------

Charging limit never bound at 10 mVpp
   The reset left the holds only 90 to 130 mV below the dark hold, where a follower idling at 1 uA passes
   50 to 100 uA, far under the 0.45 mA quiet limit. At 10 mVpp the gate setting changed nothing, and a
   gate held fully on did as well as the amplitude detector (6.43% at 8 ns either way at tt). The quiet
   limit is now 0.15 to 0.21 mA, the loud one 0.50 to 0.53 mA, and the reset sink (1 mA) is larger than
   both quiet limits together, so the followers sit in their limit through rst and leave it close to the
   first bit.

The amplitude detector turned loud in 4 ns
   The 3 kohm knee and the 6.5 kohm average resistor both sat in the path that charges the average, and
   the steer and vgc nodes carried large gates, so vgc had hardly moved by the time a loud burst had
   charged the p hold. The knee is now 80 uA into 1.6 kohm, the average resistor 1 kohm, XMlim and the vgc
   diode are half as wide and the steer mirror is 2/0.5 um.

A weak replica let the set voltage follow the average
   Raising the set voltage with a 5 uA replica instead of a larger knee failed, because the pair's gate
   coupling lifted the set node by 120 mV along with the average. The replica stays at 20 uA.

A smaller reset sink left the followers out of limit
   With a 0.6 mA sink Qrst carried only about 0.2 mA during rst, the reset ended 45 mV higher and the
   followers left the limit in the dark, which tripled the 10 mVpp error at 8 ns at tt (1.1 to 3.2%).
   The sink stays at 1 mA, and the off follower's Vce at slow_cold and 2.625 V rose from 1.43 to 1.45 V.

The recorded study (``make gate-study``, doc/gate_study.csv) runs atc_settle and a shortened
burst_duty at tt, slow_cold and fast_hot with the gate adaptive, held at its loud level, held at its
quiet level and held fully on, at 5, 10 and 600 mVpp, on the schematic core. In the first cut a gate
held loud or fully on was as good at 10 mVpp and better at 600 mVpp. With the current detector every
held setting is worse than the adaptive gate at 10 or at 600 mVpp at every corner, by the threshold
error at 2, 4 and 8 ns. The margin is smallest at fast_hot, where the quiet-held gate trails at 600 mVpp
by 0.13 to 0.44 points. No setting shows overshoot of the hold, so the quiet limit earns its place
through a deep, current-limited reset and a climb that is still limited when the burst starts, rather
than by avoiding overshoot. The study's Vce column is empty for the current detector, because the Vce
probes now follow the extracted core's net names.

Pulse-width distortion of the limiter after a loud burst
   With the threshold now accurate (the duty cycle at lap/lan is 50.0 to 50.6% from bit 16), the output
   duty cycle of a 10 mVpp burst after a 600 mVpp one is still 2 to 6 points low at bit 16 and 8 to 30
   points low at bit 2, and it recovers over about ten preamble periods (burst_duty at tt reads 47.1% at
   bit 16 and 50.0% 24 periods later). In the first cut the threshold error partly cancelled this. The
   cause lies in the limiter chain (lvl_shift, ch_stage, cml_drv) and is not found yet. It leaves about
   3 points of margin for the trim residual at bit 16, and one code moves the duty cycle there by about
   4.5 points, so one mismatch sample at tt misses row trimmed_duty_tt (listed in signoff/pending). The
   5 mVpp stretch row also misses at tt and slow_cold (44.9 and 44.2%, first cut 45.7 and 45.1%).

Self-heating stopped a trimmed run at -40 C
   trimmed_burst at slow_cold, mismatch sample 3, stops with "timestep too small" at the loud burst's first
   bit after the search, where the npn13G2 self-heating of the p charging follower receives NaN. A 20 ps
   step failed at the same moment and a 50 ps step passed it, so this is the model's numerics at -40 C
   and not a setting that can be trusted. The run stays a listed miss.

ATC core layout
---------------

Extracted fingers slowed every run
   Magic extracts each MOS finger as its own device, which made atc_settle 2.3 to 3.5 times slower on
   the extracted core (174 to 250 CPU s). ``make layout`` merges the fingers of each MOS back into one
   device (layout/merge_fingers.py), and both configurations simulate that netlist, which signoff
   matches against the schematic. thr_err_pct moved by 0.19 points between the two netlists.

Top-metal spacing in the capacitor channel
   The tabs of the hold units broke TM1.b in the channel between the two capacitor rows until the
   channel kept 2.6 um on both sides.

The planted fault stopped the layout build
   ``make layout`` runs the extraction, which refuses a layout whose hold unit is tied to the other
   detector before LVS can report it, so the fault's build draws the GDS alone.

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the specification's supply and
temperature ranges allow (``make crossed``, benches/crossed/crossed.toml), on the schematic blocks and
with the detector sizes of the drawn core. Only pol_sense failed, with its new wire loads, before its
threshold stage was rebuilt (above); the table gives the figures after that.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VCC, temperature, passives
     - Chain gain (dB), peaking (dB)
     - pol_sense settling (ns)
     - DAC zero (uV)
     - Row 4 at 10 / 600 mVpp (%)
     - Least readout current (mA)
   * - ss_hot
     - ss, 2.375 V, 85 C, wcs
     - 49.8, 0.37
     - 1.29 (2.10 before the fix)
     - 55
     - 3.3 / 3.9
     - 0.43
   * - ff_cold
     - ff, 2.625 V, -40 C, bcs
     - 60.8, 0.82
     - 0.90
     - 47
     - 0.2 / 1.4
     - 0.46
   * - ff_hot_low
     - ff, 2.375 V, 85 C, bcs
     - 48.4, 0.49
     - 1.07
     - 65
     - 3.0 / 3.5
     - 0.42
   * - ss_cold_high
     - ss, 2.625 V, -40 C, wcs
     - 61.6, 0.62
     - 1.05
     - 48
     - 0.4 / 0.9
     - 0.50
   * - tt_wcs
     - tt, 2.5 V, 27 C, wcs
     - 55.6, 0.48
     - 1.09
     - 57
     - 0.6 / 1.5
     - 0.48
   * - tt_bcs
     - tt, 2.5 V, 27 C, bcs
     - 54.3, 0.60
     - 1.02
     - 56
     - 2.1 / 2.9
     - 0.43

The limits are those of the locked corners' rows: at least 46 dB, at most 1 dB, at most 2 ns, within
75 uV, at most 15% and at least 0.35 mA. burst_duty also ran at ff_cold and ss_hot (``signoff sim
benches/crossed/crossed.toml burst_duty --corner ff_cold,ss_hot``, schematic core with the first-cut
detector): no bit errors, duty from bit 16 at 47.5 to 50.7%, and the largest npn13G2 Vce 1.41 V at
2.625 V. The 5 mVpp stretch row read 44.0% at ff_cold.

