odile-stage bias: settling of every bias line after EN, into the six OTAs of the macro
.include $ROOT/trim/codes.spice

.option klu

.param trim0_level = {vdd * (trim_code - 2 * floor(trim_code / 2))}
.param trim1_level = {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
.param trim2_level = {vdd * floor(trim_code / 4)}

* supplies and common mode as in the fixture
vvdda vdda_src 0 {vdd}
rvdda vdda_src vdda 0.5
vvssa vssa 0 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* bias current from a kit PMOS mirror at vdd
vvibias ibias_sup 0 {vdd}
iibias pmirror 0 10u
vmibias ibias_mirror ibias 0
xpdiode pmirror pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xpmirror ibias_mirror pmirror ibias_sup ibias_sup sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* trim code through 50 ohm
vtrim0 trim0_src 0 {trim0_level}
rtrim0 trim0_src trim0 50
vtrim1 trim1_src 0 {trim1_level}
rtrim1 trim1_src trim1 50
vtrim2 trim2_src 0 {trim2_level}
rtrim2 trim2_src trim2 50

* EN at 100 ns
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 50

* preset held on and the phases stopped, so the OTA loads sit in their wake state throughout
* the kick of the preset edge on the lines, 100 to 200 ns after EN in the macro, is left to the wake row
vpreset preset_src 0 {vdd}
rpreset preset_src preset 50
vpreset_b preset_b_src 0 0
rpreset_b preset_b_src preset_b 50
vphase phase_src 0 0
rphase phase_src phase 50
vphase_b phase_b_src 0 {vdd}
rphase_b phase_b_src phase_b 50

xbias ibias en trim0 trim1 trim2 vbn vbcn vbcp vbp vcmref vdda vssa bias

* two ota_full and four ota_scaled, inputs on their stage's top plates
xota1 x1n x1p o1p o1n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb1 cmfb1 vdda vssa ota_full
xota2 x2n x2p o2p o2n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb2 cmfb2 vdda vssa ota_full
xota3 x3n x3p o3p o3n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb3 cmfb3 vdda vssa ota_scaled
xota4 x4n x4p o4p o4n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb4 cmfb4 vdda vssa ota_scaled
xota5 x5n x5p o5p o5n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb5 cmfb5 vdda vssa ota_scaled
xota6 x6n x6p o6p o6n vcm vbn vbcn vbcp vbp vcmref phase phase_b phase phase_b preset preset_b cmfb6 cmfb6 vdda vssa ota_scaled
cx1p x1p vssa 800f
cx1n x1n vssa 800f
cx2p x2p vssa 800f
cx2n x2n vssa 800f
cx3p x3p vssa 200f
cx3n x3n vssa 200f
cx4p x4p vssa 200f
cx4n x4n vssa 200f
cx5p x5p vssa 200f
cx5n x5n vssa 200f
cx6p x6p vssa 200f
cx6n x6n vssa 200f

* estimated wire loads as in adc_top and the stages
cwvbn vbn vssa 30f
cwvbcn vbcn vssa 30f
cwvbcp vbcp vssa 30f
cwvbp vbp vssa 30f
cwvcmref vcmref vssa 30f
cwo1p o1p vssa 10f
cwo1n o1n vssa 10f
cwo2p o2p vssa 10f
cwo2n o2n vssa 10f
cwo3p o3p vssa 10f
cwo3n o3n vssa 10f
cwo4p o4p vssa 10f
cwo4n o4n vssa 10f
cwo5p o5p vssa 10f
cwo5n o5n vssa 10f
cwo6p o6p vssa 10f
cwo6n o6n vssa 10f

.control
save vbn vbcn vbcp vbp vcmref
tran 0.5n 1200n

* last exit of each line from 1 % of its final voltage, the final voltage taken once the line has stopped drifting
let settle = 0
let valid = 1
foreach line vbn vbcn vbcp vbp vcmref
  meas tran final_$line avg v($line) from=1100n to=1200n
  meas tran early_$line avg v($line) from=1000n to=1050n
  let band = 0.01 * final_$line
  if abs(early_$line - final_$line) > 0.2 * band
    echo "error: $line still drifts at the end of the run"
    let valid = 0
  else
    let outside_$line = abs(v($line) - final_$line) - band
    meas tran leave_$line when outside_$line=0 cross=last
    let after_en = leave_$line - 100.5n
    let line_ns = after_en * 1e9
    echo "settle_ns_$line = $&line_ns"
    if after_en > settle
      let settle = after_en
    end
  end
end
let settle_ns = settle * 1e9
if valid = 1
  echo "settle_ns = $&settle_ns"
end
.endc
.end
