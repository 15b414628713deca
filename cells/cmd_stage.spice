* ==============================================================================
* cmd_stage.spice : untrimmed CMD stage, stages 4 to 7
* ==============================================================================


* ------------------------------------------------------------------------------
* R/2 sink, four paths of 13 segments
* ------------------------------------------------------------------------------
* Four paths of 13 segments of 0.7/18.5 (W/L 0.7/240.5 each) carry eight
* unit currents. Shorten the segments to 18.5 um, because each stack loses
* about 1.8 um to channel-length modulation at its drain, so four 240 um
* paths would carry 0.4 % more than eight 480 um units. Measured against
* eight trimmed-stage units over 0.5 V to 1.1 V: tt +0.00 to +0.08 %,
* slow_cold -0.11 to -0.03 %, fast_hot +0.02 to +0.11 %.

.subckt cmd_stage_sink d nsink vss
* path 1, 12.5 nA
xms1_01       d         nsink    p1_1      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_02       p1_1      nsink    p1_2      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_03       p1_2      nsink    p1_3      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_04       p1_3      nsink    p1_4      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_05       p1_4      nsink    p1_5      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_06       p1_5      nsink    p1_6      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_07       p1_6      nsink    p1_7      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_08       p1_7      nsink    p1_8      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_09       p1_8      nsink    p1_9      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_10       p1_9      nsink    p1_10     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_11       p1_10     nsink    p1_11     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_12       p1_11     nsink    p1_12     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms1_13       p1_12     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* path 2, 12.5 nA
xms2_01       d         nsink    p2_1      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_02       p2_1      nsink    p2_2      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_03       p2_2      nsink    p2_3      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_04       p2_3      nsink    p2_4      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_05       p2_4      nsink    p2_5      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_06       p2_5      nsink    p2_6      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_07       p2_6      nsink    p2_7      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_08       p2_7      nsink    p2_8      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_09       p2_8      nsink    p2_9      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_10       p2_9      nsink    p2_10     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_11       p2_10     nsink    p2_11     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_12       p2_11     nsink    p2_12     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms2_13       p2_12     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* path 3, 12.5 nA
xms3_01       d         nsink    p3_1      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_02       p3_1      nsink    p3_2      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_03       p3_2      nsink    p3_3      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_04       p3_3      nsink    p3_4      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_05       p3_4      nsink    p3_5      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_06       p3_5      nsink    p3_6      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_07       p3_6      nsink    p3_7      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_08       p3_7      nsink    p3_8      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_09       p3_8      nsink    p3_9      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_10       p3_9      nsink    p3_10     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_11       p3_10     nsink    p3_11     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_12       p3_11     nsink    p3_12     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms3_13       p3_12     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* path 4, 12.5 nA
xms4_01       d         nsink    p4_1      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_02       p4_1      nsink    p4_2      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_03       p4_2      nsink    p4_3      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_04       p4_3      nsink    p4_4      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_05       p4_4      nsink    p4_5      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_06       p4_5      nsink    p4_6      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_07       p4_6      nsink    p4_7      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_08       p4_7      nsink    p4_8      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_09       p4_8      nsink    p4_9      vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_10       p4_9      nsink    p4_10     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_11       p4_10     nsink    p4_11     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_12       p4_11     nsink    p4_12     vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms4_13       p4_12     nsink    vss       vss   sky130_fd_pr__nfet_01v8 w=0.7 l=18.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends cmd_stage_sink

* ==============================================================================
.subckt cmd_stage vdd vss yin yout b nsink vbn vbp vmid pcas pcomp ninv pinv preset

* ------------------------------------------------------------------------------
* R/2 sink
* ------------------------------------------------------------------------------
* Systematic match to the trimmed stages, no mismatch budget.
xsink         yin       nsink    vss       cmd_stage_sink

