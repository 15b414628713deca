.. ==============================================================================
.. design_notes.rst : design failures met, with cause and fix
.. ==============================================================================

==================
CMD ADC design notes
==================

1. Circuits
===========

Table 1 lists each failure met in the circuits, its cause and its fix.

.. list-table:: Table 1. Circuit failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Follower mirror ratios wrong by up to 4x
     - A W = 1 copy of a W = 8 PMOS diode carried four times its share,
       through narrow-width effects.
     - Every ratio in cmd_input is built from equal unit devices.
   * - Follower shunt device in triode at tt
     - Its cascode gate sat too high for a standard PMOS with Vsg near 0.85 V.
     - Cascodes and the folding device use pfet_01v8_lvt.
   * - 0.35 LSB non-linearity at the bottom of the range
     - The follower's gate node swings 0.36 V and its plain sink shifted the
       follower current.
     - The gate sink has a cascode on vcasc. INL is 0.02 LSB at tt (follower
       alone, own ngspice runs).
   * - False operating points of the follower with kilovolts on the resistor
     - The poly body resistance of res_xhigh_po falls at high voltage, and a
       split resistor gave Newton a path to that solution.
     - One resistor piece and .nodeset lines inside cmd_input.
   * - Clamp at 1.10 R, then no headroom to reach R at slow_cold
     - The limiter's share of the follower current was set at 1.05 and then
       1.00 of the diode current.
     - Limiter at 1.03 of the diode current, giving 1.05 R to 1.09 R.
   * - Trim legs gave -7.8 % gain at code 32
     - NMOS steering switches on yout cannot pass the leg current once yout
       reaches 1.26 V in the upper branch.
     - PMOS switches, gated by the inverted trim bit, on the yout side.
   * - Bias bank found no operating point at slow_cold
     - The kit's bins for W of 0.42 um to 0.55 um at L of 8 um to 20 um have a
       negative channel-length modulation coefficient at ss, for both device
       types. ng_nomodcheck hides the fatal check, so the run ends in
       "timestep too small".
     - No long device is narrower than 0.55 um. The vmid stack is 23 devices
       of 0.7/20 and pcas is one 1/16 device.
   * - Bypass replicas needed 800 copies
     - The replica sets the quiescent current of the bypass pair by a device
       ratio, first drawn with a multiplier.
     - Each replica is 38 copies of the bypass device, fed by a series stack
       of 32 pcomp units that carries 296 pA at all three corners.
   * - Short sink stacks did not match eight 24-segment units
     - Channel-length modulation takes about 1.8 um of length from each stack,
       so a three-segment stack carried 4 % more than eight units.
     - The untrimmed stages and the bias master use paths of 13 segments of
       0.7/18.5, within 0.11 % of eight units at all three corners.
   * - Untrimmed mirror gain shifted by 0.05 %
     - One wide cascode device moved the drain difference of the mirror pair
       from 0.5 mV to 1.5 mV.
     - The untrimmed stages use equal units of W = 5 in the mirror and in its
       cascodes.
   * - Comparator output stuck high at fast_hot
     - The comparator's first stage rises only to its tail voltage, about
       1.1 V, so at 1.9 V the inverter's PMOS still passed its full 12.5 nA
       limit and equal limits could not pull b low.
     - The pull-up limit is halved to 6.25 nA.
   * - High-side gain error followed vbn
     - The copy cascode is gated by vbn, and a 16 mV rise of vbn added about
       0.2 % of gain error.
     - vmid, and with it vbn, was restored to its first level.
   * - Start-up of 1.43 ms at tt against 1 ms
     - The sink gate line carries about 170 pF of stacked gates and is
       charged by a diode-connected master of about 1 uS. The bypass
       replicas then charge vbn and vbp at only 296 pA, about 1 mV per us,
       so a faster nsink alone still leaves vbn near 0.74 V of 1.21 V at
       800 us (study deck of the bias bank at tt, schematic).
     - A source follower from iref drives nsink, and the master's drains
       sit on their own node one matched Vgs below iref, so the master
       keeps the drain bias of a diode. A series RC on iref compensates
       the loop. Until a current timer in cmd_bias rises, 6.25 nA feeds
       vbn and 6.25 nA pulls vbp, and both lines then settle from the fast
       side of their replica diodes. Settled bias lines move by less than
       0.05 % at the three corners, and the supply current rises by about
       230 nA. Own runs of the startup bench (schematic) settle every line
       in 637 us at tt, 472 us at slow_cold and 838 us at fast_hot, with
       vbn the slowest line at each corner. At tt the noise row (0.239 mV)
       and the decision_noise row (0.029 %) read as before, and the
       follower loop keeps 72.6 degrees (own runs, schematic). The loop on
       iref is shown stable only by these transients, with one overshoot
       of about 230 mV and an undershoot below 20 mV, and has no AC run.
       The AC run came later (row "iref loop phase margin of 28 to 40
       degrees" below).
       The controller's wait grows from 24 to 35 cycles (1.07 ms), the
       slowest start-up plus 25 %, so ready comes 11 cycles later. With
       the stages extracted the slowest start-up became 882 us at fast_hot
       (CI run of commit 3b73caf), and the wait is now 37 cycles (1.13 ms),
       again the slowest start-up plus 25 %.
   * - iref loop phase margin of 28 to 40 degrees
     - The bias_loop bench opens the loop between iref and the follower
       gates by double injection, with the whole chain on nsink. Its own
       runs (schematic) gave 33.7 degrees at 53.5 kHz at tt, 39.8 degrees
       at 49.7 kHz at slow_cold and 27.7 degrees at 56.6 kHz at fast_hot,
       with gain margins of 5.3 dB to 7.2 dB. The loop phase falls steeply
       above about 20 kHz, from -104 degrees at 18 kHz to -150 degrees at
       56 kHz at tt. The bench does not isolate the source of this lag.
     - The series RC on iref has three triode segments in place of ten
       and 320 um2 of gate in place of 80 um2, so the loop gain falls and
       the zero's time constant grows by about 1.2 by segment count and
       gate area. Own bias_loop runs read 72.1 degrees at 29.5 kHz at tt,
       69.3 degrees at 26.7 kHz at slow_cold and 71.6 degrees at 34.0 kHz
       at fast_hot, with gain margins of 11.8 dB to 14.6 dB. With the
       bench reference lowered to 50 nA and to 25 nA, a stand-in for the
       lower currents of start-up, own runs at tt after release read
       71.0 degrees at 15.8 kHz and 69.9 degrees at 8.6 kHz. Own startup
       runs settle in 669 us at tt, 499 us at slow_cold and 872 us at
       fast_hot, against 637 us, 472 us and 838 us in the CI run of commit
       7e202aa, with vbn the slowest line at each corner (schematic).
   * - Decision time of 81 us to 108 us against about 45 us
     - The summing node holds 60 fF to 68 fF at the fold, and the quiescent
       current of the bypass pair cannot rise because the off-branch leakage
       is already 17 pA against 20 pA at fast_hot.
     - The read stage's summing node is preset to vmid for one cycle of
       each 7-cycle trial, then held 4 cycles. Own stage bench runs at the
       three corners (schematic) decide a 31 pA overdrive in at most 7.8 us
       from either previous state, a margin of 15.6 or more over the
       122 us hold.
   * - Preset release kick of 2.2 mV to 2.8 mV
     - The first transmission gate (W 0.84, low-Vt PMOS, exact half-size
       dummies) left more than half of its channel charge on the summing
       node, and the low-Vt PMOS charge moved with the corner.
     - NMOS and regular-Vt PMOS of 0.42/1 with dummies of half the length,
       the PMOS dummy widened to 0.56. Own stage bench runs give 0.02 mV to
       0.17 mV at the three corners (schematic).
   * - Untrimmed stage gains 3.6 % to 12.9 % off under mismatch
     - The excess diode and its copy in the upper branch are single devices
       of 1/4 at up to 50 nA, so their Vt mismatch sets the upper-branch
       gain (sigma 5 % to 6.5 %, 12 samples of stage_mc at tt, schematic).
       The lower-branch gains hold 0.02 to 0.04 in sigma.
     - Open. Listed in signoff/pending as raw_gain_mismatch. Stages 1 to 3
       carry the same copy mirror, and calibration trims only their lower
       branch.
   * - Codes 127 and 128 missing in the first DC sweep at tt
     - Near the stage-one fold y1 falls to a few hundred picoamperes, and
       its output mirror then follows with a time constant of tens of
       microseconds. At 20 us per LSB y1 never got below about 1.2 nA, so
       both ramps skipped the two codes (dc_sweep at tt on the schematic,
       ramp of 20 us per LSB throughout: 1 missing code, DNL 1.69 LSB).
     - The ramps run at 300 us per LSB within 4 codes of the stage-one fold
       and at 80 us per LSB within 2 codes of the stage-two folds. The
       converter itself keeps this lag: a 500 Hz full-scale sine crosses
       mid-scale at about 2.5 us per LSB, so codes next to a fold lag in
       fast signals. No row of the specification covers this yet.
   * - Rising ramp 22 LSB late at code 1
     - The follower is cut off while the input sits below the range, and
       it turns on about 450 us late when the input enters the range. The
       falling ramp lags only 5 LSB at code 1 (dc_sweep at tt in the CI run,
       schematic).
     - The follower now keeps regulating below the range (row "Follower
       loop open below the range" below). A hold of 0.8 ms below the range
       before the rising ramp had not helped.
   * - Search residues up to 0.23 % against the 0.125 % of a half LSB
     - The stage-one trim steps are not even. At tt with no mismatch the t0
       step is 1.33 LSB and the half-LSB leg 0.63 LSB, and each carry into
       t3, t4 and t5 steps back by about 0.65 LSB (own settled runs of the
       trim leg, schematic). The search then ends up to about 0.7 LSB from
       the threshold, about 0.17 %. The first cut's threshold bisection
       also kept its last test point in 31 pA steps.
     - The bisection now takes the middle of a 3.9 pA bracket with a preset
       before each step. The uneven steps are open; the stacked fractional
       legs and the half leg run 20 % to 35 % heavy for a reason not yet
       isolated. The array term's sigma was 0.14 % over 30 samples, twice
       the plan's 0.07 % (own trim_mc runs at tt, schematic).
   * - Preset pins floating in the d_cosim benches
     - The logic's pin list had no preset lines, so their kit buffers were
       dropped and nothing drove the core's preset pins.
     - The pin list carries preset4 to preset2.
   * - Rising ramp 28 LSB late at code 1 with the calibrated trims
     - The follower still cuts off below the range (own dc_sweep run at tt
       on the schematic, two-segment ramps).
     - Same cause and fix as the row "Follower loop open below the
       range".
   * - Follower loop open below the range
     - The shunt device carried x alone, so its transconductance, and the
       bandwidth of the follower loop with it, fell to zero at x = 0. Below
       the range the loop opened and the gate ran up to the supply. dc_sweep
       at slow_cold then found code 1 so late on the rising ramp that
       transition 1 lay at the end of its ramp, and the bench stopped (the
       CI run on record before this change, 89 minutes).
     - The shunt device carries a standing 12.5 nA beside x, and a matched
       nbias sink removes it from the output copy, so the loop regulates
       for about 0.1 V (27 LSB) below the range. The range moves up by the
       same 0.1 V, to 0.61 V to 1.53 V at slow_cold. The limiter sink grows
       from 1.03 to 1.16 of the diode current so that x still clamps near
       1.1 R. Below the range the node between the output mirror and its
       cascode falls to the ground and recharges in about 12 us on return
       (own follower deck at slow_cold, schematic). An own dc_sweep run at
       slow_cold, with the first gate clamp of the next row, gave no
       missing code, DNL 0.28 LSB and hysteresis 2.9 LSB at worst, at code
       15 (schematic).
   * - Gate clamp held the follower gate at 1.18 V at slow_cold
     - Well below the range the follower is cut off and its gate, loaded by
       1.8 pF and two 196 um2 devices, ran up to the supply, so recovery
       slewed it over 1 V with 12.5 nA. The first clamp, a standard PMOS
       with its body on vdd and a level shift of the same kind, ran out of
       headroom at slow_cold, where its shift chain ended 6 mV above ground
       (own follower DC sweep, schematic).
     - Clamp and level-shift devices are low-Vt PMOS in wells tied to their
       sources, and the replica reads the shunt device at 3 nA. The gate is
       held at 1.0 V at slow_cold and 1.37 V at fast_hot, 0.25 V to 0.3 V
       above its level at x = 0, and the overload bench reads a recovery of
       114 us from 0.2 V below the range to within 1 LSB of code 8 at both
       corners (own overload runs, schematic). The clamp's leakage moves
       the lowest codes by up to 0.18 LSB at fast_hot, an offset that fades
       over 30 codes (own follower DC sweep, schematic).
   * - Summing-node voltage moved 22 mV by the solver
     - The default gmin of 1e-12 S adds picoamperes at every junction.
     - Benches run with gmin = 1e-15.
   * - Step settling at 1 LSB with no margin at tt and fast_hot
     - Both ends of the step (codes 60 and 188) lie four codes from a fold
       of stage 2, where y1 is 2.7 nA from R/2. Stage 2's PMOS diode then
       carried 2.7 nA against about 1.8 pF of unit gates on pd (diode,
       output, trim and half-LSB units), a time constant near 24 us. In the
       CI run of commit 7e202aa at fast_hot, x settled within 0.03 LSB 45 us
       after the rising step, but the code passed 190 at 58 us, read 189 at
       100 us and reached its final 188 only at 121 us. The last two bits
       followed stage 2's slow tail (own rerun of that deck with the stage
       nodes saved, schematic).
     - A sink unit on pd keeps a standing R/16 in the diode of stages 1 to
       3, and two units take its doubled copy off yout. On the schematic
       the step then read 0 LSB at tt (settled in 64 us and 59 us) and
       1 LSB at fast_hot, where the final input sits on the 188 to 189
       transition and the last bit toggles every 30 us to 35 us (own step
       runs). DNL read 0.23, 0.39 and 0.37 LSB at tt, slow_cold and
       fast_hot (own dc_sweep runs, schematic). With the drawn stages
       extracted the step reads 1 LSB at tt, settling in 91 us and 90 us.
       There y1 still carries 2 LSB 60 us after the step and about 0.2 LSB
       after 80 us, a tail that the schematic did not have (own rerun with
       y1 saved). Its node was then found. After the step only the 2.3 nA
       to 2.7 nA by which y1 misses R/2 moves the y1 net about 0.4 V across
       stage 2's dead zone. Extraction doubles that net, 146.5 fF against
       73.0 fF on the schematic (AC run with x held at code 188), of which
       59.1 fF is wiring on stage 1's yout and 12.8 fF on stage 2's yin. The
       net slews at about 12.5 mV/us instead of 26 mV/us and reaches the
       lower branch about 20 us later. The y1 tail is the current that
       charges stage 1's side of that net, and stage 1's mirror alone
       settles within 40 us to 60 us after an ideal step of x. yout lies on
       the last track of its channel below the cascode row (about 21 fF),
       and its third-metal trunk from the two standing-copy units runs
       115 um (about 23 fF). Moving yout to the first track gave no gain in
       the step deck, and removing every yout wire, a limit case, gave
       0 LSB at tt with about 4 us to spare (own step deck reruns at tt).
     - Open. The row holds at 1 LSB. A cure needs less capacitance on the
       y1 net than the layout can give, or more drive across the dead
       zone, such as a larger standing current.
   * - DNL of 0.99 LSB to 1.03 LSB with the drawn stages extracted
     - In the CI run of commit 3b73caf the worst codes lie at 240 to 251
       and 14 to 16 (243 +1.03 LSB at tt), and code widths there jump from
       0.2 LSB to 2.6 LSB from one code to the next on each ramp alone,
       with the hysteresis between the ramps moving from 1 LSB to 3.4 LSB.
       The widths are erratic, not a smooth lag, which points to the
       toggling seen on the schematic at fast_hot, where the last bit
       changed every 30 us with the input on a transition, now grown by
       the extracted coupling. The same chain on the schematic with the
       standing current read 0.23 LSB to 0.39 LSB (own dc_sweep runs).
       Stages 2 onward are suspected, because transitions 15 and 241 give
       stage 2 the same input. Not confirmed by a run.
       Two causes were then told apart. Most of the erratic widths came
       from the last one or two bits toggling across a transition and from
       how the bench read them (Table 2, "DNL read at the lower edge of a
       toggling band"). The rest is alike on both ramps. In an own dc_sweep
       run at tt code 15 is 1.95 LSB wide on the rising ramp and 1.52 LSB
       on the falling one, code 14 0.58 and 0.20 LSB, code 240 1.53 and
       1.91 LSB and code 241 0.20 and 0.78 LSB. These are transitions of
       the last bit one code from a fold of stage 4 (16 and 240), and codes
       31, 63, 192 and 224 beside the folds of stages 2 and 3 read the same
       way. Near a fold the lag has the same sign on both ramps, and the
       codes beside the folds of stages 2 and 3 were lag of the bench
       (Table 2, "Codes beside the folds of stages 2 and 3 wide on both
       ramps").
     - The bench reads code-density levels and slows alike at every fold
       of stages 1 to 3. Codes 15 and 240, 0.7 LSB to 0.76 LSB, are open.
       They lie beside folds of stage 4, which has no standing current and
       which the ramp does not slow for, so they may be lag too, but no run
       has told. They set the stretch row dnl_tight. The toggling itself is
       a real behaviour of the output, up to 2.1 LSB wide at fast_hot, and
       is open too.
   * - Comparator threshold of 61.8 pA in one mismatch sample
     - In the CI run of commit 3b73caf stage_mc reads the fold from the
       output current's minimum on the extracted cell. Sample 3 reads
       60 pA in both ramp directions and the other eleven 5.6 pA to
       18.5 pA. The fold from the bypass currents gave at most 12.2 pA over
       the same seeds on the schematic. A larger quiescent current of the
       bypass pair together with the upper branch's copy error would move
       the output's minimum away from the bypass pair's, but no run has
       separated the two yet. Read again from the ramps of that run, the
       comparator of sample 3 trips 8.3 mV to 8.6 mV of node voltage past
       the fold, within the 0.2 mV to 26.5 mV of the other samples. But its
       summing node moves only 0.14 mV per pA at the fold, against 1.3 to
       1.6 mV per pA in the other eleven, so that offset reads as 60 pA.
       Something conducts across the fold in that sample, most likely both
       devices of the bypass pair at once. The extracted cell draws its
       mismatch in another device order than the schematic, so the
       schematic's sample 3 is another draw.
     - Open. The row threshold_mismatch stands in signoff/pending. The gap
       of the bypass pair under mismatch is not measured yet.
   * - Untrimmed gain errors of stages 4 to 7 up to 14.5 % against 0.5 %
     - Over the 48 stage gains of the CI run of commit 7e202aa (stage_mc,
       12 samples at tt, schematic), the upper branch spreads by 6.0 %
       (1 sigma, -8.9 % to +14.5 %) and the lower branch by 1.4 %. The
       upper branch inverts the excess through an NMOS diode and copy of
       w = 1, l = 4 each, in weak inversion, where the current error is
       about 27 per volt times the threshold difference. 3.4 mV um over
       4 um2 gives 2.4 mV between the pair, so 6 %. The lower branch is
       the 2:1 PMOS mirror of 150 and 75 um2, 1.4 %. Reaching 0.2 % (1
       sigma) in weak inversion would need about 3,600 um2 a device. In
       strong inversion about 150 um2 would do, but the diode then sits
       0.3 V higher, which the PMOS bypass device cannot take from yin at
       slow_cold. The same NMOS pair sits in stages 1 to 3, whose upper
       branch no search trims, so the plan's 0.1 % upper-branch asymmetry
       of stage 3 is not met either (analysis only, not simulated).
     - Open. Sizing alone does not reach the row within the supply, so the
       upper branch needs a calibration of its own or an inverting mirror
       of another kind. DNL under mismatch is not run, and the nominal
       corners carry no mismatch.
   * - Stage-one gain above R/2 off by up to 10.7 % after calibration
     - The excess leaves the summing node through the NMOS diode and its
       copy, single devices of 1/4 in weak inversion, so their threshold
       mismatch sets the upper branch's gain. The trim leg scales both
       branches alike, and every search injects a level below R/2, so no
       search sees the upper branch. trim_mc over 30 samples at tt with the
       stage extracted (own run) reads the upper branch from -9.99 % to
       +10.69 % (5.6 % sigma) and the lower branch within 0.241 %.
     - Open after three attempts, none kept, and the cell is unchanged.
       (1) Diode and copy of 20 segments of 1/20 each, 400 um2 in strong
       inversion. The pair alone, 30 instances at tt with mismatch, holds
       its ratio to 0.13 % (1 sigma) at 50 nA, and its diode sits at
       1.03 V at slow_cold below a summing node at 1.28 V. But the excess
       alone charges its 6.8 pF of gate, so one stage stepped from 0.236 R
       to 0.736 R settled within 0.5 nA in 213 us against 9.8 us, and not
       within 500 us after the step back, against 17.7 us (own runs,
       schematic). (2) Diode and copy of 2 x 1/20 with R/16 standing in
       both, fed by two matched PMOS sources on pcomp. The stage fell in
       14.7 us, but trim_mc over 10 samples read the lower branch up to
       -1.63 % and the upper up to -2.51 %, because the standing current's
       copy error and the sources' mismatch form an offset that the
       search turns into gain error (own run, schematic). (3) Diode and
       copy of 2 x 0.7/20, 28 um2 each. The step bench at tt read 0 LSB as
       the unchanged cell does, with the fall settling in 67 us against
       59 us, but trim_mc over 10 samples read the upper branch from
       -2.52 % to +1.87 % (1.26 % sigma, own runs, schematic). At these
       currents a pair matched to 0.1 % is about a hundred times the
       present gate area, so matching alone cannot hold the row without
       slowing every stage's upper branch. A calibration of stage 1's
       upper branch needs a source above R/2 on its summing node, which
       the sink-only injector cannot give: for example a PMOS injector of
       R/4 trimmed first on the calibrated lower branch, then used with
       all eight units steered off to trim a leg on the copy. Its two
       added searches fit the ready row only with trials of 4 cycles
       (analysis only, not simulated). stage1_gain_error stands in
       signoff/pending.

2. Simulation and benches
=========================

Table 2 lists each failure met in the benches and the simulator.

.. list-table:: Table 2. Bench and simulator failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Whole-chain DC sweep and DC search out of reach in run time
     - An operating point of the whole chain needs dynamic gmin stepping and
       takes about 70 s at tt, and every DC sweep point of the chain needs it
       again, because each input step changes the state of the later stages
       (measured at tt with the current cells).
     - dc_sweep, step and powerup calibrate with the controller in d_cosim,
       and dc_sweep takes its transition levels from slow rising and falling
       ramps, averaged. trim_mc runs search 1 as a transient with settled
       holds on a chain cut after stage 3.
   * - Vectors lost between analyses in ngspice control code
     - A vector made by let lives in the plot current at the time, which the
       next analysis replaces.
     - Search variables are made before the first analysis, in the const
       plot.
   * - let read a comparison as a redirection
     - The character > in a let expression redirects output.
     - Comparisons use gt.
   * - Breakpoints by time did not stop the transient
     - stop at did not take effect in batch mode.
     - stop when time > T, then delete all before each resume.
   * - Operating point at the start of a step read the wrong input
     - A PWL source without a dc value gives op its value at time zero, and
       alter dc on it had no effect.
     - The source carries an explicit dc value equal to its first point.
   * - Icarus hung under d_cosim
     - The Icarus shim loops on a port wider than 32 bits.
     - cmd_logic splits its outputs into control[15:0], trim[17:0] and
       result[15:0].
   * - A missing logic image passed silently
     - ngspice lowers the case of sim_args and keeps every output low when the
       image cannot be opened.
     - Benches copy the image into the run folder and name it relatively.
   * - Icarus clocked twice on one edge
     - An input inside adc_bridge's unknown band becomes X, and both 0 to X
       and X to 1 count as rising edges.
     - One threshold at half the supply.
   * - Benches stopped on a time reversal message
     - The Icarus shim reports a retracted analog step and carries on with
       the logic a fraction of a step ahead.
     - board.py ignores that one message and stops on every other error.
   * - Synthesised logic stored wrong states in ngspice
     - Kit cells carry no junction areas and their nets no capacitance, so
       the step control never cut the step across a switching event and
       latches resolved wrongly. No hold violation was shown.
     - Two-stage clock buffering from synthesis (the kit's clock pins are
       marked first, or clkbufmap inserts nothing), an estimated wire load on
       every net, and a 1 ns edge at the clock pin in the logic power bench.
   * - Synthesised logic never left its power-up wait at fast_hot
     - With the default truncation-error control a time step straddled a
       clock edge, and the timer jumped from 23 to 48 past its end count
       (power bench at fast_hot in the first whole CI run, on the schematic).
       A smaller print step did not help in own runs.
     - The logic power bench runs with trtol = 1. Own runs of 40 cycles at
       fast_hot counted 0 to 30 and left the wait with trtol = 1, with
       method = gear and with reltol = 1e-4.
   * - Clock high for 25 us of each 30.5 us period
     - The pulse width was written as start time plus half a period.
     - Width of half a period less one edge.
   * - Poly body silent in .noise
     - The kit's res_xhigh_po body is a behavioural element without noise.
     - The noise benches inject the body's thermal noise from a plain
       resistor of the same value, shorted by an ammeter and copied into the
       follower node. Its flicker noise is not modelled.
   * - Headroom printout showed most long devices in triode
     - Every inner segment of a stacked long-channel device runs in triode
       by design, and only the drain-end segment has to saturate.
     - dc_sweep groups series segments and parallel fingers into stacks and
       prints the drain-end margin of each stack. Stacks under 20 mV or
       under 1 pA are counted apart.
   * - Decision-noise spectrum ended short of its band
     - ngspice's decade sweep stops at the last point below its stop
       frequency, 5.0 kHz against a band edge of 5.46 kHz.
     - The sweep runs to twice the band edge, and the integration
       interpolates the density at both edges.
   * - Whole CI of 70 minutes on 8 cores, about 520 CPU-minutes
     - Each calibration with the controller in d_cosim cost 11 to 13
       CPU-minutes, and dc_sweep, step and power kept the clock and the
       co-simulation running through their ramps and steps. Every operating
       point of the whole chain costs 4 to 5 CPU-minutes (14,900 Newton
       iterations of dynamic gmin stepping at tt; source stepping took
       18,200 and an operating point by transient was no faster, own runs).
     - Benches calibrate from the supply ramp without an operating point,
       on bias, follower and stages 1 to 4 with a last stage as load. Ramps,
       steps and the power window then run with the stored trims held
       static by kit buffers, with no clock and no co-simulation. noise runs
       to stage 1 with a load and decision_noise on the calibration circuit.
       The DC sweep runs as two segments side by side, whose tails give the
       headroom printout, so the two headroom operating points are gone.
       Both configurations run side by side, and .ci/run prints its wall
       and CPU minutes.
   * - A .dc sweep of the whole chain was no way out
     - Even from the previous point, most points fell back to gmin stepping
       (own run at tt, 12 gmin-stepping restarts in the first part of a
       640-point sweep, stopped after 15 CPU-minutes).
     - The quasi-static two-way ramp stays the DC sweep.
   * - Three quarters of a calibration spent in the power-up transient
     - From the supply ramp, the first 1 ms of the calibration deck took
       641 s over 4,407 time points and 55,161 Newton iterations, with
       2,400 of the points in the first 0.2 ms (own run at tt with rusage,
       stages 1 to 3 extracted). Its first 0.25 ms alone took 617 s. Gear
       integration cut that by 13 %, gmin at the default 1e-12 by 9 %,
       and itl4 = 40 changed nothing. A whole-chain start-up takes 27
       iterations a time point in the same way.
     - dc_sweep, step and power calibrate from the operating point at full
       supply with por_n low. powerup keeps the supply ramp, since its row
       counts from the crossing. Clock and reset edges are 1 us instead of
       100 ns, and the step limit is 5 us instead of 2 us. The calibration
       deck at tt found the same trims (32, 32, 29) in 517 s from the
       operating point, in 492 s with 1 us edges and in 422 s with the 5 us
       limit as well (own runs on a shared machine).
   * - Ramp knots every 0.25 LSB
     - Every knot of the piecewise-linear ramp is a breakpoint, after which
       ngspice restarts from a tenth of the knot spacing and doubles its
       step four or five times. A ramp segment took 6,760 time points
       (CI run of commit 3b73caf, tt).
     - A piece grows from 0.25 LSB up to 2 LSB while the rate changes by
       less than 2 % across it, 401 knots over the range instead of
       1,080. The same segment took 4,282 points, and dc_sweep took 33.5
       CPU-minutes at tt against 39.3 (own run, calibration from the
       operating point).
   * - Whole-chain operating point of 2 CPU-minutes in every deck
     - Dynamic gmin stepping takes 12,794 Newton iterations and 116 s at tt
       (own run on an idle core). noopiter saved 1 %, source stepping cost
       17 % more, and device bypass made a ramp three times slower.
     - Open. Each ramp, step, power and overload deck still solves its own
       operating point.
   * - Whole CI at 302 CPU-minutes against the aim of 240
     - Four calibrations a corner (dc_sweep, step, power, powerup) cost
       about 10 CPU-minutes each. One calibration at tt took 411 s, of
       which 305 s was device evaluation, over 13,182 time points and
       63,097 Newton iterations of about 1,900 transistors (own run of the
       calibration deck of the CI run of commit 7e202aa with rusage, on a
       shared machine). ngspice cuts trtol from 7 to 1 when XSPICE devices
       are present. Setting it back to 7 found the same trims (32, 32, 29)
       and the same ready time in 377 s, only 8 % less.
     - Open. trtol stays as ngspice sets it. The device count of the
       calibration circuit is the remaining lever, and most of it is the
       stacked sink units of stages 1 to 3 and the bias bank.
   * - startup at 7 to 15 CPU-minutes a corner
     - Its deck of the whole chain ran without KLU, unlike every other
       transient bench.
     - startup runs with KLU, 5.1 minutes at tt with the same settle times
       (own run, schematic). ngspice 45 refuses a noise analysis under
       KLU, so noise and decision_noise solve only their operating points
       with KLU (row "decision_noise and noise slow at slow_cold with the
       drawn stages").
   * - Each ramp alone 1.6 LSB wrong at codes 124 and 131
     - The ramp rate jumped from 300 to 20 us per LSB at the edges of the
       slow window, and the chain's lag jumped with it onto one code.
     - The time per LSB is 20 us plus 128 us over the distance from each
       fold of stages 1 to 3, weighted by the stage's current, so the lag
       in LSB stays nearly constant and changes gradually. With the
       standing current in the mirrors of stages 1 to 3 the hysteresis
       between the ramps near the folds fell from about 1.5 LSB to 0.4 to
       0.8 LSB at tt (own dc_sweep run, schematic), while codes 1 to 15 and
       250 to 254 kept about 2.8 LSB from the follower. The fold term is
       now 64 us, which cuts each ramp from 10.3 ms to 7.7 ms.
   * - Extracted stages doubled the cost of a calibration
     - The first 0.8 ms of a calibration took 245 s on the schematic, 336 s
       with the extracted stages stripped of their capacitors and 442 s as
       extracted (own runs at tt). The extracted cell held 591 devices
       against 490 in the schematic, because every cascode finger and
       every dummy counts, and its 1,812 capacitors added iterations.
     - The cascodes are drawn as 5, 10, 1 and 1 wide fingers instead of 77
       unit fingers, 531 devices. The capacitors stay as extracted.
   * - stage_mc stopped with no such vector on the drawn cell
     - The deck probed the bypass devices of cmd_stage_trim by their
       schematic names, which extraction renumbers, and a deck cannot look
       them up.
     - An ammeter on the stage's output gives the fold as the least output
       current, which lies where the bypass pair's summed current is least.
       The standing current leaves an offset of either sign there, so the
       fit shifts the output to a fixed floor first. Two own samples read
       12.1 pA and 15.6 pA.
   * - Rows of cmd_stage_trim failed as not laid out
     - In a configuration of kind analog, signoff fails a row while any cell
       of its bench has no layout, and holds the mixed netlist to the row in
       a separate item, ROW/schematic. cmd_adc is of kind models, where the
       rows are judged on the same mixed netlist and pass as they are.
     - The three rows of cmd_stage_trim stand in signoff/pending until
       cmd_bias, cmd_stage and cmd_stage_last are drawn, and their
       ROW/schematic items gate CI.
   * - follower_loop found no loop at fast_hot
     - In the CI run of commit 3b73caf, and again in an own rerun, the
       operating point at the bottom of the range came out of gmin stepping
       with the follower cut off and its gate held by the clamp at 1.37 V,
       so x read 1.5 pA against the 3.1 nA target and the loop gain was
       0.0005. The start-up timer of the bias bank was high, so the bias was
       not the cause. The same bench gave 73.5 degrees in the CI run of
       commit 7e202aa, before the bias bank's compensation changed. The
       bench's transfer sweep, solved point by point, had landed at
       vin = 0.14 V on a false solution with the follower node at -25 kV and
       x at 112 nA. It took the first rise through 3.1 nA, so the bottom
       target sat at vin = 0.12 V, 0.3 V below the range, where the cut-off
       follower on its clamp is the true state. Transients of the follower
       with the bias bank at fast_hot, with the input at the bottom target
       (0.434 V) from the supply ramp, from mid range and from 0.1 V,
       settle at x = 3.12 nA to 3.13 nA with the gate at 1.055 V every
       time, so the circuit has no latch (own runs, schematic).
     - follower_loop reads each target's input by walking the sweep from the
       point nearest mid-range towards the target, and fails on a point of
       that walk whose follower nodes lie beyond the rails. Each AC run
       fails unless its operating point holds x within 5 % of its target.
       Own runs read 72.6 degrees at tt, 72.1 at slow_cold and 73.5 at
       fast_hot, with 82 to 85 degrees at the bottom and top targets
       (schematic).
   * - decision_noise and noise slow at slow_cold with the drawn stages
     - In the CI run of commit 3b73caf, noise took 11.7 CPU-minutes at
       slow_cold against 1.2 at tt, and decision_noise at slow_cold ran
       into its 30-minute time-out. .noise solves its own operating point
       with Sparse 1.3 from scratch. For code 64 of noise at slow_cold
       that took 216 s and 3,423 Newton iterations of dynamic gmin
       stepping, 185 s of it in factoring with 60,877 fill-ins against
       2,463 under KLU. The frequency sweep took under 1 s (own runs with
       rusage).
     - Each bench solves the operating point of every state with KLU in
       one deck and writes every circuit node of it as a .nodeset. Each
       state's .noise then runs in a deck of its own from that seed, and
       Sparse converges in 9 Newton iterations (own runs at slow_cold). The
       bench reads key nodes of the operating point that .noise solved
       back from device states and fails if one strays more than 1 mV
       from the KLU one. Section 6 gives the own runs, whose figures equal
       those of the CI run.
   * - DNL read at the lower edge of a toggling band
     - Near some transitions the last one or two bits toggle for 10 us to
       40 us while the input crosses them. On the rising ramp at tt codes
       242 and 243 alternated four times over 1.5 LSB (CI run of commit
       3b73caf). Each level was the first sample at or above k, the lower
       edge of the band on either ramp, and that set the 1.03 LSB of
       code 243.
     - Each level is the code-density level, the start of the ramp plus the
       input span spent below k. The code reads k or more half of the time
       there, as in the histogram test of the IEEE standard for
       analog-to-digital converter terminology and test methods. For a
       clean step the level is unchanged. Recomputed from the ramps of that
       run, DNL reads 0.69, 0.66 and 0.77 LSB at tt, slow_cold and
       fast_hot. dc_sweep prints the widest band as toggle_band_lsb.
   * - Codes beside the folds of stages 2 and 3 wide on both ramps
     - With code-density levels the worst codes at fast_hot were 224, 31,
       192 and 63 (+0.84 LSB to +0.71 LSB), each wide on both ramps alike,
       for example code 31 at 1.81 and 1.79 LSB (own dc_sweep run). Either
       ramp first nears a fold and then leaves it, so a fold's lag has the
       same sign on both and averaging does not cancel it. The ramp had
       weighted the folds of stages 2 and 3 by a half and a quarter,
       because their mirrors carry more current at the same distance, but
       the standing R/16 sets the same least current in every trimmed
       stage.
     - Every fold of stages 1 to 3 has the same weight. An own run at
       fast_hot then read 0.76 LSB, with 240, 15, 14 and 7 worst, and the
       codes beside the folds of stages 2 and 3 left the six worst. Each
       ramp took 18 % more time points, and each one-way ramp 11.1 ms
       instead of 7.7 ms. Codes 15 and 240 lie beside folds of stage 4,
       which the ramp does not slow for.
   * - Codes 1 to 85 placed at the start of a ramp
     - The segment began at its operating point, whose comparator state read
       code 85 for the first samples (own dc_sweep run at tt, schematic).
     - Each segment holds its input 100 us before ramping, and a level at
       either end of its ramp fails the bench.
   * - Noisy DNL near the top codes with 10 us per LSB
     - A faster base rate left up to 2 LSB of lag on each ramp near the top
       of the range, where the two ramps do not lag alike (own dc_sweep run
       at tt, 0.90 LSB at code 243).
     - The base rate stays at 20 us per LSB.
   * - Stage bench over 15 CPU-minutes
     - Its DC sweep through the fold needed gmin stepping at each point.
     - A two-way transient ramp of the difference current, about
       3 CPU-minutes.
   * - Gain readings of the stage bench jumped by 0.5 %
     - Trapezoidal integration rang on the ammeter currents.
     - The stage decks use Gear integration.
   * - Gate-level logic replay of 25 CPU-minutes
     - Every clock edge costs about 50 time points of the kit cells,
       whatever the clock rate, so a faster bench clock did not help (own
       run, 29.7 CPU-minutes at 1 MHz).
     - The calibration is replayed in Icarus on the gate-level netlist with
       the kit's cell models, every flip-flop's state is loaded with .ic,
       and the transistor netlist runs 5 periods of the 32.768 kHz clock.
       All control outputs must equal the replay at both ends, or the bench
       fails. 0.0455 uW at tt in 77 CPU-s, against 0.0427 uW from the whole
       transistor replay of the old netlist (own runs, schematic).
   * - dc_sweep failed at tt and slow_cold in the CI run of commit ae46c25
     - The falling ramp of the lowest segment ended 3 LSB below the range,
       but the follower, cut off below the range, still held code 1 there,
       so transition 1 lay at the end of its ramp and the bench stopped.
     - The lowest segment starts 16 LSB below the range. That alone failed
       again at slow_cold in the next CI run on record, and the follower
       change of Table 1 ("Follower loop open below the range") fixed it.
   * - Step bench printed trims of 60 at fast_hot
     - The name that held the stored trims was reused for the code trace,
       so the bench printed the first codes of its trace as trims (own step
       run at fast_hot, schematic). The settling figures were not affected.
     - The code trace has a name of its own.
   * - DNL of 4.06 LSB at codes 1 and 2 at slow_cold
     - In the CI run of commit accde5d the lowest segment of dc_sweep at
       slow_cold started from a false operating point (code 85 at an input
       below the range). The chain then settled like a power-up, the bias
       bank's start-up help included, and code 1 flickered at x = 0 until
       about 350 us, while the rising ramp had begun at 100 us. Transition 1
       of the rising ramp was read 5 LSB below the range.
     - Each segment holds its input for 1 ms before the ramps, the time
       that the start-up row allows. An own rerun of that segment's deck
       with the bias bank's nodes saved showed the false point with the
       timer node at 0.16 V, vbn at 0.30 V and vbp at 0.27 V, and every
       line settled by about 450 us (schematic). A node set on the timer
       node of cmd_bias would guide the solver to the settled state, and is
       not yet tried.
   * - Calibration at fast_hot ran out of its 40 minutes in the same run
     - With every core busy the calibration of the front chain took longer
       than the time-out that board.py gave it.
     - 90 minutes for a calibration, and longer bench time-outs for
       dc_sweep, powerup, power and step. Not yet rerun; the run time is
       itself the open item of the CI budget.
   * - Overload read code 85 at slow_cold 0.2 V below the range
     - In the CI run of commit ae46c25 the operating point below the range
       put stages 2 to 8 in a wrong state and printed a supply power of
       -1825 uW, a false solution like those that res_xhigh_po can give.
       An own run that read the codes
       after 200 us of transient from that point still read 85 and drew
       only 0.33 uW, so the bias lines were not up there (signoff sim of
       overload at slow_cold, schematic). The same failure came again in
       the next CI run on record.
     - The bench no longer solves an operating point below the range. It
       starts one transient from the operating point at mid-range, steps to
       0.2 V below the range, back to code 8 and then 0.2 V above the range.
       Own overload runs read codes 0 and 255 at slow_cold and fast_hot,
       with 3.2 uW and 3.6 uW below the range (schematic).

   * - bias_loop found the unreleased state at slow_cold
     - With the compensation of Table 1, gmin and source stepping of the
       whole chain failed at slow_cold, and the operating point by
       transient stopped after its default 10 us with the start-up timer
       node at 0.03 V (own runs, schematic). A node set on the timer node
       did not change this.
     - The bench runs the transient for 2 ms, past the start-up, and fails
       unless the timer node is above half the supply. The settled
       follower current then equals the one found by gmin stepping before
       the change, 110.6 nA a device.
   * - Operating point of the macro's top out of reach in CI
     - cmd_adc holds cmd_core and the flow's netlist of cmd_logic in kit
       cells, about four times as many transistors as the chain. With the
       logic's ports crossed (next entry) no operating point was found in
       13 to 22 CPU-minutes. With the ports in order and reset held, the
       operating point needed true gmin stepping and took about 26 minutes
       of one thread on a loaded machine. It then read b1 high, b2 low,
       gray7 and code7 high and code6 low, as cmd_gray2bin gives. With the
       flip-flops set by .ic and the chain seeded with .nodeset from its
       own operating point, it was still unsolved after 16 CPU-minutes
       (own runs at tt, stages 1 to 3 extracted).
     - Open. The power bench keeps the chain with its trims held static
       and the logic's replay in kit cells apart, as before, and the
       replay now runs on the flow's netlist. No CI bench simulates
       cmd_adc (signoff/pending, macro_top).
   * - Flow netlist lost its inputs in the replay
     - The flow's SPEF reader left the clock-tree nets, named after
       din[1], without parasitics. The first hook that renamed them before
       the final extraction renamed the port nets too, so the written
       netlist left the inputs of the logic unconnected.
     - flow/cmd_logic/names.tcl renames only the clock-tree cells and
       nets. The gate-level replay of the flow's netlist found the fault,
       and now reaches ready on cycle 178.
   * - Logic's outputs at 0.55 V in the replay of the flow's netlist
     - The flow writes the ports of cmd_logic sorted by name, and the
       SPICE writer kept that order, while every deck and cmd_adc connect
       cmd_logic by position in the RTL's order. The replay's deck thus
       joined the comparator sources and the logic's outputs to the wrong
       ports (own run of the power bench at tt).
     - The writer takes the RTL's port order from the Makefile, and the
       power bench fails unless the netlist lists its ports in that order.
   * - startup at fast_hot ran out of time in the CI runs of commits
       1ba603a, a96cbed and 2e459c2
     - Alone the bench takes 18.8 CPU-minutes and 18.9 minutes at fast_hot
       and reads 881.5 us (own run, cmd_stage_trim extracted), but beside
       the longest benches, with nine ngspice runs of about 2 GB each
       sharing the machine, it did not end in time. Two limits stopped it. signoff/cmd_adc.toml gave the
       bench the default 30 minutes of wall time, then 20 in a96cbed, and
       the bench's own ngspice run kept board's default of 30 minutes after
       the file gave 60 in 9cf5195.
     - The bench has 60 minutes in signoff/cmd_adc.toml, and startup.py
       gives its ngspice run the same 60.
   * - trim_mc met the stage-one row with the upper branch 10 % off
     - The bench read the stage's error from y1 at x = 0 only, the end of
       the lower branch, so no sample drove x above R/2.
     - A bench source into the x line sets 0.4 R, 0.6 R and R after the
       search. Each branch is the line through its two readings, and the
       upper branch is read as far above the fold as x = 0 lies below it,
       which keeps the sink array's offset from R/2 out of the gain. The
       row takes the worse branch, and the output at x = R is printed too.
   * - Model bench stopped at slow_cold
     - The follower block simulation ramped the input up to 1.35 V only.
       The follower's range moved up by 0.1 V with its standing shunt
       current, and at slow_cold with res high x never reached R there,
       so the fit refused the table.
     - The follower ramp runs from 0.25 V to 1.6 V at every corner.
   * - Plant and static code can disagree inside the switching swing
     - The model's plant holds each comparator's last state until its node
       moves the switching swing (15 mV) past the trip point, while the
       model's static code has no such band. A node that settles inside
       the band reads differently in the two (seen once, chip 2 of the
       logic bench with a planted slip that read the wrong comparator).
     - Open. The logic bench reads its codes half an LSB from each fold,
       where every node settles far outside the band.

3. Worst DNL codes
==================

Table 3 lists the six worst codes of dc_sweep at each corner in the CI run
of commit 7e202aa (schematic), with the reading of each group. The readings
come from where the codes lie, and no bench isolates them one by one.

.. list-table:: Table 3. Worst DNL codes
   :header-rows: 1
   :widths: 16 34 50

   * - Corner
     - Codes (LSB)
     - Reading
   * - tt
     - 128 +0.39, 31 +0.34, 241 -0.31, 250 +0.30, 127 +0.29, 96 +0.28
     - Codes 127 and 128 sit at the stage-one fold, and 31 and 96 next to
       the folds of stages 2 and 3, where the chain lags most and the two
       ramps cancel the lag only to first order.
   * - slow_cold
     - 250 +0.34, 241 -0.28, 242 +0.22, 2 +0.18, 6 +0.18, 64 -0.17
     - Codes 250 and 242 lie where the follower's limiter starts to
       compress x near the top of the range. Codes 2 and 6 follow the
       recharge of the output mirror's drain after the hold below the range.
   * - fast_hot
     - 241 -0.48, 240 +0.40, 31 +0.38, 128 +0.38, 63 +0.35, 250 +0.34
     - Code 241 is worst at fast_hot and in the top three at the other
       corners. Transitions 241 and 15 give stage two the same input, and
       code 14 was the second worst in an earlier own run at fast_hot, so
       the error lies in stages 2 onward rather than in the follower.

With stages 1 to 3 extracted, code-density levels and every fold of stages
1 to 3 slowed alike, the CI run of commit 55ff31b reads 240 +0.68 and 241
-0.61 LSB worst at tt, 240 +0.63 and 241 -0.52 LSB at slow_cold, and 240
+0.76 and 15 +0.75 LSB at fast_hot. Codes 15 and 240 lie beside folds of
stage 4 (Table 1, "DNL of 0.99 LSB to 1.03 LSB with the drawn stages
extracted").

4. Layout of cmd_stage_trim
===========================

Table 4 lists each failure met in drawing cmd_stage_trim, its cause and its
fix. Figures come from own runs of `signoff extract` and of the stage bench
at tt on the extracted cell.

.. list-table:: Table 4. Layout failures
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Stage bench failed on the extracted cell with no such vector
     - The bench probed the bypass and preset devices by their schematic
       names, and extraction numbers its devices.
     - The bench finds each device by model, gate, drain and source, in the
       schematic and in the extracted netlist alike.
   * - Summing node at 105 fF
     - Magic counted the n-tap ring around the bypass PMOS, whose well is on
       yin, as yin diffusion (8.9 um2, 53 um of perimeter).
     - One n-tap in that well instead of a ring.
   * - Preset release kick of 4.5 mV
     - The preset wire ran nearest the summing row and coupled 0.30 fF to
       yin, against 0.08 fF from presetb.
     - Static bias wires run nearest the row. The kick fell to 0.05 mV.
   * - Kick back at 1.05 mV
     - The presetb and vbn wires ran side by side over 5.3 fF.
     - Supply wires run between the bias wires and the preset and steering
       wires.
   * - Decision time of 26 us
     - co carried 34 fF to 60 fF, because the comparator was spread over
       three rows, and b coupled 7 fF to co.
     - The whole comparator sits in the summing row, with the inverter's
       input and output apart. co fell to 10 fF and the decision to 9.2 us
       against 6.1 us on the schematic.
   * - Summing node at 77.8 fF at tt and up to 102 fF at slow_cold
     - With no unit steered, the eight steering switches are closed and
       every sink drain sd0 to sd7 sits on yin. Their tracks ran from the
       sink array to switches about 80 um away, 38 fF of wiring.
     - Each unit's steering and dump switches sit on one island beside its
       own sink strip, and only yin climbs to the summing row. The bench
       reads 64 fF to 66 fF at the three corners.
   * - Dummy preset switches counted twice
     - Magic gives a device with both ends on yin a second terminal that
       holds the whole node's diffusion of its type, about 3.6 fF extra.
     - Not mended. The NMOS switch and its dummy share one diffusion, which
       makes the counted area smaller.
   * - node_c_ff read more than the plain load
     - The bench reads the node at 10 kHz, where a few aF from b to yin are
       amplified by the comparator about 1,000 times.
     - Read with co held at AC ground, the plain load fell from 101 fF to
       61 fF. The bench figure includes the comparator's share and stays
       the one judged.
   * - co coupled to yin on the first track
     - yin to co rose from 82 aF to 141 aF.
     - vmid runs on the first track as a shield, co on the next.
   * - Preset release kick grew to 0.2 mV at slow_cold and fast_hot
     - The redrawn preset and presetb wires couple equally to yin, so the
       dummies' leftover charge no longer meets an opposite wiring term.
     - Not mended. The kick stays a fifth of the 1 mV budget.
   * - Latch-up rule LU.2 failed along the standing unit's row
     - With thirteen rows in the sink array, the middle of the centre row
       lay 15.0 um from the ring's contacts above and below, and Magic's
       check reaches 14.9 um.
     - The ring sits 0.5 um above and below the array instead of 0.8 um.

5. Crossing corners
===================

The CI corners pair slow devices with high resistors and capacitors, and fast
devices with low ones, each at its own supply and temperature. The four
crossings of Table 5 pair them otherwise. They run outside CI, from
crossings/cmd_crossings.toml, with make crossings, which runs the startup,
follower_loop, bias_loop and stage benches at each crossing two runs at a
time and writes build/crossings/results.md.

.. list-table:: Table 5. Crossing corners
   :header-rows: 1
   :widths: 28 14 16 18 24

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_hot
     - ss
     - 1.7
     - 70
     - high
   * - fast_hot_low
     - ff
     - 1.7
     - 70
     - low
   * - slow_passive_low
     - ss
     - 1.7
     - 0
     - low
   * - fast_passive_high
     - ff
     - 1.9
     - 0
     - high

Table 6 gives the main figures of the one run of make crossings, on commit
a05ca73 with local changes (the bias_loop bench, the compensation of cmd_bias
in Table 1, the crossing configuration and its make target). All figures
come from the schematic with estimated wire loads. The run's own table step
stopped on the start-up row that fast_passive_high missed, because signoff
sim exits with 1 on a missed row, and the table was then written again from
the same run folders with a step that keeps such figures.

.. list-table:: Table 6. Crossing-corner figures (schematic)
   :header-rows: 1
   :widths: 32 12 17 17 22

   * - Figure (row)
     - slow_hot
     - fast_hot_low
     - slow_passive_low
     - fast_passive_high
   * - startup.settle_us (at most 1000)
     - 468
     - 716
     - 498
     - 1555, missed
   * - Slowest start-up line
     - vbn
     - vbn
     - vbn
     - vbn
   * - follower_loop.phase_margin_deg (at least 45)
     - 73.3
     - 73.7
     - 71.9
     - 72.1
   * - bias_loop.phase_margin_deg (at least 45)
     - 71.7
     - 72.7
     - 69.3
     - 72.0
   * - bias_loop.unity_gain_hz
     - 25.5 k
     - 30.2 k
     - 26.6 k
     - 34.9 k
   * - bias_loop.gain_margin_db
     - 14.1
     - 12.8
     - 14.6
     - 12.1
   * - stage.decision_margin (at least 2)
     - 14.4
     - 16.2
     - 23.7
     - 31.1
   * - stage.threshold_pa (at most 25)
     - 1.84
     - 1.89
     - 1.98
     - 3.14

Every block works at every crossing, and every row holds except one. At
fast_passive_high the start-up misses its row of 1000 us with 1555 us. The
slow lines are vbn (1555 us), vmid (1337 us), vbp (1327 us) and pcas
(1087 us), while nsink settles in 110 us and the x-line current in 157 us,
so the iref loop is not the slow part. The bypass replicas charge vbn and
vbp at 296 pA, which leaves these lines slowest at every corner. An own
startup run at fast_passive_high on the cells before the compensation change
of Table 1 settled in 1519 us, also with vbn slowest (schematic), so the miss
comes before that change, which adds 36 us. The miss is open.

The untrimmed stage's upper-branch gain error (stage4_gain_error_high_pct)
reads -1.44 % at slow_passive_low, against +0.01 % to -0.17 % at the other
crossings. No row covers it, and this run gives no figure at the CI corners
to compare with.

6. Noise benches
================

noise and decision_noise run in three steps. One deck solves the operating
point of each state with KLU and writes it as an ascii raw file. The bench
turns every circuit node of it into a .nodeset file, since device inner
nodes cannot be named in a netlist. Each state's .noise then runs in a deck
of its own that includes its .nodeset file, and Sparse 1.3 converges from
that seed without gmin stepping.

After .noise, ngspice's node vector holds the last AC solution. The bench
therefore reads the key nodes of the operating point that .noise solved from
the state of a grounded NMOS on each node, and prints them beside the KLU
values as op_klu_STATE_NODE_mv and op_noise_STATE_NODE_mv. The largest
difference is op_difference_STATE_uv, and the bench fails above 1 mV. In the
runs of Table 7 it read 8 to 9 uV at every state, largest at nsink.

Table 7 gives the CPU minutes that each bench printed and its figure, before
in the CI run of commit 3b73caf and after in own runs of signoff sim, one
corner a run, two runs at a time on a shared machine of 8 cores under a
load of about 5.

.. list-table:: Table 7. Noise benches before and after the KLU seed
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - Corner
     - CPU-minutes before
     - CPU-minutes after
     - Figure before
     - Figure after
   * - noise, input_noise_mv
     - tt
     - 1.23
     - 0.88
     - 0.2396
     - 0.2396
   * - noise, input_noise_mv
     - slow_cold
     - 11.72
     - 1.60
     - 0.2910
     - 0.2910
   * - decision_noise, search1_noise_pct
     - tt
     - 3.25
     - 2.76
     - 0.0330
     - 0.0330
   * - decision_noise, search1_noise_pct
     - slow_cold
     - time-out
     - 2.79
     - none
     - 0.0323
   * - decision_noise, search1_noise_pct
     - fast_hot
     - 4.61
     - 2.62
     - 0.0341
     - 0.0341

Every other figure that the benches print reads as in the CI run, to the
last printed digit, wherever that run finished. Most of what remains is
operating points. In decision_noise the KLU deck takes 58 % to 62 % of the
run at each corner, 27 s to 34 s for each state. Each of its operating
points needs dynamic gmin stepping. For search 1 at slow_cold that took 189
gmin steps and 5,114 Newton iterations, most of the steps between a diagonal
gmin of 3e-11 S and 1e-12 S (own run with rusage and ngdebug). The nodes that move most between a 5e-11 S shunt and the
final point are the inner nodes of the half-LSB legs of stages 1 to 3 and
the comparator outputs b4 and b5, by about 1.8 V each (own run at tt,
search 1). In noise at slow_cold, the DC sweep of dc_sweep.follower_range
takes about 55 s, because each of its 38 points falls back to gmin stepping.
