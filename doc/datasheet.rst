ovalo-burst datasheet
=====================

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier with amplitude-adaptive threshold control, a hard
macro in IHP SG13G2 for the upstream receiver of an EPON OLT. It receives the DC-coupled differential
output of a TIA, acquires each burst's decision threshold from the burst's own preamble and drives a CML
output into 100 ohm differential. It gives clean data from the 16th preamble bit of a 10 mVpp burst that
follows a 600 mVpp burst.

Every figure in this datasheet names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. The ATC core, lvl_shift, sub_net, ch_stage and cml_drv are drawn, and
every bench simulates their extracted netlists (C only); trim_dac, pol_sense and bias are hand-written
SPICE with estimated wire loads. A continuous-time Verilog-A
model, fitted to block benches at each corner, carries the records that are too long for transistors.

Operation
---------

Threshold
   Two identical top-peak detectors follow the input legs. Each charges a 1 pF hold capacitor through an
   npn13G2 follower, an npn13G2 cascode and an sg13_hv PMOS that limits the current. The amplitude
   detector compares a two-emitter max follower with a replica of the dark level and steers a 1:8
   mirror into the PMOS gate. In the dark the limit is 0.32 to 0.45 mA, above the followers' own current,
   so they stay out of saturation through the reset. A 600 mVpp burst's p follower meets that limit in
   the first bit, and with the charge of its collector node the threshold settles to within 15% of the
   swing in 0.56 to 0.68 ns. The gate reaches its loud level (about 2 mA) 1.2 to 1.4 ns after the first
   loud bit and returns to quiet about 5 ns into the guard. A 10 mVpp burst settles in 1.9 to 2.1 ns on
   the followers' own exponential law (see Open items). Figures are from the extracted core in the CI run
   named under Performance (atc_settle and the model bench's fit), except the time vgc takes, which comes
   from working-tree runs of atc_settle (design notes, Second revision).
   The p hold follows the top of inp and the n hold the top of inn. For a DC-coupled TIA the top of inn
   is the bottom of inp mirrored, so the difference of the two holds settles to the burst's mid level.

Subtraction
   Each hold is read out by a source follower that matches the level shifter on the signal path. Four
   930 ohm rppd resistors average each level-shifted leg with the other leg's held peak, so

   v(lap) - v(lan) = 1/2 [ (v(inp) - v(inn)) - (v(hold_p) - v(hold_n)) ] + mismatch.

   The followers' Vbe and Vgs cancel between the p and n sides, and only mismatch is left for the trim.

Limiter
   Two Cherry-Hooper stages (3.35 mA each) and a CML driver (8 mA, 100 ohm rppd loads) give at least
   51.8 dB from the input to the output at 625 MHz (la_ac, the CI run named under Performance), so a
   10 mVpp burst overdrives the output several times. Each stage's input pair is cascoded and built from
   twelve Nx=1 units a side, for matching, and the transimpedance pairs from Nx=2 units, which cool
   faster. The heat that the first stage takes up while the guard holds it fully switched after a loud
   burst has gone by the 16th bit of the next burst.
   pol_sense reads the output's sign as a 1.2 V CMOS level for the trim.

Reset
   rst clears both holds to a level 170 to 230 mV below the dark hold, through a 1 mA sink that keeps
   both followers in their current limit while rst is high (schematic core, ``make gate-study``). It
   is high for 5 ns in each guard and falls 0.8 ns before the next burst's first bit. Once rst falls the
   holds climb toward the dark level at their limit, so every nanosecond of dark between the end of rst
   and the burst is climb that the holds waste. Burst timing gives what happens when rst falls earlier.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - inp, inn
     - in
     - common mode vcc - 0.6 V, up to 600 mVpp differential
     - TIA output through 50 ohm per side
   * - outp, outn
     - out
     - CML, common mode about vcc - 0.4 V
     - 100 ohm differential plus 0.2 pF from each output to ground
   * - rst
     - in
     - 2.5 V CMOS, active high
     - clears both holds once per guard, 5 ns long, falling 0.8 ns before the first bit
   * - ibias
     - in
     - 100 uA into the pin, pin at about 1.0 V
     - sets every tail current
   * - t4 to t0, thalf
     - in
     - 1.2 V CMOS
     - trim code, and the half-LSB step used during the search
   * - pol
     - out
     - 1.2 V CMOS
     - 1 when v(outp) > v(outn)
   * - vcc, vdd_dig, vee
     - supply
     - 2.375 to 2.625 V, 1.08 to 1.32 V, 0 V
     - analog, trim logic, ground

The trim search (sar_trim) has its own pins on vdd_dig.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - clk
     - in
     - trim clock from the tester, 50 MHz
   * - reset
     - in
     - asynchronous, active high; the code goes to 10000 (zero) at once
   * - trim_start
     - in
     - a rising edge starts a search
   * - votes[5:0]
     - in
     - pol samples per bit; the decision is their majority (1 in simulation, 63 on the tester)
   * - code[4:0], thalf
     - out
     - to t4 to t0 and thalf
   * - done
     - out
     - high from the end of a search until the next one starts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vcc
     - 2.375 to 2.625 V
   * - vdd_dig
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Bit rate
     - 1.25 Gb/s
   * - Input amplitude
     - 10 to 600 mVpp differential at 10 dB extinction ratio
   * - Input edges
     - 150 ps from 10 to 90%
   * - Guard between bursts
     - 25.6 ns, holding the 5 ns reset

Burst timing
------------

A burst starts with a 1010 preamble and follows a 25.6 ns guard in which the input is dark. rst is high
for 5 ns in each guard and falls 0.8 ns before the burst's first bit, and every row is judged at that
timing. The threshold is then within 15% of the swing 8 ns after the first bit, and the data are clean
from the 16th bit.

Once rst falls, both holds climb toward the dark level on the followers' own current, so the time from the
fall of rst to the first bit decides how far the threshold still has to travel when the burst starts.
Every nanosecond of dark between rst and the burst is climb that a quiet burst must make up. On this
circuit row 4 fails at tt when rst falls 3.2 ns before the first bit. The threshold of a 10 mVpp burst
after a 600 mVpp burst is then 16.0% of the swing off 8 ns after the first bit (16.3% read from the held
difference) and comes within 15% only after 8.7 ns, and a 600 mVpp burst takes 2.05 ns against the
0.8 ns of project row settle_loud. Row 1 still holds there, with no bit error and 51.1 to 53.3% duty
from bit 16. These figures come from the 3.2 ns setting of ``make rst-window`` run alone at tt (atc_settle and
burst_duty, extracted ATC core and signal path, the circuit of commit 9b84ec5), outside CI. No other
early fall of rst has been run on this circuit.

``make rst-window`` moves the fall from 0 to 4.8 ns before the first bit with rst high for 5 ns, and
the length from 2.5 to 10 ns with the fall 0.8 ns before, at tt, slow_cold and fast_hot. The table below
is from its run on the first release's ATC (extracted ATC core, the other blocks schematic;
doc/rst_window.csv), and has not been rerun on the second revision, which fails at 3.2 ns where the
first release passed. Each value is the worst over the three corners, and no run gave a bit error.

