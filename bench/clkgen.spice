odile-stage clkgen: non-overlap, early-to-late gap, edges and preset of the clock generator into the switches of six stages and the flash

.option klu

* supplies, references and common mode as in the fixture
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvddd vddd_src 0 {vdd}
rvddd vddd_src vddd 0.5
vvssa vssa 0 0
vvssd vssd 0 0
vvrefp vrefp_src 0 1.15
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 0.65
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* 10 MHz clock through 50 ohm, rising edges centred at 1.5 ns + k 100 ns
vclk clk_src 0 pulse(0 {vdd} 1n 1n 1n 49n 100n)
rclk clk_src clk 50

* enable at 30 ns, so the phases run from 501.5 ns after a three-cycle preset
ven en_src 0 pwl(0 0 30n 0 31n {vdd})
ren en_src en 50

.include $ROOT/netlist/stage_scaled.spice

xdut clk en ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b preset preset_b ensync logic_clk vddd vssd clkgen

* six stages and the flash, wired to the phases as in adc_top, stage_full as drawn
* every stage's inputs and outputs are held at vcm and its OTA bias lines are off
* the comparators of stages 1 to 6 then sit between their thresholds, so that none is metastable
xload1 vcm vcm vcm vcm vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b preset preset_b
+ vssa vssa vdda vdda vcm h1 l1 vdda vssa vddd vssd stage_full
xload2 vcm vcm vcm vcm vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b preset preset_b
+ vssa vssa vdda vdda vcm h2 l2 vdda vssa vddd vssd stage_full
xload3 vcm vcm vcm vcm vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b preset preset_b
+ vssa vssa vdda vdda vcm h3 l3 vdda vssa vddd vssd stage_scaled
xload4 vcm vcm vcm vcm vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b preset preset_b
+ vssa vssa vdda vdda vcm h4 l4 vdda vssa vddd vssd stage_scaled
xload5 vcm vcm vcm vcm vrefp vrefn vcm ph1 ph1_b ph1e ph1e_b ph2 ph2_b preset preset_b
+ vssa vssa vdda vdda vcm h5 l5 vdda vssa vddd vssd stage_scaled
xload6 vcm vcm vcm vcm vrefp vrefn vcm ph2 ph2_b ph2e ph2e_b ph1 ph1_b preset preset_b
+ vssa vssa vdda vdda vcm h6 l6 vdda vssa vddd vssd stage_scaled
xflashlo vrefp vrefn vrefn vrefp ph1e_b f_lo f_lo_b vdda vssa comparator
xflashmid vrefp vrefn vcm vcm ph1e_b f_mid f_mid_b vdda vssa comparator
xflashhi vrefp vrefn vrefp vrefn ph1e_b f_hi f_hi_b vdda vssa comparator

* wire loads as in adc_top
cwph1 ph1 vssd 50f
cwph1_b ph1_b vssd 50f
cwph1e ph1e vssd 50f
cwph1e_b ph1e_b vssd 50f
cwph2 ph2 vssd 50f
cwph2_b ph2_b vssd 50f
cwph2e ph2e vssd 50f
cwph2e_b ph2e_b vssd 50f
cwpreset preset vssd 50f
cwpreset_b preset_b vssd 50f

