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
   The compare node only fell to 0.26 V, and the sg13_hv inverter's PMOS at a Vsg of 0.82 V passes about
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

Pulse-width distortion of the limiter after a loud burst
   A 10 mVpp burst after a 600 mVpp one left the limiter with its duty cycle 2.4 to 3.3 points low at
   bit 16, although lap/lan was already at 50%. The cause was npn13G2 self-heating in the first stage's
   input pair. Through the 20 ns guard the holds still carry the loud burst's peaks, lap - lan sits at
   -150 to -175 mV and one side of the pair carries the whole tail current. That side warms, and its Vbe
   offset decays through the next preamble. With self-heating turned off in every npn13G2 of the limiter
   the duty cycle at bit 16 read 49.9% at tt, and turning it off in the input pairs alone gave 49.4%.

   The offset lasted because the conducting side sat at 0.67 V of Vce and was built from Nx = 1 units.
   In ngspice an Nx = 1 device cools with a time constant of 10.4 ns and an Nx = 2 device with 6.0 ns,
   while Nx = 3 to 8 follow the model card's rth and cth at 5.1 to 5.4 ns. The card gives about 5 ns for
   every size, so the two smallest sizes behave as if their thermal capacitance could not fall below
   about 1 pF. After the same one-sided hold, a pair of Nx = 1 units keeps three times the offset of
   Nx = 2 units 18 ns later.

   ch_stage now puts an Nx = 4 cascode on the input pair, which takes the conducting side down to
   0.47 V, and builds both pairs from Nx = 2 units, still six and four a side, so the mismatch is unchanged.
   The cascode leaves no room for the transimpedance pair's Vce at the xa level, so that pair's bases
   sit 0.45 V lower, behind a 2.8 kohm rppd with a 0.15 mA sink and a 1.4 pF bypass. The cascode also
   takes the input pair's Miller capacitance off lap/lan and off the first stage's output. We first
   tried larger units alone (six Nx = 3 a side, no cascode). They removed as much heat, but their Miller
   load delayed lap/lan by 60 ps at tt and 70 ps at slow_cold, which moved the duty cycle at lap/lan
   itself, and slow_cold still read 48.6%.

   .. list-table:: Limiter before and after, at tt, slow_cold and fast_hot
      :header-rows: 1

      * - Figure (bench)
        - Limit
        - Before
        - After
      * - Duty cycle from bit 16, 10 after 600 mVpp (burst_duty)
        - 45 to 55%
        - 47.1, 46.7, 47.6
        - 49.4, 49.1, 49.8
      * - Same at 5 mVpp (burst_duty, vq = 0.005)
        - 45 to 55%
        - 43.9, 43.0, 44.3
        - 48.8, 48.4, 49.2
      * - Gain at 625 MHz (la_ac)
        - at least 46 dB
        - 55.1, 61.9, 48.9
        - 58.6, 66.2, 52.1
      * - Peaking of either stage (la_ac)
        - at most 1 dB
        - 0.54, 0.61, 0.49
        - 0.27, 0.35, 0.11
      * - Output swing at 10 mVpp (prbs)
        - at least 400 mVppd
        - 530, 520, 531
        - 527, 517, 530
      * - 20-80% rise and fall at 10 mVpp (prbs)
        - at most 130 ps
        - 28 and 30, 21 and 22, 41 and 44
        - 25 and 26, 20 and 20, 34 and 37
      * - Largest Vce at 2.625 V (burst_duty, vdd = 2.625)
        - at most 1.5 V
        - 1.39, 1.48, 1.32
        - 1.39, 1.48, 1.31
      * - Supply current at tt, 10 and 600 mVpp (prbs)
        - at most 31 mA
        - 20.3, 20.4
        - 21.0, 21.1

   The largest Vce in both columns is in the amplitude detector. In the limiter it is now 1.11 V (the
   transimpedance pair at slow_cold) and 1.37 V in the driver, and the least is 0.32 V (the second stage's
   input pair at fast_hot, with its collector held by the cascode). The stages are slower (3.1 to 4.6 GHz
   each, 4.0 to 6.7 GHz before) and the latency at tt grew from 145 to 184 ps. The trim DAC step read by
   the sine null moved to 1.43, 1.53 and 1.37 mV (1.50, 1.62 and 1.39 before), because lap/lan now carries
   more of the 625 MHz sine. The offset before trim grew, mostly from the mismatch of the level-shift
   sinks. offset_dc at tt puts its 3 sigma limits at -12.7 and +14.0 codes (within 15, against -11.6 and
   +10.5 before), and lap - lan at the null has a sigma of 1.99 mV (1.69 mV before). Sinks four times larger
   took a single stage's offset from 2.0 back to 1.8 mV sigma, but they cost 0.24 points of duty cycle at
   slow_cold (48.9%), so they were not kept.

   The "after" runs are in build/thermal (la_ac, bd_tt, bd_ext, prbs, dac_step_tt, dac_step_ext and
   offset_dc). burst_duty and prbs ran there with their 10 and 20 ps step limits, and with 5 ps in the
   "before" runs. The Vce figures come from reruns of the 2.625 V decks with the probe table regenerated
   for this netlist (build/thermal/vce).

Front end
---------