.. list-table::
   :header-rows: 1

   * - rst falls before the first bit
     - 0 ns
     - 0.8 ns
     - 1.6 ns
     - 3.2 ns
     - 4.8 ns
   * - Threshold error at 8 ns, 10 mVpp (at most 15%)
     - 2.0%
     - 2.1%
     - 6.0%
     - 13.8%
     - 19.5%
   * - Threshold error at 8 ns, 600 mVpp (at most 15%)
     - 2.3%
     - 4.3%
     - 7.0%
     - 10.0%
     - 11.8%
   * - Duty cycle from bit 16, 10 mVpp after 600 mVpp (45 to 55%)
     - 49.8 to 50.3%
     - 49.1 to 50.3%
     - 50.2 to 50.9%
     - 50.5 to 52.7%
     - 50.7 to 54.2%

On the first release's ATC row 4 failed at 4.8 ns. With the fall 0.8 ns before, rows 1 and 4 held for
every length tested: at 2.5 ns the 10 mVpp error at 8 ns was at most 4.2% and the duty cycle 49.3 to
50.5%, and at 10 ns 2.4% and 49.3 to 50.3%. A late threshold sits low and lengthens the ones, so the duty
cycle rises as row 4 loses its margin. When rst fell at the first bit, the n hold's charging followers
reached a Vce of 1.53 V at slow_cold and 2.375 V, and that setting was not run at 2.625 V, where row
npn_vce is judged.

