# pigeon-fold: 8-bit current-mode CMD ADC macro, datasheet

## 1. Description

pigeon-fold is an 8-bit continuous-time analog-to-digital converter macro on
SKY130 for the always-on cardiac sensing channel of an implant. It has no
sample-and-hold and no conversion clock. An input follower turns the input
voltage into a current x from 0 to R = 100 nA, and eight current-mode stages
each compute y(n) = 2 |y(n-1) - R/2| in continuous time. The comparator of
each stage reads which branch of its bypass pair conducts, so the eight bits
form a reflected Gray code that settles in parallel. A controller on a
32.768 kHz clock trims the mirrors of stages 1 to 3 once after power-up and
then raises ready. The clock is needed during calibration only.

Every figure below names the run that made it and says whether it comes
from the schematic, from the schematic with stages 1 to 3 drawn and
extracted, or from the behavioural model. CI-RUN is the whole run of
`.ci/run` on a fresh clone of commit a29eee5, with `signoff run
signoff/cmd_adc.toml` and `signoff run signoff/cmd_stage_trim.toml`. In
that run stages 1 to 3 are simulated as extracted, and the other cells as
schematics with estimated wire loads.

## 2. Block diagram

The macro holds the analog chain cmd_core and the logic cmd_logic. The
diagram below gives the signal flow.

```
 vin --> cmd_input --x--> [cal: x off] --> stage1 --y1--> stage2 --y2--> ... --y7--> stage8
                                           | trim1, steer  | trim2 (stage3: trim3)     |
 iref --> cmd_bias --> biases to every block                |                           |
                                           b1              b2         ...              b8
 clk, por_n --> cmd_ctrl --> trim1..3, half[3:1], steer[7:0], preset[4:2], cal, ready
 b1..b8 --> cmd_gray2bin --> gray[7:0], code[7:0]
```

Table 1 lists the blocks and the view of each in CI-RUN.

| block | function | view in CI-RUN |
|---|---|---|
| cmd_input | folded flipped voltage follower with res_xhigh_po degeneration, output clamp at about 1.1 R, input disconnect | schematic |
| cmd_bias | cascode bias bank copying R from the 100 nA reference, with start-up help | schematic |
| cmd_stage_trim | stages 1 to 3, with eight steerable R/16 sink units, a 6-bit trim leg, a half-LSB leg and a summing-node preset | drawn and extracted |
| cmd_stage | stages 4 to 7, with a summing-node preset used in stage 4 | schematic |
| cmd_stage_last | stage 8, comparator only | schematic |
| cmd_logic | cmd_ctrl (calibration) and cmd_gray2bin (decoder) through the stock OpenROAD flow | flow netlist in kit cells for power, RTL elsewhere |

## 3. Pins

Table 2 gives the pins of cmd_adc (cells/cmd_adc.spice).

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 V to 1.9 V, one supply for analog and logic |
| vin | input | input voltage, range set at each corner by the degeneration |
| iref | input | 100 nA reference current sunk by the macro |
| clk | input | 32.768 kHz, used by calibration only |
| por_n | input | power-on reset, active low, to rise with clk running within 0.53 ms of the supply crossing 1.6 V for ready within 6 ms |
| gray[7:0] | output | reflected Gray code, MSB from stage 1 |
| code[7:0] | output | binary code |
| ready | output | high once calibration has finished |

## 4. Electrical characteristics

Table 3 gives the characteristics at the three corners of CI-RUN: tt (tt,
1.8 V, 37 C), slow_cold (ss, 1.7 V, 0 C, resistors and capacitors high) and
fast_hot (ff, 1.9 V, 70 C, resistors and capacitors low). Power is taken
at 1.8 V and 37 C with each corner's process. The least and greatest
columns are over the three corners. The stage-one gain errors come from an
own run of trim_mc on commit d4e96be. The limit of 0.4 % holds below R/2
and is missed above R/2, as section 6 explains.

