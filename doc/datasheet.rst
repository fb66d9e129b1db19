ovalo-burst datasheet
=====================

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier with amplitude-adaptive threshold control, a hard
macro in IHP SG13G2 for the upstream receiver of an EPON OLT. It receives the DC-coupled differential
output of a TIA, acquires each burst's decision threshold from the burst's own preamble and drives a CML
output into 100 ohm differential. It gives clean data from the 16th preamble bit of a 10 mVpp burst that
follows a 600 mVpp burst.

Every figure in this datasheet comes from schematic simulations (hand-written SPICE with estimated wire
loads) of the first cut, run by ``signoff run signoff/burst_la.toml`` unless another run is named. No
block is drawn yet, and the Verilog-A model is not written yet.

Operation
---------

Threshold
   Two identical top-peak detectors follow the input legs. Each charges a 1 pF hold capacitor through an
   npn13G2 follower whose collector current is limited by an sg13_hv PMOS. The amplitude detector (a
   two-emitter max follower with a 1 ns average, against a replica of the dark level) sets that limit
   from about 0.45 mA for a quiet burst to about 0.93 mA for a loud one (DC operating points of the
   ATC core at the three corners, schematic, from its sizing runs). A loud burst therefore charges
   its holds within a nanosecond, while a quiet one charges them without overshoot. The p hold follows the
   top of inp and the n hold the top of inn. For a DC-coupled TIA the top of inn is the bottom of inp
   mirrored, so the difference of the two holds settles to the burst's mid level.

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
   rst clears both holds to a level 90 to 130 mV below the dark hold (the ATC core's sizing runs,
   schematic, before the followers were split into units, which made the reset about 36 mV deeper). It must be high for 5 ns in each
   guard and must fall 0.8 ns before the next burst's first bit, because every nanosecond of dark between
   the end of rst and the burst is climb that the holds waste.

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

From ``signoff run signoff/burst_la.toml`` of 2026-12-19 on commit 7a4b1da, schematic. Each value is the
worst over the run's amplitudes, supplies and mismatch samples at that corner.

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
     - 48.4 to 50.2%
     - 48.1 to 50.1%
     - 48.6 to 50.4%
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
     - 27 / 29
     - 21 / 22
     - 39 / 43
   * - Threshold error 8 ns after burst start, 10 and 600 mVpp
     - at most 15%
     - 6.4%
     - 5.4%
     - 8.1%
   * - Offset after trim, 10 mismatch samples
     - at most 1 mV
     - 0.61
     - 0.81
     - 0.77
   * - Supply current at 2.5 V
     - at most 31 mA
     - 19.6
     -
     -
   * - Largest npn13G2 Vce, vcc at 2.625 V
     - at most 1.5 V
     - 1.34
     - 1.43
     - 1.26
   * - Gain from input to output at 625 MHz
     - at least 46 dB
     - 55.2
     - 62.1
     - 49.0
   * - Cherry-Hooper peaking
     - at most 1 dB
     - 0.54
     - 0.61
     - 0.49
   * - Duty cycle from bit 16 at 5 mVpp (stretch)
     - 45 to 55%
     - 45.7 to 50.3%
     - 45.1 to 50.1%
     - 46.1 to 50.5%
   * - Input noise to 1 GHz, estimated from .noise (stretch)
     - at most 500 uVrms
     - 364
     - 335
     - 382

Trim
----

The residual offset of the threshold and the limiter is trimmed once, on the tester, by a 5-bit current
DAC at the limiter input, and code 10000 is zero. One code moves v(lap) - v(lan) by about 0.58 mV. Referred
to the input it is 0.95 to 1.01 mV at tt over the 40 samples of offset_dc, which compares the code's DC
effect with the input's gain at 625 MHz, against the 1.5 mV that the specification names. An earlier
build's trim bench read 1.47 mV from the sine null. The two readings differ by the limiter's lower gain at
DC, where the npn13G2 self-heating acts, and the step is listed as open in signoff/pending. The procedure
is:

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
   Over 40 fixed-seed mismatch samples at tt (bench offset_dc, DC runs, same sign-off run), the offset that
   the trim must cancel has a mean of +0.70 mV and a sigma of 4.27 mV referred to the input, with the worst
   sample at +10.9 mV. In trim codes the 3-sigma spread is -12.4 to +13.8 codes from code 10000, inside the
   DAC's 16 codes each way. The bench finds the offset as the differential current at lap/lan that nulls
   the output, and refers it to the input with the output's response to that current at DC and to the
   input at 625 MHz.

Open items
----------

The rows that are not met, and the parts not built yet, are listed in signoff/pending with their best
figures or reasons. The main ones are the Verilog-A model, the ATC core's layout (row 4 is on the schematic
until then) and the trim logic's OpenROAD flow.

.. image:: plots/burst_duty_tt.png
   :alt: The quiet burst after the loud one at tt: input, lap - lan and output

The plot is from ``make main`` (burst_duty at tt, schematic) on the commit named in its title. The grey
line marks the quiet burst's first bit and the red line its 16th.