sg13_hv readouts had no headroom
   An sg13_hv PMOS needs 0.69 to 0.92 V of Vsg at 0.7 to 0.8 mA, even at W = 400 um, which is more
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

Two offset_dc samples lost DC convergence near the null
   In tt samples 17 and 38 the third DC sweep (code 10001, from 4 uA below the code-10000 null upward)
   failed at the null, and the fallback operating point stopped on the p charging follower's
   self-heating at its 1 uA idle ("The temperature limiting function received NaN"). Three attempts were
   run on the two decks. A 10 nA step in place of 20 nA failed at the same point. A 1 Tohm shunt on every
   node (``.options rshunt=1e12``) alone failed both. Sweeping down from 1 uA above the code-10000 null,
   next to the operating point just solved, passed sample 17 but not 38, and the downward sweep with the
   shunt passed both. offset_dc now runs that way, and all 40 samples give a figure (3 sigma from -11.7 to
   +11.1 codes at tt, ``signoff sim ... offset_dc --samples 40``).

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
held loud or fully on was as good at 10 mVpp and better at 600 mVpp. With the first release's detector every
held setting is worse than the adaptive gate at 10 or at 600 mVpp at every corner, by the threshold
error at 2, 4 and 8 ns. The margin is smallest at fast_hot, where the quiet-held gate trails at 600 mVpp
by 0.13 to 0.44 points. No setting shows overshoot of the hold, so the quiet limit earns its place
through a deep, current-limited reset and a climb that is still limited when the burst starts, rather
than by avoiding overshoot. The study's Vce column is empty for the later detectors, because the Vce
probes follow the extracted core's net names. The table's ``current`` rows now hold the second revision
(see Second revision), and the first release's rows are no longer in it.

Self-heating stopped a trimmed run at -40 C
   trimmed_burst at slow_cold, mismatch sample 3, stops with "timestep too small" at the loud burst's first
   bit after the search, where the npn13G2 self-heating of the p charging follower receives NaN. A 20 ps
   step failed at the same moment and a 50 ps step passed it, so this is the model's numerics at -40 C
   and not a setting that can be trusted. The run stays a listed miss.
   A 1 Tohm shunt on every node (``.options rshunt=1e12``) did not help: the run stopped at 380.1 ns as
   before. Trapezoidal integration (the configuration uses gear) ran it through, and on sample 1, which
   runs under both, the two methods gave the same code (13), a duty cycle of 47.40 and 47.38% at bit 16
   and a latency of 162.4 and 162.6 ps. Under trapezoidal integration tt sample 1 then stopped the same
   way at the same moment, so neither method can be trusted alone. trimmed_burst now runs under gear and
   repeats a run that stops with "timestep too small" once under trapezoidal integration, and says so
   in its log. In the CI run of bc3d49a slow_cold sample 2 stopped under gear and its repeat ran through
   (code 17, no bit error, 50.7% from bit 16), but signoff voids a run in which any simulation failed,
   so trimmed_data and trimmed_duty stay listed misses with that figure. The shunt, trapezoidal
   integration alone and the repeat are the three recorded attempts.

Second revision of the ATC
--------------------------

The revision set out to settle a 600 mVpp burst's threshold within one bit and a 10 mVpp burst no later
than the first release (0.35 to 1.11 ns), and to keep the charging followers out of saturation through
the reset and the dark. The first and the last are met. A 10 mVpp burst now settles in 1.9 to 2.1 ns,
and the reason is physical, as the notes below show. Unless a note names another run, its figures come
from atc_settle on the schematic core at tt, slow_cold and fast_hot, run from a scratch copy of the bench
while designing (the same deck with more nodes saved) and not kept. The kept circuit's figures on the
extracted core are in the README and the datasheet.

A cascode with its base on vcc removed the current limit
   With the plan's npn13G2 cascode between the follower and XMlim, base on vcc, the follower's
   base-collector junction stayed at 0.36 V forward through the reset, but the follower carried 2.4 mA at
   the first loud bit against a 0.5 mA limit, and 0.34 mA through the reset against 0.2 mA. A 10 mVpp
   burst then settled in 2.05 ns, as with the gate held fully on. A limited follower has its Vbe set by
   the input and the hold, so it can only pass less than its natural current Is exp(Vbe/Vt) by
   saturating. The cascode moves the saturation into itself, and its base then supplies the excess from
   vcc, which is no limit at all. Feeding the cascode's base through a resistor brings the limit back
   only together with the follower's saturation: with 1, 3, 10 and 40 kohm the follower's largest
   forward Vbc in the guard was 0.70, 0.79, 0.83 and 0.84 V and the 10 mVpp settling time 2.05, 1.93,
   0.51 and 0.40 ns (tt). The cascode stays, with 10 kohm, because it takes the follower's collector
   off the input's sag.

