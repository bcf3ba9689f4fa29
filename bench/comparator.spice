odile-stage comparator: thresholds and decision time of stage one's two comparators with their decode

* the slow ramps read the threshold only with tight tolerances and a bounded step
.option klu reltol=1e-5 vntol=1e-8

* ramp_on selects the threshold ramps (1) or the overdrive steps (0)
.param ramp_on = 1
.param ramp_step = 10m
.param ramp_count = 10
.param low_start = -0.150
.param high_start = 0.040
.param threshold_low = -0.125
.param threshold_high = 0.125
.param overdrive_big = 10m
.param overdrive_small = 1m

* strobes at strobe_first + k period
* each ramp starts with two lead-in strobes of 5 mV, because the tail nodes float during reset
* and the first decision after the operating point or the jump between the ramps is off by a
* millivolt or more
.param strobe_first = 51.5n
.param period = 100n
.param lead = 2
.param lead_step = 5m
.param second = {lead + ramp_count + 1}
.param low_end = {low_start + ramp_count * ramp_step}
.param high_end = {high_start + ramp_count * ramp_step}
.param low_lead = {low_start - lead * lead_step}
.param high_lead = {high_start - lead * lead_step}
.param ramp_p1 = {strobe_first + lead * period}
.param ramp_p2 = {strobe_first + (lead + ramp_count) * period}
.param ramp_p3 = {strobe_first + (second - 1) * period + 75n}
.param ramp_p4 = {strobe_first + second * period}
.param ramp_p5 = {strobe_first + (second + lead) * period}
.param ramp_p6 = {strobe_first + (second + lead + ramp_count) * period}

* supplies as in the fixture
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 0.5
vvssa vssa 0 0
vvssd vssd 0 0

* The references and common mode come straight from their sources. The stage's
* reference switches close at the pa edge below, in the middle of the decision,
* and through 50 ohm their charge moved vcm and vrefp by 6 to 9 mV at 0.6 ns.
vvrefp vrefp 0 1.15
vvrefn vrefn 0 0.65
vvcm vcm 0 0.9

* strobe as stage one's ps_b, with ps its complement
vps_b ps_b_src 0 pulse(0 {vdd} 51n 1n 1n 49n 100n)
rps_b ps_b_src ps_b 50
vps ps_src 0 pulse({vdd} 0 51n 1n 1n 49n 100n)
rps ps_src ps 50

* In the steps pa rises with the strobe instead of one non-overlap later, so the decode
* is enabled before the latch decides, and falls 1 ns before sampling starts. The
* latch outputs hold the last decision through reset, so a select line can move at the
* pa edge and again when the comparator flips. The ramps keep pa low, as it is when the
* comparators decide in operation.
.param pa_high = {vdd * (1 - ramp_on)}
vpa pa_src 0 pulse(0 {pa_high} 51n 1n 1n 47n 100n)
rpa pa_src pa 50
vpa_b pa_b_src 0 pulse({vdd} {vdd - pa_high} 51n 1n 1n 47n 100n)
rpa_b pa_b_src pa_b 50

* differential input around 0.9 V, each side through 50 ohm
* ramps: the low threshold, then the high one, one ramp_step per strobe after the lead-in
vrampp srcp stepp pwl(0 {ramp_on * low_lead / 2} {strobe_first} {ramp_on * low_lead / 2}
+ {ramp_p1} {ramp_on * low_start / 2} {ramp_p2} {ramp_on * low_end / 2} {ramp_p3} {ramp_on * low_end / 2}
+ {ramp_p3 + 1n} {ramp_on * high_lead / 2} {ramp_p4} {ramp_on * high_lead / 2}
+ {ramp_p5} {ramp_on * high_start / 2} {ramp_p6} {ramp_on * high_end / 2})
vrampn srcn stepn pwl(0 {-ramp_on * low_lead / 2} {strobe_first} {-ramp_on * low_lead / 2}
+ {ramp_p1} {-ramp_on * low_start / 2} {ramp_p2} {-ramp_on * low_end / 2} {ramp_p3} {-ramp_on * low_end / 2}
+ {ramp_p3 + 1n} {-ramp_on * high_lead / 2} {ramp_p4} {-ramp_on * high_lead / 2}
+ {ramp_p5} {-ramp_on * high_start / 2} {ramp_p6} {-ramp_on * high_end / 2})