Performance
-----------

The table is from ``bash .ci/run`` in a clean clone of commit 9162db5 (2026-12-21), which took 39 minutes
(``make datasheet-plots`` writes it from that run). Every configuration ended SIGNOFF PASS except
burst_la, which failed only on rows that signoff/pending lists. The ATC core, lvl_shift, sub_net,
ch_stage and cml_drv are simulated from their extracted layouts and trim_dac, pol_sense and bias from
their schematics, and row model_settling compares the Verilog-A model with them. Each cell is the value nearest its limit over the run's
amplitudes, supplies, preamble periods and mismatch samples at that corner. A row with one corner runs
there alone, the logic rows run once, and supply_current is the specification's figure at 2.5 V and the
typical corner.

.. include:: signoff_table.rst

Every row is met except settle_quiet, a project row (see Open items). The trimmed bursts run through at
every corner: at slow_cold the three samples end on codes 22, 14 and 12 and at fast_hot on codes 25, 13
and 9, with no bit error and 48.2 to 53.3% from bit 16. The drawn core's own configuration meets row 4 on
the extracted core and its extracted loads at every corner (4.3 to 5.8%).

.. image:: plots/burst_duty_tt.png
   :alt: The quiet burst after the loud one at tt: input, lap - lan and output

The plot is drawn by ``python3 -m burstla.plot`` from the burst_duty run at tt of the clean-clone CI run
of fea0143 (extracted core, schematic signal path); it was not redrawn from the run named above. The grey line marks the quiet burst's first bit and the red line its 16th.

Trim logic
----------

sar_trim goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) by one script,
flow/run.py, at the 50 MHz trim clock, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners and a 5% derate on every cell and net delay (bench logic_flow, the CI run named above). It has 199
cells after synthesis, 30 of them flip-flops, and routes on a 107 um square with no routing, antenna,
electrical or DRC violation. The kit's density rules (15 findings) are left to the chip's fill, because
the flow has no Activ or GatPoly fill for a block this small, and the script prints them apart.

.. list-table::
   :header-rows: 1

   * - Check
     - slow
     - fast
   * - Worst setup slack
     - 3.72 ns
     - 3.89 ns
   * - Worst hold slack
     - 0.34 ns
     - 0.11 ns

The setup figure is the 4 ns bound on the asynchronous pol input into its synchroniser. The clocked
paths keep 13.3 ns. The self-checking bench (bench logic_bench, Icarus) ran 962 searches over offsets of
-24 to +24 mV with no failed check and no unknown output after reset, and with 63 votes and 0.32 mVrms
of noise none of the 473 in-range searches left more than 1 mV.

Model
-----

model/burst_la.va is a continuous-time Verilog-A model of the ATC and the limiter, compiled by OpenVAF
(``make model``). It has no event or delay operators, only ddt, exp, tanh and smooth limits. Each hold
obeys

   C dv(hold)/dt = I(v(in) - v(hold)) - I_sink + (vrst - v(hold)) g(rst) + C_inj d(rst)/dt

where the follower's current I rises as 1 uA exp((v(in) - v(hold) - Vbe1) / nVt) and falls off as
tanh(Vce / nVt) when its collector nears the hold. Each follower's collector is a node of its own, with the
capacitance c_col of the cascode's emitter. The limiter feeds it up to the charging limit once it leaves
its dark level v_col, so a follower that draws more pulls its collector down and takes the rest from
c_col, as the transistors do in a loud burst's first bit. g(rst) is the reset switch's conductance (1/r_on
when rst is high, turning off around rst_on), vrst sits reset_drop below the input common mode, and C_inj
stands for the charge that the switch puts on the hold as rst falls. The amplitude detector rectifies the
input as Vt ln cosh(d / 2Vt), averages it with one time constant for a rising and another for a falling
amplitude, and steers the charging limit between i_quiet and i_loud along a tanh of the average. The
limiter is a gain on the input less the threshold v(hold_p) - v(hold_n), a tanh limit and two equal poles.

