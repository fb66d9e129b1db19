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
   from about 0.45 mA for a quiet burst to about 0.93 mA for a loud one. A loud burst therefore charges
   its holds within a nanosecond, while a quiet one charges them without overshoot. The p hold follows the
   top of inp and the n hold the top of inn. For a DC-coupled TIA the top of inn is the bottom of inp
   mirrored, so the difference of the two holds settles to the burst's mid level.

Subtraction
   Each hold is read out by a source follower that matches the level shifter on the signal path. Four
   1 kohm rppd resistors average each level-shifted leg with the other leg's held peak, so

   v(lap) - v(lan) = 1/2 [ (v(inp) - v(inn)) - (v(hold_p) - v(hold_n)) ] + mismatch.

   The followers' Vbe and Vgs cancel between the p and n sides, and only mismatch is left for the trim.

Limiter
   Two Cherry-Hooper stages (3 mA each) and a CML driver (8 mA, 100 ohm rppd loads) give at least 48.9 dB
   from the input to the output at 625 MHz, so a 10 mVpp burst overdrives the output several times.
   pol_sense reads the output's sign as a 1.2 V CMOS level for the trim.

Reset
   rst clears both holds to a level about 0.1 V below the dark hold. It must be high for 5 ns in each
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

PERFORMANCE_TABLE

Trim
----

The residual offset of the threshold and the limiter is trimmed once, on the tester, by a 5-bit current
DAC at the limiter input. One code is 1.47 mV referred to the input at tt (1.37 to 1.59 mV over the
corners, measured by the sine null in the trim bench), and code 10000 is zero. The procedure is:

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
   OFFSET_BEFORE_TRIM

Open items
----------

The rows that are not met, and the parts not built yet, are listed in signoff/pending with their best
figures or reasons. The main ones are the trim range (some mismatch samples carry more offset than the
DAC can take), the Verilog-A model, the ATC core's layout and the trim logic's OpenROAD flow.

.. image:: plots/burst_duty_tt.png
   :alt: The quiet burst after the loud one at tt: input, lap - lan and output
