# ovalo-burst

ovalo-burst is a 1.25 Gb/s burst-mode limiting amplifier for the upstream receiver of an EPON optical
line terminal, built as a hard macro in IHP SG13G2. It takes the DC-coupled differential output of a TIA,
finds each burst's decision threshold within a few bits and drives a CML output. The threshold comes from
two identical top-peak detectors, one on each input leg, whose charging current follows the burst's
amplitude: an amplitude detector drives an sg13_hv PMOS in series with each charging follower, so a loud
burst charges the hold capacitors within its first bit, while in the dark and through the reset the
followers carry only their own current under an npn13G2 cascode, out of saturation. The difference of the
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

The ATC core (both peak detectors and the amplitude detector, 60 devices) is drawn by one gdstk script,
layout/atc_core.py, from the kit's npn13G2 cells and its MOS, rppd and cap_cmim PCells. It covers
116.4 x 204.9 um (23,375 um2). The eight hold-capacitor units sit in one common-centroid array (ABBA over
BAAB) with a dummy at each end. The charging followers are interdigitated across both detectors (p n n p
twice) between their cascodes, with an npn dummy at each end, the readout followers are split p n n p
with a shorted dummy at each end, and the two detectors' source mirrors are split and interleaved.
signoff finds no DRC error (it runs no antenna rules, and density rules only on cells marked for them),
matches the core against the schematic and extracts its capacitance, and every bench simulates the
extracted core.

![ATC core layout](doc/plots/atc_core_layout.png)
The datasheet (doc/datasheet.rst) describes the blocks, pins, burst timing, trim procedure and model, and
doc/design_review.rst and doc/design_notes.rst keep the review cases and the design failures met so far.

## Results

The ATC core's figures are from its extracted layout (C only, MOS fingers merged); every other block is
hand-written SPICE with estimated wire loads. The corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V,
-40 C, wcs passives and HBT) and fast_hot (ff, 2.625 V, 85 C, bcs). What is not met is
listed in signoff/pending.

The run is `bash .ci/run` in a clean clone of commit bc3d49a on 2026-12-20 (`signoff run` on
signoff/atc_core.toml and signoff/burst_la.toml). Both configurations ended SIGNOFF OPEN in 25 minutes, and
every planted fault was caught: the layout fault by LVS, the sub_net fault by main_data_tt, the ch_stage
fault by limiter_gain and the sar_trim fault by the logic bench. Each cell gives the value nearest its
limit over the run's amplitudes, supplies, periods and samples at that corner. doc/datasheet.rst has the
table of every row, generated from the same run. A second clean-clone run, on commit 78145ce, which adds the
datasheet and its generators, ended the same way in 29 minutes.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Main function: bit errors from bit 16 of 10 mVpp after 600 mVpp | 0 | 0 | 0 | 0 |
| 1: duty cycle from bit 16, 10 mVpp after 600 mVpp | 45 to 55% | 49.4% | 49.1% | 50.3% |
| 2: errors over 127-bit PRBS7, 10 and 600 mVpp | 0 | 0 | 0 | 0 |
| 3: output swing | at least 400 mVppd | 527 | 517 | 528 |
| 3: 20-80% rise / fall | at most 130 ps | 25 / 26 | 20 / 20 | 34 / 37 |
| 4: threshold error 8 ns after burst start, extracted core | at most 15% | 2.6% | 2.1% | 4.3% |
| 5: offset after trim, 10 mismatch samples | at most 1 mV | 0.54 | 0.71 | 0.68 |
| 6: supply current at 2.5 V | at most 31 mA | 21.1 | | |
| 7: model's settling time against the transistors' | within 25% | 7.3% | 17.5% | 15.7% |
| npn13G2 Vce at 2.625 V | at most 1.5 V | 1.39 | 1.48 | 1.31 |
| Cherry-Hooper peaking | at most 1 dB | 0.27 | 0.35 | 0.11 |
| Trim DAC step at the input, 625 MHz sine null | 1.35 to 1.65 mV | 1.43 | 1.53 | 1.37 |
| Main function after the circuit's own trim (5, 3 and 3 samples) | 0 errors, 45 to 55% | 0, 47.5% | 1 of 3 runs voided | 0, 48.5% |
| Trim logic: violations, setup and hold slack (slow and fast Liberty, 5% derate) | 0, at least 0 | 0, 3.72 ns, 0.11 ns | | |
| Stretch: row 1 at 5 mVpp | 45 to 55% | 48.8% | 48.4% | 49.2% |
| Stretch: input noise to 1 GHz, estimated from .noise | at most 500 uVrms | 366 | 334 | 388 |

