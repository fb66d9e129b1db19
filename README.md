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

## Layout

Five blocks are drawn, each by one short gdstk script in layout/ that places the kit's npn13G2 cells and
its MOS, npn, rppd and cap_cmim PCells and draws every wire: the ATC core (both peak detectors and the
amplitude detector) and the signal path from lvl_shift to cml_drv. `make layout` draws them, extracts
each through signoff for capacitance, merges each MOS's fingers back into one device, leaves the shorted
dummies out and draws the pictures below. Every bench simulates these extracted netlists. trim_dac,
pol_sense and bias are still schematics with estimated wire loads, and the wires between blocks carry
marked estimates in spice/burst_la.spice until the macro is assembled.

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| atc_core | 116.4 x 204.3 | 23,306 | hold units ABBA over BAAB with a dummy at each end; charging followers p n n p twice between their cascodes, with npn dummies; readouts split p n n p with shorted dummies; the two source mirrors interleaved |
| lvl_shift | 127.4 x 54.9 | 6,994 | sixteen followers D n p p n p n n p n p p n p n n p D; the two legs mirrored about the centre; the lv PMOS followers side by side |
| sub_net | 26.8 x 17.1 | 458 | four 930 ohm rppd as w=1u halves, ABCD DCBA between dummies; input and output tracks of equal length |
| ch_stage | 96.0 x 96.0 | 9,216 | 12 + 12 Nx=1 input units checkerboard over two rows with dummies; 4 + 4 transimpedance units interdigitated; the layout mirrored about its centre |
| cml_drv | 182.6 x 34.6 | 6,318 | each Nx=10 as two Nx=5 units, A B B A; loads side by side; the 8 mA tail in four quarters, two on each side of the pair |

Each block has a configuration of kind analog (signoff/BLOCK.toml) in which signoff runs DRC, LVS and
extraction on it and on its drawn neighbours, and judges one row on its extracted netlist with those
neighbours as loads. signoff's DRC runs no antenna rules, and density rules only on cells marked for them.
The figures below are from the CI run named under Results, where each of these configurations ended
SIGNOFF PASS. Areas are signoff's own figures.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| atc_core | row 4: threshold error 8 ns after burst start, 10 / 600 mVpp | at most 15% | 4.5 / 4.9% | 4.4 / 4.3% | 5.2 / 5.8% |
| lvl_shift | -3 dB frequency from the input to lsp - lsn | at least 5 GHz | 6.85 | 6.92 | 6.68 |
| sub_net | -3 dB frequency from lsp - lsn to lap - lan | at least 1.7 GHz | 1.90 | 1.71 | 2.12 |
| ch_stage | peaking of each stage above its gain at 100 MHz | at most 1 dB | 0.00 | 0.00 | 0.10 |
| cml_drv | 20-80% output rise / fall behind both stages | at most 130 ps | 21 / 20 | 20 / 20 | 25 / 24 |

sub_net's 1.7 GHz is the pole at which a lone pole gives the output's 130 ps edge. The plan's budget of
2.5 GHz was already missed on the schematic, and ch_stage's twelve Nx=1 input units took the pole at
slow_cold from 1.84 to 1.71 GHz, 0.3% above the row (design notes, Signal path layout).

![ATC core layout](doc/plots/atc_core_layout.png)
![lvl_shift layout](doc/plots/lvl_shift_layout.png)
![sub_net layout](doc/plots/sub_net_layout.png)
![ch_stage layout](doc/plots/ch_stage_layout.png)
![cml_drv layout](doc/plots/cml_drv_layout.png)

The datasheet (doc/datasheet.rst) describes the blocks, pins, burst timing, trim procedure and model, and
doc/design_review.rst and doc/design_notes.rst keep the review cases and the design failures met so far.

## Results

Every figure below comes from the extracted netlists of the drawn blocks (C only, MOS fingers merged,
shorted dummies left out); trim_dac, pol_sense and bias are hand-written SPICE with estimated wire loads,
and so are the wires between blocks. The corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V, -40 C, wcs
passives and HBT) and fast_hot (ff, 2.625 V, 85 C, bcs). What is not met is listed in signoff/pending.

