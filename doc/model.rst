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

The PMOS diode carries In + m Ip + Is, the lower-branch current, the
upper-branch current copied with ratio m, and the standing current. The
output mirror returns

    y(n) = G(code, half) (1 + s v(n+1)) (In + m Ip + Is) - 2 Is' + leakage

so that far from the fold y(n) = G |y(n-1) - r(n)| + leakage in the lower
branch and G m |y(n-1) - r(n)| + leakage in the upper one. The diode
current I follows its feed with the time constant C_pd n UT / I, which
falls as its current rises. The follower's loop has a time constant that
falls as x rises. The comparator switches once its node has moved the
switching swing Vsw past its trip point, whose settled current is the
threshold t(n).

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
   * - upper_ratio
     - upper-branch gain over lower-branch gain
     - settled steps of the trim and stage block simulations
   * - sink_units
     - the eight R/16 units of the reference
     - intersection of the two branch lines, in eight equal units
   * - leakage
     - output offset beyond the standing currents
     - output at that intersection
   * - threshold
     - comparator threshold against the fold
     - slow ramp through the fold, both ways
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

3. Plant interface
==================

The class model.plant.Plant(chip, vin_volts) holds the chain's state. Its
method step(duration_s, pins) holds the controller's pins for duration_s
and returns the comparator bits b1 to b8 at the end. Table 2 lists the
pins, each an integer.

.. list-table:: Table 2. Plant pins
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

5. Records
==========

make model-records writes three records to build/model/ from 200
fixed-seed chips drawn around the design values, or around the chip that
MODEL_CHIP names. make model-plots draws them into doc/.

.. list-table:: Table 3. Model records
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

6. Results at tt
================

Table 4 gives the figures of one run of the model bench at tt
(`signoff sim signoff/cmd_adc.toml model --corner tt`), on the
extracted cmd_stage_trim and the other cells on the schematic.

.. list-table:: Table 4. Model bench at tt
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

The worst transitions are 249 (-0.76 LSB), 241, 253 and the other codes
above 240 (-0.59 to -0.71 LSB), 11 (+0.70 LSB) and 122 to 127 (about
-0.58 LSB). The model's x agrees with the x-line of the sweep within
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
