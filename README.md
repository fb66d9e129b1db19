# ovalo-burst

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier for the upstream receiver of an EPON optical
line terminal, built as a hard macro in IHP SG13G2. It takes the DC-coupled differential output of a TIA,
finds each burst's decision threshold within a few bits and drives a CML output. The threshold comes from
two identical top-peak detectors, one on each input leg, whose charging current follows the burst's
amplitude: an amplitude detector drives an sg13_hv PMOS in series with each charging follower, so a loud
burst charges the hold capacitors fast and a quiet one charges them from a deep, current-limited reset
without overshoot. The difference of the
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

The ATC core (both peak detectors and the amplitude detector, 56 devices) is drawn by one gdstk script,
layout/atc_core.py, from the kit's npn13G2 cells and its MOS, rppd and cap_cmim PCells. It covers
16,725 um2. The eight hold-capacitor units sit in one common-centroid array (ABBA over BAAB) with a dummy
at each end, the charging followers are interdigitated across both detectors, and the matched pairs of
each detector sit side by side in one orientation. signoff finds no DRC error, matches it against the
schematic and extracts its capacitance, and every bench simulates the extracted core.

![ATC core layout](doc/plots/atc_core_layout.png)
The datasheet (doc/datasheet.rst) describes the blocks, pins, burst timing and trim procedure, and
doc/design_review.rst and doc/design_notes.rst keep the review cases and the design failures met so far.

## Results

The ATC core's figures are from its extracted layout (C only, MOS fingers merged); every other block is
hand-written SPICE with estimated wire loads. The corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V,
-40 C, wcs passives and HBT) and fast_hot (ff, 2.625 V, 85 C, bcs). What is not met or not built yet is
listed in signoff/pending.

The run is `bash .ci/run` in a clean clone of commit 15ccabb on 2026-12-20 (`signoff run` on
signoff/atc_core.toml and signoff/burst_la.toml). Each cell gives the worst value over the run's
amplitudes, supplies and samples at that corner. That run ended SIGNOFF FAIL only because the planted
sub_net fault's patch no longer applied and two offset_dc samples were not yet on the pending list. The
next run, on commit 2de209c with the same circuits, ended SIGNOFF OPEN for both configurations in
41.5 minutes.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Main function: bit errors from bit 16 of 10 mVpp after 600 mVpp | 0 | 0 | 0 | 0 |
| 1: duty cycle from bit 16, 10 mVpp after 600 mVpp | 45 to 55% | 47.1% | 46.7% | 47.6% |
| 2: errors over 127-bit PRBS7, 10 and 600 mVpp | 0 | 0 | 0 | 0 |
| 3: output swing | at least 400 mVppd | 529 | 520 | 530 |
| 3: 20-80% rise / fall | at most 130 ps | 28 / 30 | 21 / 22 | 39 / 43 |
| 4: threshold error 8 ns after burst start, extracted core | at most 15% | 2.6% | 1.9% | 4.4% |
| 5: offset after trim, 10 mismatch samples | at most 1 mV | 0.80 | 0.82 | 0.63 |
| 6: supply current at 2.5 V | at most 31 mA | 20.4 | | |
| 7: model against transistors | within 25% | not built | | |
| npn13G2 Vce at 2.625 V | at most 1.5 V | 1.39 | 1.48 | 1.32 |
| Cherry-Hooper peaking | at most 1 dB | 0.54 | 0.61 | 0.49 |
| Trim DAC step at the input, 625 MHz sine null | 1.35 to 1.65 mV | 1.50 | 1.62 | 1.39 |
| Main function after the circuit's own trim (5, 3 and 3 samples) | 0 errors, 45 to 55% | 0, 44.4% (1 of 5 missed) | 0, 47.4% (1 of 3 runs stopped) | 0, 45.2% |
| Stretch: row 1 at 5 mVpp | 45 to 55% | 43.9% | 43.0% | 44.3% |
| Stretch: input noise to 1 GHz, estimated from .noise | at most 500 uVrms | 363 | 334 | 381 |

