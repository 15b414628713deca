# pigeon-fold: 8-bit current-mode CMD ADC macro on SKY130

pigeon-fold is an 8-bit continuous-time analog-to-digital converter macro for
the always-on cardiac sensing channel of an implant. It converts signals up to
500 Hz with no sample-and-hold and no conversion clock, draws at most 14 uW
from one 1.7 V to 1.9 V supply with the input within its range, and
calibrates itself at every power-up.

An input follower turns the input voltage into a current x from 0 to
R = 100 nA. Eight current-mode stages follow, each computing
y(n) = 2 |y(n-1) - R/2| in continuous time with a common-gate bypass pair and
a cascoded 1:2 mirror. The comparator of each stage reads which branch of the
bypass pair conducts, so the eight bits form a Gray code that settles in
parallel. A small controller trims the mirrors of stages 1 to 3 after
power-up on a 32.768 kHz clock, then raises ready. Each of its trials
presets the summing node of the stage that it reads to the comparator's trip
point for one cycle, then holds it four cycles before the read.

```
 vin --> cmd_input --x--> [cal: x off] --> stage1 --y1--> stage2 --y2--> ... --y7--> stage8
                                           | trim1, steer  | trim2 (stage3: trim3)     |
 iref --> cmd_bias --> biases to every block                |                           |
                                           b1              b2         ...              b8
 clk, por_n --> cmd_ctrl --> trim1..3, half[3:1], steer[7:0], preset[4:2], cal, ready
 b1..b8 --> cmd_gray2bin --> gray[7:0], code[7:0]
```

## 1. Results

Table 1 gives each row of the specification and the project's own rows with
its figure at each corner. Every figure comes from the whole run of `.ci/run`
on a fresh clone of commit a29eee5 (`signoff run signoff/cmd_adc.toml`, and
the three rows of the drawn stage from `signoff run
signoff/cmd_stage_trim.toml`). Stages 1 to 3 are drawn and simulated as
extracted, and the other cells are on the schematic with estimated wire
loads. Both configurations ended SIGNOFF OPEN, and every row that failed
stands in signoff/pending. The stage1_gain_error row comes from an own run
of `signoff sim signoff/cmd_adc.toml trim_mc --corner tt` on commit
d4e96be, which reads both branches of stage 1.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| typ_missing_codes (codes) | at most 0 | 0 |  |  | met, stages 1 to 3 extracted |
| typ_dnl (LSB) | at most 0.9 | 0.679 |  |  | met, stages 1 to 3 extracted |
| missing_codes (codes) | at most 0 | 0 | 0 | 0 | met, stages 1 to 3 extracted |
| dnl (LSB) | at most 0.9 | 0.679 | 0.630 | 0.760 | met, stages 1 to 3 extracted |
| dnl_tight (LSB, stretch) | at most 0.5 | 0.679 | 0.630 | 0.760 | missed, gates nothing |
| ready (ms) | at most 6 | 5.627 | 5.627 | 5.628 | met, stages 1 to 3 extracted |
| startup (us) | at most 1000 | 676 | 505 | 882 | met, stages 1 to 3 extracted |
| step_settling (LSB) | at most 1 | 1 | 0 | 1 | met, stages 1 to 3 extracted, no margin at tt and fast_hot |
| power (uW, at 37 C and 1.8 V) | at most 14 | 3.715 | 3.734 | 3.713 | met, stages 1 to 3 extracted, logic from the flow netlist |
| noise (mV) | at most 0.78 | 0.240 | 0.291 |  | met, stages 1 to 3 extracted |
| follower_phase_margin (deg) | at least 45 | 72.6 | 72.1 | 73.5 | met (schematic, the loop holds no drawn cell) |
| bias_phase_margin (deg, project row) | at least 45 | 70.7 | 66.6 | 72.4 | met, stages 1 to 3 extracted |
| overload_codes (codes, project row) | at most 0 | 0 | 0 | 0 | met, stages 1 to 3 extracted |
| decision_noise (%, project row) | at most 0.09 | 0.033 | 0.032 | 0.034 | met, stages 1 to 3 extracted |
| stage1_gain_error (%, worse branch, worst of 30 samples) | at most 0.4 | 10.686 | | | missed on the branch above R/2 (0.241 below it), stages 1 and 2 extracted, pending |
| threshold_mismatch (pA, 12 samples, project row) | at most 25 | 61.8 | | | missed, pending |
| raw_gain_mismatch (%, 12 samples, project row) | at most 0.5 | 14.9 | | | missed, pending |
| comparator_threshold (pA, cmd_stage_trim) | at most 25 | 1.81 | 1.45 | 2.20 | met on the mixed netlist, pending until every cell is drawn |
| decision_margin (x, cmd_stage_trim, project row) | at least 2 | 19.8 | 23.7 | 18.8 | met on the mixed netlist, pending until every cell is drawn |
| summing_node_c (fF, cmd_stage_trim, project row) | at most 75 | 64.4 | 64.3 | 66.5 | met on the mixed netlist, pending until every cell is drawn |
| model_agreement (LSB) | at most 0.5 | 0.352 | 0.481 | 0.740 | met at tt and slow_cold, missed at fast_hot, pending |
| model_sndr (dB, stretch) | at least 47 | 48.33 | 48.12 | 48.36 | printed, gates nothing |
| model_dnl (LSB, project row) | at most 0.9 | 0.266 | 0.315 | 0.177 | met, model fitted to block simulations |
| logic_bench (failures) | at most 0 | 0 | | | met, cocotb and Icarus around the model |
| logic_reset (outputs) | at most 0 | 0 | | | met in Icarus |
| flow_violations (violations) | at most 0 | 0 | | | met, stock OpenROAD flow |
| flow_setup_slack (ns, slow and fast) | at least 0 | 18307.2 | | | met |
| flow_hold_slack (ns, slow and fast) | at least 0 | 0.132 | | | met |