The quiet settling row and the follower's junction row exclude each other
   A follower whose Vbc stays under 0.4 V carries its natural current, so after rst falls each hold
   climbs as exp(-delta/Vt) = exp(-delta0/Vt) + t Ib/(C Vt), whatever the limit. From a deep reset the
   depth at the first bit is Vt ln(C Vt/(Ib t_dark)), about 90 mV after the 0.8 ns of dark, and the
   difference of the holds must then climb Vt ln(4.07), 36.5 mV, to come from 61% (no threshold) to 15%.
   That takes 3.07 t_dark, 2.5 ns, independent of Ib and C, and 1.9 to 2.1 ns is measured. The first
   release met the quiet time only because its followers sat saturated in their 0.2 mA limit through
   the reset and the dark, which is what row follower_vbc now forbids. The attempts on settle_quiet,
   each at the three corners:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - 10 mVpp (ns)
        - 600 mVpp (ns)
        - Largest forward Vbc in the guard (V)
      * - A static quiet bias for a 0.15 mA limit device and a separate loud device switched rail to
          rail by a comparator (PMOS pair, or NMOS inputs on inp and inn) and two sg13_hv inverters
        - 0.34 to 0.39
        - 1.81 to 1.94
        - 0.78 to 0.90
      * - The first-release detector with a 40 uA dead zone on the steer node, 50 uA floor
        - 0.45 to 0.53
        - 1.84 to 2.09
        - 0.76 to 0.89
      * - The same with an 8 uA dead zone and a 45 uA floor
        - 0.40 to 0.46
        - 1.09 to 1.97
        - 0.77 to 0.90
      * - Static quiet device plus the kept fast path on a second loud device, with a 100 mV resistor
          knee on the set voltage
        - 1.70 to 2.09
        - 1.77 to 1.99
        - 0.71 to 0.88
      * - Kept: one limiter per detector, its gate held hot in the dark (0.34 to 0.35 mA through the
          reset, not binding)
        - 1.94 to 2.14
        - 0.55 to 0.68
        - 0.22 to 0.38

   Every design that met the quiet time did so by limiting in the dark, which saturates the follower,
   and every one that limited in the dark was slow to turn loud: a gate that idles at a small current
   must swing further and starts from a cold steer node. A gate held hot turns loud within the first
   bit but cannot limit a quiet burst. settle_quiet stays in signoff/pending with its best figure.

A loud burst settles on the dark limit, not on the attack
   vgc idles at about 0.1 mA of diode current, so XMlim's limit in the dark is 0.32 to 0.45 mA (the
   model bench's fit on the extracted core). At the first loud bit the p follower meets that limit and
   saturates for the rest of the bit (Vce about 20 mV, Vbc about 0.88 V): its collector, the cascode's
   emitter, falls about 0.45 V and gives its charge to the hold, so the follower's current peaks at
   1.36 to 1.49 mA and the hold settles inside the first bit. vgc itself moves only about 70 mV in the
   first 0.1 ns and reaches its loud level about 1.2 to 1.4 ns after the first loud bit, because the
   steer node carries the 1:8 mirror's large gate. The loud limit (about 2 mA) then serves the n hold
   and the later bits. A 1:4 mirror with a 60 uA tail and a gate idling near 0.2 mA gave 0.63 to 1.1 ns.
   The attack that the plan asked for (the loud limit within 0.2 ns) is not reached, and the faster
   paths tried (the comparator and inverters in the table above) turned loud later still. emax's
   XCmax and the pair's gate (about 0.6 pF) against its 40 uA sink set the release, so a 1010 preamble
   holds the gate loud and the guard returns it to quiet in about 5 ns. A set node fed at 2.5 uA followed
   the pair's source swing up by 150 mV and cancelled the steering, so the replica runs at 40 uA with
   0.49 pF on set.

The adaptive gate no longer earns its place
   ``make gate-study`` was rerun on the revised detector (schematic core, doc/gate_study.csv, rows
   ``current``). At 10 mVpp every gate setting reads the same threshold error within 0.01 points, because
   the hot quiet limit does not bind. At 600 mVpp the adaptive gate beats the gate held at its quiet level
   by only 0.49, 0.52 and 0.44 points at 2 ns (tt, slow_cold, fast_hot), against the 2 points asked for,
   and the gate held loud or fully on beats the adaptive gate by 0.9 to 1.3 points. Even a perfect attack
   would not reach 2 points, because the fully-on gate itself is only 1.5 to 1.7 points ahead of the quiet
   one: with the followers carrying their own current through the reset, the quiet level already
   settles a loud burst inside 2 ns. No setting shows overshoot. As long as follower_vbc holds, the
   amplitude detector can only speed the loud bursts' later bits, and it does that 1.2 to 1.4 ns late.
   The shortfall stands in signoff/pending.

amp_det's followers were the highest Vce in the design
   The replica follower reached 1.477 V at slow_cold and 2.625 V. The max and replica followers now hang
   under a diode-connected npn13G2 (Nx = 2), which puts about 0.6 V across each. The CI run of commit
   21c4675 then found Qrst highest, at 1.405 V (burst_duty, slow_cold, 2.625 V), because the followers
   now push 0.34 mA each into vrst during the reset and Qrst's current and collector drop fall with it.
   Its collector resistor went from 400 to 600 ohm, and a working-tree run of the same bench read
   1.395 V, with the driver pair next at 1.383 V.