The model bench (bench model, every corner) fits every parameter from three decks in benches/model,
run on the transistor netlists at that corner. hold.sp pulls a DC current from the p hold (the
follower's Vbe against current), drives a current pulse into it and watches the droop after it (hold
capacitance and sink), and sweeps rst at DC (the switch). acquire.sp runs 1010 preambles at 10, 600, 0,
25, 50, 100 and 200 mVpp with resets inside them (the steering
from vgc, the quiet limit and c_col by a least-squares fit over the limited samples of the first loud bit,
the loud limit from the peak current after the loud reset, the reset level and the injection step). limiter.sp runs the whole signal path at AC and, with
the holds in reset, at DC (gain at 625 MHz, bandwidth and limiting level). The bench then runs the model
and the transistor atc_settle on the same sequence at 10 and 600 mVpp and compares the time after the
first bit at which the threshold error enters the 15% band for good, read from the held difference on
both. The table and the plot below are from the model bench of the CI run named under Performance.

.. include:: model_parameters.rst

.. image:: plots/threshold_settling_tt.png
   :alt: Threshold error against time at 10 and 600 mVpp, extracted core and model

.. list-table:: Settling to 15% of the swing after the first bit
   :header-rows: 1

   * - Corner
     - 10 mVpp, model / extracted core
     - 600 mVpp, model / extracted core
     - Worst difference (row 7, at most 25%)
   * - tt
     - 1.924 / 2.013 ns
     - 0.516 / 0.620 ns
     - 16.8%
   * - slow_cold
     - 1.902 / 1.924 ns
     - 0.487 / 0.555 ns
     - 12.3%
   * - fast_hot
     - 1.937 / 2.084 ns
     - 0.549 / 0.681 ns
     - 19.4%

The model settles faster than the transistors at 600 mVpp at every corner, because its loud limit is the
peak current read after the loud reset, an upper figure for the loud limit that vgc reaches only 1.2 to
1.4 ns after the first bit.

Acquisition sweep
   ``make model-records`` fits the model at each corner through the model bench and runs it over 12
   amplitudes from 10 to 600 mVpp, each after a burst at 10 and at 600 mVpp, and reads the largest
   threshold error over the preamble periods that start 4, 8 and 12.8 ns after the first bit
   (doc/model_sweep.csv). The extracted core's points come from the transistor runs of the same model
   bench. The recorded tables were made by ``make model-records`` in the working tree of the second
   revision, which fits the model again at each corner (settle_err_pct 16.6, 12.2 and 19.1% at tt,
   slow_cold and fast_hot in that fit).

.. image:: plots/acquisition_sweep.png
   :alt: Largest threshold error against amplitude at 4, 8 and 12.8 ns, model and extracted core

At every corner the model's largest error stays within 9.2% at 4 ns, 5.8% at 8 ns and 3.7% at 12.8 ns
over the whole range, and the burst before (10 or 600 mVpp) moves it by at most 0.02 points, because the
reset clears it. The extracted core reads 6.2 to 9.2% at 4 ns, 4.4 to 6.4% at 8 ns and 3.1 to 4.7% at
12.8 ns at 10 and 600 mVpp. The quiet bursts are the slow ones now, as the followers climb on their own
exponential law after the reset. The model has no offset between the two holds, which the extracted core
has from its layout, so it reads a little lower than the core.

Long burst sequences
   The same target runs 1,000 bursts at each corner, their amplitudes drawn log-uniform between 10 and
   600 mVpp with a fixed seed, each burst a 32-bit 1010 preamble and 32 bits of PRBS7 after a 25.6 ns
   guard with its 5 ns reset (doc/model_bursts.csv). It counts the bursts whose output, sampled at the
   bit centres from bit 16, carries an error, and the largest threshold error over the period from
   bit 16.

.. list-table:: 1,000 bursts at each corner, model
   :header-rows: 1

   * - Corner
     - Bursts with a bit error from bit 16
     - Largest threshold error over the period from bit 16
     - That burst, and the one before it
   * - tt
     - 0
     - -3.6%
     - 11 mVpp after 513 mVpp
   * - slow_cold
     - 0
     - -3.5%
     - 12 mVpp after 584 mVpp
   * - fast_hot
     - 0
     - -3.7%
     - 11 mVpp after 513 mVpp

No burst carried an error, and the threshold error at bit 16 stayed within 3.7% of the swing. The worst
bursts are the quietest, whatever came before them.