The DC sweep's worst codes in the same run are 240 (+0.68 LSB) and 241 at
tt, 240 (+0.63 LSB) and 241 at slow_cold, and 240 (+0.76 LSB) and 15 at
fast_hot, beside folds of stage 4. The last bits toggle across some
transitions, over at most 1.13 LSB of input at tt and slow_cold and
2.12 LSB at fast_hot (code 251). doc/design_notes.rst (Table 1 and Table 2)
gives the causes known so far. The ready time grew by two cycles to about
5.63 ms, because the controller's wait is now 37 cycles.

The overload bench holds codes 0 and 255 with the input 0.2 V beyond each
end of the range. In the same run x clamped at 1.09 R to 1.10 R above the
range, the supply power was 3.7 uW to 4.2 uW below the range and 9.8 uW at
slow_cold, 13.4 uW at tt and 13.9 uW at fast_hot above it, and the code
came back from 0.2 V below the range to within 1 LSB of code 8 in 114 us at
tt, 111 us at slow_cold and 118 us at fast_hot. The follower keeps
regulating for about 0.1 V below the range, and a gate clamp holds its loop
near the cut-off further below, so the recovery is set by the gate slewing
about 0.25 V.

Each stage's mirror diode carries a standing R/16 from a sink unit, and two
units take its doubled copy off the output, so the mirror stays fast near
every fold. The step bench reads 1 LSB 100 us after the step at tt and
fast_hot and 0 LSB at slow_cold, settling within 1.5 LSB in 69 us to 97 us.
Extraction doubles the y1 net to about 147 fF, and only the 2.3 nA to 2.7 nA
by which y1 misses R/2 moves it across stage 2's dead zone, so the row holds
with no margin at tt and fast_hot.

The stage bench decides a 31 pA overdrive from either previous state with
the preset acting. In the same run, on the extracted cmd_stage_trim, the
summing node held 64.3 fF to 66.5 fF at the trip point, the preset's release
kick was 0.17 mV to 0.32 mV, and the slowest decision took 6.5 us against
the 122 us hold.

The mismatch run stage_mc (12 fixed-seed samples at tt) now reads the fold
from the output current of the extracted cmd_stage_trim. One sample reads a
threshold of 61.8 pA and the other eleven at most 18.5 pA. In that sample
the summing node moves only 0.14 mV per pA at the fold, against 1.3 to
1.6 mV per pA in the others, so a comparator offset of 8.5 mV reads as
60 pA. The untrimmed
gains of stages 4 to 7 miss their 0.5 % budget by far, because the upper
branch inverts its excess through a weak-inversion NMOS diode and copy of
4 um2 each (doc/design_notes.rst). Both rows stand in signoff/pending.

