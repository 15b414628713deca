.. ==============================================================================
.. model.rst : behavioural model of the chain, its bench and records
.. ==============================================================================

=========================
CMD ADC behavioural model
=========================

1. Design
=========

The package model/ computes the chain in the terms of the architecture's
model section. The input follower turns vin into x through a table of
x(vin). Stage n takes the net current i = y(n-1) - r(n) into its summing
node, where the bypass pair works in weak inversion with a quiescent
current Iq and an exponential slope V0.

    C dv/dt = i - 2 Iq sinh(v / V0),  g = 2 Iq / V0 at the trip point

The PMOS diode carries In + m(Ip) Ip + Is, the lower-branch current, the
upper-branch current copied with ratio m(Ip), and the standing current.
The output mirror returns

    y(n) = G(code, half) (1 + s v(n+1)) (In + m(Ip) Ip + Is) - 2 Is' + leakage

so that far from the fold y(n) = G |y(n-1) - r(n)| + leakage in the lower
branch and G m |y(n-1) - r(n)| + leakage in the upper one. The upper copy
passes a second mirror, and its ratio moves with the log of its current.

    m(Ip) = m (1 + k ln(Ip / R))

The upper branch therefore bends away from a straight line towards the
fold, while m(Ip) Ip still falls to zero there. The reference r(n) is the
input at the fold, so the two branches meet at r(n). The diode current I
follows its feed with the time constant C_pd n UT / I, which falls as its
current rises. The follower's loop has the time constant tau_R R / max(x,
x_floor), which falls as x rises above x_floor. The comparator switches
once its node has moved the switching swing Vsw past its trip point,
whose settled current is the threshold t(n) against the fold.

A trim code acts as the cell does. The mirror gain of cmd_stage_trim is
the fixed part plus the gain of each trim leg whose bit is set, plus the
half-LSB leg when half is high. The nominal legs are 2^(k-3) units of 1/3
against the 25 of the diode, 0.25 % of the gain for the LSB.

2. Parameters
=============

Table 1 lists the parameters of one stage and the source of each value
in a chip fitted by the model bench.

.. list-table:: Table 1. Stage parameters
   :header-rows: 1
   :widths: 22 40 38

   * - Field
     - Meaning
     - Fitted chip
   * - gain_base, trim_weights, half_weight
     - lower-branch mirror gain, trim legs off, and the gain of each leg
     - settled steps of the trim block simulation
   * - upper_ratio, upper_log_slope
     - upper-branch gain over lower-branch gain at R, and k of m(Ip)
     - least-squares fit of the upper settled steps of the trim and stage
       block simulations, from the fold and its output
   * - sink_units
     - the eight R/16 units of the reference
     - input at the least output on the slow ramp through the fold, the
       mean of both ways, in eight equal units
   * - leakage
     - output offset beyond the standing currents
     - lower branch line at the fold
   * - threshold
     - comparator threshold against the fold
     - comparator switching input on the same ramp, less the fold
   * - node_g, node_v0
     - summing-node conductance at the trip point and its slope
     - slope and swing of the node on the same ramp
   * - node_c
     - summing-node capacitance
     - design value, summing_node_c of the stage bench and the y1 net
   * - mirror_c, mirror_v
     - diode node capacitance and n UT
     - design value from the gate area of each cell
   * - gain_slope
     - relative gain per volt of output
     - zero, not fitted yet
   * - switch_v
     - comparator switching swing
     - design value of 15 mV (architecture, decision timing)

The follower's table x(vin) is the mean of the rising and falling ramps
of the follower block simulation. Its loop is read from the lag of each
ramp, half their difference over the rate of rise of x. Table 2 lists the
follower parameters.

.. list-table:: Table 2. Follower parameters
   :header-rows: 1
   :widths: 22 40 38

   * - Field
     - Meaning
     - Fitted chip
   * - vin, x, clamp
     - static table of x against vin and its upper clamp
     - mean of both ramps on a 1 mV grid
   * - tau_at_r
     - loop time constant at x = R
     - median of tau x / R over x from 0.3 R to 0.8 R
   * - floor
     - x below which the time constant stops rising
     - tau_at_r R over the median tau from 0.005 R to 0.02 R
   * - noise_v
     - input-referred noise over the band
     - design value

3. Plant interface
==================

