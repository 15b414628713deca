cmd_logic d_cosim smoke test
* ==============================================================================
* cosim_smoke.sp : calibration logic in d_cosim behind kit buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Kit models, tt corner
* ------------------------------------------------------------------------------

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option seed=1
.temp 37
.param vdd=1.8

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------

* Ports match the gate-level cmd_logic subcircuit, so either can be placed.
* Keep the image path in lower case because ngspice lowers the case of sim_args.
.subckt cmd_logic_cosim vdd vss b8 b7 b6 b5 b4 b3 b2 b1 clk por_n ready cal preset4 preset3
+ preset2 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0 half3 half2 half1 trim3_5
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 gray7 gray6 gray5 gray4 gray3 gray2 gray1
+ gray0 code7 code6 code5 code4 code3 code2 code1 code0

abridge_in [ b8 b7 b6 b5 b4 b3 b2 b1 clk por_n ]
+ [ digital_b8 digital_b7 digital_b6 digital_b5 digital_b4 digital_b3 digital_b2 digital_b1
+ digital_clk digital_por_n ] logic_in

alogic [ digital_b8 digital_b7 digital_b6 digital_b5 digital_b4 digital_b3 digital_b2 digital_b1
+ digital_clk digital_por_n ]
+ [ digital_ready digital_cal digital_preset4 digital_preset3 digital_preset2 digital_steer7
+ digital_steer6 digital_steer5 digital_steer4 digital_steer3 digital_steer2 digital_steer1
+ digital_steer0 digital_half3 digital_half2 digital_half1 digital_trim3_5 digital_trim3_4
+ digital_trim3_3 digital_trim3_2 digital_trim3_1 digital_trim3_0 digital_trim2_5
+ digital_trim2_4 digital_trim2_3 digital_trim2_2 digital_trim2_1 digital_trim2_0
+ digital_trim1_5 digital_trim1_4 digital_trim1_3 digital_trim1_2 digital_trim1_1
+ digital_trim1_0 digital_gray7 digital_gray6 digital_gray5 digital_gray4 digital_gray3
+ digital_gray2 digital_gray1 digital_gray0 digital_code7 digital_code6 digital_code5
+ digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 ] logic_image

abridge_out [ digital_ready digital_cal digital_preset4 digital_preset3 digital_preset2
+ digital_steer7 digital_steer6 digital_steer5 digital_steer4 digital_steer3 digital_steer2
+ digital_steer1 digital_steer0 digital_half3 digital_half2 digital_half1 digital_trim3_5
+ digital_trim3_4 digital_trim3_3 digital_trim3_2 digital_trim3_1 digital_trim3_0
+ digital_trim2_5 digital_trim2_4 digital_trim2_3 digital_trim2_2 digital_trim2_1
+ digital_trim2_0 digital_trim1_5 digital_trim1_4 digital_trim1_3 digital_trim1_2
+ digital_trim1_1 digital_trim1_0 digital_gray7 digital_gray6 digital_gray5 digital_gray4
+ digital_gray3 digital_gray2 digital_gray1 digital_gray0 digital_code7 digital_code6
+ digital_code5 digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 ]
+ [ logic_ready logic_cal logic_preset4 logic_preset3 logic_preset2 logic_steer7 logic_steer6
+ logic_steer5 logic_steer4 logic_steer3 logic_steer2 logic_steer1 logic_steer0 logic_half3
+ logic_half2 logic_half1 logic_trim3_5 logic_trim3_4 logic_trim3_3 logic_trim3_2 logic_trim3_1
+ logic_trim3_0 logic_trim2_5 logic_trim2_4 logic_trim2_3 logic_trim2_2 logic_trim2_1
+ logic_trim2_0 logic_trim1_5 logic_trim1_4 logic_trim1_3 logic_trim1_2 logic_trim1_1
+ logic_trim1_0 logic_gray7 logic_gray6 logic_gray5 logic_gray4 logic_gray3 logic_gray2
+ logic_gray1 logic_gray0 logic_code7 logic_code6 logic_code5 logic_code4 logic_code3
+ logic_code2 logic_code1 logic_code0 ] logic_out