trim_mc reads stage 1 after search 1 at both ends of its range, with cal
asserted and nothing steered. The branch below R/2 ends at x = 0, and a
bench source into the x line reads the branch above R/2 as far above the
fold. Over the 30 samples the branch below R/2 holds -0.180 % to
+0.241 %, and the branch above it reads -10.08 % to +10.69 % (5.6 %
sigma). The upper branch passes the same weak-inversion NMOS diode and
copy, and every search injects a level below R/2, so no search trims it.
A pair matched well enough is slow, and a standing current in it moves
the lower branch (doc/design_notes.rst, Table 1). The row stands in
signoff/pending.

The DC sweep ramps at 20 us per LSB plus 64 us per LSB divided by the
distance in LSB from each fold of stages 1 to 3, so the chain's lag in LSB
changes gradually from code to code. Every fold has the same weight,
because each trimmed stage keeps the same standing current near its fold,
and a fold's lag has the same sign on both ramps. The
ramp's pieces grow from 0.25 LSB to 2 LSB where the rate is nearly flat,
because every knot restarts the simulator's step. It runs with the stored
trims held static, in two segments side by side, each held 1 ms at its
start. Each transition level is the code-density level of both ramps
averaged, the input at which the code reads k or more half of the time,
because the last bits toggle across some transitions. The bench prints its
six worst codes, the hysteresis between its ramps, the widest toggling band
and Vds - Vdsat of every conducting transistor stack.

### 1.1 The drawn stage

cmd_stage_trim, the cell of stages 1 to 3, is drawn by one gdstk script,
layout/cmd_stage_trim.py, and `make layout` builds its GDS under build/gds.
The script places thirteen sink strips of 24 gates in one array, with the
eight R/16 units in common-centroid order, the standing-current unit at the
centre, its two copies at the ends and a dummy strip at each end. Each unit's
steering switches sit beside its own strip. The mirror's diode, output, trim
and half-LSB units lie interdigitated in one row with dummies at both ends,
the cascodes and leg switches in the row above, and the comparator with its
ABBA input pair in the summing row with every device on yin. Guard rings
surround each group, and the bypass PMOS has its own n-well on yin.

Table 2 gives the sign-off of the drawn cell in the CI run of Table 1
(`signoff run signoff/cmd_stage_trim.toml`).

| check | result |
|---|---|
| Magic DRC, full rules | no error |
| KLayout DRC, kit deck | no error |
| LVS, netgen | 466 devices and 29 ports match |
| extraction | capacitance only, 3090 fF of wiring |
| area | 86,792 um2 |
| planted layout fault (missing drain contacts of unit u3) | caught by LVS |

Every bench of both configurations simulates the three trimmed stages as
extracted, with the other cells on the schematic. cmd_stage_trim.toml judges
its rows with the same mixed netlist, and signoff counts those rows as met
only once every cell of the stage bench is drawn, so they stand in
signoff/pending with their figures. `make layout-png` draws the picture below
with tools/plot_layout.py.

![cmd_stage_trim layout](doc/cmd_stage_trim_layout.png)

### 1.2 The logic's layout

cmd_logic runs through the kit's stock OpenROAD flow for sky130hd, set up in
flow/cmd_logic/ and started by `make flow`. The flow times and repairs the
slow corner (ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V)
together, with a 5 % derate on every delay and a hold margin of 0.1 ns, at
the 32.768 kHz clock. Every input and output is constrained to 20 % of the
period. Every output goes under build/flow. Before the final extraction
the flow renames the clock-tree cells and nets named after din[1], because
the SPEF reader otherwise leaves those nets without parasitics. The flow
bench reads its reports and prints the figures in Table 3, from a run of
`make flow` that took 2.3 minutes and 2.9 CPU-minutes with two threads.
The 433 cells hold 51 flip-flops, 6 clock buffers and 66 buffers that the
flow added, 57 of them on the ports.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 18307.22 | 18309.50 |
| hold slack (ns) | 0.251 | 0.132 |
| routed violations | 0 | |
| die (um) | 86.6 x 86.6 | |
| cells, 96 taps included, fill left out | 433 | |

