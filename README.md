# ovalo-burst

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier for the upstream receiver of an EPON optical
line terminal, built as a hard macro in IHP SG13G2. It takes the DC-coupled differential output of a TIA,
finds each burst's decision threshold within a few bits and drives a CML output. The threshold comes from
two identical top-peak detectors, one on each input leg, whose charging current follows the burst's
amplitude: an amplitude detector drives an sg13_hv PMOS in series with each charging follower, so a loud
burst charges the hold capacitors fast and a quiet one charges them without overshoot. The difference of the
held peaks is the burst's offset, and it is taken off at the limiter input, so the followers' Vbe cancels
and only mismatch is left. A 5-bit current DAC at the limiter input trims that, under a small
successive-approximation search in SystemVerilog.

```
 TIA   inp --50R--+------------------------------+
 model inn --50R--|--+                           |
                  |  |   atc_core                |
                  |  +-> amp_det --vgc,vrst--+   |
                  +----> pk_det (p) --pkp----|---|--+
                  |  +-> pk_det (n) --pkn----+   |  |
                  v  v                           v  v
               lvl_shift --lsp,lsn--> sub_net --lap,lan--> ch_stage --> ch_stage --> cml_drv --> outp, outn
                                                  ^                                      |
                                   t[4:0], thalf -> trim_dac                         pol_sense --> pol
                                                  ^                                      |
                                                  +------------ sar_trim <---------------+
```

The main figure is clean data from the 16th preamble bit of a 10 mVpp burst that follows a 600 mVpp burst.
The datasheet (doc/datasheet.rst) describes the blocks, pins, burst timing and trim procedure, and
doc/design_review.rst and doc/design_notes.rst keep the review cases and the design failures met so far.

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire loads; no block is drawn
yet), simulated at tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, wcs passives and HBT) and fast_hot
(ff, 2.625 V, 85 C, bcs). What is not met or not built yet is listed in signoff/pending.

The run is `signoff run signoff/burst_la.toml` of 2026-12-19 on commit 7a4b1da (the sign-off verdict was
SIGNOFF OPEN: every failing item is on the pending list). Each cell gives the worst value over the run's
amplitudes, supplies and samples at that corner.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Main function: bit errors from bit 16 of 10 mVpp after 600 mVpp | 0 | 0 | 0 | 0 |
| 1: duty cycle from bit 16, 10 mVpp after 600 mVpp | 45 to 55% | 48.4% | 48.1% | 48.6% |
| 2: errors over 127-bit PRBS7, 10 and 600 mVpp | 0 | 0 | 0 | 0 |
| 3: output swing | at least 400 mVppd | 529 | 520 | 529 |
| 3: 20-80% rise / fall | at most 130 ps | 27 / 29 | 21 / 22 | 39 / 43 |
| 4: threshold error 8 ns after burst start (schematic, not yet the extracted core) | at most 15% | 6.4% | 5.4% | 8.1% |
| 5: offset after trim, 10 mismatch samples | at most 1 mV | 0.61 | 0.81 | 0.77 |
| 6: supply current at 2.5 V | at most 31 mA | 19.6 | | |
| 7: model against transistors | within 25% | not built | | |
| npn13G2 Vce at 2.625 V | at most 1.5 V | 1.34 | 1.43 | 1.26 |
| Cherry-Hooper peaking | at most 1 dB | 0.54 | 0.61 | 0.49 |
| Trim logic bench: failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Stretch: row 1 at 5 mVpp | 45 to 55% | 45.7% | 45.1% | 46.1% |
| Stretch: input noise to 1 GHz, estimated from .noise | at most 500 uVrms | 364 | 335 | 382 |

The project's own rows hold too: the chain gain at 625 MHz is 55.2, 62.1 and 49.0 dB (at least 46),
pol_sense settles in 1.41, 1.63 and 1.37 ns (at most 2), the DAC's zero is 57, 30 and 66 uV at lap/lan
(within 75), the least readout current is 0.46, 0.48 and 0.42 mA (at least 0.35), an rppd gives 4kTR in
.noise, and the offset before trim over 40 samples at tt spans -12.4 to +13.8 codes at 3 sigma (within 15).
The trim logic's OpenROAD flow, the ATC core's layout and the Verilog-A model are not built yet.

## Running it

Both commands install nothing beyond the Python packages in requirements.txt and work on a fresh machine
that has the tools listed below.

```
make main      # burst_duty at tt: prints its figures and writes build/burst_duty_tt.png
bash .ci/run   # what CI runs: pip packages, then make check (pytest, logic bench, signoff run)
```

`make check` is the test command. It runs the known-answer tests, builds the d_cosim library and then runs
`signoff run` on each configuration in signoff/ (which also runs the trim logic's bench in Icarus), and
prints signoff/pending. `signoff` is the project's
sign-off tool and is needed; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch |
| ngspice 45 with the IHP SG13G2 models under PDK_ROOT | every bench |
| Verilator (through `ngspice vlnggen`) | the trim search inside ngspice (d_cosim) |
| Icarus Verilog | the trim logic's bench |
| Python 3 with numpy, matplotlib, pytest | stimuli, measurements, plots, tests |

## Run times

A CI run holds about 45 whole-circuit transients, so each must stay within about 4 CPU-minutes. The table
gives the longest run of each bench in the sign-off run named above, in CPU seconds of one ngspice thread.

| Bench | Longest run (CPU s) | Runs in CI |
|---|---|---|
| burst_duty | 140 | 9 |
| prbs | 177 | 6 |
| trim | 79 | 30 |
| atc_settle | 77 | 6 |
| offset_dc | about 10 | 40 |

The whole `signoff run`, with the planted fault, took 12.5 minutes on 8 cores (86 CPU-minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and burst_la.spice, the top level that the benches include |
| rtl/ | sar_trim.sv, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice decks, the whole-circuit fixture, generated stimuli and Vce probes |
| burstla/ | Python: stimuli, measurements, the trim bench, plots |
| sizing/ | ngspice sweeps that write the npn13G2 and sg13_hv tables in sizing/tables (make tables) |
| signoff/ | burst_la.toml, the locked limits copy, pending |
| tests/ | known-answer tests, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes, plots |
