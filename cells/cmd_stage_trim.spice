* ==============================================================================
* cmd_stage_trim.spice : trimmed CMD stage with steerable sink, stages 1 to 3
* ==============================================================================

* ------------------------------------------------------------------------------
* R/16 sink unit
* ------------------------------------------------------------------------------
* 24 segments of 0.7/20 in series (W/L 0.7/480), 4.3 uA per square at 6.25 nA,
* gm/ID 10. sigma(Vt) = 3.4 mV um / sqrt(336 um2) = 0.19 mV, so 0.19 % match.

.subckt cmd_stage_trim_sink_unit d nsink vss
xms01 d      nsink s1     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms02 s1     nsink s2     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms03 s2     nsink s3     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms04 s3     nsink s4     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms05 s4     nsink s5     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms06 s5     nsink s6     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms07 s6     nsink s7     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms08 s7     nsink s8     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms09 s8     nsink s9     vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms10 s9     nsink s10    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms11 s10    nsink s11    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms12 s11    nsink s12    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms13 s12    nsink s13    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms14 s13    nsink s14    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms15 s14    nsink s15    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms16 s15    nsink s16    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms17 s16    nsink s17    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms18 s17    nsink s18    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms19 s18    nsink s19    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms20 s19    nsink s20    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms21 s20    nsink s21    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms22 s21    nsink s22    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms23 s22    nsink s23    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
xms24 s23    nsink vss    vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends cmd_stage_trim_sink_unit

.subckt cmd_stage_trim vdd vss yin yout b nsink vbn vbp vmid pcas pcomp ninv pinv
+ t0 t1 t2 t3 t4 t5 half u0 u1 u2 u3 u4 u5 u6 u7 preset

* ------------------------------------------------------------------------------
* R/2 sink, eight steerable R/16 units
* ------------------------------------------------------------------------------
* Separate instances, so each unit draws its own mismatch. Array order is
* u0 u2 u4 u6 u7 u5 u3 u1 between dummies, so the pairs (u0,u1), (u2,u3),
* (u4,u5) and (u6,u7) share the array centroid and any even count steered
* from u0 upwards is centred.
* u(k) high moves unit k from yin to vdd, so its current never stops.
* Each switch pair shares its drawn sd node, half of it on each side.
xunit0      sd0    nsink  vss    cmd_stage_trim_sink_unit
xmsum0      sd0    uk0    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump0     vdd    u0     sd0    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit1      sd1    nsink  vss    cmd_stage_trim_sink_unit
xmsum1      sd1    uk1    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump1     vdd    u1     sd1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit2      sd2    nsink  vss    cmd_stage_trim_sink_unit
xmsum2      sd2    uk2    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump2     vdd    u2     sd2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit3      sd3    nsink  vss    cmd_stage_trim_sink_unit
xmsum3      sd3    uk3    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump3     vdd    u3     sd3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit4      sd4    nsink  vss    cmd_stage_trim_sink_unit
xmsum4      sd4    uk4    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump4     vdd    u4     sd4    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit5      sd5    nsink  vss    cmd_stage_trim_sink_unit
xmsum5      sd5    uk5    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump5     vdd    u5     sd5    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit6      sd6    nsink  vss    cmd_stage_trim_sink_unit
xmsum6      sd6    uk6    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump6     vdd    u6     sd6    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
xunit7      sd7    nsink  vss    cmd_stage_trim_sink_unit
xmsum7      sd7    uk7    yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
xmdump7     vdd    u7     sd7    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.08 pd=1.42 ps=0.81
* steering inverters
xmukp0      uk0    u0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn0      uk0    u0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp1      uk1    u1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn1      uk1    u1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp2      uk2    u2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn2      uk2    u2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp3      uk3    u3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn3      uk3    u3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp4      uk4    u4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn4      uk4    u4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp5      uk5    u5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn5      uk5    u5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp6      uk6    u6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn6      uk6    u6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukp7      uk7    u7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmukn7      uk7    u7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bypass pair
* ------------------------------------------------------------------------------
* Both devices sit at Iq (about 7 pA) when yin = vmid, the dead zone centre.
* Gate biases are replicas of these devices in cmd_bias.
* deficit below R/2, 100 nA per square at 50 nA
xmn_bypass  pd     vbn    yin    vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess above R/2, own n-well tied to yin
xmp_bypass  nd     vbp    yin    yin  sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Upper-branch fold
* ------------------------------------------------------------------------------
* excess diode, 200 nA per square at 50 nA
xmn_diode   nd     nd     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* excess copy into the PMOS diode
xmn_copy    nc     nd     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Gate the copy cascode from vbn, so its source follows yin in the lower
* branch and the copy drain stays within 0.2 V of the diode voltage.
* copy cascode
xmn_copycas pd     vbn    nc     vss  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* PMOS diode, wide-swing cascoded
* ------------------------------------------------------------------------------
* 25 units of 1/3, 2 nA per unit at 50 nA
xmp_diode_01  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_02  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_03  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_04  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_05  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_06  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_07  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_08  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_09  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_10  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_11  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_12  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_13  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_14  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_15  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_16  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_17  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_18  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_19  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_20  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_21  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_22  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_23  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_24  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_diode_25  pdx       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode cascode, one device of 25/1, 2 nA per um at 50 nA
xmp_diodecas  pd        pcas     pdx       vdd   sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* ------------------------------------------------------------------------------
* Output mirror, 1.84 fixed plus 0.16 at mid-code
* ------------------------------------------------------------------------------
* Units of 1/3 against the 25 of the diode. The fixed part is 46 units, and
* trim bit k adds 2^k x 0.25 % of the gain, 2^(k-3) units, made for k < 3 as
* series stacks of 2^(3-k) units.
* fixed part, 46 units
xmp_out_01    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_02    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_03    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_04    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_05    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_06    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_07    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_08    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_09    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_10    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_11    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_12    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_13    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_14    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_15    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_16    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_17    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_18    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_19    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_20    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_21    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_22    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_23    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_24    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_25    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_26    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_27    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_28    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_29    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_30    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_31    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_32    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_33    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_34    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_35    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_36    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_37    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_38    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_39    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_40    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_41    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_42    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_43    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_44    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_45    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_out_46    pox       pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output cascode, one device of 46/1
xmp_outcas    yout      pcas     pox       vdd   sky130_fd_pr__pfet_01v8 w=46 l=1 ad=13.34 as=13.34 pd=92.58 ps=92.58