* One threshold at mid supply because an unknown band would clock Icarus twice
.model logic_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model logic_image d_cosim    simulation="ivlng" sim_args=["build/rtl/cmd_logic.vvp"]
.model logic_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

xbuffer_ready    logic_ready    vss vss vdd vdd ready    sky130_fd_sc_hd__buf_1
xbuffer_cal      logic_cal      vss vss vdd vdd cal      sky130_fd_sc_hd__buf_1
xbuffer_preset4  logic_preset4  vss vss vdd vdd preset4  sky130_fd_sc_hd__buf_1
xbuffer_preset3  logic_preset3  vss vss vdd vdd preset3  sky130_fd_sc_hd__buf_1
xbuffer_preset2  logic_preset2  vss vss vdd vdd preset2  sky130_fd_sc_hd__buf_1
xbuffer_steer7   logic_steer7   vss vss vdd vdd steer7   sky130_fd_sc_hd__buf_1
xbuffer_steer6   logic_steer6   vss vss vdd vdd steer6   sky130_fd_sc_hd__buf_1
xbuffer_steer5   logic_steer5   vss vss vdd vdd steer5   sky130_fd_sc_hd__buf_1
xbuffer_steer4   logic_steer4   vss vss vdd vdd steer4   sky130_fd_sc_hd__buf_1
xbuffer_steer3   logic_steer3   vss vss vdd vdd steer3   sky130_fd_sc_hd__buf_1
xbuffer_steer2   logic_steer2   vss vss vdd vdd steer2   sky130_fd_sc_hd__buf_1
xbuffer_steer1   logic_steer1   vss vss vdd vdd steer1   sky130_fd_sc_hd__buf_1
xbuffer_steer0   logic_steer0   vss vss vdd vdd steer0   sky130_fd_sc_hd__buf_1
xbuffer_half3    logic_half3    vss vss vdd vdd half3    sky130_fd_sc_hd__buf_1
xbuffer_half2    logic_half2    vss vss vdd vdd half2    sky130_fd_sc_hd__buf_1
xbuffer_half1    logic_half1    vss vss vdd vdd half1    sky130_fd_sc_hd__buf_1
xbuffer_trim3_5  logic_trim3_5  vss vss vdd vdd trim3_5  sky130_fd_sc_hd__buf_1
xbuffer_trim3_4  logic_trim3_4  vss vss vdd vdd trim3_4  sky130_fd_sc_hd__buf_1
xbuffer_trim3_3  logic_trim3_3  vss vss vdd vdd trim3_3  sky130_fd_sc_hd__buf_1
xbuffer_trim3_2  logic_trim3_2  vss vss vdd vdd trim3_2  sky130_fd_sc_hd__buf_1
xbuffer_trim3_1  logic_trim3_1  vss vss vdd vdd trim3_1  sky130_fd_sc_hd__buf_1
xbuffer_trim3_0  logic_trim3_0  vss vss vdd vdd trim3_0  sky130_fd_sc_hd__buf_1
xbuffer_trim2_5  logic_trim2_5  vss vss vdd vdd trim2_5  sky130_fd_sc_hd__buf_1
xbuffer_trim2_4  logic_trim2_4  vss vss vdd vdd trim2_4  sky130_fd_sc_hd__buf_1
xbuffer_trim2_3  logic_trim2_3  vss vss vdd vdd trim2_3  sky130_fd_sc_hd__buf_1
xbuffer_trim2_2  logic_trim2_2  vss vss vdd vdd trim2_2  sky130_fd_sc_hd__buf_1
xbuffer_trim2_1  logic_trim2_1  vss vss vdd vdd trim2_1  sky130_fd_sc_hd__buf_1
xbuffer_trim2_0  logic_trim2_0  vss vss vdd vdd trim2_0  sky130_fd_sc_hd__buf_1
xbuffer_trim1_5  logic_trim1_5  vss vss vdd vdd trim1_5  sky130_fd_sc_hd__buf_1
xbuffer_trim1_4  logic_trim1_4  vss vss vdd vdd trim1_4  sky130_fd_sc_hd__buf_1
xbuffer_trim1_3  logic_trim1_3  vss vss vdd vdd trim1_3  sky130_fd_sc_hd__buf_1
xbuffer_trim1_2  logic_trim1_2  vss vss vdd vdd trim1_2  sky130_fd_sc_hd__buf_1
xbuffer_trim1_1  logic_trim1_1  vss vss vdd vdd trim1_1  sky130_fd_sc_hd__buf_1
xbuffer_trim1_0  logic_trim1_0  vss vss vdd vdd trim1_0  sky130_fd_sc_hd__buf_1
xbuffer_gray7    logic_gray7    vss vss vdd vdd gray7    sky130_fd_sc_hd__buf_1
xbuffer_gray6    logic_gray6    vss vss vdd vdd gray6    sky130_fd_sc_hd__buf_1
xbuffer_gray5    logic_gray5    vss vss vdd vdd gray5    sky130_fd_sc_hd__buf_1
xbuffer_gray4    logic_gray4    vss vss vdd vdd gray4    sky130_fd_sc_hd__buf_1
xbuffer_gray3    logic_gray3    vss vss vdd vdd gray3    sky130_fd_sc_hd__buf_1
xbuffer_gray2    logic_gray2    vss vss vdd vdd gray2    sky130_fd_sc_hd__buf_1
xbuffer_gray1    logic_gray1    vss vss vdd vdd gray1    sky130_fd_sc_hd__buf_1
xbuffer_gray0    logic_gray0    vss vss vdd vdd gray0    sky130_fd_sc_hd__buf_1
xbuffer_code7    logic_code7    vss vss vdd vdd code7    sky130_fd_sc_hd__buf_1
xbuffer_code6    logic_code6    vss vss vdd vdd code6    sky130_fd_sc_hd__buf_1
xbuffer_code5    logic_code5    vss vss vdd vdd code5    sky130_fd_sc_hd__buf_1
xbuffer_code4    logic_code4    vss vss vdd vdd code4    sky130_fd_sc_hd__buf_1
xbuffer_code3    logic_code3    vss vss vdd vdd code3    sky130_fd_sc_hd__buf_1
xbuffer_code2    logic_code2    vss vss vdd vdd code2    sky130_fd_sc_hd__buf_1
xbuffer_code1    logic_code1    vss vss vdd vdd code1    sky130_fd_sc_hd__buf_1
xbuffer_code0    logic_code0    vss vss vdd vdd code0    sky130_fd_sc_hd__buf_1
.ends cmd_logic_cosim

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and reset through 1 kOhm, 100 ns edges
.param period={1/32768}
vclock  clock_source 0 pulse(0 {vdd} 10u 100n 100n {period/2 - 100n} {period})
rclock  clock_source clk   1k
vreset  reset_source 0 pwl(0 0 100u 0 100.1u {vdd})
rreset  reset_source por_n 1k