* ------------------------------------------------------------------------------
* Bypass pair
* ------------------------------------------------------------------------------
* Both devices sit at Iq (about 7 pA) when yin = vmid, the dead zone centre.
* Gate biases are replicas of these devices in cmd_bias.
* deficit below R/2, 100 nA per square at 50 nA
xmn_bypass    pd        vbn      yin       vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess above R/2, own n-well tied to yin
xmp_bypass    nd        vbp      yin       yin   sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Upper-branch fold
* ------------------------------------------------------------------------------
* excess diode, 200 nA per square at 50 nA
xmn_diode     nd        nd       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess copy into the PMOS diode
xmn_copy      nc        nd       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gate the copy cascode from vbn, so its source follows yin in the lower
* branch and the copy drain stays within 0.2 V of the diode voltage.
* copy cascode
xmn_copycas   pd        vbn      nc        vss   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS diode, wide-swing cascoded
* ------------------------------------------------------------------------------
* 5 units of 5/3, 10 nA a unit at 50 nA, the area of 25 units of 1/3
xmp_diode01   pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diode02   pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diode03   pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diode04   pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diode05   pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode cascode, 5 units of 5/1
xmp_diodecas01 pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diodecas02 pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diodecas03 pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diodecas04 pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_diodecas05 pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* 1:2 output mirror
* ------------------------------------------------------------------------------
* 10 units of 5/3
xmp_out01     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out02     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out03     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out04     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out05     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out06     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out07     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out08     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out09     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_out10     pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* output cascode, 10 units of 5/1
xmp_outcas01  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas02  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas03  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas04  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas05  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas06  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas07  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas08  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas09  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp_outcas10  yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* tail, 6 units of 1/3 from pcomp, 37.5 nA
xmp_tail01    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail02    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail03    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail04    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail05    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail06    tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, low Vt for tail headroom at slow_cold
xmp_in        co        yin      tail      vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref       cm        vmid     tail      vdd   sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load mirror
xmn_load      co        cm       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_loaddio   cm        cm       vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Current-limited inverter
* ------------------------------------------------------------------------------
* co falls when yin rises, so b is high above R/2.
* Hold the pull-up limit to half the pull-down limit, because co rises
* only to the tail voltage, which leaves the inverter PMOS on at fast_hot.
* limit, 1 unit of 1/3 from pinv, 6.25 nA
xmp_limit     bp        pinv     vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter
xmp_inv       b         co       bp        vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inv       b         co       bn        vss   sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* limit, 12.5 nA
xmn_limit     bn        ninv     vss       vss   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Calibration preset of yin to vmid
* ------------------------------------------------------------------------------
* preset high ties yin to vmid, the comparator's reference, for the first
* cycle of a trial. Each dummy has half the length of its switch and both
* ends on yin, so it takes back on the opposite edge the half of the
* switch's channel charge that lands on yin. Switches are long, l = 1, to
* keep short-channel leakage off yin. Open, each switch's gate sits about
* 0.9 V beyond its source, so it adds no conductance.
* switch, moderate inversion with its source at vmid (gm/ID about 13 at tt)
xmn_preset    yin       preset   vmid      vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch, regular Vt: weak inversion at vmid, so little channel charge
xmp_preset    yin       presetb  vmid      vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy of the NMOS switch, half its length
xmn_presetd   yin       presetb  yin       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Widen the PMOS dummy to 0.56, because at equal widths the NMOS side left
* a positive kick at all three corners, and the extra overlap cancels it.
* dummy of the PMOS switch, half its length
xmp_presetd   yin       preset   yin       vdd   sky130_fd_pr__pfet_01v8 w=0.56 l=0.5 ad=0.16 as=0.16 pd=1.70 ps=1.70
* local complement, minimum inverter
xmi_presetp   presetb   preset   vdd       vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_presetn   presetb   preset   vss       vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* estimated wire load, 20 fF, bypass n-well, 6 fF, preset wiring, 2 fF
cw_yin        yin       vss      28f
* estimated wire load
cw_b          b         vss      5f
* estimated wire load
cw_co         co        vss      2f

.ends cmd_stage