`make flow` also writes build/flow/cmd_logic.spice, the flow's final
netlist in kit cells, with tools/replay/netlist_spice.py. The flow's final
Verilog already leaves out taps and fill cells, and the writer drops any
that remain, since they have no function. cells/cmd_adc.spice, the top of
the macro, joins cmd_core and this netlist with the ports of the
architecture's pin table. No CI bench simulates cmd_adc as a whole yet,
because its operating point with the logic in kit cells takes about 26
minutes of one thread (signoff/pending, macro_top). The power bench replays the same netlist in
kit cells for the logic's share of the power.

### 1.3 Model and planted faults

The behavioural model in model/ (doc/model.rst) computes the chain stage
by stage with the gain of each branch, the reference at the fold, the
comparator threshold, the summing node's conductance and capacitance, the
mirrors' current-dependent delay and the follower's loop. Two benches fit
it from block simulations at their own corner: the follower, cmd_stage_trim
and cmd_stage each run alone. model_blocks then runs the model's own
searches and prints the model's static DNL (project row model_dnl). The
model bench also runs dc_sweep's calibrated two-way sweep on transistors
and prints the largest difference of the 255 transition levels
(model_agreement) and the model's SNDR of a 31 Hz sine (model_sndr).

Table 4 lists the planted faults. Each is a patch in tests/faults/ that
sign-off applies to a copy of the project, whose first lines say that it
is a deliberate test bug. The layout fault is judged in
cmd_stage_trim.toml and the other three in cmd_adc.toml.

| fault | patch | caught by | result in the CI run of Table 1 |
|---|---|---|---|
| layout_missing_contact | drain contacts of sink unit u3 dropped | lvs | caught |
| logic_short_hold | hold of every trial one cycle short | logic_bench | caught |
| circuit_dropped_mirror_unit | one of ten output mirror units of cmd_stage dropped | model_dnl | caught |
| circuit_cascode_bias | output cascodes of cmd_stage on pcomp instead of pcas | model_dnl | caught |

## 2. Use

Two commands do all set-up on a fresh machine of the project's kind and run
everything from source. The first runs the main job, the whole sign-off of
every configuration in signoff/, side by side. The second passes the tests:
the pytest tests of the measurements, the Icarus tests of the logic, and then
the same sign-off.

```
make signoff
make test
```

CI runs `.ci/run`, which calls `make setup` and `make test` and prints its
wall and CPU minutes at the end. The run of Table 1 took 87 minutes on 8
cores and 566.8 CPU-minutes, above the 45-minute limit and the aim of 240
CPU-minutes. The model bench, which repeats dc_sweep's calibrated sweep,
costs 38 to 49 CPU-minutes a corner, and sign-off started it last, about
48 minutes into the run. The run before it, of commit 55ff31b, took 38
cores and 305.8 CPU-minutes, within the 45-minute limit and above the aim
of 240 CPU-minutes. The run of commit 3b73caf took 81 minutes and 448.1
CPU-minutes. Three changes took most of that away. Calibrations for
dc_sweep, step and power start from the operating point instead of the
supply ramp, the DC sweep's ramp has fewer knots, and noise and
decision_noise seed .noise with operating points solved under KLU
(doc/design_notes.rst, Table 2).

Table 5 gives the CPU minutes of each command bench at each corner in the
CI run of commit 55ff31b, as each bench printed it (`python3 tools/cpu_table.py
build/signoff/cmd_adc`). The power bench's runs at 37 C and 1.8 V count
under their corner, and trim_mc adds up its 30 samples. Benches that print
no figure (plain decks and the Icarus tests) show a dash. The rest of the
305.8 CPU-minutes went to stage_mc, the stage bench, the Icarus tests,
synthesis and the layout checks.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias_loop | 1.6 | 3.0 | 2.0 |
| dc_sweep | 27.1 | 35.3 | 31.0 |
| decision_noise | 2.4 | 2.3 | 2.4 |
| follower_loop | 2.4 | 1.8 | 2.4 |
| logic_bench | - |  |  |
| logic_reset | - |  |  |
| noise | 0.9 | 1.4 |  |
| overload | 4.2 | 5.4 | 4.8 |
| power | 9.9 | 10.3 | 10.6 |
| powerup | 15.9 | 14.9 | 18.2 |
| stage_mc | - |  |  |
| startup | 9.0 | 5.5 | 16.3 |
| step | 9.2 | 10.0 | 9.7 |
| trim_mc | 26.9 (30 runs) |  |  |
| total printed | 296.9 | | |

