* ==============================================================================
* cmd_core.spice : analog chain of the CMD ADC
* ==============================================================================

.subckt cmd_core vdd vss vin iref x_out x_in y1_out y1_in b1 b2 b3 b4 b5 b6 b7 b8
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3
+ trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 half1 half2 half3
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 cal preset2 preset3 preset4

* ------------------------------------------------------------------------------
* Bias bank and input follower
* ------------------------------------------------------------------------------

xbias  vdd vss iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias_in cmd_bias
xinput vdd vss vin x_out ibias_in cal cmd_input

* ------------------------------------------------------------------------------
* Trimmed stages
* ------------------------------------------------------------------------------

* stage 1 holds the calibration injector, its steerable sink units
xstage1 vdd vss x_in y1_out b1 nsink vbn vbp vmid pcas pcomp ninv pinv trim1_0 trim1_1
+ trim1_2 trim1_3 trim1_4 trim1_5 half1 steer0 steer1 steer2 steer3 steer4 steer5 steer6
+ steer7 vss cmd_stage_trim

* steering tied off in stages 2 and 3
xstage2 vdd vss y1_in y2 b2 nsink vbn vbp vmid pcas pcomp ninv pinv trim2_0 trim2_1
+ trim2_2 trim2_3 trim2_4 trim2_5 half2 vss vss vss vss vss vss vss vss preset2 cmd_stage_trim
xstage3 vdd vss y2 y3 b3 nsink vbn vbp vmid pcas pcomp ninv pinv trim3_0 trim3_1 trim3_2
+ trim3_3 trim3_4 trim3_5 half3 vss vss vss vss vss vss vss vss preset3
+ cmd_stage_trim

* ------------------------------------------------------------------------------
* Untrimmed stages
* ------------------------------------------------------------------------------

xstage4 vdd vss y3 y4 b4 nsink vbn vbp vmid pcas pcomp ninv pinv preset4 cmd_stage
xstage5 vdd vss y4 y5 b5 nsink vbn vbp vmid pcas pcomp ninv pinv vss cmd_stage
xstage6 vdd vss y5 y6 b6 nsink vbn vbp vmid pcas pcomp ninv pinv vss cmd_stage
xstage7 vdd vss y6 y7 b7 nsink vbn vbp vmid pcas pcomp ninv pinv vss cmd_stage
xstage8 vdd vss y7 b8 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* stage-to-stage routes, about 40 um each
cw_x_out  x_out  vss 3f
cw_x_in   x_in   vss 3f
cw_y1_out y1_out vss 3f
cw_y1_in  y1_in  vss 3f
cw_y2     y2     vss 5f
cw_y3     y3     vss 5f
cw_y4     y4     vss 5f
cw_y5     y5     vss 5f
cw_y6     y6     vss 5f
cw_y7     y7     vss 5f

* bias lines along eight stages, about 300 um each
cw_nsink  nsink  vss 30f
cw_vbn    vbn    vss 30f
cw_vbp    vbp    vss 30f
cw_vmid   vmid   vss 30f
cw_pcas   pcas   vss 30f
cw_pcomp  pcomp  vss 30f
cw_ninv   ninv   vss 30f
cw_pinv   pinv   vss 30f

.ends cmd_core
