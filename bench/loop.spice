odile-stage loop: differential and common-mode phase margin of both OTAs in their MDACs, auto-zero and amplifying phases
.include $ROOT/trim/codes.spice

.param trim0_level = {vdd * (trim_code - 2 * floor(trim_code / 2))}
.param trim1_level = {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim2_level = {vdd * floor(trim_code / 4)}

* trim code
vtrim0 trim0_src 0 {trim0_level}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {trim1_level}
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 {trim2_level}
rtrim2 trim2_src trim2 50

.include $ROOT/bench/block_fixture.spice

* stage input, 100 mV differential
vsrcp srcp 0 0.95
rsrcp srcp vinp 50
vsrcn srcn 0 0.85
rsrcn srcn vinn 50

* switches of one MDAC and of the next stage's sampling network
* the next stage samples in pa, auto-zeroes in pae and amplifies in ps with its decision at 0
* the auto-zero switches of the MDAC itself differ by stage and sit outside
.subckt mdac_switches vinp vinn xp xn outp outn bcsp bcfp bcsn bcfn
+ loadp loadn blsp blfp blsn blfn vcm vrefp vrefn ps ps_b pse pse_b pa pa_b pae pae_b vdda vssa
xsscp vinp bcsp ps ps_b vdda vssa sw_sample
xsscn vinn bcsn ps ps_b vdda vssa sw_sample
xsscfp vinp bcfp ps ps_b vdda vssa sw_sample
xsscfn vinn bcfn ps ps_b vdda vssa sw_sample
xflp bcfp outp pa pa_b vdda vssa sw_sample
xfln bcfn outn pa pa_b vdda vssa sw_sample
xrpp bcsp vrefp vssa vdda vdda vssa sw_ref
xrp0 bcsp vcm pa pa_b vdda vssa sw_ref
xrpn bcsp vrefn vssa vdda vdda vssa sw_ref
xrnp bcsn vrefn vssa vdda vdda vssa sw_ref
xrn0 bcsn vcm pa pa_b vdda vssa sw_ref
xrnn bcsn vrefp vssa vdda vdda vssa sw_ref
cwxp xp vssa 5f
cwxn xn vssa 5f
cwbsp bcsp vssa 8f
cwbsn bcsn vssa 8f
cwbfp bcfp vssa 5f
cwbfn bcfn vssa 5f
cwop outp vssa 10f
cwon outn vssa 10f

* next stage
xlsp outp blsp pa pa_b vdda vssa sw_sample
xlsn outn blsn pa pa_b vdda vssa sw_sample
xlsfp outp blfp pa pa_b vdda vssa sw_sample
xlsfn outn blfn pa pa_b vdda vssa sw_sample
xlazp loadp vcm pae pae_b vdda vssa sw_reset
xlazn loadn vcm pae pae_b vdda vssa sw_reset
xlflp blfp vcm ps ps_b vdda vssa sw_sample
xlfln blfn vcm ps ps_b vdda vssa sw_sample
xlrpp blsp vrefp vssa vdda vdda vssa sw_ref
xlrp0 blsp vcm ps ps_b vdda vssa sw_ref
xlrpn blsp vrefn vssa vdda vdda vssa sw_ref
xlrnp blsn vrefn vssa vdda vdda vssa sw_ref
xlrn0 blsn vcm ps ps_b vdda vssa sw_ref
xlrnn blsn vrefp vssa vdda vdda vssa sw_ref
cwlp loadp vssa 5f
cwln loadn vssa 5f
cwblsp blsp vssa 8f
cwblsn blsn vssa 8f
cwblfp blfp vssa 5f
cwblfn blfn vssa 5f
.ends

* capacitors of one side, separate units
.subckt caps_full top sample feedback
xcs1 top sample sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcs2 top sample sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcf1 top feedback sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xcf2 top feedback sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

.subckt caps_scaled top sample feedback
xcs top sample sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
xcf top feedback sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
.ends

* operating-point hold: open during the transient, a dc short and an ac open for op and ac
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.subckt hold node level on
shold node inner on 0 hold_switch
lhold inner level 1e9
.ends
vhold hold_on 0 0

* stage 1 (full), sampling in ph1, loaded by stage 2, with stage_full's NMOS auto-zero switches
xfull_network vinp vinn full_xp full_xn full_outp full_outn full_bcsp full_bcfp full_bcsn full_bcfn
+ full_loadp full_loadn full_blsp full_blfp full_blsn full_blfn vcm vrefp vrefn
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdda vssa mdac_switches
xfull_azp full_outp ph1e full_xp vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xfull_azn full_outn ph1e full_xn vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1 m=1
xfull_capsp full_xp full_bcsp full_bcfp caps_full
xfull_capsn full_xn full_bcsn full_bcfn caps_full
xfull_loadp full_loadp full_blsp full_blfp caps_full
xfull_loadn full_loadn full_blsn full_blfn caps_full
xfull full_inp full_inn full_outp full_outn vcm vbn vbcn vbcp vbp vcmref ph1 ph1_b ph2 ph2_b
+ preset preset_b full_cmfb full_cmfb_gate vdda vssa ota_full

* stage 3 (scaled), sampling in ph1, loaded by stage 4
xscaled_network vinp vinn scaled_xp scaled_xn scaled_outp scaled_outn scaled_bcsp scaled_bcfp scaled_bcsn scaled_bcfn
+ scaled_loadp scaled_loadn scaled_blsp scaled_blfp scaled_blsn scaled_blfn vcm vrefp vrefn
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b vdda vssa mdac_switches
xscaled_azp scaled_outp scaled_xp ph1e ph1e_b vdda vssa sw_reset
xscaled_azn scaled_outn scaled_xn ph1e ph1e_b vdda vssa sw_reset
xscaled_capsp scaled_xp scaled_bcsp scaled_bcfp caps_scaled
xscaled_capsn scaled_xn scaled_bcsn scaled_bcfn caps_scaled
xscaled_loadp scaled_loadp scaled_blsp scaled_blfp caps_scaled
xscaled_loadn scaled_loadn scaled_blsn scaled_blfn caps_scaled
xscaled scaled_inp scaled_inn scaled_outp scaled_outn vcm vbn vbcn vbcp vbp vcmref ph1 ph1_b ph2 ph2_b
+ preset preset_b scaled_cmfb scaled_cmfb_gate vdda vssa ota_scaled

* tian probes at the OTA inputs (the P side feeds inn) and between cmfb and the load gates
vfull_probe_p full_xp full_inn dc 0 ac 0
ifull_probe_p 0 full_inn dc 0 ac 0
vfull_probe_n full_xn full_inp dc 0 ac 0
ifull_probe_n 0 full_inp dc 0 ac 0
vfull_probe_cm full_cmfb full_cmfb_gate dc 0 ac 0
ifull_probe_cm 0 full_cmfb_gate dc 0 ac 0
vscaled_probe_p scaled_xp scaled_inn dc 0 ac 0
iscaled_probe_p 0 scaled_inn dc 0 ac 0
vscaled_probe_n scaled_xn scaled_inp dc 0 ac 0
iscaled_probe_n 0 scaled_inp dc 0 ac 0
vscaled_probe_cm scaled_cmfb scaled_cmfb_gate dc 0 ac 0
iscaled_probe_cm 0 scaled_cmfb_gate dc 0 ac 0

* holds on every node that a switch leaves floating or that only feedback defines
xfull_hold_outp full_outp full_outp_level hold_on hold
xfull_hold_outn full_outn full_outn_level hold_on hold
xfull_hold_xp full_xp full_xp_level hold_on hold
xfull_hold_xn full_xn full_xn_level hold_on hold
xfull_hold_cmfb full_cmfb full_cmfb_level hold_on hold
xfull_hold_loadp full_loadp full_loadp_level hold_on hold
xfull_hold_loadn full_loadn full_loadn_level hold_on hold
vfull_hold_outp full_outp_level 0 0
vfull_hold_outn full_outn_level 0 0
vfull_hold_xp full_xp_level 0 0
vfull_hold_xn full_xn_level 0 0
vfull_hold_cmfb full_cmfb_level 0 0
vfull_hold_loadp full_loadp_level 0 0
vfull_hold_loadn full_loadn_level 0 0
xscaled_hold_outp scaled_outp scaled_outp_level hold_on hold
xscaled_hold_outn scaled_outn scaled_outn_level hold_on hold
xscaled_hold_xp scaled_xp scaled_xp_level hold_on hold
xscaled_hold_xn scaled_xn scaled_xn_level hold_on hold
xscaled_hold_cmfb scaled_cmfb scaled_cmfb_level hold_on hold
xscaled_hold_loadp scaled_loadp scaled_loadp_level hold_on hold
xscaled_hold_loadn scaled_loadn scaled_loadn_level hold_on hold
vscaled_hold_outp scaled_outp_level 0 0
vscaled_hold_outn scaled_outn_level 0 0
vscaled_hold_xp scaled_xp_level 0 0
vscaled_hold_xn scaled_xn_level 0 0
vscaled_hold_cmfb scaled_cmfb_level 0 0
vscaled_hold_loadp scaled_loadp_level 0 0
vscaled_hold_loadn scaled_loadn_level 0 0

.control
* preset, then eight clock cycles, ending inside the eighth amplifying phase
* a failed analysis leaves the previous plot current, so every analysis starts
* from an empty plot and the run stops when no new plot replaced it
save vdda_src full_outp full_outn full_xp full_xn full_inp full_inn full_cmfb full_cmfb_gate full_loadp full_loadn
+ scaled_outp scaled_outn scaled_xp scaled_xn scaled_inp scaled_inn scaled_cmfb scaled_cmfb_gate scaled_loadp scaled_loadn
+ vfull_probe_p#branch vfull_probe_cm#branch vscaled_probe_p#branch vscaled_probe_cm#branch
setplot new
set before = $curplot
tran 0.1n 1.1u
strcmp unchanged $curplot $before
if $unchanged = 0
  echo "loop: the transient failed, no new plot"
  quit 1
end
linearize
set sampled = $curplot
set wr_singlescale
set wr_vecnames

* states at the end of auto-zero (1046 ns, pse still high) and of amplification (1096 ns)
* linearize leaves a point every 0.1 ns, so the index is the time in tenths of a nanosecond
let vdd_level = vdda_src[0]
foreach ota full scaled
  foreach node outp outn xp xn cmfb loadp loadn
    let {$ota}_{$node}_autozero = v({$ota}_{$node})[10460]
    let {$ota}_{$node}_amplify = v({$ota}_{$node})[10960]
  end
end
let ph1_autozero = vdd_level
let ph2_autozero = 0
let ph1_amplify = 0
let ph2_amplify = vdd_level

foreach phase autozero amplify
  setplot $sampled
  let level = ph1_{$phase}
  let level_b = vdd_level - level
  alter vph1 dc = $&level
  alter vph1e dc = $&level
  alter vph1_b dc = $&level_b
  alter vph1e_b dc = $&level_b
  let level = ph2_{$phase}
  let level_b = vdd_level - level
  alter vph2 dc = $&level
  alter vph2e dc = $&level
  alter vph2_b dc = $&level_b
  alter vph2e_b dc = $&level_b
  foreach ota full scaled
    foreach node outp outn xp xn cmfb loadp loadn
      let level = {$ota}_{$node}_{$phase}
      alter v{$ota}_hold_{$node} dc = $&level
    end
  end
  alter vhold dc = 1

  * operating point: outputs and core devices, checked by loop.py
  * each value is dropped after use, so a device that cannot be read leaves a line without a value
  setplot new
  set before = $curplot
  op
  strcmp unchanged $curplot $before
  if $unchanged = 0
    echo "loop: an operating point failed, no new plot"
    quit 1
  end
  foreach ota full scaled
    set record = op_{$ota}_{$phase}.txt
    let value = v({$ota}_outp)
    echo outp $&value > $record
    let value = v({$ota}_outn)
    echo outn $&value >> $record
    unlet value
    foreach device xm1 xm2
      let vds = @m.x{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
      let vdsat = @m.x{$ota}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      echo {$device}_vds $&vds >> $record
      echo {$device}_vdsat $&vdsat >> $record
      unlet vds vdsat
    end
    foreach device xm3 xm4 xm11
      let vds = @m.x{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds]
      let vdsat = @m.x{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
      echo {$device}_vds $&vds >> $record
      echo {$device}_vdsat $&vdsat >> $record
      unlet vds vdsat
    end
    foreach device xm5 xm6 xm7 xm8 xm9 xm10
      let vds = @m.x{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds]
      let vdsat = @m.x{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
      echo {$device}_vds $&vds >> $record
      echo {$device}_vdsat $&vdsat >> $record
      unlet vds vdsat
    end
  end

  * output noise of each OTA in its amplifying MDAC, for the model's noise estimate
  * The holds are ac opens, so the whole output noise folds into the next stage's sample.
  strcmp not_amplify $phase amplify
  if $not_amplify = 0
    foreach ota full scaled
      setplot new
      set before = $curplot
      save onoise_spectrum onoise_total
      noise v({$ota}_outp, {$ota}_outn) v{$ota}_probe_p dec 20 1e3 1e11
      strcmp unchanged $curplot $before
      if $unchanged = 0
        echo "loop: a noise analysis failed, no new plot"
        quit 1
      end
      let total = onoise_total
      echo "onoise_total $&total" > noise_{$ota}.txt
    end
  end

  * differential loop: voltage, then current injection
  foreach ota full scaled
    alter v{$ota}_probe_p acmag = 1
    alter v{$ota}_probe_n acmag = 1
    alter v{$ota}_probe_n acphase = 180
    setplot new
    set before = $curplot
    ac dec 40 1e4 1e10
    strcmp unchanged $curplot $before
    if $unchanged = 0
      echo "loop: an ac analysis failed, no new plot"
      quit 1
    end
    set voltage_plot = $curplot
    let forward = v({$ota}_inn)
    let returned = v({$ota}_xp)
    alter v{$ota}_probe_p acmag = 0
    alter v{$ota}_probe_n acmag = 0
    alter i{$ota}_probe_p acmag = 1
    alter i{$ota}_probe_n acmag = 1
    alter i{$ota}_probe_n acphase = 180
    setplot new
    set before = $curplot
    ac dec 40 1e4 1e10
    strcmp unchanged $curplot $before
    if $unchanged = 0
      echo "loop: an ac analysis failed, no new plot"
      quit 1
    end
    let current = i(v{$ota}_probe_p)
    alter i{$ota}_probe_p acmag = 0
    alter i{$ota}_probe_n acmag = 0
    let gain_v = -{$voltage_plot}.returned / {$voltage_plot}.forward
    let gain_i = -current / (1 + current)
    let loop_gain = (gain_v * gain_i - 1) / (gain_v + gain_i + 2)
    let loop_real = real(loop_gain)
    let loop_imag = imag(loop_gain)
    wrdata dm_{$ota}_{$phase}.txt loop_real loop_imag
  end

  * common-mode loop, broken between cmfb and the load gates
  foreach ota full scaled
    alter v{$ota}_probe_cm acmag = 1
    setplot new
    set before = $curplot
    ac dec 40 1e4 1e10
    strcmp unchanged $curplot $before
    if $unchanged = 0
      echo "loop: an ac analysis failed, no new plot"
      quit 1
    end
    set voltage_plot = $curplot
    let forward = v({$ota}_cmfb_gate)
    let returned = v({$ota}_cmfb)
    alter v{$ota}_probe_cm acmag = 0
    alter i{$ota}_probe_cm acmag = 1
    setplot new
    set before = $curplot
    ac dec 40 1e4 1e10
    strcmp unchanged $curplot $before
    if $unchanged = 0
      echo "loop: an ac analysis failed, no new plot"
      quit 1
    end
    let current = i(v{$ota}_probe_cm)
    alter i{$ota}_probe_cm acmag = 0
    let gain_v = -{$voltage_plot}.returned / {$voltage_plot}.forward
    let gain_i = -current / (1 + current)
    let loop_gain = (gain_v * gain_i - 1) / (gain_v + gain_i + 2)
    let loop_real = real(loop_gain)
    let loop_imag = imag(loop_gain)
    wrdata cm_{$ota}_{$phase}.txt loop_real loop_imag
  end
  alter vhold dc = 0
end
.endc
.end
