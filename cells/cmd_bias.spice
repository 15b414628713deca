* ==============================================================================
* cmd_bias.spice : cascode bias bank, every bias a copy of iref
* ==============================================================================

.subckt cmd_bias vdd vss iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias_in

* ------------------------------------------------------------------------------
* Master, iref into eight paths
* ------------------------------------------------------------------------------
* Eight paths of 13 segments of 0.7/18.5, twice the sink of the untrimmed
* stages, so nsink gives R/16 to a trimmed-stage unit of 24 x 0.7/20
* within 0.1 % at every corner. 1350 um2, 0.09 % (1 sigma) on every sink.
* The gates sit on nsink and the drains on master_drain, which the level shift
* below holds at nsink, so every path sees the drain bias of a diode.
* eight paths, 12.5 nA each
xmma1_01      master_drain nsink        ma1_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_02      ma1_1        nsink        ma1_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_03      ma1_2        nsink        ma1_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_04      ma1_3        nsink        ma1_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_05      ma1_4        nsink        ma1_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_06      ma1_5        nsink        ma1_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_07      ma1_6        nsink        ma1_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_08      ma1_7        nsink        ma1_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_09      ma1_8        nsink        ma1_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_10      ma1_9        nsink        ma1_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_11      ma1_10       nsink        ma1_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_12      ma1_11       nsink        ma1_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma1_13      ma1_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_01      master_drain nsink        ma2_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_02      ma2_1        nsink        ma2_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_03      ma2_2        nsink        ma2_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_04      ma2_3        nsink        ma2_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_05      ma2_4        nsink        ma2_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_06      ma2_5        nsink        ma2_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_07      ma2_6        nsink        ma2_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_08      ma2_7        nsink        ma2_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_09      ma2_8        nsink        ma2_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_10      ma2_9        nsink        ma2_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_11      ma2_10       nsink        ma2_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_12      ma2_11       nsink        ma2_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma2_13      ma2_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_01      master_drain nsink        ma3_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_02      ma3_1        nsink        ma3_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_03      ma3_2        nsink        ma3_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_04      ma3_3        nsink        ma3_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_05      ma3_4        nsink        ma3_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_06      ma3_5        nsink        ma3_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_07      ma3_6        nsink        ma3_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_08      ma3_7        nsink        ma3_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_09      ma3_8        nsink        ma3_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_10      ma3_9        nsink        ma3_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_11      ma3_10       nsink        ma3_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_12      ma3_11       nsink        ma3_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma3_13      ma3_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_01      master_drain nsink        ma4_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_02      ma4_1        nsink        ma4_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_03      ma4_2        nsink        ma4_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_04      ma4_3        nsink        ma4_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_05      ma4_4        nsink        ma4_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_06      ma4_5        nsink        ma4_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_07      ma4_6        nsink        ma4_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_08      ma4_7        nsink        ma4_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_09      ma4_8        nsink        ma4_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_10      ma4_9        nsink        ma4_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_11      ma4_10       nsink        ma4_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_12      ma4_11       nsink        ma4_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma4_13      ma4_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_01      master_drain nsink        ma5_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_02      ma5_1        nsink        ma5_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_03      ma5_2        nsink        ma5_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_04      ma5_3        nsink        ma5_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_05      ma5_4        nsink        ma5_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_06      ma5_5        nsink        ma5_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_07      ma5_6        nsink        ma5_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_08      ma5_7        nsink        ma5_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_09      ma5_8        nsink        ma5_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_10      ma5_9        nsink        ma5_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_11      ma5_10       nsink        ma5_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_12      ma5_11       nsink        ma5_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma5_13      ma5_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_01      master_drain nsink        ma6_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_02      ma6_1        nsink        ma6_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_03      ma6_2        nsink        ma6_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_04      ma6_3        nsink        ma6_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_05      ma6_4        nsink        ma6_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_06      ma6_5        nsink        ma6_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_07      ma6_6        nsink        ma6_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_08      ma6_7        nsink        ma6_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_09      ma6_8        nsink        ma6_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_10      ma6_9        nsink        ma6_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_11      ma6_10       nsink        ma6_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_12      ma6_11       nsink        ma6_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma6_13      ma6_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_01      master_drain nsink        ma7_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_02      ma7_1        nsink        ma7_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_03      ma7_2        nsink        ma7_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_04      ma7_3        nsink        ma7_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_05      ma7_4        nsink        ma7_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_06      ma7_5        nsink        ma7_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_07      ma7_6        nsink        ma7_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_08      ma7_7        nsink        ma7_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_09      ma7_8        nsink        ma7_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_10      ma7_9        nsink        ma7_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_11      ma7_10       nsink        ma7_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_12      ma7_11       nsink        ma7_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma7_13      ma7_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_01      master_drain nsink        ma8_1        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_02      ma8_1        nsink        ma8_2        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_03      ma8_2        nsink        ma8_3        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_04      ma8_3        nsink        ma8_4        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_05      ma8_4        nsink        ma8_5        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_06      ma8_5        nsink        ma8_6        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_07      ma8_6        nsink        ma8_7        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_08      ma8_7        nsink        ma8_8        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_09      ma8_8        nsink        ma8_9        vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_10      ma8_9        nsink        ma8_10       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_11      ma8_10       nsink        ma8_11       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_12      ma8_11       nsink        ma8_12       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmma8_13      ma8_12       nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Gate-line driver, nsink
* ------------------------------------------------------------------------------
* The diode-connected master charged the 170 pF of stacked sink gates with
* about 1 uS, 1.5 ms of start-up. A source follower now drives nsink from
* iref, and the integrating iref node closes the loop on the master
* current, so nsink keeps its DC level and settles in under 100 us.
* level shift, one unit at 100 nA
xmshift       iref         iref         master_drain vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower, two units at about 200 nA, Vgs matched to the shift
xmdrive1      vdd          iref         nsink        vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdrive2      vdd          iref         nsink        vss   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* follower load, about 200 nA at nsink
xmload        nsink        nsink        vss          vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* Compensate on iref with a series RC. The triode PMOS stack sets the
* loop zero, and 320 um2 of gate gives about 2.7 pF. Keep the unity-gain
* crossing near 30 kHz, because the long master stacks add phase lag above
* about 20 kHz. Ten segments on 80 um2 crossed near 55 kHz with 28 to 40
* degrees of phase margin.
* zero resistor, three segments in triode
xmzero01      iref         vss          zero_1       vdd   sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmzero02      zero_1       vss          zero_2       vdd   sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmzero03      zero_2       vss          compensation vdd   sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* integrating capacitor, 320 um2 of gate
xmcomp        vss          compensation vss          vss   sky130_fd_pr__nfet_01v8 w=32 l=10 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Input follower bias, 100 nA
* ------------------------------------------------------------------------------
* Four paths of 7 segments of 0.7/17.3, about 0.4 % from the master.
* four paths, 25 nA each
xmfb1_01      ibias_in  nsink    fb1_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_02      fb1_1     nsink    fb1_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_03      fb1_2     nsink    fb1_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_04      fb1_3     nsink    fb1_4     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_05      fb1_4     nsink    fb1_5     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_06      fb1_5     nsink    fb1_6     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb1_07      fb1_6     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_01      ibias_in  nsink    fb2_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_02      fb2_1     nsink    fb2_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_03      fb2_2     nsink    fb2_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_04      fb2_3     nsink    fb2_4     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_05      fb2_4     nsink    fb2_5     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_06      fb2_5     nsink    fb2_6     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb2_07      fb2_6     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_01      ibias_in  nsink    fb3_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_02      fb3_1     nsink    fb3_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_03      fb3_2     nsink    fb3_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_04      fb3_3     nsink    fb3_4     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_05      fb3_4     nsink    fb3_5     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_06      fb3_5     nsink    fb3_6     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb3_07      fb3_6     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_01      ibias_in  nsink    fb4_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_02      fb4_1     nsink    fb4_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_03      fb4_2     nsink    fb4_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_04      fb4_3     nsink    fb4_4     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_05      fb4_4     nsink    fb4_5     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_06      fb4_5     nsink    fb4_6     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmfb4_07      fb4_6     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=17.3 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* PMOS reference, pcomp
* ------------------------------------------------------------------------------
* Two paths of 4 segments of 0.7/15.4, about 100 nA, a few % allowed.
* two paths, 50 nA each
xmpr1_01      pcomp     nsink    pr1_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr1_02      pr1_1     nsink    pr1_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr1_03      pr1_2     nsink    pr1_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr1_04      pr1_3     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr2_01      pcomp     nsink    pr2_1     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr2_02      pr2_1     nsink    pr2_2     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr2_03      pr2_2     nsink    pr2_3     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpr2_04      pr2_3     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=15.4 ad=0.203 as=0.203 pd=1.98 ps=1.98
* diode, 16 units of 1/3, 6.25 nA a unit
xmp_ref01     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref02     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref03     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref04     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref05     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref06     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref07     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref08     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref09     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref10     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref11     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref12     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref13     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref14     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref15     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ref16     pcomp     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS copies, 6.25 nA a unit
* ------------------------------------------------------------------------------
* ninv source, 2 units
xmp_ninv01    ninv      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_ninv02    ninv      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vmid source, 2 units
xmp_vmid01    vmid      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_vmid02    vmid      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* NMOS reference, ninv
* ------------------------------------------------------------------------------
* diode, 12.5 nA
xmn_ninv      ninv      ninv     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pinv sink, 12.5 nA
xmn_pinv      pinv      ninv     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pcas sink, 12.5 nA
xmn_pcas      pcas      ninv     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Inverter limit, pinv
* ------------------------------------------------------------------------------
* diode, 2 units of 1/3, 12.5 nA
xmp_pinv01    pinv      pinv     vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pinv02    pinv      pinv     vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wide-swing cascode level, pcas
* ------------------------------------------------------------------------------
* Sets vdd - pcas to the cascode Vsg at 2 nA a unit plus about 0.2 V.
* Keep W at 1 um, because the 0.42 um bin of L 8 to 20 um has a negative
* Pclm at ss and stops the operating point.
* 200 nA per square at 12.5 nA
xmp_pcas      pcas      pcas     vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Dead-zone centre, vmid
* ------------------------------------------------------------------------------
* 23 segments of 0.7/20, 8.7 uA per square at 12.5 nA, about 0.84 V at tt
xmvm01        vmid      vmid     vm1       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm02        vm1       vmid     vm2       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm03        vm2       vmid     vm3       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm04        vm3       vmid     vm4       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm05        vm4       vmid     vm5       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm06        vm5       vmid     vm6       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm07        vm6       vmid     vm7       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm08        vm7       vmid     vm8       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm09        vm8       vmid     vm9       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm10        vm9       vmid     vm10      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm11        vm10      vmid     vm11      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm12        vm11      vmid     vm12      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm13        vm12      vmid     vm13      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm14        vm13      vmid     vm14      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm15        vm14      vmid     vm15      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm16        vm15      vmid     vm16      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm17        vm16      vmid     vm17      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm18        vm17      vmid     vm18      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm19        vm18      vmid     vm19      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm20        vm19      vmid     vm20      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm21        vm20      vmid     vm21      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm22        vm21      vmid     vm22      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmvm23        vm22      vmid     vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* Bypass replicas, vbn and vbp
* ------------------------------------------------------------------------------
* Each replica is 38 copies of the stage bypass device fed by a stack of
* 32 pcomp units, so the stage device carries about 7.2 pA with its source
* at vmid. The stack carries 1.5 times 6.25 nA / 32 (296 pA, measured at
* all three corners), because only its top segment sees drain bias.
* 296 pA source into the NMOS replica
xmp_nrs32     nrs31     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs31     nrs30     pcomp    nrs31     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs30     nrs29     pcomp    nrs30     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs29     nrs28     pcomp    nrs29     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs28     nrs27     pcomp    nrs28     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs27     nrs26     pcomp    nrs27     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs26     nrs25     pcomp    nrs26     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs25     nrs24     pcomp    nrs25     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs24     nrs23     pcomp    nrs24     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs23     nrs22     pcomp    nrs23     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs22     nrs21     pcomp    nrs22     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs21     nrs20     pcomp    nrs21     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs20     nrs19     pcomp    nrs20     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs19     nrs18     pcomp    nrs19     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs18     nrs17     pcomp    nrs18     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs17     nrs16     pcomp    nrs17     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs16     nrs15     pcomp    nrs16     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs15     nrs14     pcomp    nrs15     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs14     nrs13     pcomp    nrs14     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs13     nrs12     pcomp    nrs13     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs12     nrs11     pcomp    nrs12     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs11     nrs10     pcomp    nrs11     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs10     nrs9      pcomp    nrs10     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs09     nrs8      pcomp    nrs9      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs08     nrs7      pcomp    nrs8      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs07     nrs6      pcomp    nrs7      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs06     nrs5      pcomp    nrs6      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs05     nrs4      pcomp    nrs5      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs04     nrs3      pcomp    nrs4      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs03     nrs2      pcomp    nrs3      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs02     nrs1      pcomp    nrs2      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nrs01     vbn       pcomp    nrs1      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS replica, source at vmid
xmn_rep01     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep02     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep03     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep04     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep05     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep06     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep07     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep08     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep09     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep10     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep11     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep12     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep13     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep14     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep15     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep16     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep17     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep18     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep19     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep20     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep21     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep22     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep23     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep24     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep25     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep26     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep27     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep28     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep29     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep30     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep31     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep32     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep33     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep34     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep35     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep36     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep37     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_rep38     vbn       vbn      vmid      vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 296 pA source into the sink diode
xmp_prs32     prs31     pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs31     prs30     pcomp    prs31     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs30     prs29     pcomp    prs30     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs29     prs28     pcomp    prs29     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs28     prs27     pcomp    prs28     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs27     prs26     pcomp    prs27     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs26     prs25     pcomp    prs26     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs25     prs24     pcomp    prs25     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs24     prs23     pcomp    prs24     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs23     prs22     pcomp    prs23     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs22     prs21     pcomp    prs22     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs21     prs20     pcomp    prs21     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs20     prs19     pcomp    prs20     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs19     prs18     pcomp    prs19     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs18     prs17     pcomp    prs18     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs17     prs16     pcomp    prs17     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs16     prs15     pcomp    prs16     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs15     prs14     pcomp    prs15     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs14     prs13     pcomp    prs14     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs13     prs12     pcomp    prs13     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs12     prs11     pcomp    prs12     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs11     prs10     pcomp    prs11     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs10     prs9      pcomp    prs10     vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs09     prs8      pcomp    prs9      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs08     prs7      pcomp    prs8      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs07     prs6      pcomp    prs7      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs06     prs5      pcomp    prs6      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs05     prs4      pcomp    prs5      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs04     prs3      pcomp    prs4      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs03     prs2      pcomp    prs3      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs02     prs1      pcomp    prs2      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_prs01     prd       pcomp    prs1      vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink diode and its copy from vbp, 296 pA
xmn_prd       prd       prd      vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_prc       vbp       prd      vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS replica, own n-well at vmid
xmp_rep01     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep02     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep03     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep04     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep05     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep06     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep07     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep08     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep09     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep10     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep11     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep12     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep13     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep14     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep15     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep16     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep17     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep18     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep19     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep20     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep21     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep22     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep23     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep24     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep25     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep26     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep27     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep28     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep29     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep30     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep31     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep32     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep33     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep34     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep35     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep36     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep37     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_rep38     vbp       vbp      vmid      vmid  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Start-up help, vbn and vbp
* ------------------------------------------------------------------------------
* The replicas charge vbn and vbp at 296 pA, about 1 mV per us. Until release
* rises, one pcomp unit feeds vbn and one half ninv unit pulls vbp, 6.25 nA
* each, so the two lines wait about 110 mV beyond their levels and vmid
* sees no net current. Both lines then fall back through their replica
* diodes, the fast direction. Once release is high neither line sees current.
* timer, 6.25 nA against about 3.4 nA into 0.8 pF
xmp_ready     release      pcomp        vdd          vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_ready     release      ninv         vss          vss   sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68
* accumulation capacitor, own n-well at vss
xmc_ready     vss          release      vss          vss   sky130_fd_pr__pfet_01v8 w=9 l=10 ad=2.61 as=2.61 pd=18.58 ps=18.58
* Skew hold_line low, so it falls only when release is near vdd.
* hold_line, release inverted, no current once settled
xmp_hold      hold_line    release      vdd          vdd   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_hold      hold_line    ninv         vss          vss   sky130_fd_pr__nfet_01v8 w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68
* vbn feed, one pcomp unit
xmp_vbnfeed   vbn_feed     pcomp        vdd          vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_vbnswitch vbn          release      vbn_feed     vdd   sky130_fd_pr__pfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68
* vbp pull, half an ninv unit
xmn_vbpswitch vbp          hold_line    vbp_pull     vss   sky130_fd_pr__nfet_01v8 w=0.55 l=2 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn_vbppull   vbp_pull     ninv         vss          vss   sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cmd_bias