Layout
------

The ATC core and the signal path from lvl_shift to cml_drv are drawn, each by its own gdstk script in
layout/, from the kit's npn13G2 cells and its MOS, npn, rppd and cap_cmim PCells. ``make layout`` draws
them and makes the pictures from the GDS. DRC, LVS and extraction (capacitance only) are signoff's own, in
each block's configuration of kind analog in the run named under Performance, and every bench simulates
the extracted netlists. signoff's DRC runs no antenna rules, and density rules only on cells marked for
them. trim_dac, pol_sense and bias are still schematic, with estimated wire loads, and the wires between
blocks are estimates in spice/burst_la.spice until the blocks are assembled into one macro.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Devices of the schematic
   * - atc_core
     - 116.4 x 204.3
     - 23,306
     - 61
   * - lvl_shift
     - 127.4 x 54.9
     - 6,994
     - 39
   * - sub_net
     - 26.8 x 17.1
     - 458
     - 4
   * - ch_stage
     - 96.0 x 96.0
     - 9,216
     - 53
   * - cml_drv
     - 182.6 x 34.6
     - 6,318
     - 6

.. image:: plots/atc_core_layout.png
   :alt: Layout of the ATC core

In the core the eight 0.25 pF hold units of the two detectors sit in one common-centroid array (ABBA over
BAAB) with a shorted dummy at each end of both rows, over a vee plate on Metal5. The charging followers
sit p n n p p n n p between the two detectors' cascodes, with an npn dummy at each end. The readout
followers are split into halves p n n p with a shorted dummy at each end, and the two source mirrors are
split and interleaved the same way. In amp_det the max followers sit between eight replica units, with a
collector-drop unit at each end.

.. image:: plots/lvl_shift_layout.png
   :alt: Layout of lvl_shift

lvl_shift is mirrored about its centre, the p leg on the left. Its sixteen follower units sit
D n p p n p n n p n p p n p n n p D, which is common-centroid for both legs, and the two lv PMOS followers sit side by
side in one orientation, each in its own well. lsp and lsn leave at the top edge, 9.2 um apart.

.. image:: plots/sub_net_layout.png
   :alt: Layout of sub_net

sub_net draws each resistor as two w=1u halves in parallel, in one row ABCD DCBA between shorted dummies.
The four input tracks (below) and the two output tracks (above) run the whole row, so every net sees the
same wire, and each input track lies next to the other input of its own output.

.. image:: plots/ch_stage_layout.png
   :alt: Layout of ch_stage

ch_stage is mirrored about its centre. The 12 + 12 Nx=1 input units sit in two rows of fourteen,
checkerboard (D A B A B A B A B A B A B D over D B A B A B A B A B A B A D), and the 4 + 4 Nx=2
transimpedance units in two rows A B A B over
B A B A. Each differential pair of nets runs on equal Metal3 tracks with mirrored risers, and each cascode
collector reaches its 31 um bypass capacitor by a via stack.

.. image:: plots/cml_drv_layout.png
   :alt: Layout of cml_drv

cml_drv draws each Nx=10 transistor as two Nx=5 units, A B B A, under the two 100 ohm loads, with the
8 mA tail in four quarters, two on each side of the pair. The outputs rise to their pins on wide Metal4
and Metal5 with 412 Via3 and 112 Via4 cuts, and carry 30 and 33 fF of wiring.

Trim
----

The residual offset of the threshold and the limiter is trimmed once, on the tester, by a 5-bit current
DAC at the limiter input, and code 10000 is zero. One code shifts the threshold of a 625 MHz sine at the
input by 1.37 to 1.53 mV over the corners (bench dac_step, which reads the same sine null as the trim
residual), against the 1.5 mV that the specification names. A DC scale reads about 13% less, because the
npn13G2 self-heating in the limiting stages acts on a static offset and not on the balanced point that
.ac linearises, so the DAC is sized on the sine null.

