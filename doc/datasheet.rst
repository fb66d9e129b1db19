ovalo-burst datasheet
=====================

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier with amplitude-adaptive threshold control, a hard
macro in IHP SG13G2 for the upstream receiver of an EPON OLT. It receives the DC-coupled differential
output of a TIA, acquires each burst's decision threshold from the burst's own preamble and drives a CML
output into 100 ohm differential. It gives clean data from the 16th preamble bit of a 10 mVpp burst that
follows a 600 mVpp burst.

Every figure in this datasheet names the run that made it. The ATC core is drawn and every bench
simulates its extracted netlist (C only); the other blocks are hand-written SPICE with estimated wire
loads. The Verilog-A model is not written yet.

Operation
---------

Threshold
   Two identical top-peak detectors follow the input legs. Each charges a 1 pF hold capacitor through an
   npn13G2 follower whose collector current is limited by an sg13_hv PMOS. The amplitude detector (a
   two-emitter max follower with a 0.7 ns average, against a replica of the dark level) sets that limit
   from 0.15 to 0.21 mA for a quiet burst to 0.50 to 0.53 mA for a loud one over the three corners
   (schematic core, ``make gate-study``). A loud burst therefore charges its holds within a nanosecond,
   while a quiet one climbs from a deep reset at its current limit and reaches its level with no
   overshoot. The p hold follows the top of inp and the n hold the top of inn. For a DC-coupled TIA the
   top of inn is the bottom of inp mirrored, so the difference of the two holds settles to the burst's
   mid level.

Subtraction
   Each hold is read out by a source follower that matches the level shifter on the signal path. Four
   1 kohm rppd resistors average each level-shifted leg with the other leg's held peak, so

   v(lap) - v(lan) = 1/2 [ (v(inp) - v(inn)) - (v(hold_p) - v(hold_n)) ] + mismatch.

   The followers' Vbe and Vgs cancel between the p and n sides, and only mismatch is left for the trim.

Limiter
   Two Cherry-Hooper stages (3 mA each) and a CML driver (8 mA, 100 ohm rppd loads) give at least 49.0 dB
   from the input to the output at 625 MHz, so a 10 mVpp burst overdrives the output several times.
   pol_sense reads the output's sign as a 1.2 V CMOS level for the trim.

Reset
   rst clears both holds to a level 170 to 230 mV below the dark hold, through a 1 mA sink that keeps
   both followers in their current limit while rst is high (schematic core, ``make gate-study``). It
   must be high for 5 ns in each guard and must fall 0.8 ns before the next burst's first bit, because
   every nanosecond of dark between the end of rst and the burst is climb that the holds waste.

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
     - clears both holds, 5 ns once per guard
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

Performance
-----------

From ``bash .ci/run`` in a clean clone of commit 15ccabb (2026-12-20). The ATC core is simulated from
its extracted layout and the other blocks from their schematics. Each value is the worst over the run's
amplitudes, supplies and mismatch samples at that corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Bit errors from bit 16, 10 mVpp after 600 mVpp
     - 0
     - 0
     - 0
     - 0
   * - Duty cycle from bit 16, 10 mVpp after 600 mVpp
     - 45 to 55%
     - 47.1 to 50.0%
     - 46.7 to 49.9%
     - 47.6 to 50.1%
   * - Errors over 127-bit PRBS7, 10 and 600 mVpp
     - 0
     - 0
     - 0
     - 0
   * - Output swing
     - at least 400 mVppd
     - 529
     - 520
     - 529
   * - 20-80% rise / fall
     - at most 130 ps
     - 28 / 30
     - 21 / 22
     - 39 / 43
   * - Threshold error 8 ns after burst start, 10 and 600 mVpp, extracted core
     - at most 15%
     - 2.6%
     - 1.9%
     - 4.4%
   * - Offset after trim, 10 mismatch samples
     - at most 1 mV
     - 0.80
     - 0.82
     - 0.63
   * - Supply current at 2.5 V
     - at most 31 mA
     - 20.4
     -
     -
   * - Largest npn13G2 Vce, vcc at 2.625 V
     - at most 1.5 V
     - 1.39
     - 1.48
     - 1.32
   * - Gain from input to output at 625 MHz
     - at least 46 dB
     - 55.1
     - 61.9
     - 48.9
   * - Cherry-Hooper peaking
     - at most 1 dB
     - 0.54
     - 0.61
     - 0.49
   * - Trim DAC step at the input, 625 MHz sine null
     - 1.35 to 1.65 mV
     - 1.50
     - 1.62
     - 1.39
   * - Duty cycle from bit 16 after the circuit's own trim (5, 3, 3 samples)
     - 45 to 55%
     - 44.4% (1 of 5 below)
     - 47.4% (1 of 3 runs stopped)
     - 45.2%
   * - Duty cycle from bit 16 at 5 mVpp (stretch)
     - 45 to 55%
     - 43.9%
     - 43.0%
     - 44.3%
   * - Input noise to 1 GHz, estimated from .noise (stretch)
     - at most 500 uVrms
     - 363
     - 334
     - 381