The run is `bash .ci/run` in a clean clone of commit 9162db5 on 2026-12-21, with an empty HOME. It took
39 minutes. The drawn core's configuration and the four block configurations ended SIGNOFF PASS, and
burst_la failed only on settle_quiet, which signoff/pending lists, so with that list it ends SIGNOFF
OPEN. Every planted fault was caught: the layout fault
by LVS, the sub_net fault by main_data_tt, the ch_stage fault by limiter_gain and by model_gain, and the
sar_trim fault by the logic bench. Each cell gives the value nearest its limit over the run's amplitudes,
supplies, periods and samples at that corner. doc/datasheet.rst has the table of every row, generated
from the same run.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Main function: bit errors from bit 16 of 10 mVpp after 600 mVpp | 0 | 0 | 0 | 0 |
| 1: duty cycle from bit 16, 10 mVpp after 600 mVpp | 45 to 55% | 50.6% | 50.5% | 50.6% |
| 2: errors over 127-bit PRBS7, 10 and 600 mVpp | 0 | 0 | 0 | 0 |
| 3: output swing | at least 400 mVppd | 528 | 517 | 528 |
| 3: 20-80% rise / fall | at most 130 ps | 28 / 30 | 22 / 23 | 38 / 43 |
| 4: threshold error 8 ns after burst start, extracted core | at most 15% | 4.9% | 4.4% | 5.8% |
| 5: offset after trim, 10 mismatch samples | at most 1 mV | 0.82 | 0.75 | 0.70 |
| 6: supply current at 2.5 V | at most 31 mA | 21.4 | | |
| 7: model's settling time against the transistors' | within 25% | 17.0% | 12.5% | 19.5% |
| Threshold settling to 15%, 600 mVpp | at most 0.8 ns | 0.62 | 0.56 | 0.68 |
| Threshold settling to 15%, 10 mVpp | at most 1.1 ns | 2.01 (missed) | 1.92 (missed) | 2.09 (missed) |
| Hold overshoot, 600 mVpp | at most 6 mV | 0 | 0 | 0 |
| Charging followers' forward Vbc through the guard and reset | at most 0.4 V | 0.26 | 0.33 | 0.19 |
| npn13G2 Vce at 2.625 V | at most 1.5 V | 1.32 | 1.40 | 1.26 |
| sg13_lv pair voltage through the bursts at 2.625 V / through the trim codes | at most 1.2 V | 1.08 / 0.94 | 0.99 / 1.04 | 1.17 / 0.84 |
| Cherry-Hooper peaking | at most 1 dB | 0.16 | 0.25 | 0.08 |
| Trim DAC step at the input, 625 MHz sine null | 1.35 to 1.65 mV | 1.50 | 1.59 | 1.44 |
| Offset before trim, 3 sigma of 40 samples at tt | within 15 codes | -8.7 to +9.1 | | |
| Main function after the circuit's own trim (5, 3 and 3 samples) | 0 errors, 45 to 55% | 0, 48.4 to 51.5% | 0, 48.2 to 51.7% | 0, 48.9 to 53.3% |
| Trim logic: violations, setup and hold slack (slow and fast Liberty, 5% derate) | 0, at least 0 | 0, 3.72 ns, 0.11 ns | | |
| Stretch: row 1 at 5 mVpp | 45 to 55% | 49.0% | 48.8% | 49.1% |
| Stretch: input noise to 1 GHz, estimated from .noise | at most 500 uVrms | 349 | 318 | 372 |

