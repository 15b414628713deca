.. ==============================================================================
.. design_review.rst : review findings of the plan and their cover
.. ==============================================================================

=============================
CMD ADC design review record
=============================

1. Scope
========

The plan of the macro was reviewed before design by readers who had only the
specification and the plan. Each finding below was worked as a concrete case.
A second reading of the plan added the cases S1 and S2. Status is the state of
the project as it stands in this repository, and the run that shows it is the
one named in the last column. The review of the first cut added R12 to R22.

2. Findings
===========

Table 1 lists each finding, its fix and the test or run that covers it.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Cover and status
   * - R1
     - serious
     - Identical stages read high above R/2, so x = 0 gives the raw word
       0111 1111 and a search that reads the wrong sense ends at code 63.
     - gray[7] = b1, gray[6:0] = not b2..b8, code[i] = code[i+1] xnor b(8-i).
       A search clears its bit when the comparator reads high.
     - tests/rtl/cmd_gray2bin_tb.sv decodes x = 0, R/2 - 0.5 LSB,
       R/2 + 0.5 LSB and R; tests/rtl/cmd_search_tb.sv checks the clear sense.
       tests/test_measure.py checks the bench decoder on the same points.
       Passing.
   * - R2
     - serious
     - A stacked PMOS and NMOS bypass leaves no branch to absorb the
       difference current.
     - NMOS common-gate for the deficit and PMOS common-gate for the excess,
       both sources on the summing node, with the NMOS copy folded into the
       PMOS diode (cells/cmd_stage_trim.spice).
     - dc_sweep at every corner, which also prints Vds - Vdsat of every
       conducting transistor stack at codes 16 and 240 with the trims that
       the controller found, slow_cold included. In the first cut's CI run on the schematic no missing code and a
       largest DNL of 0.82 LSB at slow_cold; the least margin of a device
       that must saturate is 7.1 mV at slow_cold, in the follower's output
       cascode. Met.
   * - R3
     - serious
     - An MSB-first search leaves a residue of 0 to -0.25 % of one sign in
       every stage.
     - A half-LSB leg per trimmed stage, off during its own search and on
       after it.
     - tests/rtl/cmd_search_tb.sv with thresholds 0.4 and 0.6 LSB above a
       code; trim_mc prints the residue term. Passing in Icarus.
   * - R4
     - serious
     - A separate injector matched to 0.1 % fails the 0.4 % row on most
       30-sample seeds.
     - Stage one's own sink is the injector: eight R/16 units, each steerable
       off the summing node.
     - trim_mc prints the array term and the residue apart.
   * - R5
     - serious
     - A 2.5 nA comparator threshold in stage one moves the MSB by 6.4 LSB.
     - Every comparator trips inside the bypass pair's dead zone, within
       25 pA of the fold.
     - The stage bench sweeps the difference current through zero in both
       directions (signoff/cmd_stage_trim.toml, row comparator_threshold).
       Own runs of the stage bench gave 1.6 pA at tt, 3.5 pA at slow_cold and
       0.3 pA at fast_hot (schematic).
   * - R6
     - serious
     - A trial without synchroniser cycles settles 61 us, too short for a
       62 pA decision.
     - Five-cycle trials (3 hold, 2 synchroniser), 138 cycles in all.
     - Replaced by the 7-cycle trial with a preset (R12, R18). powerup at
       every corner, and decision_margin from the stage bench.
   * - R7
     - moderate
     - Stage-one terms were put on end codes, which DNL leaves out.
     - Budget rebuilt by code position.
     - dc_sweep, rows dnl and typ_dnl.
   * - R8
     - moderate
     - Noise shares set at typical overrun the limit at slow_cold.
     - Shares set at slow_cold.
     - noise at tt and slow_cold, with the poly body's thermal noise injected
       because the kit's body model is silent in .noise.
   * - R9
     - moderate
     - Sweep ends taken from the resistor value turn a follower offset into
       a gain error.
     - x = 0 is taken with cal asserted, and the sweep ends where the x-line
       ammeter reads 0 and R.
     - trim_mc and dc_sweep.
   * - R10
     - moderate
     - With the logic in d_cosim the power bench draws nothing for the clock
       and flops.
     - The power bench adds the synthesised logic's supply power after ready.
     - power, which adds the supply power of the synthesised controller and
       translator in kit cells (benches/logic_power.py), with every
       flip-flop loaded in the state that a gate-level replay of the
       calibration leaves, to the analog supply power with the stored trims.
       In the CI run of commit ae46c25 the total is 3.13 uW at tt, 3.14 uW at slow_cold and 3.16 uW at fast_hot (schematic). Met.
   * - R11
     - moderate
     - Above the range each stage doubles the excess, so an overload draws
       about 23 uW.
     - x clamped at about 1.05 R in cmd_input.
     - overload bench and its row overload_codes, with the supply power
       printed.
   * - S1
     - serious
     - No row checks the trims that the real controller finds; a slow last
       trial would store a wrong trim while powerup still passes.
     - dc_sweep and step calibrate with the controller itself in d_cosim and
       sweep with the trims it stored, so the linearity rows judge those trims.
     - dc_sweep at every corner.
   * - S2
     - serious
     - Noise below about 1 kHz is frozen into the trims during a search and
       is missing from the residue budget.
     - The decision_noise bench runs .noise in each search's state, with a
       current probe on the node that the search reads, and integrates the
       Norton noise current from 0.5 Hz to 5.5 kHz. The project row
       decision_noise holds search 1 to 0.09 % of R/2 (1 sigma), the share
       that 0.125 + 2.4 x sqrt(0.07^2 + s^2) <= 0.4 % leaves beside the
       array term.
     - decision_noise at every corner. In the first cut's CI run on the schematic search 1
       holds 0.034 % at fast_hot, the worst corner (16.9 pA); searches 2 and
       3 hold 0.058 % and 0.130 %, printed only. Met.
   * - R12
     - serious
     - trim_mc found its trims with settled holds, so the stage-one row never
       saw the controller's decision errors.
     - The read stage's summing node is preset for one cycle of each trial,
       then held 4 cycles; trim_mc runs that schedule.
     - trim_mc runs the controller's own schedule on bias, follower, stage 1,
       stage 2 and a load, and prints the array term and the residue apart.
       In an own run on commit d4e96be, with stages 1 and 2 extracted,
       the branch below R/2 holds 0.241 % at worst of 30 samples. Held for
       the schedule. The row itself is open above R/2 (R23).
   * - R13
     - serious
     - Start-up of 1.40 ms to 1.57 ms against 1 ms, and the wait began the
       searches on a moving bias.
     - A faster master, and a wait of the slowest start-up plus 25 %.
     - startup at every corner. A follower drives nsink inside a loop on
       iref, and start-up help feeds vbn and vbp. The bias_loop bench shows
       the loop's phase margin at every corner (row bias_phase_margin,
       at least 45 degrees). In the CI run of commit 3b73caf start-up
       settles in 676 us at tt, 505 us at slow_cold and 882 us at fast_hot
       (stages 1 to 3 extracted), within the 1000 us row but above the
       plan's 550 us. The wait is now 37 cycles (1.13 ms), the slowest
       start-up of that run plus 25 %. The start-up row is held at the
       three CI corners. At the crossing fast_passive_high start-up takes
       1555 us, which stands in signoff/pending.
   * - R14
     - serious
     - Whole CI of 70 minutes on 8 cores.
     - Calibration on the smallest circuit, then static trims with no clock.
     - .ci/run prints its wall and CPU minutes, and the README keeps each
       bench's CPU minutes. The CI run of commit 7e202aa, all on the
       schematic, took 38 minutes and 302.5 CPU-minutes on 8 cores. The CI
       run of commit 3b73caf, with stages 1 to 3 extracted, took 81
       minutes and 448.1 CPU-minutes, because each calibration grew to 18
       to 25 CPU-minutes and each DC sweep to 39 to 46. With calibrations
       from the operating point, fewer ramp knots and seeded noise
       analyses, the CI run of commit 55ff31b took 38 minutes and 305.8
       CPU-minutes. Held for the 45-minute limit, not for the aim of 240
       CPU-minutes.
   * - R15
     - moderate
     - No macro top netlist.
     - cmd_adc from cmd_core and the flow's netlist.
     - Not held. cells/cmd_adc.spice joins cmd_core and the flow's netlist
       of cmd_logic, and tests/test_macro_top.py checks its pins against
       both. One own operating point of it at tt, with reset held, gave
       outputs as cmd_gray2bin does, but took about 26 minutes of one
       thread, so no CI bench simulates it (doc/design_notes.rst,
       Table 2). signoff/pending lists it
       as macro_top.
   * - R16
     - moderate
     - The fold lag distorts fast signals and no row sees it.
     - The model carries a current-dependent delay.
     - Held in the model. Each stage's mirror follows its feed with a time
       constant that falls as its current rises, and the follower's loop
       follows x the same way. make model-frequency records SNDR against
       frequency from the model (doc/model.rst, section 5), and the model
       bench prints model_sndr at every corner in CI.
   * - R17
     - moderate
     - The follower turns on about 450 us late after an underload.
     - The follower regulates 0.1 V below the range, a gate clamp holds
       the loop near its cut-off further below, and the overload bench
       prints the recovery time.
     - The overload bench prints the time from 0.2 V below the range back
       to within 1 LSB of code 8 at every corner, 114 us at tt, 111 us at
       slow_cold and 118 us at fast_hot in the CI run of commit 3b73caf
       (stages 1 to 3 extracted). Held. The plan's aim of a recovery
       within the step settling time (100 us) is not reached.
   * - R18
     - serious
     - The read node is an RC, and a plain preset switch kicks and leaks.
     - 4-cycle hold, long-channel transmission-gate preset with half-size
       dummies.
     - The stage bench prints C, g, the kick and the decision times for
       cmd_stage_trim and a stage-4 cmd_stage, and decision_margin is judged
       in cmd_stage_trim.toml. In the CI run of commit 3b73caf, with
       cmd_stage_trim drawn and extracted, the summing node holds 64.3 fF
       to 66.5 fF (row summing_node_c, at most 75 fF), the kick 0.17 mV to
       0.32 mV and the least margin is 18.8. Held, on the drawn stage with
       the other cells on the schematic.
   * - R19
     - serious
     - The budget did not explain the first cut's 0.75 LSB at tt.
     - Budget rebuilt, worst codes to be explained.
     - dc_sweep prints its six worst codes and the hysteresis at every
       corner. On the schematic the CI run of commit 7e202aa read 0.39,
       0.34 and 0.48 LSB, explained in doc/design_notes.rst (Table 3). With
       stages 1 to 3 extracted the CI run of commit 3b73caf read 1.03,
       0.99 and 1.01 LSB, with erratic code widths at codes 240 to 251 and
       14 to 16. Those came from bits toggling across a transition, read at
       the band's lower edge, and from the lag beside the folds of stages 2
       and 3, which has the same sign on both ramps. With code-density
       levels and every fold slowed alike, the CI run of commit 55ff31b
       reads 0.68, 0.63 and 0.76 LSB, worst at codes 240, 241 and 15 beside
       folds of stage 4, whose cause is not confirmed. Held for the 0.9 LSB
       row, not for the 0.5 LSB stretch row.
   * - R20
     - serious
     - The CPU budget summed past 300 CPU-minutes before faults and model.
     - Budget rebuilt from measured times.
     - README table of each bench's CPU minutes from the CI run. The CI
       run of commit 55ff31b printed 296.9 CPU-minutes from the benches
       and 305.8 in all (R14). Not held for the aim of 240.
   * - R21
     - serious
     - A model answering with the settled bit cannot see the schedule.
     - Timed model in a cocotb bench.
     - benches/logic_bench.py runs cmd_logic in Icarus under cocotb with
       the chain model as the plant, stepped once a clock cycle, for six
       chips of a fixed seed. It checks the stored trims against the
       model's timed search, ready at the model's ready cycle, the decoded
       code at 16 inputs and the cycle pattern of every trial (one preset
       cycle on the read stage's line only, the hold, the read). A hold one
       cycle short or a search reading the wrong comparator fails it. The
       Icarus tests of tests/rtl still assert the same pattern and ready at
       178 cycles.
   * - R22
     - serious
     - The DNL figure was set by the bench's rate steps and the follower's
       late turn-on.
     - Gradual ramp rate, follower regulating below the range.
     - dc_sweep at every corner with the inverse-distance rate, and the
       follower regulating 0.1 V below the range. The CI run of commit
       7e202aa met DNL 0.5 LSB at every corner on the schematic. The rate
       steps are gone. With the drawn stages extracted the CI run of commit
       55ff31b reads at most 0.76 LSB (R19). Held for the 0.9 LSB row.
   * - R23
     - serious
     - Stage one's upper branch is never calibrated and spreads 6 %.
     - Open after three attempts. It needs an injector above R/2.
     - trim_mc reads both branches, 10.69 % worst of 30 (run of R12).
       Pending.