| parameter | conditions | least | tt | greatest | unit | view |
|---|---|---|---|---|---|---|
| resolution | | | 8 | | bits | |
| missing codes | DC sweep after calibration | 0 | 0 | 0 | codes | extracted stages |
| largest DNL | DC sweep after calibration | 0.630 | 0.679 | 0.760 | LSB | extracted stages |
| start-up | supply crossing 1.6 V to all lines settled | 505 | 676 | 882 | us | extracted stages |
| ready | supply crossing 1.6 V to ready | 5.627 | 5.627 | 5.628 | ms | extracted stages |
| step settling error | 100 us after a near-half-scale step, 10 kOhm | 0 | 1 | 1 | LSB | extracted stages |
| power | 1.8 V, 37 C, code 128, clock running | 3.713 | 3.715 | 3.734 | uW | extracted stages |
| input-referred noise | 0.5 Hz to 500 Hz, tt and slow_cold | 0.240 | 0.240 | 0.291 | mV rms | extracted stages |
| follower phase margin | worst over the range | 72.1 | 72.6 | 73.5 | deg | schematic |
| bias loop phase margin | iref loop | 66.6 | 70.7 | 72.4 | deg | extracted stages |
| stage-one gain error after calibration, below R/2 | 30 mismatch samples at tt | | 0.241 | | % | extracted stages |
| stage-one gain error after calibration, above R/2 | 30 mismatch samples at tt | | 10.69 | | % | extracted stages |
| comparator threshold, cmd_stage_trim | both sweep directions | 1.45 | 1.81 | 2.20 | pA | extracted cell |
| summing-node capacitance, cmd_stage_trim | at the trip point | 64.3 | 64.4 | 66.5 | fF | extracted cell |

## 5. Transfer and linearity

The input range is set by the follower's degeneration at each corner, and
every figure below uses the end-point LSB of the corner's own transfer.
dc_sweep lets the controller calibrate, then ramps the input slowly up and
back down with the stored trims held static, and takes each transition
level as the code-density level of both ramps averaged. Table 4 gives the
static transfer in CI-RUN, stages 1 to 3 extracted.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| input range, V | 0.508 to 1.310 | 0.608 to 1.531 | 0.414 to 1.095 |
| LSB, mV | 3.12 | 3.59 | 2.67 |
| missing codes | 0 | 0 | 0 |
| largest DNL, LSB | 0.679 (code 240) | 0.630 (code 240) | 0.760 (code 240) |
| widest toggling band, LSB | 1.13 | 1.12 | 2.12 |
| trims found (stages 1, 2, 3) | 32, 32, 29 | 32, 33, 30 | 30, 30, 30 |

The worst codes lie beside folds of stage 4, whose mirror carries no
standing current. Near a transition the last bits toggle over a band of
input, which is a real behaviour of the output and is not yet designed
out. The plot below is made by `python3 tools/plot_linearity.py
build/signoff/cmd_adc doc/linearity.png` from the same run.

![DNL and INL](linearity.png)

## 6. Power-up and calibration

After por_n rises the controller waits 37 cycles of clk (1.13 ms) for the
bias bank and the follower to settle. It then asserts cal, which
disconnects x, and runs three binary searches of six trials each. Each
search injects a level below R/2 through the steerable sink units of
stage 1 and trims one stage on the comparator of the next. Table 5 gives
the searches.

| search | level | trims | reads |
|---|---|---|---|
| 1 | R/4 | stage 1 | b2 |
| 2 | 3R/8 | stage 2 | b3 |
| 3 | 5R/16 | stage 3 | b4 |

A trial lasts 7 cycles. In its first cycle the new code is applied while
the summing node of the stage that is read is preset to the comparator's
trip point. The node is then held for 4 cycles (122 us), and the
comparator is read through a two-flop synchroniser. Ready rises 178 cycles
of clk (5.43 ms) after the first clock edge after por_n rises.

Table 6 gives the timing in CI-RUN. Start-up is the time from the supply
crossing 1.6 V until every bias line and the follower's output settle,
with the whole chain on transistors. Ready comes from the supply ramp
with the whole chain and the controller acting in co-simulation, and the
benches release por_n 0.2 ms after the supply crosses 1.6 V. For ready to
come within 6 ms, por_n must rise, with clk running, within 0.53 ms of
the supply crossing 1.6 V (6 ms less 179 clock periods).

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| start-up, us | at most 1000 | 676 | 505 | 882 |
| slowest line | | vbn | vbn | vbn |
| ready after the supply crosses 1.6 V, ms | at most 6 | 5.627 | 5.627 | 5.628 |
| step settling error 100 us after a near-half-scale step, LSB | at most 1 | 1 | 0 | 1 |

The residual stage-one gain error after calibration misses its 0.4 %
limit above R/2. Over 30 fixed-seed mismatch samples at tt, the branch
below R/2 holds 0.241 % at worst and the branch above R/2 reads up to
10.69 % (5.6 % sigma), from an own run of trim_mc on commit d4e96be
with stages 1 and 2 extracted, on the controller's own schedule. Every
search injects a level below R/2, so calibration trims the lower branch
only, and the upper branch keeps the spread of its NMOS copy mirror. The
same holds for stages 2 and 3.