* bits outside the searches
vb1 b1 0 0
vb5 b5 0 {vdd}
vb6 b6 0 {vdd}
vb7 b7 0 {vdd}
vb8 b8 0 {vdd}

* Emulate each searched stage on the bench side. A comparator reads high when
* the trimmed gain, in trim LSB with the half-LSB leg, exceeds its threshold,
* and answers through a 20 us RC. Its preset line pins the RC source at mid
* supply, as the preset pins the read node at the trip point. Expected codes
* are 27, 40 and 13.
.param threshold1=27.4 threshold2=40.6 threshold3=13.4
bstage1 stage1 0 v = v(preset2) > {vdd/2} ? {vdd/2} : {vdd/2} * (1 + tanh(40 * ((32*v(trim1_5)
+ + 16*v(trim1_4) + 8*v(trim1_3) + 4*v(trim1_2) + 2*v(trim1_1) + v(trim1_0) + 0.5*v(half1)) / {vdd}
+ - {threshold1})))
bstage2 stage2 0 v = v(preset3) > {vdd/2} ? {vdd/2} : {vdd/2} * (1 + tanh(40 * ((32*v(trim2_5)
+ + 16*v(trim2_4) + 8*v(trim2_3) + 4*v(trim2_2) + 2*v(trim2_1) + v(trim2_0) + 0.5*v(half2)) / {vdd}
+ - {threshold2})))
bstage3 stage3 0 v = v(preset4) > {vdd/2} ? {vdd/2} : {vdd/2} * (1 + tanh(40 * ((32*v(trim3_5)
+ + 16*v(trim3_4) + 8*v(trim3_3) + 4*v(trim3_2) + 2*v(trim3_1) + v(trim3_0) + 0.5*v(half3)) / {vdd}
+ - {threshold3})))
rstage1 stage1 b2 1meg
rstage2 stage2 b3 1meg
rstage3 stage3 b4 1meg
cstage1 b2 0 20p
cstage2 b3 0 20p
cstage3 b4 0 20p