* steps: each comparator flips both ways at 10 mV, then at 1 mV from its measured threshold
* the first two strobes and the one after the jump between the comparators flip nothing, so that no
* decision rests on the operating point or on the tail memory of the jump
.param step_on = {1 - ramp_on}
.param level0 = {step_on * (threshold_high - overdrive_big) / 2}
.param level1 = {step_on * (threshold_high + overdrive_big) / 2}
.param level3 = {step_on * (threshold_high - overdrive_small) / 2}
.param level4 = {step_on * (threshold_high + overdrive_small) / 2}
.param level6 = {step_on * (threshold_low + overdrive_big) / 2}
.param level8 = {step_on * (threshold_low - overdrive_big) / 2}
.param level10 = {step_on * (threshold_low + overdrive_small) / 2}
.param level11 = {step_on * (threshold_low - overdrive_small) / 2}
vstepp stepp cmp pwl(0 {level0}
+ 226n {level0} 227n {level1} 326n {level1} 327n {level0} 426n {level0} 427n {level3}
+ 526n {level3} 527n {level4} 626n {level4} 627n {level3} 726n {level3} 727n {level6}
+ 926n {level6} 927n {level8} 1026n {level8} 1027n {level6} 1126n {level6} 1127n {level10}
+ 1226n {level10} 1227n {level11} 1326n {level11} 1327n {level10})
vstepn stepn cmn pwl(0 {-level0}
+ 226n {-level0} 227n {-level1} 326n {-level1} 327n {-level0} 426n {-level0} 427n {-level3}
+ 526n {-level3} 527n {-level4} 626n {-level4} 627n {-level3} 726n {-level3} 727n {-level6}
+ 926n {-level6} 927n {-level8} 1026n {-level8} 1027n {-level6} 1126n {-level6} 1127n {-level10}
+ 1226n {-level10} 1227n {-level11} 1326n {-level11} 1327n {-level10})
vcmp cmp 0 0.9
vcmn cmn 0 0.9
rinp srcp vinp 50
rinn srcn vinn 50

* stage one as drawn, with its OTA off and the preset held, so that the top plates,
* outputs and CMFB nodes sit at vcm; the auto-zero switches follow ps
xstage vinp vinn voutp voutn vrefp vrefn vcm ps ps_b ps ps_b pa pa_b vddd vssd
+ vssa vssa vdda vdda vcm h l vdda vssa vddd vssd stage_full

.control
save ps_b pa h l xstage.h_b xstage.l_b xstage.selp xstage.selp_b xstage.seln xstage.seln_b
+ xstage.sel0 xstage.sel0_b vddd_src
let strobe_first = 51.5n
let period = 100n
let lead = 2
let level_low = -0.125
let level_high = 0.125
let threshold_low = -0.125
let threshold_high = 0.125
let valid = 1

* rising ramps of 10, 1 and 0.25 mV per strobe, each across the step before and a margin
* The comparators remember earlier decisions, so the search is never a bisection. Every ramp
* rises, and the last keeps the 0.25 mV grid about the nominal thresholds and reads a flip only
* after two of its own strobes, so a threshold is read at the same level and after the same
* history as with wider ramps.
* the first ramps cover offsets of -85 to +15 mV (high) and -25 to +75 mV (low)
* a threshold is the midpoint of the inputs at the strobe that flips the decision and at the one before
foreach pass 1 2 3
  if $pass = 1
    let step = 10m
    let count = 10
    let first_flip = 1
    let low_start = -0.150
    let high_start = 0.040
  end
  if $pass = 2
    let step = 1m
    let count = 12
    let first_flip = 1
    let low_start = level_low - 11m
    let high_start = level_high - 11m
  end
  if $pass = 3
    let step = 0.25m
    let count = 10
    let first_flip = 2
    let low_start = level_low - 1.5m
    let high_start = level_high - 1.5m
  end
  let second = lead + count + 1
  alterparam ramp_on = 1
  alterparam ramp_step = $&step
  alterparam ramp_count = $&count
  alterparam low_start = $&low_start
  alterparam high_start = $&high_start
  reset
  let ramp_end = strobe_first + (second + lead + count) * period + 10n
  let high_from = strobe_first + second * period - 10n
  * a 2 ns step ceiling gave the same decisions as 0.5 ns with a third fewer time points
  tran 0.5n $&ramp_end 0 2n
  let mid = 0.5 * v(vddd_src)[0]

  * a failed meas keeps the old value, so both start outside every ramp
  let flip_low = 0
  let flip_high = 0
  meas tran flip_low when v(l)=$&mid rise=1 from=70n
  meas tran flip_high when v(h)=$&mid rise=1 from=$&high_from
  let strobe_low = floor((flip_low - strobe_first) / period) - lead
  let strobe_high = floor((flip_high - strobe_first) / period) - second - lead
  if strobe_low < first_flip | strobe_low > count | strobe_high < first_flip | strobe_high > count
    echo "error: a threshold lies outside ramp $pass"
    let valid = 0
  end
  let level_low = low_start + strobe_low * step
  let level_high = high_start + strobe_high * step
  let threshold_low = level_low - 0.5 * step
  let threshold_high = level_high - 0.5 * step
