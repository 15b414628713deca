* ==============================================================================
* cmd_adc.spice : top of the CMD ADC macro
* ==============================================================================

* The deck includes cmd_core and the flow's netlist of cmd_logic, with its kit
* cells, ahead of this file

.subckt cmd_adc vdd vss vin iref clk por_n gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready

* ------------------------------------------------------------------------------
* Analog chain
* ------------------------------------------------------------------------------

* x line and stage 1 output joined, since the ammeter breaks are for benches
xcore vdd vss vin iref x x y1 y1 b1 b2 b3 b4 b5 b6 b7 b8
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3
+ trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 half1 half2 half3
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 cal preset2 preset3 preset4
+ cmd_core

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* Pin order of the cosimulation top, each vector most significant bit first
xlogic vdd vss b8 b7 b6 b5 b4 b3 b2 b1 clk por_n
+ ready cal preset4 preset3 preset2 steer7 steer6 steer5 steer4 steer3 steer2 steer1 steer0
+ half3 half2 half1
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ gray7 gray6 gray5 gray4 gray3 gray2 gray1 gray0 code7 code6 code5 code4 code3 code2 code1 code0
+ cmd_logic

.ends cmd_adc