* ------------------------------------------------------------------------------
* Standing current of the mirror
* ------------------------------------------------------------------------------
* Near a fold the diode carried only |y - R/2|, a few nA, against about
* 2 pF of unit gates on pd, a time constant of 25 us. One sink unit keeps
* R/16 in the diode, and two units take its doubled copy off yout again.
* The same unit geometry in the same array makes the three match like the
* R/2 units, and the trim search takes out the mirror's share.
* standing current, R/16
xstand      pd     nsink  vss    cmd_stage_trim_sink_unit
* its copy, 2 x R/16
xstandout1  yout   nsink  vss    cmd_stage_trim_sink_unit
xstandout2  yout   nsink  vss    cmd_stage_trim_sink_unit

* Steer each leg to yout or to vss, so the load on pd never changes. The
* yout switch is a PMOS, because yout reaches 1.3 V in the upper branch.
* leg t5, 4 units
xmp_t5_1      lt5x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t5_2      lt5x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t5_3      lt5x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t5_4      lt5x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t5cas     lt5c      pcas     lt5x      vdd   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms_t5out     yout      t5b      lt5c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t5dump    vss       t5b      lt5c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t5p       t5b       t5       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t5n       t5b       t5       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg t4, 2 units
xmp_t4_1      lt4x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t4_2      lt4x      pd       vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t4cas     lt4c      pcas     lt4x      vdd   sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms_t4out     yout      t4b      lt4c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t4dump    vss       t4b      lt4c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t4p       t4b       t4       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t4n       t4b       t4       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg t3, 1 unit
xmp_t3_0      lt3x      pd       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t3cas     lt3c      pcas     lt3x      vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t3out     yout      t3b      lt3c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t3dump    vss       t3b      lt3c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t3p       t3b       t3       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t3n       t3b       t3       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg t2, 1/2 unit
xmp_t2_0      lt2_1     pd       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t2_1      lt2x      pd       lt2_1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t2cas     lt2c      pcas     lt2x      vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t2out     yout      t2b      lt2c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t2dump    vss       t2b      lt2c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t2p       t2b       t2       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t2n       t2b       t2       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg t1, 1/4 unit
xmp_t1_0      lt1_1     pd       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t1_1      lt1_2     pd       lt1_1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t1_2      lt1_3     pd       lt1_2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t1_3      lt1x      pd       lt1_3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t1cas     lt1c      pcas     lt1x      vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t1out     yout      t1b      lt1c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t1dump    vss       t1b      lt1c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t1p       t1b       t1       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t1n       t1b       t1       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg t0, 1/8 unit
xmp_t0_0      lt0_1     pd       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_1      lt0_2     pd       lt0_1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_2      lt0_3     pd       lt0_2     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_3      lt0_4     pd       lt0_3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_4      lt0_5     pd       lt0_4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_5      lt0_6     pd       lt0_5     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_6      lt0_7     pd       lt0_6     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0_7      lt0x      pd       lt0_7     vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_t0cas     lt0c      pcas     lt0x      vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t0out     yout      t0b      lt0c      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_t0dump    vss       t0b      lt0c      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t0p       t0b       t0       vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_t0n       t0b       t0       vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg half, 1/16 unit, half LSB
xmp_half_0    lhalf_1   pd       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_1    lhalf_2   pd       lhalf_1   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_2    lhalf_3   pd       lhalf_2   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_3    lhalf_4   pd       lhalf_3   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_4    lhalf_5   pd       lhalf_4   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_5    lhalf_6   pd       lhalf_5   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_6    lhalf_7   pd       lhalf_6   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_7    lhalf_8   pd       lhalf_7   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_8    lhalf_9   pd       lhalf_8   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_9    lhalf_10  pd       lhalf_9   vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_10   lhalf_11  pd       lhalf_10  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_11   lhalf_12  pd       lhalf_11  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_12   lhalf_13  pd       lhalf_12  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_13   lhalf_14  pd       lhalf_13  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_14   lhalf_15  pd       lhalf_14  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_half_15   lhalfx    pd       lhalf_15  vdd  sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_halfcas   lhalfc    pcas     lhalfx    vdd  sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_halfout   yout      halfb    lhalfc    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_halfdump  vss       halfb    lhalfc    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_halfp     halfb     half     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_halfn     halfb     half     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* tail, 6 units of 1/3, 37.5 nA
xmp_tail_01   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail_02   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail_03   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail_04   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail_05   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_tail_06   tail      pcomp    vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, low Vt for tail headroom at slow_cold
xmp_in      co     yin    tail   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp_ref     cm     vmid   tail   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load mirror
xmn_load    co     cm     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_loaddio cm     cm     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Current-limited inverter
* ------------------------------------------------------------------------------
* co falls when yin rises, so b is high above R/2.
* Hold the pull-up limit to half the pull-down limit, because co rises
* only to the tail voltage, which leaves the inverter PMOS on at fast_hot.
* limit, 1 unit of 1/3 from pinv, 6.25 nA
xmp_limit     bp        pinv     vdd       vdd   sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter
xmp_inv     b      co     bp     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_inv     b      co     bn     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12.5 nA limit
xmn_limit   bn     ninv   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
xmn_preset  yin    preset  vmid   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.08 as=0.12 pd=0.81 ps=1.42
* switch, regular Vt: weak inversion at vmid, so little channel charge
xmp_preset  yin    presetb vmid   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy of the NMOS switch, half its length, inner yin node shared with it
xmn_presetd yin    presetb yin    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.08 as=0.12 pd=0.81 ps=1.42
* Widen the PMOS dummy to 0.56, because at equal widths the NMOS side left
* a positive kick at all three corners, and the extra overlap cancels it.
* dummy of the PMOS switch, half its length
xmp_presetd yin    preset  yin    vdd  sky130_fd_pr__pfet_01v8 w=0.56 l=0.5 ad=0.16 as=0.16 pd=1.70 ps=1.70
* local complement, minimum inverter
xmi_presetp presetb preset vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi_presetn presetb preset vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmd_stage_trim