xlogic vdd vss b8 b7 b6 b5 b4 b3 b2 b1 clk por_n ready cal preset4 preset3 preset2 steer7 steer6
+ steer5 steer4 steer3 steer2 steer1 steer0 half3 half2 half1 trim3_5 trim3_4 trim3_3 trim3_2
+ trim3_1 trim3_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim1_5 trim1_4 trim1_3
+ trim1_2 trim1_1 trim1_0 gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0 code7 code6 code5
+ code4 code3 code2 code1 code0 cmd_logic_cosim

* estimated wire loads
cw_ready    ready    0 5f
cw_cal      cal      0 5f
cw_preset4  preset4  0 5f
cw_preset3  preset3  0 5f
cw_preset2  preset2  0 5f
cw_steer7   steer7   0 5f
cw_steer6   steer6   0 5f
cw_steer5   steer5   0 5f
cw_steer4   steer4   0 5f
cw_steer3   steer3   0 5f
cw_steer2   steer2   0 5f
cw_steer1   steer1   0 5f
cw_steer0   steer0   0 5f
cw_half3    half3    0 5f
cw_half2    half2    0 5f
cw_half1    half1    0 5f
cw_trim3_5  trim3_5  0 5f
cw_trim3_4  trim3_4  0 5f
cw_trim3_3  trim3_3  0 5f
cw_trim3_2  trim3_2  0 5f
cw_trim3_1  trim3_1  0 5f
cw_trim3_0  trim3_0  0 5f
cw_trim2_5  trim2_5  0 5f
cw_trim2_4  trim2_4  0 5f
cw_trim2_3  trim2_3  0 5f
cw_trim2_2  trim2_2  0 5f
cw_trim2_1  trim2_1  0 5f
cw_trim2_0  trim2_0  0 5f
cw_trim1_5  trim1_5  0 5f
cw_trim1_4  trim1_4  0 5f
cw_trim1_3  trim1_3  0 5f
cw_trim1_2  trim1_2  0 5f
cw_trim1_1  trim1_1  0 5f
cw_trim1_0  trim1_0  0 5f
cw_gray7    gray7    0 5f
cw_gray6    gray6    0 5f
cw_gray5    gray5    0 5f
cw_gray4    gray4    0 5f
cw_gray3    gray3    0 5f
cw_gray2    gray2    0 5f
cw_gray1    gray1    0 5f
cw_gray0    gray0    0 5f
cw_code7    code7    0 5f
cw_code6    code6    0 5f
cw_code5    code5    0 5f
cw_code4    code4    0 5f
cw_code3    code3    0 5f
cw_code2    code2    0 5f
cw_code1    code1    0 5f
cw_code0    code0    0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save vdd ready cal preset2 preset3 preset4 half1 half2 half3 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
tran 1u 5.6m
let last = length(time) - 1
let threshold = v(vdd)[last] / 2
meas tran ready_time when v(ready)=$&threshold rise=1
let ready_ms = (ready_time - 100.05u) * 1e3
echo "ready_ms = $&ready_ms"
let code1 = 0
let code2 = 0
let code3 = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  let code1 = code1 + weight * (v(trim1_$bit)[last] gt threshold)
  let code2 = code2 + weight * (v(trim2_$bit)[last] gt threshold)
  let code3 = code3 + weight * (v(trim3_$bit)[last] gt threshold)
  let weight = weight / 2
end
echo "trim1 = $&code1"
echo "trim2 = $&code2"
echo "trim3 = $&code3"
* count the preset pulses, six a line for the six trials of its search
foreach line 2 3 4
  let high = v(preset$line) gt threshold
  let rises = high[1,last] gt high[0,last - 1]
  let pulses = floor(mean(rises) * length(rises) + 0.5)
  echo "preset_pulses$line = $&pulses"
end
.endc

.end