The trimmed burst's stopped sample runs through
   With the cascode and the hot gate the followers no longer sit in hard saturation at -40 C. In a
   working-tree run of trimmed_burst at slow_cold on the schematic (``signoff sim ... trimmed_burst
   --corner slow_cold --samples 3 --schematic``) all three samples ran through under gear, with codes
   10, 11 and 16, no bit error and 48.6 to 51.0% from bit 16. The same run on the extracted core (without
   ``--schematic``) also ran through under gear, with codes 14 to 18, no bit error and 48.7 to 50.7% from
   bit 16. The trapezoidal repeat is gone from the bench.

rst falling 3.2 ns early fails row 4
   The first release's sweep let rst fall up to 3.2 ns before the first bit, and the datasheet still said
   so. On this revision the holds climb on the followers' own current after rst falls, so 2.4 ns more of
   dark is climb that a quiet burst must make up, and the 3.2 ns setting of ``make rst-window`` fails
   row 4 at tt (figures under Burst timing in the datasheet). The pins now give the benches' timing, rst
   falling 0.8 ns before the first bit. An acquisition that does not depend on when rst falls is the
   ATC's next revision.

The rst window sweep ran a stale copy of burst_duty
   The sweep kept its own copies of burst_duty and atc_settle, and its check compared every line but the
   includes. burst_duty had gained the lv_pairs probes and its copy had not, so the post stopped on a
   node that was not saved. The sweep now writes its decks from the sign-off benches, with the includes
   made absolute and the stimulus taken from its own folder, and the 3.2 ns setting at tt gave the same
   figures from the copy and from the written deck.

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

Signal path layout
------------------

lvl_shift, sub_net, ch_stage and cml_drv are each drawn by a short gdstk script in layout/ and simulated
from their extracted netlists in every bench. Figures below come from the blocks' own configurations
(bench path_ac or drv_edge) and from ``signoff sim`` runs of the whole-circuit benches while drawing,
on the extracted blocks unless a note says schematic.

lv PMOS followers over 1.2 V in lvl_shift
   XMfp and XMfn reached Vsd 1.225 V at fast_hot at the top of a 600 mVpp burst, while the n leg sat at
   the edge of saturation at slow_cold (0.198 V against a saturation voltage of 0.20 V). Their gates
   move 1.03 V over the swing, the supply and the corners, more than the 1 V window between those two
   limits, so no fixed clamp can hold both. The clamp npn is now a Vbe multiplier (XRbp) that an NMOS
   on the follower's emitter (XMtp, degenerated by XRtp) lifts by up to 0.25 V at the top of the swing
   and leaves a plain diode at the bottom. The largest lv pair voltage fell to 0.90, 0.82 and 1.00 V
   at tt, slow_cold and fast_hot (atc_settle at 600 mVpp, schematic lvl_shift), and the least Vsd at
   slow_cold rose to 0.32 V. Row 4 at 600 mVpp rose from 4.0 to 4.8% at tt and from 2.9 to 4.2% at
   slow_cold, because the level shifter's gain no longer matches the readout's as closely. It stays far
   inside 15%, so we left it.

trim_dac's dump node floated up with thalf high
   With thalf high the dump cascode XMCD carried no current, so its source floated up against the
   off switch's bulk: 1.14 V at tt and 1.22 V at slow_cold after 100 ns in dac_levels, and 1.30 V over
   a longer search. A code edge also kicked the lightly loaded switch drains by 0.15 V through Cgd,
   to 1.23 V at slow_cold. One unit now bleeds through XMCD all the time, the switch drains sit 75 mV
   above vref rather than 0.15 V (XR1 7.5 kohm), and 74 fF on cp and cn takes up the kick. The largest
   lv pair voltage in dac_levels fell from 1.14, 1.23 and 1.05 V to 0.94, 1.04 and 0.89 V at tt,
   slow_cold and fast_hot, and the DAC's zero and step moved by less than 3 uV and 0.1%.

Pairs of two logic nets are left out of the lv rows
   pol_sense's output inverters and the gates of trim_dac's switches swing between vee and vdd_dig,
   which is 1.32 V at fast_hot, as the trim logic's own standard cells do. The rows lv_terminal_v and
   lv_terminal_dac therefore leave out a pair whose two nets are both vdd_dig logic nets (burstla/post.py
   lists them) and hold every other pair to 1.2 V.

sub_net's pole fell below 1.7 GHz once every neighbour was drawn
   The plan budgets the pole at lap/lan above 2.5 GHz, but on the schematic it was already 2.27, 1.99
   and 2.60 GHz at tt, slow_cold and fast_hot, set by 500 ohm against the limiter's input. The row
   sub_bandwidth holds it to 1.7 GHz, where a lone pole gives the output's 130 ps 20-80% edge. With
   lvl_shift, sub_net and ch_stage all extracted it read 1.694 GHz at slow_cold. The four resistors are
   now 930 ohm (l 6.9 um) instead of 1 kohm, which puts the pole at 2.06, 1.84 and 2.30 GHz. The DC
   current between the peak and signal paths grows by the same 11%.

Adjacent input tracks coupled the legs in sub_net
   The first track order (lsp, pkn, lsn, pkp) coupled lsn to pkn by 2.2 fF with no matching path from
   lsp to pkp. Each input track now lies next to the other input of its own output (lsp, pkn, pkp,
   lsn), so the couplings pair up within each output.