The project's own rows hold too: the chain gain at 625 MHz is 58.3, 66.0 and 51.8 dB (at least 46), and
the model fits 59.3, 67.1 and 52.6 dB (row model_gain, at least 46); pol_sense settles in 1.12, 1.36 and
1.05 ns (at most 2); the DAC's zero is 60, 33 and 70 uV at lap/lan (within 75); the least readout
current is 0.43, 0.47 and 0.39 mA (at least 0.35); and an rppd gives 4kTR in .noise. One row is
missed. The 10 mVpp settling row is missed by physics: with the charging followers kept out of
saturation through the reset, a quiet burst's holds climb on the followers' own exponential law, and the
design notes (Second revision) show that this row and the followers' junction row cannot both hold with
this reset timing. The offset before trim is back inside the DAC's range since lvl_shift's followers
became eight units a leg and ch_stage's input pair twelve Nx=1 units a side, because the kit draws each
npn13G2 instance's emitter area with a 10% sigma whatever its Nx (design notes, Signal path layout).

Between the last run on schematic blocks (fea0143) and the first on the drawn signal path (18e95af), these
figures moved toward their limits: the output edges at fast_hot from 34 / 38 to 37 / 42 ps (limit 130), the chain gain at fast_hot
from 52.2 to 51.9 dB (at least 46), the input noise at fast_hot from 386 to 372 uVrms (at most 500), the
threshold error at 600 mVpp at fast_hot from 4.9 to 5.9% (at most 15), the least readout current from
0.42 to 0.38 mA (at least 0.35), and row 7 at fast_hot from 19.1 to 19.4% (within 25). The peaking fell
(0.35 to 0.26 dB at slow_cold) and the supply current stayed at 21.4 mA. The design notes (Signal path
layout) say which change moved each.

The Verilog-A model (model/burst_la.va) is fitted at each corner by the model bench from block benches of
the same netlists, and carries the records that are too long for CI (`make model-records`): the
acquisition sweep from 10 to 600 mVpp and 1,000 bursts of random amplitude at each corner. Those records
and `make rst-window` were not rerun on the drawn signal path.

## Running it

These commands install nothing beyond the Python packages in requirements.txt, and work on a fresh machine
that has the tools listed below. .ci/run also installs Debian's patch package with apt when it is missing.

```
make layout          # every drawn block's GDS, its extracted netlist and doc/plots/BLOCK_layout.png
make layout-ch_stage # one block alone
make model           # the Verilog-A model, compiled by OpenVAF
make main            # burst_duty at tt: prints its figures and writes build/burst_duty_tt.png
make flow            # the trim logic through the kit's OpenROAD flow, as bench logic_flow runs it
make model-records   # the model's acquisition sweep and 1,000-burst runs at every corner (outside CI)
make rst-window      # rows 1 and 4 against the timing of rst at every corner (outside CI)
bash .ci/run         # what CI runs: pip packages, then make check (pytest, layout, model, signoff run)
```