The project's own rows hold too: the chain gain at 625 MHz is 58.6, 66.2 and 52.1 dB (at least 46),
pol_sense settles in 1.08, 1.33 and 1.01 ns (at most 2), the DAC's zero is 57, 30 and 65 uV at lap/lan
(within 75), the least readout current is 0.46, 0.50 and 0.42 mA (at least 0.35), an rppd gives 4kTR in
.noise, and the offset before trim (offset_dc, 40 samples at tt) has a 3-sigma spread of -12.7 to +14.0
codes (within 15). At slow_cold one mismatch sample of trimmed_burst stopped under gear on the charging
follower's self-heating model; its repeat under trapezoidal integration ran through with no bit error
and 50.7% from bit 16, but signoff voids a run in which a simulation failed, so trimmed_data and
trimmed_duty stand in signoff/pending. In the drawn core's own configuration DRC, LVS, extraction and the
planted layout fault pass, and row 4 reads 0.8 to 4.3% on the extracted core; signoff holds it open there
because its bench also loads the core with lvl_shift, sub_net and ch_stage, which stay schematic.

The Verilog-A model (model/burst_la.va) is fitted at each corner by the model bench from block benches of
the same netlists, and carries the records that are too long for CI (`make model-records`): the
acquisition sweep from 10 to 600 mVpp and 1,000 bursts of random amplitude at each corner.

## Running it

Both commands install nothing beyond the Python packages in requirements.txt and work on a fresh machine
that has the tools listed below.

```
make layout          # the ATC core's GDS, its extracted netlist and doc/plots/atc_core_layout.png
make model           # the Verilog-A model, compiled by OpenVAF
make main            # burst_duty at tt: prints its figures and writes build/burst_duty_tt.png
make flow            # the trim logic through the kit's OpenROAD flow, as bench logic_flow runs it
make model-records   # the model's acquisition sweep and 1,000-burst runs at every corner (outside CI)
make rst-window      # rows 1 and 4 against the timing of rst at every corner (outside CI)
bash .ci/run         # what CI runs: pip packages, then make check (pytest, layout, model, signoff run)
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
| OpenVAF | compiles the Verilog-A model (model/burst_la.va) for ngspice |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys (read_slang) and KLayout | the trim logic through the kit's stock flow (flow/run.py) |
| Python 3 with numpy, matplotlib, pytest, gdstk | stimuli, measurements, plots, tests, the core's layout |
| KLayout's Python module ($PYTHON_EXE), Magic, Netgen | the kit's PCells, the layout picture, DRC, LVS and extraction inside signoff |

## Run times

The table gives each bench's runs in the clean-clone CI run named above, in CPU seconds of one ngspice
thread with the other runs sharing the 8 cores (and, in that run, two recorded sweeps running at low
priority beside it). `make cpu-time` sums them after a run.

| Bench | Runs in CI | Longest run (CPU s) | All runs (CPU minutes) |
|---|---|---|---|
| burst_duty | 9 | 279 | 30.7 |
| trimmed_burst | 11 | 179 | 29.2 |
| trim | 30 | 72 | 29.1 |
| prbs | 6 | 305 | 26.5 |
| atc_settle (extracted core, in both configurations) | 12 | 126 | 19.8 |
| model | 3 | 191 | 9.0 |
| logic_flow | 1 | 177 | 3.0 |
| dac_step | 3 | 51 | 2.2 |

The whole `bash .ci/run` took 25 minutes on 8 cores and 144 CPU-minutes of user time, within the aim of
about 150 CPU-minutes that a 2-core machine needs to stay inside CI's two hours. The design notes (CI run
time) give the step limits that brought the simulations there.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and burst_la.spice, the top level that the benches include |
| rtl/ | sar_trim.sv, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice decks, the whole-circuit fixture, generated stimuli and Vce probes, the crossed-corner configuration |
| burstla/ | Python: stimuli, measurements, the trim and model benches, the model's fits and records, plots and tables |
| sizing/ | ngspice sweeps that write the npn13G2 and sg13_hv tables in sizing/tables (make tables) |
| layout/ | atc_core.py (the core's layout), the PCell step, the finger merge of the extracted netlist, the picture |
| model/ | burst_la.va, the Verilog-A model of the ATC and the limiter |
| flow/ | run.py and the ORFS configuration that take sar_trim through the kit's OpenROAD flow |
| signoff/ | burst_la.toml and atc_core.toml, the locked limits copies, pending |
| tests/ | known-answer tests, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes, plots |
