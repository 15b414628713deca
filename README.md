# pigeon-fold: 8-bit current-mode CMD ADC macro on SKY130

pigeon-fold is an 8-bit continuous-time analog-to-digital converter macro for
the always-on cardiac sensing channel of an implant. It converts signals up to
500 Hz with no sample-and-hold and no conversion clock, draws at most 14 uW
from one 1.7 V to 1.9 V supply, and calibrates itself at every power-up.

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
on a fresh clone of commit ae46c25
(`signoff run signoff/cmd_adc.toml`, the comparator_threshold row from
`signoff run signoff/cmd_stage_trim.toml`), on the schematic with estimated
wire loads. No block is drawn or extracted yet, so the rows that the
specification asks on extracted stages are met on the schematic only. Every
row that is not met stands in signoff/pending with its figures.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| typ_missing_codes (codes) | at most 0 |  |  |  | bench failed in that run, see doc/design_notes.rst |
| typ_dnl (LSB) | at most 0.9 |  |  |  | bench failed in that run, see doc/design_notes.rst |
| missing_codes (codes) | at most 0 |  |  |  | bench failed in that run, see doc/design_notes.rst |
| dnl (LSB) | at most 0.9 |  |  |  | bench failed in that run, see doc/design_notes.rst |
| dnl_tight (LSB, stretch) | at most 0.5 |  |  |  | bench failed in that run, see doc/design_notes.rst |
| ready (ms) | at most 6 | 5.230 | 5.229 | 5.230 | met on the schematic |
| startup (us) | at most 1000 | 1571 | 1497 | 1400 | missed, pending |
| step_settling (LSB) | at most 1 | 1 | 0 | 1 | met on the schematic |
| power (uW, at 37 C and 1.8 V) | at most 14 | 3.13 | 3.14 | 3.16 | met on the schematic |
| noise (mV) | at most 0.78 | 0.239 | 0.289 |  | met on the schematic |
| follower_phase_margin (deg) | at least 45 | 74.8 | 74.4 | 75.5 | met on the schematic |
| overload_codes (codes, project row) | at most 0 | 0 | 85 | 0 | missed in that run, open |
| decision_noise (%, project row) | at most 0.09 | 0.029 | 0.028 | 0.030 | met on the schematic |
| decision_margin (x, project row) | at least 2 | 15.4 | 20.0 | 12.8 | met on the schematic |
| stage1_gain_error (%, worst of 30 samples) | at most 0.4 | 0.261 | | | met on the schematic |
| model_agreement, model_sndr | | | | | not built, pending |
| logic_bench, logic_reset | at most 0 | 0 | | | met in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | not built, pending |
| threshold_mismatch (pA, 12 samples, project row) | at most 25 | | | | met in own stage_mc runs (13.4 pA worst) |
| raw_gain_mismatch (%, 12 samples, project row) | at most 0.5 | | | | missed in own stage_mc runs (12.9 % worst), pending |
| comparator_threshold (pA, cmd_stage_trim) | at most 25 | | | | layout pending |

In that run dc_sweep stopped at tt and slow_cold, because the follower, cut
off below the range, still held code 1 at the end of the falling ramp, and
at fast_hot its calibration ran out of its 40-minute time-out on the busy
machine. The next commit starts the lowest segment 16 LSB below the range and
lengthens the time-outs, and it was not rerun, so the linearity rows have no
figure from this cut yet. The overload bench read code 85 at slow_cold with
the input 0.2 V below the range, where it read 0 before the preset lines
were driven (doc/design_notes.rst). The run ended with SIGNOFF FAIL for
cmd_adc and SIGNOFF OPEN for cmd_stage_trim.

The stage bench decides a 31 pA overdrive from either previous state with
the preset acting. In own runs of the stage bench at the three corners
(schematic) the summing node of cmd_stage_trim held 71 fF to 74 fF and
0.62 nS to 0.68 nS at the trip point, the preset's release kick was 0.02 mV
to 0.17 mV, and the slowest decision took 7.8 us against the 122 us hold.

The mismatch run stage_mc (12 fixed-seed samples at tt) holds the comparator
threshold within 25 pA, but the untrimmed gains of stages 4 to 7 miss their
0.5 % budget, because the upper-branch excess diode and its copy are single
small devices (doc/design_notes.rst). That row stands in signoff/pending.

The DC sweep ramps at 20 us per LSB plus 128 us per LSB divided by the
distance in LSB from each fold of stages 1 to 3, weighted by that stage's
current, so the chain's lag in LSB changes gradually from code to code. It
runs with the stored trims held static, in two segments side by side, and
prints its six worst codes, the hysteresis between its ramps and Vds - Vdsat
of every conducting transistor stack. The lowest codes still carry the
follower's late turn-on from below the range (doc/design_notes.rst).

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
wall and CPU minutes at the end. That run took 80 minutes on 8 cores and 566.0 CPU-minutes, against a limit of 45 minutes and an aim of 240 CPU-minutes, so neither is met yet. A whole-chain operating point costs 4 to 5 CPU-minutes and each calibration 12 to 28 (Table 2).

Table 2 gives the CPU minutes of each command bench at each corner in that
run, as each bench printed it (`python3 tools/cpu_table.py
build/signoff/cmd_adc`). Benches that print no figure show a dash.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| dc_sweep | - | - | - |
| decision_noise | 5.9 | 5.6 | 6.2 |
| follower_loop | - | - | - |
| logic_bench | - |  |  |
| logic_reset | - |  |  |
| noise | 4.1 | 4.2 |  |
| overload | - | - | - |
| power |  |  |  |
| powerup | 28.6 | 15.8 | 17.0 |
| stage | - | - | - |
| stage_mc | - |  |  |
| startup | - | - | - |
| step | 20.4 | 19.7 | 41.5 |
| trim_mc | - |  |  |
| total printed | 169.0 | | |

Every bench that needs trims calibrates for itself. The supply ramps from 0,
and the controller in d_cosim runs its whole search on the bias, the follower
and stages 1 to 4 with a last stage as load, which also spares the
whole-chain operating point. Ramps, steps and the power window then run on
the whole chain with the stored trims held by kit buffers, with no clock and
no co-simulation.

The project needs the sign-off command `signoff`, which judges every row of
the specification against the benches. Its last line is the verdict, and only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending. It also needs ngspice 45 with its
Icarus shim, Icarus Verilog, Yosys with read_slang, Python 3 and the sky130A
kit in `$PDK_ROOT`.

## 3. Files

The repository holds the following parts.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, and cmd_core, the wired chain |
| rtl/ | cmd_ctrl, cmd_gray2bin and the cosimulation top cmd_logic, in SystemVerilog |
| benches/ | one bench per row of the specification, and board.py, the bench board |
| tools/ | gm/ID tables of the kit's devices, the measurements, the gate-level netlist writer |
| tests/ | pytest tests of the measurements, Icarus tests of the logic |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review record and design notes |

The gm/ID tables that the device sizes cite come from `python3 tools/gmid.py`,
which writes build/gmid/.

The plan cites the Difference Modulus Converter dissertation (a master's
dissertation of the University of Brasilia, in Portuguese) for the
recurrence, section 4.3, and the stage circuit, section 4.6.1.
