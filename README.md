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
| atc_core | 116.4 x 204.9 | 23,375 | hold units ABBA over BAAB with a dummy at each end; charging followers p n n p twice between their cascodes, with npn dummies; readouts split p n n p with shorted dummies; the two source mirrors interleaved |
| lvl_shift | 112.2 x 54.9 | 6,160 | eight followers D p n n p n p p n D; the two legs mirrored about the centre; the lv PMOS followers side by side |
| sub_net | 26.8 x 17.1 | 458 | four 930 ohm rppd as w=1u halves, ABCD DCBA between dummies; input and output tracks of equal length |
| ch_stage | 96.0 x 96.0 | 9,216 | 6 + 6 input units common-centroid over two rows with dummies; 4 + 4 transimpedance units interdigitated; the layout mirrored about its centre |
| cml_drv | 182.6 x 34.6 | 6,318 | each Nx=10 as two Nx=5 units, A B B A; loads side by side; the 8 mA tail in four quarters, two on each side of the pair |

Each block has a configuration of kind analog (signoff/BLOCK.toml) in which signoff runs DRC, LVS and
extraction on it and on its drawn neighbours, and judges one row on its extracted netlist with those
neighbours as loads. signoff's DRC runs no antenna rules, and density rules only on cells marked for them.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| atc_core | row 4: threshold error 8 ns after burst start, 10 and 600 mVpp | at most 15% | ROW4_TT | ROW4_SC | ROW4_FH |
| lvl_shift | -3 dB frequency from the input to lsp - lsn | at least 5 GHz | LS_TT | LS_SC | LS_FH |
| sub_net | -3 dB frequency from lsp - lsn to lap - lan | at least 1.7 GHz | SUB_TT | SUB_SC | SUB_FH |
| ch_stage | peaking of each stage above its gain at 100 MHz | at most 1 dB | CH_TT | CH_SC | CH_FH |
| cml_drv | 20-80% output rise and fall behind both stages | at most 130 ps | DRV_TT | DRV_SC | DRV_FH |

sub_net's 1.7 GHz is the pole at which a lone pole gives the output's 130 ps edge. The plan's budget of
2.5 GHz was already missed on the schematic (design notes, Signal path layout).

![ATC core layout](doc/plots/atc_core_layout.png)
![lvl_shift layout](doc/plots/lvl_shift_layout.png)
![sub_net layout](doc/plots/sub_net_layout.png)
![ch_stage layout](doc/plots/ch_stage_layout.png)
![cml_drv layout](doc/plots/cml_drv_layout.png)

The datasheet (doc/datasheet.rst) describes the blocks, pins, burst timing, trim procedure and model, and
doc/design_review.rst and doc/design_notes.rst keep the review cases and the design failures met so far.

## Results

The ATC core's figures are from its extracted layout (C only, MOS fingers merged); every other block is
hand-written SPICE with estimated wire loads. The corners are tt (2.5 V, 27 C), slow_cold (ss, 2.375 V,
-40 C, wcs passives and HBT) and fast_hot (ff, 2.625 V, 85 C, bcs). What is not met is
listed in signoff/pending.