Adjacent tracks coupled ch_stage's differential nets
   In the first cut op and on coupled by 4.7 fF, ca and cb by 8.1 fF and ip and in by 6.7 fF, and in
   had 3 fF more to vee than ip, because the vee riser ran beside it. The tail track now runs between
   the collector tracks, the ip/in tracks are spread, the upper base tracks keep away from on, and the
   vee riser mirrors the ib riser: 0.38, 0.49 and 3.7 fF. The chain gain at fast_hot rose from 51.68
   to 51.84 dB.

Resistor spacing and merged vias in ch_stage
   R4 sat end to end above R7 0.30 um apart, against 0.31 um in pSD.b and EXTB.b, and R4 now sits
   higher with the two joined on Metal1. A via of the Metal2 strap on the tail1 drain bus fell 18 nm
   from a riser's own Via1 and the two merged into one cut that is not square (V1.a), so the risers on
   the tails start at Metal2.

Vias off the grid in cml_drv
   draw.box rounds each edge to the 5 nm grid on its own, so a via whose centre lay off the grid came
   out 0.185 or 0.195 um wide and broke V1.a and V2.a in 510 places. Via centres are now snapped to
   the grid before the cut is drawn.

Contacts merged into bars in lvl_shift
   A second ntap contact row over the per-device rows merged the contacts into bars (CntB, Cnt.b), and
   a drain-bus extension left a 0.07 um notch (M1.b). The extra row is gone and the extension is
   aligned with the bus.

