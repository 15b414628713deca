* ==============================================================================
* cmd_input.spice : input follower, vin to current x
* ==============================================================================

.subckt cmd_input vdd vss vin xout ibias cal

* ------------------------------------------------------------------------------
* Bias from the ibias pin
* ------------------------------------------------------------------------------

* ibias diode
* 8 repeated units
xmp_bias_diode_1    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 nA, 8 units of 12.5 nA
xmp_bias_diode_2    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_3    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_4    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_5    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_6    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_7    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_bias_diode_8    ibias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fold source
* 2 repeated units
xmp_fold_source_1   fold       ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 25 nA
xmp_fold_source_2   fold       ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nbias feed
xmp_nbias_feed    nbias      ibias      vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 12.5 nA
* nbias diode
xmn_nbias_diode   nbias      nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 12.5 nA, 2e-7 A/sq
* cascode level
xmn_casc_sink     vcasc      nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 12.5 nA
xmp_casc_diode    vcasc      vcasc      vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.5  l=8  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ Vsg about 1.05 V
* limit level
xmn_limit_sink    vlimit     nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1.16 l=16 ad=0.34 as=0.34 pd=2.90  ps=2.90   $ 14.5 nA, x clamps near 1.1 R
xmp_limit_diode   vlimit     vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1/8 of each limiter

* ------------------------------------------------------------------------------
* Follower loop
* ------------------------------------------------------------------------------

* input follower, isolated p-well
xmn_follower      fold       vin        follow follow sky130_fd_pr__nfet_01v8 w=50  l=4  ad=14.5 as=14.5 pd=100.6 ps=100.6  $ 12.5 nA, 1e-9 A/sq, gm/ID 25
* folding device, shifts the feedback level
xmp_fold          gate       vcasc      fold  vdd   sky130_fd_pr__pfet_01v8_lvt w=4    l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 12.5 nA
* gate sink
xmn_gate_sink     gate_sink  nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 12.5 nA
* sink cascode, shares vcasc
xmn_gate_casc     gate       vcasc      gate_sink vss sky130_fd_pr__nfet_01v8 w=4   l=2  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ weak inversion
* shunt limiter
* 8 repeated units
xmp_limit_main_1    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ saturates at 116 nA
xmp_limit_main_2    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_3    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_4    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_5    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_6    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_7    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_main_8    limit_main vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* shunt device
xmp_shunt         drain_main gate       limit_main vdd sky130_fd_pr__pfet_01v8 w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ x, 196 um2 for 1/f noise
* shunt cascode
xmp_casc_main     follow     vcasc      drain_main vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ weak inversion
* loop compensation
xc_comp           gate       vdd        sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, dominant pole

* ------------------------------------------------------------------------------
* Gate clamp
* ------------------------------------------------------------------------------

* Hold the gate about 0.25 V above its level at x = 0 when the input falls
* well below the range, so that recovery slews the gate over 0.25 V, not 1 V.
* The lvt devices sit in n-wells of their own, tied to their sources.
* clamp level replica
* 2 repeated units
xmp_clamp_replica_1 clamp_mid  clamp_mid  vdd   vdd   sky130_fd_pr__pfet_01v8 w=14   l=7    ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 4x shunt, reads it at 3 nA
xmp_clamp_replica_2 clamp_mid  clamp_mid  vdd   vdd   sky130_fd_pr__pfet_01v8 w=14   l=7    ad=4.06 as=4.06 pd=28.58 ps=28.58
* clamp level shift
* 8 repeated units
xmp_clamp_shift_1   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 32x clamp device
xmp_clamp_shift_2   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_3   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_4   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_5   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_6   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_7   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_clamp_shift_8   clamp_bias clamp_bias clamp_mid clamp_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp level sink
xmn_clamp_sink    clamp_bias nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 12.5 nA
* clamp device, off in range
xmp_clamp         vss        clamp_bias gate  gate  sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 0.4 nA at the clamp level

* ------------------------------------------------------------------------------
* Degeneration, 8 MOhm
* ------------------------------------------------------------------------------

* one piece on purpose, see the note at the end
xr_degen          follow     vss        vss   sky130_fd_pr__res_xhigh_po_0p35 l=1080  $ 8 MOhm, 0.8 V per R

* ------------------------------------------------------------------------------
* Output mirror and calibration steering
* ------------------------------------------------------------------------------

* 8 repeated units
xmp_limit_out_1     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches shunt limiter
xmp_limit_out_2     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_3     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_4     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_5     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_6     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_7     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_limit_out_8     limit_out  vlimit     vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_mirror_out    drain_out  gate       limit_out vdd sky130_fd_pr__pfet_01v8 w=14  l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ matches shunt device
xmp_casc_out      xout       gate_out   drain_out vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp_casc_dump     vss        gate_dump  drain_out vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
* standing shunt current, removed from the copy
xmn_min_sink      drain_out  nbias      vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=16 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 12.5 nA, shunt never below this in range

* cal inverter
xmp_inv           cal_b      cal        vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn_inv           cal_b      cal        vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output cascode gate
xmn_pass_out      vcasc      cal_b      gate_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pass_out      vcasc      cal        gate_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_off_out       gate_out   cal_b      vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dump cascode gate
xmn_pass_dump     vcasc      cal        gate_dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_pass_dump     vcasc      cal_b      gate_dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp_off_dump      gate_dump  cal        vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* estimated wire load
cw_follow         follow     vss        20f
* estimated wire load
cw_gate           gate       vss        10f
* estimated wire load
cw_fold           fold       vss        5f
* estimated wire load
cw_drain_out      drain_out  vss        5f

* ------------------------------------------------------------------------------
* Operating-point guide
* ------------------------------------------------------------------------------

* Keep these node sets. The poly body resistance falls with its voltage, so
* gmin stepping can land on a false point with kilovolts on the resistor,
* and a series chain of pieces makes that far more likely.
.nodeset v(follow)=0.5 v(gate)=0.9 v(fold)=1.3

.ends cmd_input