The run is `bash .ci/run` in a clean clone of commit fea0143 on 2026-12-20 (`signoff run` on
signoff/atc_core.toml and signoff/burst_la.toml). Both configurations ended SIGNOFF OPEN in 26 minutes, and
every planted fault was caught: the layout fault by LVS, the sub_net fault by main_data_tt, the ch_stage
fault by limiter_gain and the sar_trim fault by the logic bench. Each cell gives the value nearest its
limit over the run's amplitudes, supplies, periods and samples at that corner. doc/datasheet.rst has the
table of every row, generated from the same run.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Main function: bit errors from bit 16 of 10 mVpp after 600 mVpp | 0 | 0 | 0 | 0 |
| 1: duty cycle from bit 16, 10 mVpp after 600 mVpp | 45 to 55% | 50.5% | 50.4% | 50.7% |
| 2: errors over 127-bit PRBS7, 10 and 600 mVpp | 0 | 0 | 0 | 0 |
| 3: output swing | at least 400 mVppd | 527 | 517 | 528 |
| 3: 20-80% rise / fall | at most 130 ps | 25 / 27 | 20 / 20 | 34 / 38 |
| 4: threshold error 8 ns after burst start, extracted core | at most 15% | 4.0% | 3.6% | 4.9% |
| 5: offset after trim, 10 mismatch samples | at most 1 mV | 0.66 | 0.72 | 0.54 |
| 6: supply current at 2.5 V | at most 31 mA | 21.4 | | |
| 7: model's settling time against the transistors' | within 25% | 16.5% | 12.0% | 19.1% |
| Threshold settling to 15%, 600 mVpp, extracted core | at most 0.8 ns | 0.62 | 0.55 | 0.68 |
| Threshold settling to 15%, 10 mVpp, extracted core | at most 1.1 ns | 2.03 (missed) | 1.94 (missed) | 2.10 (missed) |
| Hold overshoot, 600 mVpp | at most 6 mV | 0 | 0 | 0.04 |
| Charging followers' forward Vbc through the guard and reset | at most 0.4 V | 0.26 | 0.33 | 0.19 |
| npn13G2 Vce at 2.625 V | at most 1.5 V | 1.32 | 1.40 | 1.26 |
| Cherry-Hooper peaking | at most 1 dB | 0.27 | 0.35 | 0.11 |
| Trim DAC step at the input, 625 MHz sine null | 1.35 to 1.65 mV | 1.43 | 1.53 | 1.37 |
| Main function after the circuit's own trim (5, 3 and 3 samples) | 0 errors, 45 to 55% | 0, 48.9% | 0, 48.6% | 0, 49.0% |
| Trim logic: violations, setup and hold slack (slow and fast Liberty, 5% derate) | 0, at least 0 | 0, 3.72 ns, 0.11 ns | | |
| Stretch: row 1 at 5 mVpp | 45 to 55% | 50.7% | 50.4% | 50.8% |
| Stretch: input noise to 1 GHz, estimated from .noise | at most 500 uVrms | 364 | 333 | 386 |

The project's own rows hold too: the chain gain at 625 MHz is 58.6, 66.2 and 52.2 dB (at least 46),
pol_sense settles in 1.08, 1.33 and 1.01 ns (at most 2), the DAC's zero is 57, 31 and 66 uV at lap/lan
(within 75), the least readout current is 0.46, 0.50 and 0.42 mA (at least 0.35), an rppd gives 4kTR in
.noise, and the offset before trim (offset_dc, 40 samples at tt) has a 3-sigma spread of -12.3 to +12.5
codes (within 15). The 10 mVpp settling row is missed: with the charging followers kept out of saturation
through the reset, a quiet burst's holds climb on the followers' own exponential law, and the design notes
(Second revision) show that this row and the followers' junction row cannot both hold with this reset
timing. In the drawn core's own configuration DRC, LVS, extraction and the planted layout fault pass, and
row 4 is read on the extracted core; signoff holds it open there because its bench also loads the core
with lvl_shift, sub_net and ch_stage, which are not drawn yet.

The Verilog-A model (model/burst_la.va) is fitted at each corner by the model bench from block benches of
the same netlists, and carries the records that are too long for CI (`make model-records`): the
acquisition sweep from 10 to 600 mVpp and 1,000 bursts of random amplitude at each corner.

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

The table gives each bench's runs in a clean-clone CI run of commit c8cade0 (the same circuit as the
results above, with later changes to documents only), in CPU seconds of one ngspice thread with the other
runs sharing the 8 cores. `make cpu-time` sums them after a run.

| Bench | Runs in CI | Longest run (CPU s) | All runs (CPU minutes) |
|---|---|---|---|
| trimmed_burst | 11 | 173 | 27.5 |
| burst_duty | 9 | 201 | 27.4 |
| trim | 30 | 78 | 26.4 |
| prbs | 6 | 200 | 17.8 |
| atc_settle (extracted core, in both configurations) | 12 | 109 | 16.2 |
| model | 3 | 270 | 10.8 |
| dac_step | 3 | 49 | 2.3 |
| logic_flow | 1 | 149 | 2.5 |

That run took 22 minutes on 8 cores, 144.4 CPU-minutes of user time and 133.1 CPU-minutes of simulation by
`make cpu-time`. Two other clean-clone runs on the same circuit took more: fea0143 (named above) 26 minutes,
171.7 CPU-minutes of user time and 157.1 of simulation, and a440fec (the last, after changes to documents
and to how the gate study reads the overshoot) 25 minutes, 169.8 and 155.9. Two of the three runs are over the aim of about 150
CPU-minutes that keeps a 2-core machine inside CI's two hours (145 on the first release), so the CI time
stands in signoff/pending. The design notes (CI run time) give the step limits that brought the simulations there.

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