No operating point at ff_hot_low with every block extracted
   ``make crossed``'s la_ac and atc_settle at ff_hot_low (ff, 2.375 V, 85 C, bcs) found no operating
   point. Gmin and source stepping failed, the solver reported a singular matrix (at the emitter of one
   of ch_stage's dummy npns in la_ac), an npn's self-heating node went to NaN, and the transient
   operating point stepped down to nothing. la_ac converged with atc_core or ch_stage left schematic,
   and atc_settle with atc_core or lvl_shift left schematic, and both with every block schematic. More
   iterations, more gmin or source steps and tighter tolerances did not help. The KLU solver found
   la_ac's point, and atc_settle's needed KLU with either a 1 Tohm shunt on every node or a gmin of
   1e-11, so the crossed configuration runs KLU with the shunt. Its benches run no .noise, which KLU
   breaks. The CI corners converge with the default solver. The shorted dummies are now left out of
   every extracted netlist (layout/merge_fingers.py), as LVS leaves them out, because they carry
   nothing. That alone did not cure the failure.

The DAC step followed sub_net's resistance
   The trim DAC's current meets sub_net's Thevenin resistance at lap/lan, so the 930 ohm resistors took
   the step down by 10%, to 1.28 to 1.41 mV (dac_step in the clean-clone CI run of b28db37, 1.28 mV at
   fast_hot against at least 1.35). The bias mirror's diode XMB is now 158 um instead of 176 um, which
   raises every unit to 2/158 of the 50 uA bias, and XMR1 is scaled with it to keep the reference
   branch at 10 uA.

Operating points lost on mismatch samples
   In the clean-clone CI run of b28db37 offset_dc's sample 35 at tt and trim's sample 10 at fast_hot
   found no operating point. ngspice reported that the temperature limiting function received NaN,
   and gmin stepping, source stepping and the transient operating point then all failed. KLU found
   sample 35 but lost others, and the CI run of 4a30521 with KLU and a gmin of 1e-11 lost six runs
   (offset_dc, trim, trimmed_burst and the model's limiter bench), so solver settings only moved the
   failure about. Turning the npn13G2 self-heating off in sample 35's deck found the point, and doing
   that for one device at a time named amp_det's collector-drop npn XQd. Its collector and base sat
   straight on vcc, so ngspice's first iteration, which starts the emitter at 0 V, put the whole supply
   across its base-emitter junction and its self-heating overflowed. Its base now comes off vcc through
   1 kohm (XRbd, about 1 mV at its base current), whose node also starts at 0 V, and every configuration
   is back on the sparse solver. The same device sat in the core of the earlier releases, whose CI runs
   happened to find every point. The hazard is any junction tied straight between a supply and a node
   that starts at 0 V.

The offset before trim outgrew the DAC's range
   In the clean-clone CI run of 18e95af the offset before trim (offset_dc, 40 samples at tt) had a
   3-sigma spread of -13.2 to +15.9 codes, against -12.3 to +12.5 in the second revision's run, and
   trim's sample 5 at fast_hot needed more than the DAC's 16 codes: the search ended on code 0 and
   left 3.36 mV (row trim_residual, at most 1 mV). Four times the area in the devices of lvl_shift's
   new clamp (XMtp, XRtp, XRbp) left the spread unchanged (14.613 against 14.616 codes, schematic
   lvl_shift, paired samples).

   The schematic alone misses too. With every block schematic the spread is -15.1 to +15.3 codes
   (sigma 5.07), so the miss is the design's and not the layout's, and the second revision's run was
   a kinder draw of 40 samples, which carry about 11% of uncertainty in sigma.

   We split the spread on paired samples. Every device of one block got ``mm_ok=0`` in a copy of
   the kit's mismatch libraries whose switched-off draws still take their random number, so every
   other device keeps its own draw. On the first 20 samples at tt (sigma 3.36 codes) lvl_shift
   carried 1.91 codes, atc_core 1.65, sub_net 0.42 and trim_dac 0.03, which leaves about 2.2 for
   ch_stage, cml_drv and bias. The front end passes 0.41 of the input to lap/lan (a code moves
   lap - lan by 0.61 mV and the input by 1.5 mV), so the limiter's own offset counts 2.4 times at
   the input. In each of the large groups the npn13G2 units set the offset: lvl_shift's four
   followers a leg, pk_det's four charging followers and ch_stage's six pair units a side. The kit
   draws each instance's emitter area with a 10% sigma whatever its Nx, so only more instances help.

   On the schematic, ch_stage's pair as twelve Nx=1 units a side (the same emitter area) gave a
   sigma of 4.62 codes, and doubling all three groups gave 3.36 codes (3 sigma within 10.1). Drawn,
   pk_det's eight chargers came out of the extraction as one npn13g2 with nx=8, which the kit
   gives a single 10% draw, and the spread grew to sigma 4.90 codes (pk offset 3.65 mV sigma
   against 2.1). We did not find what the extraction keys that on, because four units a detector,
   drawn the same way, stay four devices. pk_det therefore keeps four chargers. lvl_shift now has
   eight followers a leg (127.4 x 54.9 um) and ch_stage twelve Nx=1 pair units a side in the same
   96 x 96 um, and both extract as separate units. offset_dc reads -8.7 to +9.1 codes (3 sigma, 40
   samples at tt) and trim leaves at most 0.82 mV over its 30 samples (``signoff sim`` runs on the
   extracted blocks of commit 57b1418). The transimpedance pair stays at Nx=2, because an Nx=1 unit
   cools with a 10 ns time constant against 6 ns, and the first stage's Nx=1 units kept the quiet
   burst error-free at tt (burst_duty, ch_stage schematic). The twelve Nx=1 units and their longer
   rows load ip and in more than the six Nx=2 units did (we did not split the two), and sub_net's pole
   at slow_cold fell from 1.84 to 1.71 GHz, 0.3% above sub_bandwidth's 1.7 GHz (block configuration
   sub_net in the clean-clone run of 09f3c92).

Operating point with sixteen chargers on the schematic
   With pk_det's eight chargers and lvl_shift's sixteen followers (schematic) atc_settle at tt found
   no operating point. ngspice's first direct iteration from zero node voltages sent the npn13G2
   self-heating to NaN, and gmin stepping, source stepping and the transient operating point all
   failed after it. The option noopiter, which starts with gmin stepping, found the point, but it
   lost offset_dc's sample 6, whose DC sweep needs the direct iteration to recover from a failed
   point. We kept the default, and the configuration that we built converges in every run.

Planted faults broke each other's layout builds
   The clean-clone run of 09f3c92 failed because sub_net_own_peak's build stopped in the kit's PCell
   library: it writes each preprocessed module as via_stack_code_pre.py and similar into the temp dir
   and deletes it after the import, and the faults ch_feedback_short, ch_feedback_short_model and
   sub_net_own_peak rebuild their blocks at the same moment, so one build deleted another's file. The
   project's CI run of b89be05 ended with exit code 2 in the same configuration, and this is the likely
   cause, although its log did not name the item. layout/draw.py now gives each PCell build its own
   TMPDIR, four builds side by side ran clean three times, and make signoff ends with the verdict of
   every configuration and the failing items.

The pair's input tracks are not balanced in ch_stage
   Row 0's top track (cb) lies next to row 1's ip track, so ip carries 5.7 fF to cb while in carries
   0.17 fF to ca, and ip has 25.6 fF against 23.0 fF on in. A vee shield between the rows raised
   the ip-in coupling to 23.5 fF, so we left the order as it was. cb sits at the cascode's emitter,
   a low impedance, and the coupling mostly loads ip. ch_peaking reads at most 0.10 dB at fast_hot.

Figures that moved with the drawn blocks
   Between the clean-clone CI run of fea0143 (signal path schematic) and that of 18e95af (every block
   of the signal path extracted), the output edges at fast_hot went from 34 / 38 to 37 / 42 ps (at most
   130), the chain gain at fast_hot from 52.2 to 51.9 dB (at least 46), the peaking at slow_cold from
   0.35 to 0.26 dB, the input noise at fast_hot from 386 to 372 uVrms, row 4 at fast_hot from 4.9 to
   5.9%, the least readout current from 0.42 to 0.38 mA (at least 0.35) and row 7 at fast_hot from 19.1
   to 19.4%. The supply current stayed at 21.4 mA. ch_stage's own runs put about 0.3 dB of the gain and
   8% of the bandwidth on its wiring, lvl_shift's new clamp accounts for most of row 4's rise (above),
   and sub_net's 930 ohm draws 11% more current from the readouts. We did not split the other moves
   between the wiring and these changes.

The planted faults no longer reached the simulation
   Once sub_net and ch_stage were drawn, their patches changed only the schematics, and signoff
   refused the unchanged extracted netlist as no extraction of the patched cell. Each patch now makes
   the same slip in the layout script, and its fault entry rebuilds the block (``make layout-BLOCK``).
   ch_stage's script keeps R4 at the place that a 15 um R7 gives it, so that the fault's 1.5 um R7 is
   still drawn and connected. The patched chain reads 29.7 to 42.8 dB at 625 MHz (limiter_gain, at
   least 46) and the model fits 36.4 dB at tt (model_gain, at least 46).

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the specification's supply and
temperature ranges allow (``make crossed``, benches/crossed/crossed.toml) on the drawn signal path:
atc_core, lvl_shift, sub_net, ch_stage and cml_drv extracted, trim_dac, pol_sense and bias schematic.
The run was made on commit b28db37 and needed KLU with a 1 Tohm node shunt at ff_hot_low (Signal path
layout, above). Every figure is inside the limit of its row at the locked corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VCC, temperature, passives
     - Chain gain (dB), peaking (dB)
     - pol_sense settling (ns)
     - DAC zero (uV)
     - Row 4 at 10 / 600 mVpp (%)
     - Least readout current (mA)
     - Loud settling (ns)
     - Largest lv pair in dac_levels (V)
   * - ss_hot
     - ss, 2.375 V, 85 C, wcs
     - 53.3, 0.76
     - 1.34
     - 55
     - 6.8 / 6.9
     - 0.41
     - 0.78
     - 1.01
   * - ff_cold
     - ff, 2.625 V, -40 C, bcs
     - 62.4, 0.08
     - 0.95
     - 41
     - 3.7 / 4.4
     - 0.42
     - 0.49
     - 0.87
   * - ff_hot_low
     - ff, 2.375 V, 85 C, bcs
     - 51.3, 0.05
     - 1.13
     - 62
     - 5.9 / 6.2
     - 0.38
     - 0.73
     - 0.83
   * - ss_cold_high
     - ss, 2.625 V, -40 C, wcs
     - 63.7, 0.26
     - 1.11
     - 46
     - 3.8 / 4.3
     - 0.46
     - 0.54
     - 1.05
   * - tt_wcs
     - tt, 2.5 V, 27 C, wcs
     - 59.4, 0.57
     - 1.15
     - 55
     - 4.6 / 4.8
     - 0.45
     - 0.64
     - 0.99
   * - tt_bcs
     - tt, 2.5 V, 27 C, bcs
     - 57.3, 0.06
     - 1.08
     - 52
     - 5.0 / 5.4
     - 0.39
     - 0.63
     - 0.89

The limits are those of the locked corners' rows: at least 46 dB, at most 1 dB, at most 2 ns, within
75 uV, at most 15%, at least 0.35 mA, at most 0.8 ns and at most 1.2 V. The tightest are the loud
settling at ss_hot (0.78 ns) and the peaking at ss_hot (0.76 dB). The peaking is a property of the
cascoded ch_stage, which the crossings had not seen before: on the schematic it reads 0.88 dB there, and
the drawn stages' wiring takes it down. The first cut's table (schematic blocks, the earlier ch_stage and
the first-cut detector) read 0.37 dB at ss_hot, and only pol_sense failed then, with its new wire loads,
before its threshold stage was rebuilt. burst_duty was not run at the crossings this time. On the first
cut it ran at ff_cold and ss_hot with no bit errors, duty from bit 16 at 47.5 to 50.7% and the largest
npn13G2 Vce 1.41 V at 2.625 V.


CI run time
-----------

Most of CI's CPU time goes into the whole-circuit transients, and in each of them the largest step
set the number of timepoints. With no largest step given, ngspice takes tstep as the limit, so
burst_duty and prbs ran with 5 ps steps throughout (33,000 to 43,000 timepoints). The trim run spent
80% of its 23,800 timepoints at its 20 ps limit, and 76% of them in the dark settle and the search
(0 to 350 ns of 409 ns). Where the output switches, the error control takes the step well below either
limit (13 to 15 ps through the 2 mV null, 6 ps through the 40 mV one), so a larger limit mostly
removes steps where the circuit sits still. The saved vectors (41 in burst_duty, for the Vce probes)
cost little next to the solution itself.

The table gives each change, the summed analysis CPU time of the paired runs before and after, and
how far the figures moved. The limits of the rows were not touched. The runs were made on the circuit
of the first cut with the extracted core, on a machine shared with other jobs, so the CPU time of
one run can vary by a third and the iteration counts are the steadier measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - CPU before / after
     - Figure shift
     - Runs
   * - trim
     - Run ends 1 ns after the 2 mV null. The 40 mV null is only run, as a second run of the whole
       search, when the 2 mV null saturates.
     - 134 / 108 s (tt sample 2, 20 ps steps)
     - None: the waveform up to the end of the null window is the same to the last digit
     - tt sample 2; the second run checked at tt sample 1 with the fine null forced to saturate
   * - trim
     - Largest step 20 to 200 ps
     - 3227 / 886 s, both changes together
     - Same code in all 20 runs, offset within 0.9 uV
     - Ten mismatch samples each at tt and slow_cold
   * - burst_duty
     - Largest step 5 to 10 ps, ``linearize`` in place of ``.options interp``
     - 1673 / 1013 s (105,000 / 67,000 iterations at tt)
     - Errors the same, duty within 0.09 points, Vce within 1.2 mV, latency within 0.3 ps
     - tt and slow_cold, each at 2.5 V or 2.375 V, at 2.625 V and at 5 mVpp
   * - prbs
     - Largest step 5 to 20 ps, ``linearize`` in place of ``.options interp``
     - 1535 / 716 s
     - Errors the same, swing within 0.03 mV, rise and fall within 0.3 ps, supply current within
       0.001 mA, latency within 1 ps
     - tt and slow_cold, each at 10 and 600 mVpp

``.options interp`` writes a garbled raw file once a step is longer than tstep (values of hundreds of
volts, and the time scale ends early), so the decks now call ``linearize`` after the run. It puts
every vector on the same 5 ps grid by linear interpolation, as interp did, so the post-processing reads
the same samples.

A 20 ps limit in burst_duty halved its time, but it moved the 5 mVpp stretch row's first duty period
by 0.18 points at tt (43.86 to 43.69%) and the largest Vce by 1.9 mV at slow_cold. A run with a 2.5 ps
limit read 43.98%, so that period falls by 0.08 to 0.11 points for each doubling of the step, and the
bench stays at 10 ps. In the trim bench a 500 ps limit gained nothing over 200 ps (31 against 30 s at
tt sample 2). The trim clock stays at the datasheet's 50 MHz.

trimmed_burst runs at 100 ps (under trapezoidal integration when these runs were made, and under gear since the second revision). At 200 ps slow_cold sample 3 read 44.54% at
bit 16 against 44.55%, in 97 instead of 109 s, but the step also decides which runs complete. At
100 ps tt sample 1 stops with "timestep too small" at 380.1 ns, on the same npn13G2 of the extracted
core and at the same moment as slow_cold sample 3 did under gear, and at 200 ps it runs through
(44.41% at bit 16, against 44.39% under gear at 100 ps). A step that decides whether a run survives is
not a setting to trust, so trimmed_burst keeps 100 ps.

Model
-----

The model's first cut settled five times too slowly at 10 mVpp
   At tt the first fit settled to 15% in 1.73 ns at 10 mVpp against 0.35 ns on the extracted core (model
   bench, +391%). The model's holds started the climb 29 mV higher than the transistors', because the
   reset switch puts charge onto each hold as rst falls (a 22 mV step on a 1.17 pF hold), which the
   model left out. With 10 mV between the legs the followers' exponential charging decides the
   settling, so a hold that starts closer to its peak gets there later. The model now couples each hold
   to rst through c_inject, fitted from the step that the hold shows when the dark reset ends (15 fF at
   tt), and the error fell to 4.8%.

A linear vgc scale gave the steering a negative quiet current
   The charging limit at the intermediate amplitudes was first scaled linearly in vgc between the 10
   and 600 mVpp points. XMlim follows the square law, so the scale underestimated the middle, and the
   tanh fit of the steering came out with a quiet current of -13 uA. The limits are now read through the
   square law that passes through the two measured points.

The reset switch was read at 2.3 V on its gate
   The first DC sweep of rst stopped at 2.3 V, short of the 2.5 V that the benches drive, and the fitted
   on-resistance was 170 ohm instead of 112 ohm. The sweep now reaches 2.65 V and r_on is read at the
   corner's vcc.

Long burst runs grew with the square of their length
   A run of 250 bursts took more than ten minutes, against 4 s for 20 bursts, because ngspice searches a
   PWL source from its first point at every step. The long sequences run as chunks of 25 bursts, each
   started one burst early so that its first counted burst follows a real one.

The limits read from the hold's slope no longer described the revised ATC
   On the revised circuit the first model bench run (working tree, tt) fitted 77 uA quiet and 385 uA
   loud and settled in 1.79 and 1.97 ns against 2.04 and 0.61 ns on the transistors (settle_err_pct
   221%). At 10 mVpp the limit no longer binds, so the slope after the quiet reset read the followers'
   own exponential law, and after the loud reset the hold was already near its top inside the slope
   window. The transistors settle a loud burst on the dark limit plus the charge that the follower's
   collector gives up as it saturates. The model now gives each follower a collector node (c_col,
   v_col) fed by the limiter, and the fit takes the limit and c_col by least squares over the samples
   of the first loud bit in which the collector sits 0.1 V under its dark level, and the loud limit
   from the peak current after the loud reset. Row 7 then read 16.5, 12.0 and 19.1% (CI run of fea0143).
   Writing the collector's supply as limit tanh(...) instead made slow_cold 600 mVpp settle 57% early,
   and the first form without the tanh(Vce) roll-off in the follower stopped with "timestep too small"
   at slow_cold.

The planted limiter fault moves the model's gain
   tests/faults/ch_feedback_short.patch draws both Cherry-Hooper feedback resistors a tenth as long.
   The model bench, run at tt on a patched copy with the earlier ch_stage (``signoff sim ... model``),
   fitted a limiter gain of 33.6 dB instead of 55.6 dB and still met row 7 (7.07%), because the
   threshold's settling does not pass through the limiter. The row that catches the fault is
   limiter_gain: on the current ch_stage the patched chain reads 29.9 to 42.9 dB at 625 MHz (at least 46).