* logic clock: 30 fF of wire and 37 flop clock pins of 1.8 fF (the kit's Liberty at tt)
cwlogic_clk logic_clk vssd 97f

.control
save clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b preset vddd_src

* a step ceiling of 0.5 ns lets the wake flop lose its master state at the gclk edge at ff_hot,
* a numerical fault that a 0.01 ns run does not show, and the preset then lasts five cycles
tran 0.1n 760n

let supply = v(vddd_src)
let mid = 0.5 * supply[0]
let low = 0.1 * supply[0]
let high = 0.9 * supply[0]

* ph1 ends at the clk fall at 651.5 ns and ph2 at the clk rise at 701.5 ns
* each phase's switches are off once its true line has fallen and its complement has risen
meas tran ph1_fall when v(ph1)=$&mid fall=1 from=640n
meas tran ph1_b_rise when v(ph1_b)=$&mid rise=1 from=640n
meas tran ph1e_fall when v(ph1e)=$&mid fall=1 from=640n
meas tran ph1e_b_rise when v(ph1e_b)=$&mid rise=1 from=640n
meas tran ph2_rise when v(ph2)=$&mid rise=1 from=640n
meas tran ph2_b_fall when v(ph2_b)=$&mid fall=1 from=640n
meas tran ph2e_rise when v(ph2e)=$&mid rise=1 from=640n
meas tran ph2e_b_fall when v(ph2e_b)=$&mid fall=1 from=640n
meas tran ph2_fall when v(ph2)=$&mid fall=1 from=690n
meas tran ph2_b_rise when v(ph2_b)=$&mid rise=1 from=690n
meas tran ph2e_fall when v(ph2e)=$&mid fall=1 from=690n
meas tran ph2e_b_rise when v(ph2e_b)=$&mid rise=1 from=690n
meas tran ph1_rise when v(ph1)=$&mid rise=1 from=690n
meas tran ph1_b_fall when v(ph1_b)=$&mid fall=1 from=690n
meas tran ph1e_rise when v(ph1e)=$&mid rise=1 from=690n
meas tran ph1e_b_fall when v(ph1e_b)=$&mid fall=1 from=690n

* every pair of an edge that opens a switch of one phase and an edge that closes one of the other
let first_off = vector(8)
let first_on = vector(8)
let first_off[0] = ph1_fall
let first_off[1] = ph1_b_rise
let first_off[2] = ph1e_fall
let first_off[3] = ph1e_b_rise
let first_on[0] = ph2_rise
let first_on[1] = ph2_b_fall
let first_on[2] = ph2e_rise
let first_on[3] = ph2e_b_fall
let first_off[4] = ph2_fall
let first_off[5] = ph2_b_rise
let first_off[6] = ph2e_fall
let first_off[7] = ph2e_b_rise
let first_on[4] = ph1_rise
let first_on[5] = ph1_b_fall
let first_on[6] = ph1e_rise
let first_on[7] = ph1e_b_fall
let nonoverlap_min = 1
let nonoverlap_max = -1
foreach group 0 4
  foreach off 0 1 2 3
    foreach on 0 1 2 3
      let span = first_on[$group + $on] - first_off[$group + $off]
      if span < nonoverlap_min
        let nonoverlap_min = span
      end
      if span > nonoverlap_max
        let nonoverlap_max = span
      end
    end
  end
end

* gap from the later edge of the early pair to the earlier edge of the late pair
let gap_min = 1
let late_off = ph1_fall
if ph1_b_rise < late_off
  let late_off = ph1_b_rise
end
let early_off = ph1e_fall
if ph1e_b_rise > early_off
  let early_off = ph1e_b_rise
end
if late_off - early_off < gap_min
  let gap_min = late_off - early_off
end
let late_off = ph2_fall
if ph2_b_rise < late_off
  let late_off = ph2_b_rise
end
let early_off = ph2e_fall
if ph2e_b_rise > early_off
  let early_off = ph2e_b_rise
end
if late_off - early_off < gap_min
  let gap_min = late_off - early_off
end

* slowest 10 to 90 % edge of the eight phase lines over one cycle
let edge_max = 0
foreach line ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
  meas tran up_$line trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1 from=640n
  meas tran down_$line trig v($line) val=$&high fall=1 targ v($line) val=$&low fall=1 from=640n
  if up_$line > edge_max
    let edge_max = up_$line
  end
  if down_$line > edge_max
    let edge_max = down_$line
  end
end

* preset width in clk cycles
meas tran preset_rise when v(preset)=$&mid rise=1
meas tran preset_fall when v(preset)=$&mid fall=1
let preset_cycles = (preset_fall - preset_rise) / 100n

let nonoverlap_min_ns = nonoverlap_min * 1e9
let nonoverlap_max_ns = nonoverlap_max * 1e9
let gap_min_ns = gap_min * 1e9
let edge_max_ns = edge_max * 1e9
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "preset_cycles = $&preset_cycles"
.endc
.end