The project's own rows hold too: the chain gain at 625 MHz is 55.1, 61.9 and 48.9 dB (at least 46),
pol_sense settles in 1.05, 1.29 and 0.99 ns (at most 2), the DAC's zero is 57, 30 and 65 uV at lap/lan
(within 75), the least readout current is 0.46, 0.50 and 0.42 mA (at least 0.35), and an rppd gives 4kTR
in .noise. The offset before trim (offset_dc, 40 samples at tt) gave no figure in two samples, whose DC
sweep stopped on the charging follower's self-heating; the other 38 give a mean of -0.53 codes and
3 sigma from -11.6 to +10.5 codes (within 15). In the drawn core's own configuration DRC, LVS, extraction
and the planted layout fault pass, and row 4 reads 0.7 to 4.4% on the extracted core, the same figures as
above. signoff holds that row open there because its bench also loads the core with lvl_shift, sub_net
and ch_stage, which stay schematic. The one-sample misses after trim come from the limiter's slow
recovery after a loud burst (doc/design_notes.rst). The trim logic's OpenROAD flow and the Verilog-A
model are not built yet.

## Running it

Both commands install nothing beyond the Python packages in requirements.txt and work on a fresh machine
that has the tools listed below.

```
make layout    # the ATC core's GDS, its extracted netlist and doc/plots/atc_core_layout.png
make main      # burst_duty at tt: prints its figures and writes build/burst_duty_tt.png
bash .ci/run   # what CI runs: pip packages, then make check (pytest, layout, logic bench, signoff run)
```

`make check` is the test command. It runs the known-answer tests, builds the d_cosim library, draws and
extracts the ATC core (make layout) and then runs `signoff run` on each configuration in signoff/ (which also runs the trim logic's bench in Icarus), and
prints signoff/pending. `signoff` is the project's
sign-off tool and is needed; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch |
| ngspice 45 with the IHP SG13G2 models under PDK_ROOT | every bench |
| Verilator (through `ngspice vlnggen`) | the trim search inside ngspice (d_cosim) |
| Icarus Verilog | the trim logic's bench |
| Python 3 with numpy, matplotlib, pytest, gdstk | stimuli, measurements, plots, tests, the core's layout |
| KLayout's Python module ($PYTHON_EXE), Magic, Netgen | the kit's PCells, the layout picture, DRC, LVS and extraction inside signoff |

## Run times

The table gives the longest run of each bench in the clean-clone CI run named above, in CPU seconds of
one ngspice thread, with eight runs sharing the 8 cores (the same runs took about half as long on a
quiet machine). `make cpu-time` sums them after a run.

| Bench | Longest run (CPU s) | Runs in CI |
|---|---|---|
| burst_duty | 460 | 9 |
| prbs | 461 | 6 |
| trim | 210 | 30 |
| trimmed_burst | 205 | 11 |
| atc_settle (extracted core, in both configurations) | 85 | 12 |
| dac_step | 57 | 3 |
| offset_dc | under 10 | 40 |

The whole `bash .ci/run` took 35 minutes on 8 cores, 256 CPU-minutes of user time, of which the
simulations' own analysis time was 238 CPU-minutes (trim 92, burst_duty 53, prbs 43, trimmed_burst 32).
That is over the aim of about 150 CPU-minutes, which a 2-core machine needs to stay within CI's two
hours, and it stands in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and burst_la.spice, the top level that the benches include |
| rtl/ | sar_trim.sv, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice decks, the whole-circuit fixture, generated stimuli and Vce probes, the crossed-corner configuration |
| burstla/ | Python: stimuli, measurements, the trim bench, plots |
| sizing/ | ngspice sweeps that write the npn13G2 and sg13_hv tables in sizing/tables (make tables) |
| layout/ | atc_core.py (the core's layout), the PCell step, the finger merge of the extracted netlist, the picture |
| signoff/ | burst_la.toml and atc_core.toml, the locked limits copies, pending |
| tests/ | known-answer tests, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes, plots |