The class model.plant.Plant(chip, vin_volts) holds the chain's state. Its
method step(duration_s, pins) holds the controller's pins for duration_s
and returns the comparator bits b1 to b8 at the end. Table 3 lists the
pins, each an integer.

.. list-table:: Table 3. Plant pins
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Width
     - Meaning
   * - cal
     - 1
     - x off the chain when high
   * - steer
     - 8
     - steer[7:0], bit u moves sink unit u of stage 1 to vdd
   * - half
     - 3
     - half[3:1], bit 0 is half[1]
   * - trim1, trim2, trim3
     - 6
     - trim codes of stages 1 to 3
   * - preset
     - 3
     - preset[4:2], bit 0 is preset[2], pins the node of stage 2 to 4 to vmid

A missing, unknown or out-of-range pin raises an error. The function
model.chips.draw(seed, count, corner) gives count chips of one seed, chip 0
nominal, and model.search.timed_search(chip, vin_volts) runs the
controller's three searches on cmd_ctrl's schedule and returns the stored
trims. model.search.ready_cycle() gives the clock edge after the release of
por_n at which ready rises, 178 with the wait of 37 cycles.

4. Model bench
==============

The command bench model fits a chip from three block simulations at its
corner, runs the model's own searches, and ramps the model on the
segments and knots of dc_sweep. It runs dc_sweep's own calibrated sweep
and prints transition_error_lsb, the largest difference of the 255
transition levels, and sndr_db, the model's SNDR of a 31 Hz sine at 0.95
of full scale. It keeps chip.json, sweep.json and levels.csv in its folder.

The script tools/model_replay.py compares the model with a saved sweep
without running ngspice. It refits the chip with the bench's own fit from
a folder of saved block simulations, or loads a chip.json, runs the
model's own searches and prints transition_error_lsb as the bench does.
Without a sweep it prints the model's static DNL, as model_blocks does.

    python3 tools/model_replay.py --blocks FOLDER --sweep SWEEP_JSON --vdd 1.8

Option --trims puts in stored trims instead of the model's searches, to
tell the searches' part of a difference from the stages' part.

5. Records
==========

make model-records writes three records to build/model/ from 200
fixed-seed chips drawn around the design values, or around the chip that
MODEL_CHIP names. make model-plots draws them into doc/.

.. list-table:: Table 4. Model records
   :header-rows: 1
   :widths: 25 75

   * - Target
     - Record
   * - model-linearity
     - DNL, INL and missing codes of every chip after its own search
   * - model-frequency
     - SNDR of the nominal chip from 1 Hz to 500 Hz
   * - model-calibration
     - trim codes and the residual stage-one gain error of every chip

Table 5 gives the records of one run of `make model-records` on commit
d4e96be, with the 200 chips drawn around the chip (MODEL_CHIP) that the
model_blocks bench fitted at tt in an own run of
`signoff sim signoff/cmd_adc.toml model_blocks --corner tt` on the same
commit. Every figure comes from the model. The chips carry the spreads of
model/chips.py, 6.0 % (1 sigma) in the upper branch of every stage among
them, as stage_mc measured it.

.. list-table:: Table 5. Model records, 200 chips
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - chips with missing codes
     - 138 of 200
   * - chips with DNL beyond 0.9 LSB
     - 186 of 200
   * - median of the worst DNL of each chip
     - 1.00 LSB
   * - median of the worst INL of each chip
     - 5.15 LSB
   * - SNDR of the fitted chip, 1 Hz to 20 Hz
     - 48.5 dB to 48.8 dB
   * - SNDR at 31, 100, 200 and 500 Hz
     - 48.3, 45.5, 41.4 and 33.8 dB
   * - residual stage-one gain error below R/2, worst chip
     - 0.589 %
   * - residual stage-one gain error above R/2, worst chip (sigma)
     - 19.35 % (6.11 %)
   * - trim codes at an end of their range
     - 0

The linearity under mismatch misses the DNL rows in most chips, because
the upper branch of every stage spreads by 6 % and no search trims it
(raw_gain_mismatch in signoff/pending). The SNDR falls above about 50 Hz
through the fold lag of the stage mirrors. The calibration record reads
stage 1 as trim_mc does, at x = 0 below the fold and as far above it.
Below R/2 the worst chip is 0.589 %, and above R/2 the untrimmed copy
mirror leaves every chip with its own spread, as trim_mc finds on
transistors. The plots below are drawn by `make
model-plots`.