end

* overdrive steps from the measured thresholds
alterparam ramp_on = 0
alterparam threshold_low = $&threshold_low
alterparam threshold_high = $&threshold_high
reset
tran 0.5n 1400n 0 0.1n
let mid = 0.5 * v(vddd_src)[0]

* strobe to the last reference-switch gate that moves, for each flip
* a line that moves at the pa edge moves again when the latch flips, so its last crossing is read
* A decision that does not flip leaves its overdrive's figure out. The drawn comparators
* remember earlier decisions by a millivolt or more, and at 1 mV they do not always flip.
let decide_big = 0
let decide_small = 0
let latch_big = 0
let flips_big = 1
let flips_small = 1
foreach strobe 2 3 5 6 9 10 12 13
  let strobe_time = strobe_first + $strobe * period
  let strobe_from = strobe_time - 5n
  let window_end = strobe_time + 45n
  let big = 0
  if $strobe = 2 | $strobe = 3 | $strobe = 9 | $strobe = 10
    let big = 1
  end
  if $strobe < 7
    set latch = h
    set outputs = ( h xstage.h_b )
    set nets = ( selp selp_b sel0 sel0_b )
  else
    set latch = l
    set outputs = ( l xstage.l_b )
    set nets = ( seln seln_b sel0 sel0_b )
  end
  meas tran strobe_at when v(ps_b)=$&mid rise=1 from=$&strobe_from
  let before = strobe_at - 2n
  let after = strobe_at + 20n
  meas tran state_before find v($latch) at=$&before
  meas tran state_after find v($latch) at=$&after
  if (state_before - mid) * (state_after - mid) > 0
    echo "strobe $strobe: no flip, and the figure of its overdrive is left out"
    if big = 1
      let flips_big = 0
    else
      let flips_small = 0
    end
  else
    let flip_first = window_end
    let flip_last = strobe_at
    foreach output $outputs
      meas tran flip_at when v($output)=$&mid cross=1 from=$&strobe_at to=$&window_end
      if flip_at < flip_first
        let flip_first = flip_at
      end
      if flip_at > flip_last
        let flip_last = flip_at
      end
    end
    if big = 1
      if flip_last - strobe_at > latch_big
        let latch_big = flip_last - strobe_at
      end
    end
    foreach net $nets
      meas tran out_at when v(xstage.$net)=$&mid cross=last from=$&strobe_at to=$&window_end
      if out_at < flip_first
        echo "error: $net did not move with the decision at strobe $strobe"
        let valid = 0
      end
      let delay = out_at - strobe_at
      if big = 1
        if delay > decide_big
          let decide_big = delay
        end
      else
        if delay > decide_small
          let decide_small = delay
        end
      end
    end
  end
end

let offset_high_mv = (threshold_high - 0.125) * 1e3
let offset_low_mv = (threshold_low + 0.125) * 1e3
let threshold_mv = abs(offset_high_mv)
if abs(offset_low_mv) > threshold_mv
  let threshold_mv = abs(offset_low_mv)
end
let t_decide10_ns = decide_big * 1e9
let t_decide1_ns = decide_small * 1e9
let t_latch10_ns = latch_big * 1e9
* the overdrive steps rest on the thresholds and the decode, so nothing is printed when a
* threshold was not found or a select line did not follow the decision
if valid = 1
  echo "threshold_mv = $&threshold_mv"
  echo "offset_high_mv = $&offset_high_mv"
  echo "offset_low_mv = $&offset_low_mv"
  if flips_big = 1
    echo "t_decide10_ns = $&t_decide10_ns"
    echo "t_latch10_ns = $&t_latch10_ns"
  end
  if flips_small = 1
    echo "t_decide1_ns = $&t_decide1_ns"
  end
end
.endc
.end