In the CI run of Table 1, on a fully loaded machine, the model bench
printed 38.5, 48.5 and 44.1 CPU-minutes at tt, slow_cold and fast_hot,
and dc_sweep 36.7 at tt and 42.5 at fast_hot. The table of that run is
not yet written here.

The behavioural model in model/ (doc/model.rst) keeps three records too
long for CI. The command below writes DNL and INL under mismatch over 200
fixed-seed chips, SNDR against frequency from 1 Hz to 500 Hz and the whole
calibration under mismatch to build/model/, and `make model-plots` draws
them into doc/.

```
make model-records
```

Another command runs the crossing corners of crossings/cmd_crossings.toml,
which CI does not run. It runs the startup, follower_loop, bias_loop and
stage benches at each of four corners, two runs at a time, and writes the
figures and row verdicts to build/crossings/results.md. The design notes
record its results in section 5.

```
make crossings
```

Every bench that needs trims calibrates for itself. The controller in
d_cosim runs its whole search on the bias, the follower and stages 1 to 4
with a last stage as load. powerup starts from the supply ramp on the whole
chain, because its row counts from the supply crossing. dc_sweep, step and
power start their calibration from the operating point at full supply with
por_n low, which spares the power-up transient, three quarters of a
calibration's CPU time. Ramps, steps and the power window then run on the
whole chain with the stored trims held by kit buffers, with no clock and no
co-simulation.

The project needs the sign-off command `signoff`, which judges every row of
the specification against the benches. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending. It also needs ngspice 45 with its
Icarus shim, Icarus Verilog, Yosys with read_slang, Python 3, the sky130A
kit in `$PDK_ROOT`, and OpenROAD-flow-scripts with its sky130hd platform in
`$FLOW_HOME`, with OpenROAD and KLayout. The sign-off target runs `make
flow` before the benches, because the flow bench reads its reports and the
power bench replays its netlist. `make setup` installs the Python packages
of requirements.txt, cocotb among them.

The logic bench runs cmd_logic in Icarus under cocotb's own runner, built
into build/cocotb/, with the chain model of model/ as its plant. Each clock
cycle the model holds the pins that the logic drives and returns b1 to b8
for the next rising edge. For six chips of a fixed seed the bench checks
the stored trims against the model's timed search, the ready edge against
the model's ready cycle, the decoded code at 16 inputs against the model's
chain, and the cycle pattern of every trial. It prints one line per check
group and failures = N, and fails when the test cannot be built or run or
leaves a report that cannot be read. `make test-rtl` and `make test-gates`
run the SystemVerilog tests of tests/rtl on the RTL and on the netlist.

```
python3 benches/logic_bench.py
```

## 3. Files

The repository holds the following parts.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, cmd_core, the wired chain, and cmd_adc, the macro's top |
| flow/ | OpenROAD flow settings, constraints and report hooks of cmd_logic |
| rtl/ | cmd_ctrl, cmd_gray2bin and the cosimulation top cmd_logic, in SystemVerilog |
| benches/ | one bench per row of the specification, and board.py, the bench board |
| model/ | behavioural model of the chain, its searches on the controller's schedule and its records |
| tools/ | gm/ID tables of the kit's devices, the measurements, the gate-level netlist writer, the layout, linearity and model pictures |
| tests/ | pytest tests of the measurements, the model and the bench readers, Icarus tests of the logic, planted faults |
| layout/ | cmd_stage_trim.py, the gdstk script that draws the trimmed stage |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run outside CI |
| doc/ | design review record and design notes |

The gm/ID tables that the device sizes cite come from `python3 tools/gmid.py`,
which writes build/gmid/.

The plan cites the Difference Modulus Converter dissertation (a master's
dissertation of the University of Brasilia, in Portuguese) for the
recurrence, section 4.3, and the stage circuit, section 4.6.1.