The search runs with the ATC active, so it cancels the offset of the threshold path as the part will
use it. The offset after trim holds at the supply and temperature at which the search ran, and a code
found at 27 C leaves more than 1 mV at -40 or 85 C on some parts. We held each of bench trim's ten tt
samples at its own code and moved only the temperature (tt models, 2.5 V). Read by the same sine null,
four samples then left more than 1 mV at -40 C and five at 85 C, at most 1.98 and 1.75 mV. At the
slow_cold and fast_hot corners, which move the process and the supply as well, the same codes left at
most 2.54 and 2.66 mV. These runs used the trim decks of the clean-clone CI run of commit 7158973
(extracted ATC core and signal path) with the code pins driven, outside CI, and at 27 C they gave the
bench's own figures within 0.02 mV. The tester procedure is:

1. Power the part at its operating supply and temperature. Hold rst low, and short the two inputs
   together through the TIA's output impedance (50 ohm per side) at the dark level, so that both holds
   sit at the dark peak and the ATC is settled. The trim bench starts from the DC operating point and
   releases reset 25 ns later, so it does not show how long a part needs after power-up.
2. Assert reset (the code goes to 10000 and done to 0), set votes[5:0] to 63, start the 50 MHz trim
   clock and release reset.
3. Pulse trim_start high for one clock period. The search sets thalf, tries the five bits from the MSB
   down and keeps each bit while the majority of pol samples says the output is still low. Each bit
   takes 2 + votes clock periods, 2 for the pol synchroniser and one for each vote.
4. done rises exactly 5 x (2 + votes) clock periods after the search starts: 325 periods, 6.5 us, with
   63 votes (the logic bench checks this count for 1 and 63 votes). thalf falls with it.
5. Read back code[4:0]. It is the trim code, which the tester stores in the part's trim register or
   leaves applied. A search that ends on 00000 or 11111 marks a part whose offset lies outside the
   DAC's range.

.. list-table:: Trim timing
   :header-rows: 1

   * - Step
     - Clock periods at 50 MHz
     - Time with 63 votes
   * - Reset to trim_start
     - at least 1
     - 20 ns
   * - Each bit
     - 2 + votes
     - 1.3 us
   * - trim_start to done
     - 5 x (2 + votes)
     - 6.5 us

thalf takes half an LSB off the correction during the search, so the kept code rounds rather than
truncates, and the residual is at most half an LSB plus the DAC's nonlinearity. With 63 votes the search
stands 0.32 mVrms of input noise: in the logic bench's noisy pass no in-range search left more than 1 mV.
In CI the search runs on transistors through d_cosim with one vote, because the simulated circuit is
silent (bench trim, 10 fixed-seed samples at each corner).

.. image:: plots/trim_residual.png
   :alt: Offset after trim for each mismatch sample at each corner

After the search the offset at the input is at most 0.82, 0.75 and 0.70 mV at tt, slow_cold and
fast_hot over the ten samples of each (bench trim, the CI run named above, row trim_residual). It is
read as the null of a 2 mV-peak 625 MHz sine about the dark level with rst low, which is the offset under
the search's own conditions. A sine at a burst's level reads more, because the ATC's threshold error
(row 4) adds to it.

Offset before trim
   Over 40 fixed-seed mismatch samples at tt (bench offset_dc, DC runs, the CI run named above) the offset
   that the trim must cancel has a mean of +0.22 codes and a sigma of 2.96 codes, which is +0.3 mV and
   4.4 mV at the input at 1.5 mV a code. Its 3-sigma spread is -8.7 to +9.1 codes from code 10000, inside
   the 15 codes of row offset_range and the DAC's 16 codes each way. It was -13.2 to +15.9 codes before
   lvl_shift's followers and ch_stage's input pair were split into twice as many npn13G2 instances
   (design notes, Signal path layout). The bench finds the offset as the differential
   current at lap/lan that nulls the output, and counts it in codes by the null current of code 10001.

.. image:: plots/offset_before_trim.png
   :alt: Histogram of the offset before trim over 40 DC runs at tt

Open items
----------

signoff/pending lists what is not met, with its best figure, and what is not built yet. A 10 mVpp
burst's threshold settles in 1.9 to 2.1 ns against the project's 1.1 ns (row settle_quiet), because the
charging followers now carry their own current through the reset and the dark; the design notes (Second
revision) show that this row and the followers' junction row cannot both hold with this reset timing.
The gate study's shortfall is listed there too. The loss-of-signal detector is not built yet, and
trim_dac, pol_sense and bias are not drawn, so there is no assembled macro with its views yet.