`make check` is the test command. It runs the known-answer tests, builds the d_cosim library and the
model, draws and extracts every drawn block (make layout) and then runs `signoff run` on each
configuration in signoff/ (burst_la also runs the trim logic's bench in Icarus), and prints
signoff/pending. `signoff` is the project's sign-off tool and is needed; its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. signoff's DRC runs no antenna rules, and density rules only on cells marked for them.

| Tool | Use |
|---|---|
| signoff | sign-off of every row over corners and mismatch |
| ngspice 45 with the IHP SG13G2 models under PDK_ROOT | every bench |
| Verilator (through `ngspice vlnggen`) | the trim search inside ngspice (d_cosim) |
| Icarus Verilog | the trim logic's bench |
| OpenVAF | compiles the Verilog-A model (model/burst_la.va) for ngspice |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys (read_slang) and KLayout | the trim logic through the kit's stock flow (flow/run.py) |
| Python 3 with numpy, matplotlib, pytest, gdstk | stimuli, measurements, plots, tests, the layouts |
| KLayout's Python module ($PYTHON_EXE), Magic, Netgen | the kit's PCells, the layout picture, DRC, LVS and extraction inside signoff |

## Run times

CI's budget is a clean-clone `bash .ci/run` within 45 minutes of wall time on 8 cores. The last
clean-clone run, of commit 08b777c on 2026-12-21 with an empty HOME and the same circuit and benches as
9162db5, took 17 minutes and 121.4 CPU-minutes of simulation by `make cpu-time`, which also counts the
planted faults' runs. Its benches took these CPU-minutes: burst_duty 25.7, trimmed_burst 23.6, trim
21.1, prbs 18.4, model 8.6, atc_settle in burst_la 5.6, logic_flow 2.0, dac_step 1.7, model_fit 1.6,
pol_step 0.2, burst_la's planted faults 2.7 and the drawn core's configuration 9.9. Its figures are
those of the run named under Results (the datasheet's row table and model parameters, regenerated from
it, are unchanged). That run took 39 minutes and 273.5 CPU-minutes; why the same benches took less than
half the CPU time here was not looked into. burst_la's sign-off runs beside the other configurations,
and model_gain reads the fit-only bench model_fit, so that its planted fault no longer waits for the model's settling runs. Before
those two changes a clean-clone run of 57b1418, the same circuit, took 47 minutes and 255 CPU-minutes.
The table gives each bench's runs in the clean-clone run of 18e95af, in CPU seconds of one ngspice
thread with the other runs sharing the 8 cores, beside a clean-clone run of 789a831, the last circuit
with only the ATC core drawn (163.8 CPU-minutes of simulation in all). In the run named under Results, with
twice the npn13G2 units in lvl_shift and ch_stage's input pair and burst_la beside the other
configurations, the benches took these CPU-minutes (`make cpu-time` counts per bench folder): burst_duty
59.3, trimmed_burst 51.6, prbs 45.8, trim 42.5, model 18.1, atc_settle in burst_la 13.3, dac_step 4.8,
model_fit 3.8, logic_flow 3.6 and burst_la's planted faults 6.5. Runs that share the cores with more
processes read higher, so these are not directly comparable with the table.

| Bench | Runs in CI | Longest run (CPU s) | All runs (CPU minutes) | All runs on 789a831 |
|---|---|---|---|---|
| trimmed_burst | 11 | 316 | 47.2 | 35.4 |
| burst_duty | 9 | 428 | 46.4 | 33.4 |
| trim | 30 | 180 | 42.9 | 31.9 |
| prbs | 6 | 365 | 29.4 | 22.7 |
| model | 3 | 336 | 14.9 | 12.2 |
| atc_settle, burst_la and atc_core | 12 | 139 | 20.2 | 20.2 |
| dac_step | 3 | 89 | 3.4 | |
| logic_flow | 1 | 200 | 3.3 | |
| drv_edge and path_ac (block configurations) | 12 | 3 | 0.1 | |

The whole-circuit benches grew by about a third. The extracted signal path adds 376 wiring capacitors
and the resistor bodies' own nets to every run, and burst_duty saves the thin-oxide devices' nodes as
well. We did not separate the two. The
model_gain fault adds one more fitted model at each corner (about 5 minutes of wall time in the faults).
CPU time is a noisy measure here: four clean-clone runs of 789a831 and its document-only neighbours
spread from 133 to 164 CPU-minutes, so a single run's growth is only good to about 20%.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and burst_la.spice, the top level that the benches include |
| rtl/ | sar_trim.sv, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice decks, the whole-circuit fixture, generated stimuli and Vce probes, the crossed-corner configuration |
| burstla/ | Python: stimuli, measurements, the trim and model benches, the model's fits and records, plots and tables |
| sizing/ | ngspice sweeps that write the npn13G2 and sg13_hv tables in sizing/tables (make tables) |
| layout/ | one script a drawn block (atc_core.py, lvl_shift.py, sub_net.py, ch_stage.py, cml_drv.py), draw.py (shared primitives and the PCell step), the finger merge of the extracted netlists, the picture |
| model/ | burst_la.va, the Verilog-A model of the ATC and the limiter |
| flow/ | run.py and the ORFS configuration that take sar_trim through the kit's OpenROAD flow |
| signoff/ | burst_la.toml, atc_core.toml and one configuration a drawn block, drawn/cells.toml (the drawn blocks for the whole-circuit configurations), the locked limits copies, pending |
| tests/ | known-answer tests, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, design notes, plots |