The quiet burst's duty cycle is lowest in the first period after bit 16 and reaches 50% about 24
periods later, because the limiter recovers slowly from the loud burst. That leaves little margin for
the trim residual, and one of the eleven trimmed samples falls below 45% (signoff/pending).

ATC core layout
---------------

.. image:: plots/atc_core_layout.png
   :alt: Layout of the ATC core

The core covers 110.7 x 154.0 um (16,725 um2) and holds 56 devices of the schematic. The eight 0.25 pF
hold units of the two detectors sit in one common-centroid array (ABBA over BAAB) with a shorted dummy
at each end of both rows, over a vee plate on Metal5. The charging followers' units alternate between
the detectors, and each detector's matched pairs (readout source and its mirror, readout follower, hold
bias sink) sit side by side in one orientation. hold_p and hold_n carry 77 and 79 fF of wiring, with at
most 2.6 fF to the inputs. The plot is made from the GDS by ``make layout``; DRC, LVS and extraction are
signoff's own, in the run named above.

Trim
----

The residual offset of the threshold and the limiter is trimmed once, on the tester, by a 5-bit current
DAC at the limiter input, and code 10000 is zero. One code shifts the threshold of a 625 MHz sine at the
input by 1.39 to 1.62 mV over the corners (bench dac_step, which reads the same sine null as the trim
residual), against the 1.5 mV that the specification names. A DC scale reads about 13% less, because the
npn13G2 self-heating in the limiting stages acts on a static offset and not on the balanced point that
.ac linearises, so the DAC is sized on the sine null. The procedure is:

1. Power the part, hold rst low and leave both inputs at the dark level through the TIA's output
   impedance, so that the ATC is active and settled.
2. Assert reset, set votes to 63, start the 50 MHz trim clock and release reset.
3. Pulse trim_start. The search sets thalf, tries the five bits from the MSB down and keeps each bit
   while the majority of pol samples says the output is still low. It clears thalf at the end and
   raises done after about 5 x (2 + votes) clock periods (6.5 us with 63 votes).
4. Read code[4:0] and store it in the part's trim register, or keep the search's output applied.

thalf takes half an LSB off the correction during the search, so the kept code rounds rather than
truncates, and the residual is at most half an LSB plus the DAC's nonlinearity. With 63 votes the search
stands 0.32 mVrms of input noise: in the logic bench's noisy pass no in-range search left more than 1 mV.

Offset before trim
   Over 40 fixed-seed mismatch samples at tt (bench offset_dc, DC runs, the CI run named above), 38 gave
   a figure: the offset that the trim must cancel has a mean of -0.53 codes and a sigma of 3.67 codes,
   which is -0.8 mV and 5.5 mV at 1.5 mV a code, and the 3-sigma spread is -11.6 to +10.5 codes from
   code 10000, inside the DAC's 16 codes each way. In samples 17 and 38 the DC sweep stopped on the
   charging follower's self-heating model, and they stand in signoff/pending. The bench finds the offset
   as the differential current at lap/lan that nulls the output, and counts it in codes by the null
   current of code 10001.

Open items
----------

The rows that are not met, and the parts not built yet, are listed in signoff/pending with their best
figures or reasons. The main ones are the Verilog-A model, the trim logic's OpenROAD flow, the rst
window and the limiter's slow recovery after a loud burst.

.. image:: plots/burst_duty_tt.png
   :alt: The quiet burst after the loud one at tt: input, lap - lan and output

The plot is from ``make main`` (burst_duty at tt, schematic) on the commit named in its title. The grey
line marks the quiet burst's first bit and the red line its 16th.
