* stage_mc.sp : comparator threshold and untrimmed gains, one mismatch sample
* ==============================================================================
* stage_mc.sp : comparator threshold and untrimmed gains, one mismatch sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias bank
* ------------------------------------------------------------------------------

* gmin and abstol at 1e-15 A, so junction gmin adds no picoamperes to yin.
* Gear integration, because the trapezoidal rule rings on the ammeter
* currents by half a percent from step to step.
.options gmin=1e-15 abstol=1e-14 klu method=gear
vsupply     vdd          0            {vdd}
iref        vdd          iref         100n
vibias      ibias        0            0.8
xbias       vdd 0 iref nsink vbn vbp vmid pcas pcomp ninv pinv ibias cmd_bias

* ------------------------------------------------------------------------------
* Trimmed stage at trim code 32, slow ramp through R/2
* ------------------------------------------------------------------------------
* Rise and fall 800 pA each side of R/2 at 80 pA per ms. The mismatch of
* the bias bank and the sink moves the fold by hundreds of picoamperes, so
* the span is wide. The ramp lags by about C/g times its rate in each
* direction, and the lag cancels between the threshold and the fold read on
* the same ramp.
iin_trim    vdd          yin_trim     pwl(0 49.2n 20m 50.8n 40m 49.2n)
vtrim5      t5           0            {vdd}
xtrim       vdd 0 yin_trim yout_trim b_trim nsink vbn vbp vmid pcas pcomp ninv pinv
+ 0 0 0 0 0 t5 0 0 0 0 0 0 0 0 0 0 cmd_stage_trim
* Read the fold from the output current, whose minimum lies where the
* bypass pair's summed current is least. The drawn cell is extracted, and
* its devices are renumbered, so no device inside it can be probed.
vmeter_trim yout_trim    ynext_trim   0
* next-stage input as the load, b on its wire load only
xlast_trim  vdd 0 ynext_trim blast_trim nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last

* ------------------------------------------------------------------------------
* Stages 4 to 7, untrimmed, each with a last stage as its load
* ------------------------------------------------------------------------------
* Each input holds 0 during the ramp, then R, then 0 again for the lower
* branch. Separate instances, so each stage draws its own mismatch.
iin_s4      vdd          yin_s4       pwl(0 0 40.2m 0 40.201m 100n 40.4m 100n 40.401m 0)
xs4         vdd 0 yin_s4 yout_s4 b_s4 nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
vmeter_s4   yout_s4      ynext_s4     0
xl4         vdd 0 ynext_s4 bl_s4 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last
iin_s5      vdd          yin_s5       pwl(0 0 40.2m 0 40.201m 100n 40.4m 100n 40.401m 0)
xs5         vdd 0 yin_s5 yout_s5 b_s5 nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
vmeter_s5   yout_s5      ynext_s5     0
xl5         vdd 0 ynext_s5 bl_s5 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last
iin_s6      vdd          yin_s6       pwl(0 0 40.2m 0 40.201m 100n 40.4m 100n 40.401m 0)
xs6         vdd 0 yin_s6 yout_s6 b_s6 nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
vmeter_s6   yout_s6      ynext_s6     0
xl6         vdd 0 ynext_s6 bl_s6 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last
iin_s7      vdd          yin_s7       pwl(0 0 40.2m 0 40.201m 100n 40.4m 100n 40.401m 0)
xs7         vdd 0 yin_s7 yout_s7 b_s7 nsink vbn vbp vmid pcas pcomp ninv pinv 0 cmd_stage
vmeter_s7   yout_s7      ynext_s7     0
xl7         vdd 0 ynext_s7 bl_s7 nsink vbn vbp vmid pcomp ninv pinv cmd_stage_last

* ------------------------------------------------------------------------------
* Ramp, then the two ends of the range
* ------------------------------------------------------------------------------
* ramp.txt columns: input, v(yin_trim), v(b_trim), output current
.control
save yin_trim b_trim @iin_trim[current] i(vmeter_trim)
+ i(vmeter_s4) i(vmeter_s5) i(vmeter_s6) i(vmeter_s7)
tran 1u 40.6m 0 100u
wrdata ramp.txt @iin_trim[current] v(yin_trim) v(b_trim) i(vmeter_trim)
* gain |yout / (yin - R/2)| at yin = R, then at yin = 0
meas tran out_high_4 find i(vmeter_s4) at=40.39m
meas tran out_low_4 find i(vmeter_s4) at=40.59m
let stage4_gain_high = abs(out_high_4) / 50n
let stage4_gain_low = abs(out_low_4) / 50n
echo "stage4_gain_high = $&stage4_gain_high"
echo "stage4_gain_low = $&stage4_gain_low"
meas tran out_high_5 find i(vmeter_s5) at=40.39m
meas tran out_low_5 find i(vmeter_s5) at=40.59m
let stage5_gain_high = abs(out_high_5) / 50n
let stage5_gain_low = abs(out_low_5) / 50n
echo "stage5_gain_high = $&stage5_gain_high"
echo "stage5_gain_low = $&stage5_gain_low"
meas tran out_high_6 find i(vmeter_s6) at=40.39m
meas tran out_low_6 find i(vmeter_s6) at=40.59m
let stage6_gain_high = abs(out_high_6) / 50n
let stage6_gain_low = abs(out_low_6) / 50n
echo "stage6_gain_high = $&stage6_gain_high"
echo "stage6_gain_low = $&stage6_gain_low"
meas tran out_high_7 find i(vmeter_s7) at=40.39m
meas tran out_low_7 find i(vmeter_s7) at=40.59m
let stage7_gain_high = abs(out_high_7) / 50n
let stage7_gain_low = abs(out_low_7) / 50n
echo "stage7_gain_high = $&stage7_gain_high"
echo "stage7_gain_low = $&stage7_gain_low"
let worst = 0
if abs(stage4_gain_high - 2) > worst
  let worst = abs(stage4_gain_high - 2)
end
if abs(stage4_gain_low - 2) > worst
  let worst = abs(stage4_gain_low - 2)
end
if abs(stage5_gain_high - 2) > worst
  let worst = abs(stage5_gain_high - 2)
end
if abs(stage5_gain_low - 2) > worst
  let worst = abs(stage5_gain_low - 2)
end
if abs(stage6_gain_high - 2) > worst
  let worst = abs(stage6_gain_high - 2)
end
if abs(stage6_gain_low - 2) > worst
  let worst = abs(stage6_gain_low - 2)
end
if abs(stage7_gain_high - 2) > worst
  let worst = abs(stage7_gain_high - 2)
end
if abs(stage7_gain_low - 2) > worst
  let worst = abs(stage7_gain_low - 2)
end
let gain_error_pct = 100 * worst / 2
echo "gain_error_pct = $&gain_error_pct"
.endc

.end