.. image:: model_linearity.png
.. image:: model_frequency.png
.. image:: model_calibration.png

6. Results
==========

Table 6 gives the figures of one run of the model bench at tt
(`signoff sim signoff/cmd_adc.toml model --corner tt`), on the
extracted cmd_stage_trim and the other cells on the schematic.

.. list-table:: Table 6. Model bench at tt
   :header-rows: 1
   :widths: 45 25 30

   * - Figure
     - Value
     - Row
   * - transition_error_lsb
     - 0.755 LSB
     - model_agreement, at most 0.5, missed
   * - sndr_db (31 Hz, 0.95 of full scale)
     - 47.17 dB
     - model_sndr, at least 47 (stretch), met
   * - trims of the model's search
     - 32, 34, 30
     -
   * - trims of the controller in d_cosim
     - 32, 32, 29
     -
   * - CPU minutes
     - 45.9
     - budget 15

That run fitted the reference at the crossing of two straight branch
lines, and its follower span ended at 1.35 V. Its worst transitions are
249 (-0.76 LSB), 241, 253 and the other codes above 240 (-0.59 to -0.71
LSB), 11 (+0.70 LSB) and 122 to 127 (about -0.58 LSB). The model's x agrees with the x-line of the sweep within
0.05 LSB once both ramps are averaged, so these come from the stages.
The model's searches end 2 codes higher on trim2 and 1 code higher on
trim3 than the controller's, which moves the quarter codes by about
0.4 LSB. The model's DNL is worst at code 127 (+0.74 LSB), where the
block simulation of cmd_stage_trim shows the output 1 nA below the
branch lines within 300 pA of the fold, which the model leaves out.

The lag at the folds of stage 4 agrees. The hysteresis between the two
ramps at transitions 14 to 17 is 2.7 to 3.4 LSB in the model against
2.2 to 3.2 LSB in the sweep, and 1.7 to 2.3 LSB against 1.7 to 2.8 LSB
at transitions 239 to 242.

The upper branch of both cells bends. Its straight line misses the
settled steps by up to 46 pA and meets the lower line 0.11 to 0.13 nA
below the fold, so that fit put a threshold of 111 to 115 pA and an
offset of 129 to 219 pA into every stage at tt. The fit now takes the
reference at the fold and the upper branch as m(Ip) (section 1), which
misses the same steps by at most 21 pA. The threshold then reads -10 pA
in cmd_stage_trim and -2.5 pA in cmd_stage at tt. The follower's loop is
fitted too (Table 2), because the design values gave 64 us at the
bottom of the range, where the follower block simulation shows about
20 us, and the model's code 1 then sat 0.5 LSB low.

Table 7 compares the refitted model with the sweeps that runs of the
model bench saved, through tools/model_replay.py. At tt the chip is
refitted from the block simulations of model_blocks with the follower
span to 1.6 V, and at slow_cold and fast_hot from the block simulations
of the same run as its sweep.

.. list-table:: Table 7. Refitted model against saved sweeps
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Corner
     - transition_error_lsb, straight lines
     - transition_error_lsb, refitted
     - Trims of the model
     - Trims of the controller
     - model_dnl
   * - tt
     - 0.764 LSB
     - 0.352 LSB
     - 32, 32, 32
     - 32, 32, 29
     - 0.266 LSB
   * - slow_cold
     - 0.628 LSB
     - 0.481 LSB
     - 32, 32, 30
     - 32, 33, 30
     - 0.315 LSB
   * - fast_hot
     - 1.110 LSB
     - 0.740 LSB
     - 32, 32, 32
     - 30, 30, 30
     - 0.177 LSB

The remaining differences come mostly from the searches. With the
controller's trims put in, the refitted model reads 0.261 LSB at tt,
0.268 LSB at slow_cold and 0.566 LSB at fast_hot, where code 1 is the
worst. The model's searches decide their first trial within 15 to 70 pA
of the read comparator's threshold, and code 32 of a trimmed stage gives
a lower gain than code 31, so a small difference at the read stage moves
the stored trim by up to 3 codes. The settled step of 25 nA in the trim
block simulation, whose output of 50 nA drives the last stage at its
fold, still falls by 8 to 13 pA per 100 us at the end of its hold. This
points to the output's dependence on the next summing node's voltage,
which gain_slope describes and which is not fitted yet.
