odile-stage ramp: 32 levels 8 LSB apart, then 8 levels 1 LSB apart, on the whole macro
.include $ROOT/trim/codes.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/logic_cosim.spice

* enable at 50 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 50

* one level per sample, changed at each CLK rising edge from 501.5 ns
* codes 4, 12, ... 252, then 120 to 127 so that stage 6 and the flash see every sub-range
vsrcp srcp 0 pwl(
+ 0 0.9
+ 501.5n 0.900000 502.5n 0.658789
+ 601.5n 0.658789 602.5n 0.674414
+ 701.5n 0.674414 702.5n 0.690039
+ 801.5n 0.690039 802.5n 0.705664
+ 901.5n 0.705664 902.5n 0.721289
+ 1001.5n 0.721289 1002.5n 0.736914
+ 1101.5n 0.736914 1102.5n 0.752539
+ 1201.5n 0.752539 1202.5n 0.768164
+ 1301.5n 0.768164 1302.5n 0.783789
+ 1401.5n 0.783789 1402.5n 0.799414
+ 1501.5n 0.799414 1502.5n 0.815039
+ 1601.5n 0.815039 1602.5n 0.830664
+ 1701.5n 0.830664 1702.5n 0.846289
+ 1801.5n 0.846289 1802.5n 0.861914
+ 1901.5n 0.861914 1902.5n 0.877539
+ 2001.5n 0.877539 2002.5n 0.893164
+ 2101.5n 0.893164 2102.5n 0.908789
+ 2201.5n 0.908789 2202.5n 0.924414
+ 2301.5n 0.924414 2302.5n 0.940039
+ 2401.5n 0.940039 2402.5n 0.955664
+ 2501.5n 0.955664 2502.5n 0.971289
+ 2601.5n 0.971289 2602.5n 0.986914
+ 2701.5n 0.986914 2702.5n 1.002539
+ 2801.5n 1.002539 2802.5n 1.018164
+ 2901.5n 1.018164 2902.5n 1.033789
+ 3001.5n 1.033789 3002.5n 1.049414
+ 3101.5n 1.049414 3102.5n 1.065039
+ 3201.5n 1.065039 3202.5n 1.080664
+ 3301.5n 1.080664 3302.5n 1.096289
+ 3401.5n 1.096289 3402.5n 1.111914
+ 3501.5n 1.111914 3502.5n 1.127539
+ 3601.5n 1.127539 3602.5n 1.143164
+ 3701.5n 1.143164 3702.5n 0.885352
+ 3801.5n 0.885352 3802.5n 0.887305
+ 3901.5n 0.887305 3902.5n 0.889258
+ 4001.5n 0.889258 4002.5n 0.891211
+ 4101.5n 0.891211 4102.5n 0.893164
+ 4201.5n 0.893164 4202.5n 0.895117
+ 4301.5n 0.895117 4302.5n 0.897070
+ 4401.5n 0.897070 4402.5n 0.899023
+ )
vsrcn srcn 0 pwl(
+ 0 0.9
+ 501.5n 0.900000 502.5n 1.141211
+ 601.5n 1.141211 602.5n 1.125586
+ 701.5n 1.125586 702.5n 1.109961
+ 801.5n 1.109961 802.5n 1.094336
+ 901.5n 1.094336 902.5n 1.078711
+ 1001.5n 1.078711 1002.5n 1.063086
+ 1101.5n 1.063086 1102.5n 1.047461
+ 1201.5n 1.047461 1202.5n 1.031836
+ 1301.5n 1.031836 1302.5n 1.016211
+ 1401.5n 1.016211 1402.5n 1.000586
+ 1501.5n 1.000586 1502.5n 0.984961
+ 1601.5n 0.984961 1602.5n 0.969336
+ 1701.5n 0.969336 1702.5n 0.953711
+ 1801.5n 0.953711 1802.5n 0.938086
+ 1901.5n 0.938086 1902.5n 0.922461
+ 2001.5n 0.922461 2002.5n 0.906836
+ 2101.5n 0.906836 2102.5n 0.891211
+ 2201.5n 0.891211 2202.5n 0.875586
+ 2301.5n 0.875586 2302.5n 0.859961
+ 2401.5n 0.859961 2402.5n 0.844336
+ 2501.5n 0.844336 2502.5n 0.828711
+ 2601.5n 0.828711 2602.5n 0.813086
+ 2701.5n 0.813086 2702.5n 0.797461
+ 2801.5n 0.797461 2802.5n 0.781836
+ 2901.5n 0.781836 2902.5n 0.766211
+ 3001.5n 0.766211 3002.5n 0.750586
+ 3101.5n 0.750586 3102.5n 0.734961
+ 3201.5n 0.734961 3202.5n 0.719336
+ 3301.5n 0.719336 3302.5n 0.703711
+ 3401.5n 0.703711 3402.5n 0.688086
+ 3501.5n 0.688086 3502.5n 0.672461
+ 3601.5n 0.672461 3602.5n 0.656836
+ 3701.5n 0.656836 3702.5n 0.914648
+ 3801.5n 0.914648 3802.5n 0.912695
+ 3901.5n 0.912695 3902.5n 0.910742
+ 4001.5n 0.910742 4002.5n 0.908789
+ 4101.5n 0.908789 4102.5n 0.906836
+ 4201.5n 0.906836 4202.5n 0.904883
+ 4301.5n 0.904883 4302.5n 0.902930
+ 4401.5n 0.902930 4402.5n 0.900977
+ )
rinp srcp inp 50
rinn srcn inn 50

xdut inp inn vrefp vrefn vcm ibias clk en trim0 trim1 trim2
+ d0 d1 d2 d3 d4 d5 d6 d7 dvalid vdda vddd vssa vssd adc_top
* output loads
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f
cd7 d7 0 20f
cdvalid dvalid 0 20f

.control
save clk en dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn xdut.ph1e
tran 0.5n 5u

let ph1e = v(xdut.ph1e)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk ph1e dvalid d0 d1 d2 d3 d4 d5 d6 d7 srcp srcn en
.endc
.end