## 7. Noise

The input-referred noise from 0.5 Hz to 500 Hz, the worst of three code
centres by .noise, is 0.240 mV rms at tt and 0.291 mV rms at slow_cold
in CI-RUN, against 0.78 mV (0.25 LSB). The noise frozen into the
stage-one trim by search 1 is 0.033 % of R/2 or less (1 sigma) at every
corner. ngspice's devices are silent in a transient, so both figures come
from .noise at the searches' and codes' operating points.

## 8. Power

The power row is judged at 1.8 V and 37 C after calibration, with a
mid-code input (code 128) and the clock running. The power bench averages
the supply current of the whole chain, with the stored trims held static,
over whole clock periods, and adds the logic's supply power from the
flow's netlist of cmd_logic in kit cells, brought to its state after
ready by a gate-level replay of the same calibration. Table 7 gives the
figures of CI-RUN. The overload case holds the input 0.2 V beyond each
end of the range at the corner's own supply and temperature.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| total power at code 128, 1.8 V, 37 C, uW | at most 14 | 3.715 | 3.734 | 3.713 |
| of which the logic, uW | | 0.074 | 0.082 | 0.076 |
| power 0.2 V below the range, uW | | 4.03 | 3.66 | 4.24 |
| power 0.2 V above the range, uW | | 13.35 | 9.77 | 13.94 |
| codes held at 0 and 255 in overload | | yes | yes | yes |
| recovery from 0.2 V below the range to within 1 LSB of code 8, us | | 113.5 | 110.8 | 117.9 |

The output clamp of cmd_input holds x at about 1.1 R above the range.
Every stage doubles the excess of x over R, so the power above the range
follows the clamp level and the trims that calibration finds. Table 7's
overload figures hold for trims at mid-code with the half-LSB legs on and
no mismatch, the overload bench's own condition. The 14 uW of the power
row is not guaranteed in overload.

## 9. Dynamic performance

The figures of this section come from the behavioural model (model/,
doc/model.rst), with its parameters fitted to the block simulations of the
model_blocks bench at tt on commit a29eee5 (own run). The model carries
the first-order delay of each stage's mirror, whose time constant falls
as its current rises, so signals that cross a fold quickly lose accuracy.
Table 8 gives the SNDR of a sine at 0.95 of full scale from `make
model-records` on the same commit.

| frequency | 1 Hz | 10 Hz | 31 Hz | 50 Hz | 100 Hz | 200 Hz | 500 Hz |
|---|---|---|---|---|---|---|---|
| SNDR, dB (model) | 48.8 | 48.8 | 48.3 | 47.6 | 45.5 | 41.4 | 33.8 |

![SNDR against frequency](model_frequency.png)

In CI-RUN the model bench, with the model fitted at each corner, printed an SNDR of 48.33 dB at tt, 48.12 dB at slow_cold and 48.36 dB at fast_hot for a 31 Hz sine (model).

## 10. Layout

cmd_stage_trim, the cell of stages 1 to 3, is drawn by
layout/cmd_stage_trim.py. In CI-RUN it has no Magic or KLayout DRC error,
matches its schematic in netgen LVS, and is extracted with capacitance
only. It covers 86,792 um2. The other analog cells are not drawn yet.
cmd_logic is placed and routed by the stock OpenROAD flow on an 86.6 um
square die. The picture below is made by `make layout-png`.

![cmd_stage_trim layout](cmd_stage_trim_layout.png)

## 11. Model

The behavioural model (model/, doc/model.rst) computes each stage from its
branch gains, the reference at the fold, the comparator threshold, the
summing node's conductance and capacitance and the mirror's
current-dependent delay. It decodes the Gray code as cmd_gray2bin does,
runs the controller's three searches on the same schedule, and serves as
the plant of the cocotb logic bench. Table 9 gives its agreement with the
transistors in CI-RUN, where each corner fits the model to its own block
simulations and compares the model's 255 transition levels with a
calibrated two-way sweep on transistors.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| largest difference of the 255 levels, LSB | at most 0.5 | 0.352 | 0.481 | 0.740 |
| model DNL from the block simulations, LSB | at most 0.9 | 0.266 | 0.315 | 0.177 |

The agreement misses its row at fast_hot, where the model's searches end
on other trims than the controller's (32, 32, 32 against 30, 30, 30).
