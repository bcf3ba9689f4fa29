# Design notes

Each entry is a design failure met while building odile-stage, with its cause and its fix.

## Logic and measurements

1. Icarus 13 rejected `'{default: ...}` resets of unpacked arrays in the alignment registers. The registers are packed arrays, reset with `'0`.
2. The reset test counted 90 unknown outputs because rst_n, declared low at time zero, gave no negative edge to the asynchronous-reset flops. The testbench powers up with rst_n high and asserts it at 20 ns. In d_cosim the inputs start at x and go to 0, so the reset edge exists there.
3. The reset test first missed flops without a reset, since the running clock flushed the pipeline during a long reset. The release now comes at the first rising edge after reset, which leaves any flop without a reset unknown.
4. The scratch reference model decoded a stage with h high and l low as D = -1 and showed 11 false mismatches. That state cannot come from a working stage and is decoded as D = 0 by the logic and the reference alike.
5. The tests of the code measurement missed a swapped read edge, because synthetic outputs were stable for the whole cycle. A test now passes the outputs through a wrong code around each rising edge, so only reads at falling edges pass.
6. The tests of the residue measurement missed a wrong decode of h without l. Test inputs now include that state.
7. Stage k decides (k - 1)/2 cycles after the sampling edge, so stage 6 decides 2.5 cycles after it and the flash at the third falling edge. The output register sits on the rising edge 3.5 cycles after the sampling edge, and codes are read at falling edges.
8. The valid bit read preset at the rising edge of the logic's clock whose gated-clock edge also ends the preset. In clkgen preset falls a flop and four gates after gclk, about 0.8 ns, and logic_clk follows gclk by one buffer, about 0.24 ns (the kit's typical Liberty tables), so the logic was right only while its clock came first. In the logic bench, with the stand-in's logic_clk delayed to 1.0 and 3.0 ns, DVALID rose one cycle early in every wake and marked a stale code (failures = 912, `bash bench/logic.sh` on a scratch copy of commit 680f009 with LOGIC_CLOCK_DELAY changed). The logic now holds preset at the falling edge and reads the held value at the rising edge, half a cycle from every edge that moves preset. The same copies give failures = 0 at 0.24, 1.0 and 3.0 ns, and the flow reads 0 violations, 33.734 ns of setup slack and 0.165 ns of hold slack (`signoff sim signoff/adc.toml flow logic`).

## OTAs, CMFB and bias

1. The gain fell short at ff_hot. The input-pair source sits at 0.9 V less Vgs (0.33 V at ff_hot), which leaves 0.32 V for the input pair and the NMOS cascode at the 0.65 V output low. A cascode gate from a long nfet_01v8 diode, which tracks the corners the right way, and a wide cascode help, but the telescopic stage still ends near 63 dB at ff_hot against the 66 dB budget. The residue at ff_hot stays near 1 mV in the designer's MDAC run.
2. A vbcn generator from a stacked low-Vt diode tracked the corners the wrong way, so the input drain fell where the input source rose. A single long nfet_01v8 diode (W = 1.26, L = 4.6) replaced it.
3. Cascode biases fed from the trimmed current moved the input-pair drain by 70 mV between codes 1 and 4. vbcp and vbcn now run from IBIAS untrimmed.
4. The bias lines took 330 to 470 ns to settle after EN, through chained mirrors and 4 pF of cascode gate on vbcn at L = 1. Tails and cascodes moved to L = 0.5, the trim legs work in parallel instead of in a chain, and the heavy lines carry 15 to 20 uA. The bias cell now draws 72.5 uA from VDDA at tt, over its 60 uA budget line.
5. The tail current came out 10 % high, because the 1 um wide replica diode did not match 10 um tail fingers. The tails are drawn in 1 um fingers like the replica.
6. The output common mode ran 25 to 40 mV low after the preset, from the charge injection of the CMFB switches into 25 fF refresh capacitors and from amplifier current through the preset switches. The CMFB switches shrank to 0.42 um, the capacitors doubled and the output preset switches grew to 4 um.
7. vbcp took 253 ns to reach 1 % at ss_cold, because its band is only about 1.3 mV and the cmfb nodes couple into it as they settle. A 20 uA diode brings it to 247 ns, which is marginal against the 0.25 us line.
8. The auto-zero phase margin of ota_scaled was 59.7 deg at ss_cold. Narrower input pairs (W = 32 and 12) raised it to 63.4 deg without loss of gain.
9. The CM loop closed inside the OTA leaf, so no probe outside the cell could break it. The CMFB network output (cmfb) and the gates of the CMFB-driven loads (cmfb_gate) are now separate ports, joined in the stage netlists, and the loop bench breaks the loop there.
10. The loop bench gave no figure at the crossing of ff, 1.89 V and -40 C, because the input pairs of both OTAs fell short of its saturation line (vdsat plus 50 mV) in both phases. At the end of auto-zero ota_full's pair had 0.127 V across it against a vdsat of 0.087 V, and ota_scaled's 0.136 V against 0.090 V. The pair's drain sits at vbcn less the cascode Vgs and its source at the input common mode less the pair's own Vgs. The two Vgs move alike with temperature, but vbcn comes from a long diode deep in strong inversion, whose overdrive grows with temperature. vbcn rose from 1.132 V at ff_cold_high to 1.244 V at ff_hot_low, and the drain sat at 0.383 V at the crossing against 0.546 V at ff_hot (`signoff sim signoff/crossings.toml loop --corner ff_cold_high`, commit 7466291). A 6 kohm xhigh_po resistor under the diode, whose resistance falls by about a quarter from -40 to 85 C, cleared both pairs (commit dbbbb66) but brought a power-down state of milliamperes, which note 11 traces to the resistor's model. The diode is now W 6 in two fingers at L 4.6, with less overdrive, on a high_po resistor of W 0.35 and L 7.5 (about 7 kohm), whose model is a plain resistor. In an operating point of the bias cell alone, vbcn goes from 1.134 V at ff_cold_high to 1.256 V at ff_hot without the resistor, and from 1.178 to 1.206 V with it. At ff_cold_high the input pairs now clear the saturation line by 24 mV (ota_full, both phases) and the margins read 76.67 and 91.21 deg (`signoff sim signoff/crossings.toml loop --corner ff_cold_high --samples 0`). The resistor makes vbcn follow the resistor corner, so at ff with high passives vbcn rises from 1.256 to 1.285 V and the residue there from 1.556 to 1.722 mV, while at ss 1.71 V 85 C it falls from 1.857 to 1.819 mV and at ff_hot from 1.762 to 1.738 mV (`signoff sim signoff/crossings.toml residue` and `signoff sim signoff/adc.toml residue`, `--samples 0`). The bias lines settle in 211 ns at ss_cold.
11. The power-down state of note 10 came from the kit's xhigh_po model, not from the circuit. The model's body resistance is rbody (1 - bp2 + bp2 sqrt(1 + (bq2 Efac |V|)^2)) with bp2 = -0.1228, which turns negative above about 22 V across the body at L 0.9, so a solution far outside the model's range acts as a source. The power-down deck needs true gmin stepping for its operating point, and with the bias cell of dbbbb66 that operating point put vbcn_r, the node between the diode and the resistor, at 95.6 kV (plain ngspice `op` of the powerdown deck at tt and 85 C, bias nodes printed); the transient then read 2.384 mA out of the bias cell's vdda pin. A power-down clamp on vbcn_r did not remove it, because the residue deck at ff_hot then settled at 45.1 kV and its transient stopped at 2.5 ns with too small a time step. The xhigh_po resistor is not used anywhere, and the vbcn leg uses high_po instead (note 10), with which power-down reads 0.446 uA at tt and 1.712 uA at ff_hot (`signoff sim signoff/adc.toml powerdown --samples 0`).
12. Moving the decode row (layout note 5) raised the residue error at tt from 1.209 to 1.271 mV, and its fitted gain error from -0.228 to -0.254 %, while the new vbcn leg of note 10 alone left it at 1.207 mV (`signoff sim signoff/adc.toml residue --corner tt,ff_hot --samples 0` on commit 336d1d3, on it with the new bias cell, and on the branch with the old one). Stage one's output common mode during amplification rose from 913 to 930 mV with the move. The clock tracks now pass closer to the plates of the CMFB refresh capacitors (ps_b to ota_bp 0.89 to 2.69 fF, ps_b to ota_an 1.18 to 2.32 fF), and the charge that the clock edges leave on those plates sets the voltage that the refresh capacitors carry to the main ones. Plain ngspice reruns of the tt residue deck with single groups of the old coupling capacitors put back into the new extracted netlist showed it: the couplings of the four refresh plates brought the common mode back to 909 mV and the gain error to -0.236 %, and those of the clocks to 913 mV and -0.234 %, while those of cmfb, the outputs, vcmref or the top plates left 930 to 934 mV and -0.25 %. The gain error grows steeply with the common mode: 20 mV added between vcmref and stage one in the same deck gave 1.143 mV at 899 mV of common mode and 1.650 mV at 945 mV (gain error -0.229 and -0.293 %). The ten mismatch samples of the CI run of f248e5a spread in common mode from 894 to 959 mV, and its worst sample (1.643 mV) sat at 947 mV. The refresh capacitors grew from 5 x 5 to 7 x 7 um, the size of the main ones, so the same clock charge moves the stored voltage half as much and a wrong state halves each cycle. With the layout redrawn the residue reads 1.238 and 1.830 mV at tt and ff_hot (common mode 922 mV at tt), against 1.276 and 1.853 mV before, and the loop gives 76.69, 65.35 and 77.01 deg at tt, ss_cold and ff_hot (`signoff sim signoff/adc.toml residue --corner tt,ff_hot --samples 0`, and `loop --corner tt,ss_cold,ff_hot`); DRC and LVS are clean, and stage_full keeps its 40,311 um2, because the larger capacitors fit the ends of the CMFB row. The worst mismatch sample of that CI run falls from 1.643 to 1.547 mV in the same deck with the larger refresh capacitors. The spread of the common mode over mismatch and the steep loss of gain above 0.9 V of common mode remain; which devices carry the spread is not traced yet.
13. The residue of the drawn stage_full with both end inputs at full scale (±0.50 V) read 2.061, 1.922 and 2.105 mV at ss, tt and ff, 1.71 V and 85 C, against 2 mV (`signoff sim signoff/hot_low.toml residue --corner CORNER --samples 0` on commit 6a782c9). The worst input was -0.50 V with D = -1, and the error grew with the output swing (-0.31 to -0.36 % of fitted gain error, offset 0.34 mV). A plain ngspice dc sweep of ota_full with the bias cell at code 1 and an ideal common-mode servo at 0.90 V, at ss, 1.71 V and 85 C, showed both cascodes at the edge of saturation at 0.5 V of differential output: the PMOS cascode on the 1.15 V output had 185 mV of vds against a vdsat of 180 mV (gds 92 uS), while its load kept 245 mV above its vdsat, and the NMOS cascode on the 0.65 V output had 99 mV against 104 mV (gds 259 uS), with 161 mV to spare in the input pair below it. At tt, 1.80 V and 27 C the same PMOS cascode kept 145 mV. vbcp is a diode drop below VDDA (0.194 V at ss, 1.71 V, 85 C), so it follows the supply down while the full-scale output stays at 1.15 V, and the diode's drop grows with temperature. vbcp's diode is now W = 9 um in place of 6 um, which raises vbcp by about 0.1 V at every corner. The same sweep, rerun with the new bias cell at seven combinations of process, supply and temperature (ss, tt and ff at 1.71 V and 85 C, ss at 1.71 V and -40 C, ff at 1.89 V and 85 C and at 1.89 V and -40 C, tt at 1.80 V and 27 C), gives the PMOS cascode on the high output 81 to 371 mV above its vdsat and the loads at least 108 mV. The residue then read 1.983, 1.829 and 1.982 mV at ss, tt and ff, 1.71 V and 85 C, with the testbench's kit cells from the kit's SPICE netlists (`signoff run signoff/hot_low.toml` on commit 6a34ed9, kind models), and 2.177, 1.960 and 2.087 mV with them extracted (the same configuration of kind analog). The bias lines settle in 228.3, 247.6 and 215.5 ns at tt, ss_cold and ff_hot, with vbcp at 201.4 ns at ss_cold against 247.5 ns before, and the loop margins are 67.94 deg DM at ss_cold and 91.31 deg CM at ff_hot (`signoff sim signoff/adc.toml bias` and `loop --corner tt,ss_cold,ff_hot --samples 0` on the same tree). Four other bias changes, each with the wider vbcp diode, were run at ss and ff, 1.71 V and 85 C, and not kept: vbcn 30 mV higher (vbcn resistor L = 8.5 um) read 2.180 and 1.936 mV, vbcn 40 mV lower (vbcn diode W = 12 um, L = 8 um) 1.922 and 2.254 mV, a vbcn diode of W = 4 um on a resistor of L = 4 um 2.003 and 1.934 mV, and a vbcp diode of W = 10.5 um 1.987 and 1.975 mV. The slow process wants a lower vbcn and the fast one a higher, because the vbcn resistor (res_high_po) sits at its high corner with ss and at its low corner with ff, and moves vbcn by +35 and -40 mV against nominal resistors at 85 C and 1.71 V (plain ngspice operating points of the bias cell). A smaller resistor share takes out part of that spread, but the diode that replaces it rises faster with temperature, so no size tried moved vbcn the right way at both processes. Two parts of the remaining error at the -0.50 V input are not from the cascodes' bias: it still settles with a time constant of about 6 ns in the last 10 ns of amplification, and it rose by 0.25 to 0.43 mV in the last 2 ns before ph2e fell, as every input did. That rise came from the testbench (whole converter note 15). With it removed the residue reads 1.760, 1.619 and 1.784 mV at ss, tt and ff, 1.71 V and 85 C (`signoff run signoff/hot_low.toml` on commit 8687967), against 1.868 and 1.905 mV at ss and ff with the former vbcp diode (`signoff sim signoff/hot_low.toml residue --corner CORNER --samples 0` on the same tree with bias.sch of 6a782c9).

## Comparator, switches and clocks

1. Switch resistance checked at 0.65, 0.9 and 1.15 V missed the worst case near 0.95 V, where both devices are weak at ss_cold. The switches are checked in 50 mV steps and the sw_sample PMOS grew to 60 um (270 ohm worst case).
2. pfet_01v8_lvt has no model bin at L = 0.15 um. Every low-Vt PMOS uses L = 0.35 um, the kit minimum for that device.
3. Comparator thresholds at default tolerances were ruled by numerical error, with a false 9 mV hysteresis. Threshold benches use reltol 1e-5, vntol 1e-8 and a bounded step.
4. A NAND SR latch on the latch outputs loaded them differently with each held state. Small inverters buffer both outputs and a NOR latch holds the decision.
5. With the reference pair on a shared tail the VREFP/VREFN threshold was 141 mV instead of 250 mV, and with one tail for all four devices 272 mV instead of 125 mV. Each input device has its own long tail, the reference tails at 0.6 of the signal tails, which gives +120, -126 and +255 mV at tt.
6. Thresholds moved by tens of millivolts with the clock period, because the tail nodes float during reset. The threshold benches use the stage timing.
7. Mismatch runs seeded in the control section all drew the same sample, because parameters are evaluated before it runs. The seed is set with `pre_set rndseed` before the circuit loads.
8. inv_16 alone gave 1.4 ns rising edges and 0.42 ns true-to-complement skew at ss_cold. clkinv_16 in parallel gives 0.6 ns edges and skew under 0.13 ns.
9. The faster drivers cut the non-overlap to 1.77 ns at ff_hot. A fourth dlygate4sd3 in each wait chain gave 1.8 to 2.4 ns over the corners. That cell has since been removed (note 10 and whole-converter note 3).
10. dlygate4sd3 had to go, and the cells that pass the parameter check spread more over the corners. Chains of four cells into 3 fF gave 0.29 to 0.54 ns per clkdlybuf4s50_1 (a ratio of 1.82), while dlygate4sd1, dlygate4sd2 and clkdlybuf4s15 to s25 gave ratios of 1.8 to 2.0 at a third to half the delay. Each lead chain is now two clkdlybuf4s50_1 and each wait chain four clkdlybuf4s50_1 and one clkdlybuf4s15_1, and the first stage of each complement driver grew (inv_2, nand2_2) to cut the complement's lag. The clkgen bench gives a non-overlap of 1.63 to 4.66 ns and an early-to-late gap of at least 0.73 ns at the three corners, and 1.555 ns and 0.698 ns at ff, 1.89 V and -40 C, the thinnest crossing.
11. The comparator decision at 10 mV overdrive, strobe to the reference-switch gates through the decode, took 1.557 ns at ss_cold against the 1.5 ns floor of the non-overlap window. The latch outputs switched 0.72 to 0.90 ns after the strobe, and each select line then passed two gates (a NAND or NOR, then inv_2), which added up to 0.7 ns. Standard-Vt output buffers in the comparator gave 1.505 ns and were not kept, because they raise the power-down current (whole-converter note 4). The decode now gives each select line and each complement a gate of its own on both latch outputs, for example selp = NOR(pa_b, h_b) and selp_b = NAND(pa, h), so the decision passes one gate and pa low still opens every reference switch. With _1 cells the slowest line was sel0 from nor3_1, and the row read 1.436 ns at ss_cold (the bench's ss_cold deck with _1 cells, run in plain ngspice), which left 0.06 ns of margin. With _2 cells the row reads 1.177, 0.977 and 0.833 ns at ss_cold, tt and ff_hot, against 1.557, 1.228 and 1.066 ns with the old decode, and the decision at 1 mV takes 1.323, 1.046 and 0.882 ns (`signoff sim signoff/adc.toml comparator --corner ss_cold,tt,ff_hot --samples 0`). The thresholds did not move. The wider decode row adds 218 um2 (0.5 %) to stage_full. Its load on pa and pa_b moves the clkgen figures by at most 0.03 ns, to a non-overlap of 1.648 to 4.690 ns and a gap of at least 0.749 ns (`signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot --samples 0`). The offset sigma over ten samples at tt stays at 7.52 and 6.92 mV (`--corner tt --samples 10`), and the power-down current at ff_hot at 1.712 uA (`signoff sim signoff/adc.toml powerdown --corner ff_hot --samples 0`). The residue of the extracted stage_full reads 1.926 mV at ff_hot and 1.360 mV at tt, against 1.931 and 1.331 mV with the old decode (`signoff sim signoff/adc.toml residue --corner ff_hot --samples 0`, and the same at tt). The rise at tt is on the input at -490 mV alone and is already 0.025 mV at 40 ns into the amplification. In that run the reference switches close 0.26 to 0.73 ns after ph2 instead of 1.29 to 1.76 ns. The cause of the rise is not isolated yet. The third attempt moved the decode row from the foot of stage_full to the row under the reference switches, with the comparators directly below it (layout note 5). The select lines fell from 42 to 58 fF to 20 to 29 fF, and the latch outputs stayed at 22 to 30 fF (the extracted netlists of the comparator runs). On the drawn stage_full (note 14) the decision at 10 mV now takes 2.140, 2.740 and 1.829 ns at tt, ss_cold and ff_hot, against 2.490, 3.565 and 2.045 ns with the decode at the foot (`signoff sim signoff/adc.toml comparator --corner tt,ss_cold,ff_hot --samples 0`), and 2.740 ns at ss with low passives, as at ss_cold (`signoff sim signoff/crossings.toml comparator --corner ss_passives_low --samples 0`). The row stays open, because most of the time is spent in the comparators. At ss_cold and 10 mV the first latch output switches 1.56 to 1.78 ns after the strobe, its complement 0.40 to 0.47 ns later (up to 2.255 ns, against 2.555 ns before the move), and the last select line 0.36 to 0.51 ns after the complement (0.46 to 1.01 ns before the move). Even a decode of no delay would leave 0.75 ns too much. The latch outputs and the comparators' inner nodes carry 6 to 30 fF of wiring each, because both comparators are spread along two rows of the channel router. A compact drawing of the comparators, and perhaps a stronger latch, must come next. Neither was tried here.
12. The comparator thresholds move 20 to 23 mV with the corner without mismatch (the low threshold sits at -105 mV at ss_cold and -148 mV at ff, 1.71 V, 85 C), inside the 125 mV of redundancy. After a 250 mV step the next decision at ff, 1.71 V, 85 C flipped 12 mV or more below the steady threshold, because the tail nodes float during reset and remember the step. The comparator bench leads each ramp with two strobes 5 mV apart (note 17).
13. The bias lines settle in 205 to 234 ns over the corners and crossings with the preset held from the start. A preset edge 100 to 200 ns after EN kicks them and stretches tt settling to 238 to 316 ns, which the wake row covers.
14. The comparator bench copied stage one's comparators and decode and loaded the latch outputs and select lines with capacitors typed in from one extraction, which left out the comparators' inner wiring (4 to 26 fF) and would go stale with any layout change. It now instantiates stage_full, which signoff replaces with the extracted netlist, with the OTA bias lines off and the preset held, so that the top plates, outputs and CMFB nodes sit at vcm. Because ps_b strobes the comparators and also drives the PMOS of the sample switches, pa must stay low while ps_b is low. In the overdrive steps pa rises with the strobe, and the decision is read at the last crossing of each select line within the window. The latch outputs hold the last decision through reset, so the lines that follow it move once at the pa edge (0.35 to 0.8 ns after the strobe at tt) and again when the latch flips, while the others move only with the latch. At every measured strobe both lines of each pair crossed after the first latch output, and the deck reports an error otherwise. Through the bench's former 50 ohm the charge of the reference switches closing at the pa edge moved vcm by 6 mV and vrefp by 9 mV 0.6 to 0.8 ns after the strobe, inside the decision, so the references now come straight from their sources and the threshold ramps keep pa low, as in operation. With the decode at the foot (layout of commit 336d1d3) the decision at 10 mV took 2.490, 3.565 and 2.045 ns at tt, ss_cold and ff_hot, and the later latch output alone 1.922, 2.555 and 1.652 ns (`signoff sim signoff/adc.toml comparator --corner tt,ss_cold,ff_hot --samples 0`), against 1.545, 2.163 and 1.263 ns for the whole decision with the typed capacitors. The clkgen bench likewise replaced its copies by two stage_full and four stage_scaled instances (the schematic that the whole-macro decks include), with inputs and outputs at vcm and the OTA bias lines off. Its rows stay met, with a non-overlap of 2.115 to 3.523, 3.019 to 4.795 and 1.659 to 2.871 ns and a gap of 0.933, 1.193 and 0.760 ns at tt, ss_cold and ff_hot (`signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot --samples 0`), against 2.132 to 3.555, 3.013 to 4.829 and 1.694 to 2.928 ns and 0.925, 1.193 and 0.764 ns before. Each comparator run now takes about 10 CPU minutes instead of 2.
15. On the drawn stage_full the high comparator's threshold sits 42 to 45 mV below +125 mV at the three corners (-44.6 mV at tt), where the schematic comparators gave a few millivolts. The extraction couples ps_b 2.13 fF to that comparator's integration node pn and 0.90 fF to pp. The same deck at tt with the pn coupling set to 0.90 fF in the extracted netlist moved the threshold from between 80 and 84 mV to between 120 and 124 mV (plain ngspice, 4 mV steps), so the ps_b edge on unequal wiring is the cause. After the move of the decode (note 11) the couplings are 2.58 and 0.68 fF, and the offsets of the high and low comparators are -35.6 and +24.9 mV at tt, -37.4 and +31.4 mV at ss_cold and -31.1 and +24.1 mV at ff_hot. The move thus took the largest offset from 44.6 to 37.4 mV but the low comparator's from -8.6, +5.1 and -16.9 mV to the values above, whose cause in the wiring is not isolated. Both stay inside the 125 mV of redundancy but take up to 30 % of it. The offset rows take the sigma over mismatch samples and do not see a systematic offset. The fix is the compact, symmetric comparator drawing of note 11, which is not done yet. Over the ten mismatch samples at tt the offsets of the moved layout spread with a standard deviation of 8.65 mV (high) and 10.01 mV (low) about means of -36.6 and +23.7 mV, against sigmas of 7.53 and 6.93 mV with the schematic comparators (`signoff sim signoff/adc.toml comparator --corner tt --samples 10`).
16. The drawn comparators also remember earlier decisions. With the thresholds from the ramps, the low comparator at tt read an input 1 mV above its threshold as low right after a high decision, and the decision 1 mV below it then did not flip. Sequences with two strobes at each 1 mV level failed in the same way on both comparators (plain ngspice of the tt deck). The deck leaves t_decide1 out when a measured decision does not flip, so the 1 mV row reads no value at tt, ss_cold and ff_hot (the runs of note 11) until the comparators are redrawn. Its cause is not isolated yet.
17. The first decision after a jump of 190 mV, or after the operating point, is off by more than a millivolt, and the later ones are not. On the drawn stage_full at tt the high comparator read an input 1 mV below its flip level (89.5 mV) as high on the first strobe after a jump up from -99 mV, then read 0.75, 0.5 and 0.25 mV below it as low and flipped at 89.5 mV, as it did after a lead-in of 5 mV steps. After a jump down of 190 mV the low comparator flipped at its usual -100.0 mV (plain ngspice of the tt deck, 61 strobes). The threshold search therefore no longer needs two long passes with ten lead-in strobes each. The comparator bench reads each threshold with three rising ramps of 10, 1 and 0.25 mV per strobe (82 strobes in all, against 204), leads each ramp with two strobes of 5 mV, and counts a flip of its 0.25 mV ramp only after two strobes of that ramp, on the former 0.25 mV grid, so each threshold is read at the same level and after the same recent history as before. At ff_hot the low comparator's 0.25 mV threshold lay up to 0.25 mV above the bracket of its 1 mV ramp, so the last ramp reaches 1 mV above the level where the 1 mV ramp flipped. The ramps use a 2 ns step ceiling, which gave the same decisions as 0.5 ns with 37 % fewer time points. Thresholds, offset sigmas and decision times equal those of the former bench at tt, ss_cold, ff_hot and over the ten samples at tt, the decision times within 1 ps (`signoff sim signoff/adc.toml comparator --corner tt,ss_cold,ff_hot --samples 0` and `--corner tt --samples 10` on commits 9baf254 and 82d182b). A second draw (`--samples 10 --seed 7`, commit 82d182b) put the offsets at -52.9 to -17.1 mV (high) and +18.9 to +36.4 mV (low), inside the first ramp's spans of -85 to +15 mV and -25 to +75 mV. A threshold outside a ramp stops the bench with an error. Each flip time is now cleared before its measure, because a failed measure keeps its old value, and in the former bench a missing flip in the fine pass would have reused the coarse pass's flip time. The memory's depth was measured at tt only.
18. The clkgen rows hold only on kit cells without junctions. The clkgen bench run with its kit cells extracted from the kit's layout, as stage_full's own residue testbench has them (note 12 of the whole converter), reads a non-overlap of 2.855 to 4.562 ns at tt, 3.924 to 6.189 ns at ss_cold and 2.258 to 3.744 ns at ff_hot, with gaps of 1.163, 1.594 and 0.939 ns and a three-cycle preset at each corner. The run was `signoff sim` of the clkgen deck with the netlists of clkgen and stage_scaled's leaves included, through a scratch configuration of kind analog that lists stage_full alone (commit 5c8f01c). The whole-macro configuration reads 2.103 to 3.538, 3.019 to 4.801 and 1.682 to 2.906 ns for the same bench. The longest non-overlap at ss_cold thus exceeds the 5 ns maximum by 1.19 ns once the cells carry their junctions and wiring, and the whole-macro rows do not see it. The delay chains must get shorter, and the whole-macro runs must simulate clkgen's kit cells extracted, before the clock rows can count as met on the drawn cells. Neither is done yet.

## Layout of stage_full

1. The first extraction read 63.4 mV of residue error at tt. xp and xn ran beside clock and bottom-plate wires, and xn coupled 12.7 fF to ps_b against 0.4 fF on xp, about 50 mV of offset. A mirror-symmetric floorplan with the top plates on their own level in the first channel, crossed by no other net's stub, brought it to 4.7 mV with 0.4 mV of offset and a gain error of -0.84 %.
2. The auto-zero switch joins a top plate to an output, and the coupling of its two diffusion strips lies in parallel with Cf. 2.9 fF cost about 0.67 % of the stage gain. The strips stay on local interconnect and contact 40 % of each finger, which leaves 0.40 fF. The diffusion resistance that this adds is not in a capacitance-only extraction, and signoff's resistance extraction of stage_full stops because it joins vssa to vssd through the substrate. At the kit's 120 ohm per square of n+ diffusion, the uncontacted part of a 6 um finger adds well under 500 ohm at either end. A residue run at ff_hot with 500 ohm in series with both ends of every auto-zero finger, added to the extracted netlist of commit 7466291, read 1.906 mV against 1.931 mV without them (offset 0.373 against 0.377 mV, gain error -0.331 against -0.332 %), so the strips cost no residue.
3. Moving the CMFB capacitors next to the CMFB switches cut the output wiring from 200 to 100 fF (4.67 to 3.76 mV), and 1.5 um of spacing around the stage inputs and outputs brought ff_hot from 2.06 to 1.98 mV.
4. The comparator bench loads each latch output and select line with 3 fF, while the extraction of stage_full gives 22 to 27 fF on h, h_b, l and l_b, 42 to 62 fF on the select lines and 4 to 26 fF on the inner nodes of each comparator. The comparator deck with every extracted net capacitance added to ground (plain ngspice of the signoff deck, schematic comparators) reads 3.19 ns at 10 mV and 3.61 ns at 1 mV at ss_cold, and 2.06 ns at 10 mV at ff_hot. The old decode with the old extraction read 4.31, 4.68 and 2.71 ns. The same runs put the thresholds up to 17 mV away from the schematic ones, with the old layout and the new alike. The comparator bench now loads the latch outputs and the select lines, and the clkgen bench stage_full's clock nets, with each net's whole extracted capacitance taken to ground (extraction of commit 83f0550). The decision at 10 mV then takes 1.545, 2.163 and 1.263 ns at tt, ss_cold and ff_hot, and at 1 mV 1.613, 2.309 and 1.312 ns, while the clock rows stay met with a non-overlap of 1.694 to 4.829 ns and a gap of at least 0.764 ns (`signoff sim signoff/adc.toml comparator clkgen --corner tt,ss_cold,ff_hot --samples 0`, commit 18cfe09). The comparators' inner nodes are still unloaded in the bench. The decode row lies at the foot of the cell and the reference switches near its head, so each select line crosses the whole cell, and the metal3 tracks of the latch outputs run out to spines far from their pins. The 10 mV row stays open until the decode sits beside the reference switches and the comparators, and the comparator bench runs on the drawn stage_full.
5. The decode row sits under the lower switch row, and the two comparator rows under it, above the OTA and CMFB rows, so that the select lines reach the reference switches across one row and the latch outputs reach the decode from the row below. The cell is 136 by 296 um (40,311 um2, against 40,733 um2 with the decode at the foot), and DRC and LVS stay clean (`signoff run signoff/stage_full.toml --only drc,lvs`). The drains and tail of ota_full's input pair now cross the decode and comparator rows, which adds 14 to 19 fF to xota_dp, xota_dn and xota_tail and 5 fF to each output. The residue at ff_hot reads 1.757 mV against 1.762 mV (`signoff sim signoff/adc.toml residue --corner ff_hot --samples 0`). The clkgen rows stay met, with a non-overlap of 2.103 to 3.538, 3.019 to 4.801 and 1.681 to 2.907 ns and a gap of 0.935, 1.197 and 0.761 ns at tt, ss_cold and ff_hot (`signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot --samples 0`).

## Whole converter

1. The first residue run showed 12 mV of error. Stage one's output was read 0.5 ns before ph2 fell, and stage two's comparators, strobed on ph2e about 0.8 ns before that, had already kicked the node by several millivolts. Two changes followed. The residue now counts as stage two takes it, 0.2 ns before ph2e falls. Each stage's comparators strobe on its late sampling phase (ps) instead of the early one, so they kick only after the top plates have opened and the sample is fixed. The residue at tt is then within 0.7 mV of ideal and stays flat through the ph2e edge.
2. The residue bench took 14 CPU minutes per simulated microsecond. ngspice's default step ceiling equals the print step (0.1 ns), and the sparse solver spent most of its time factoring a matrix of about 10,000 equations. KLU and a 0.5 ns print step brought the stage bench to about 1.7 and the whole macro to about 4.6 to 7 CPU minutes per microsecond.
3. The power-down current at ss_cold and 85 C came out at 7.74 uA against 5 uA, almost all of it from VDDD, while tt gave 0.84 uA and ff_hot 4.39 uA. An operating point with every device current saved shows 7.4 uA in the twelve dlygate4sd3 cells of clkgen's phase chains, 0.62 uA each. This is a model fault, not leakage. The cell's hvt PMOS of W 0.42 um and L 0.5 um falls in a bin of the kit's ss model whose Dsub and Pclm are negative, which BSIM4's own parameter check rejects as fatal, and signoff's ngspice start-up turns that check off (`ng_nomodcheck`). One cell at ss, 85 C and 1.71 V draws 0.62 uA with its input low and high alike, so holding the chain inputs low cannot remove it. The same bin makes the cell delay 0.30 to 0.36 ns at ss_cold instead of about 0.8 ns, so the ss_cold delay chains of the first cut ran fast. The cell is replaced in clkgen (comparator, switches and clocks, note 10), and the modelcheck row now fails on any device size in a bin that the parameter check rejects.
4. The power-down current at ff_hot and 85 C read 4.36 uA against 5 uA, too close to the limit once the logic's gates add about 0.4 uA. The power-down bench was given one zero-volt source for each block's supplies and references, and the table by block (`signoff sim signoff/adc.toml powerdown --corner ff_hot`, commit 8b1251d) showed 0.257 uA in each of the fifteen comparators and 0.50 uA in clkgen. Each comparator's clock (its stage's ps_b) stays high in power-down, so the latch sits in its evaluate state and five standard-Vt PMOS of W 1 to 2 um and L 0.15 um sit off across the supply, 44 to 79 nA each at ff and 85 C. The four reset PMOS and the two output-buffer PMOS are now hvt, which cuts one comparator to 82 nA in the same operating point and the whole macro to 1.73 uA at ff_hot (commit 57e3b3e, `doc/records.md`). The reset PMOS have 45 ns to precharge, so their drive costs nothing, and the buffers add little to the decision time (comparator bench).
5. A plain ngspice run of a signoff deck, without signoff's start-up file, reported a fatal parameter check in the bias cell at tt. The start-up file sets `ngbehavior=hsa`, which changes how the kit's model cards are read, and with it the same deck runs clean. The modelcheck bench therefore runs through signoff's own model header and sets the same start-up options less `ng_nomodcheck`.
6. The stage-one residue error across the mismatch run spread from 0.48 to 1.43 mV (mean plus three sigma 1.99 mV, seed 1 at tt). A fit of each sample's sixteen errors to offset, gain and decision step showed the spread was mostly offset, with a sigma of 0.38 mV. Runs that kept the mismatch of one group of devices at a time put 0.58 mV of sample 1's 0.72 mV offset in sw_reset and 0.15 mV in ota_full, and with only sw_reset's PMOS freed of mismatch the offset fell to 0.01 mV, the OTA's share with it. The PMOS threshold mismatch changed the channel charge that each side's auto-zero switch dumps on its top plate. stage_full's auto-zero switches are now a lone nfet_01v8_lvt of W 12 um (1.27 kohm at 0.9 V at ss_cold). Offsets stay within 0.085 mV and the mean plus three sigma is 0.84 mV at seed 1 and 0.91 mV at seed 7 on the schematic. W 6 cut the ss_cold auto-zero phase margin to 49.8 deg, and W 12 gives 69.4 deg. The shared sw_reset leaf stays a transmission gate, because an NMOS-only switch in ota_scaled's stages moved their output common mode more than the loop bench allows.
7. The phases of one mismatch sample started a cycle late, and the residue bench found fifteen amplifications where sixteen were due. A rerun of that sample with clkgen's nodes saved showed the second wake flop's output falling at a falling edge of gclk and rising again a cycle later, which lengthened the preset to four cycles. The same sample with a 0.1 ns step, or with Gear integration at 0.5 ns, runs clean. The fault is numerical. The clkgen bench at ff_hot with trapezoidal steps of up to 0.5 ns (a copy of the bench with `tran 0.5n 760n` and the flop's inner nodes written out, commit 9baf254) shows it in xwake2, which takes its 1 into the master while gclk is low and loses it at the next rising edge, so the preset never ends. In the master's pull-up feedback, the node between the PMOS clocked by CLK_N and the PMOS driven by the master's output floats once the master holds a 1. The kit cells carry no junction areas in the whole-macro runs (note 12), so this node and the master node have only a few gate and overlap capacitances each. At a 0.1 ns ceiling the floating node is left at 1.82 V after the write and kicks the master node by 0.06 V at the rising edge. With steps of 0.13 to 0.3 ns across the edges the trapezoidal rule rings and leaves it at 1.18 V, and the charge that it then shares onto the master node flips the latch before the clocked pull-down turns on. D is stable for a full cycle at both edges and gclk rises in 0.2 ns, so there is neither a hold race nor a weak clock, and clkgen is unchanged. ngspice's step control does not see these nodes, because their whole charge is below its charge tolerance (chgtol, 1e-14 C). A chgtol of 1e-16, Gear integration or a 0.1 ns ceiling each keep the flop's state. The fixture keeps Gear at a 0.5 ns ceiling, because no cheaper method leaves the residue where it is. Residue at tt, commit 0940b14, with only the fixture's option line and the step ceiling changed (`signoff sim` of copies of the residue deck): Gear reads 1.238 mV at 0.5 ns and 1.239 mV at 0.25 ns, so it has converged, but 1.393 mV at 1 ns. The trapezoidal rule damped by `xmu=0.45` reads 1.245 mV at 0.5 ns, 1.281 mV at 0.1 ns and 1.259 to 1.260 mV with the step held to 0.1 ns across each clock edge by breakpoint sources, so its figure does not settle as the step shrinks. At 0.5 ns it also lost the enable in the synchroniser, the same kit cell, in samples 3 and 8 of the ten mismatch samples (the preset started one and three cycles late, and the residue bench found 15 and 13 amplifications), and it moved samples 7 and 9 by 0.042 and 0.058 mV. A chgtol of 1e-16 makes every small node of the extracted stage_full limit the step too, and ran longer than Gear. Gear with `maxord=3` takes the same steps as order 2, and `trtol=14` moves the residue to 1.297 mV. The wake and residue benches now print the preset length in CLK cycles, and the rows wake_preset, residue_preset and residue_preset_mismatch hold it at three. The length does not show when the preset starts. In the wake bench EN rises inside the synchroniser's setup window, where it may be taken at either edge, so a start one cycle late there is no fault and shows only as a wake time 0.1 us longer. In the residue bench EN rises 50 ns before an edge, and a late start leaves fewer amplifications than the bench needs, which fails the run.
8. The extracted stage_full adds 0.6 to 0.9 mV to the residue error (1.33 mV at tt and 1.93 mV at ff_hot against 0.64 and 1.03 mV on the schematic). A fit of the sixteen errors at ff_hot gives an offset of 0.38 mV and a gain error of -0.33 %. The 81 fF of wiring on each top plate and the 0.4 fF across the auto-zero switch move the Cs/Cf ratio, but that is not what sets the worst error. It falls on the first input, at the full-scale negative output (-0.48 V ideal, D = -1), where the input less D Vref is only 10 mV and a ratio error cancels. The residue bench at ff_hot with 0.85 fF added from each top plate to its Cs bottom plate in the extracted netlist moved the gain error from -0.33 to -0.27 % and left the worst error at 1.918 mV. The offset and the loop gain of ota_full set the worst error (note 9).
9. Within each decision region the residue error at ff_hot falls linearly with the ideal output, at -0.25 to -0.37 %. This is the finite loop gain of ota_full in its amplifying MDAC, 517 at 10 kHz in the loop bench at ff_hot (`signoff sim signoff/adc.toml loop --corner ff_hot --samples 0`, dm_full_amplify.txt), so 1/(A beta) alone is about 0.2 %. A plain ngspice dc sweep of ota_full with the bias cell and an ideal common-mode servo, its differential output held from -0.52 to +0.52 V at ff_hot and code 4, showed the gain falling from 65.6 dB at zero to 55.6 dB at 0.48 V. At the 0.66 V output low the NMOS cascode had 117 mV of vds against a vdsat of 92 mV and a gds of 168 uS (18 uS on the other side), while the input pair below it kept 116 mV above its vdsat. A vbcn 50 mV lower gave the cascode room but took it from the input pair, and the error at 0.48 V grew. Longer cascodes raise gm ro with little change of the input-pair drain, but only with more gate area: at the same W L the error at 0.48 V moved by 3 % at most. L = 1 um at W = 100 and 200 um cut it by 12 and 17 %, and the added gate load on the input-pair drains cut the auto-zero phase margin of ota_full at ss_cold from 69.4 deg to 61.1 and 50.9 deg in the loop bench. The NMOS cascodes are now W = 100 um at L = 0.75 um (nearly the same 12 % less dc error, 65.4 deg at code 4 and 63.2 deg at code 7 at ss_cold). Their gates slowed vbcn after EN to 246 to 254 ns in the bias bench (`signoff sim signoff/adc.toml bias --corner tt,ss_cold,ff_hot --samples 0`), over the 250 ns line, so the vbcn diode and its mirror leg were doubled to 30 uA (15 uA more from VDDA) at the same vbcn (within 1.3 mV). The bias lines then settle in 182 to 208 ns, the worst line being vbcp at ss_cold. On the extracted stage_full (`signoff sim signoff/adc.toml residue --corner CORNER --samples 0`) the residue error fell from 1.931 to 1.759 mV at ff_hot (gain error -0.332 to -0.298 %, offset 0.38 mV unchanged), from 1.331 to 1.231 mV at tt and from 1.284 to 1.177 mV at ss_cold, and the loop gain at ff_hot rose from 517 to 634. The same deck at ff_hot with trim_code set to 7, run before the vbcn change, read 1.819 mV. That leaves 0.24 mV of margin at ff_hot, short of the 0.4 mV aimed at. Further loop gain from the cascodes costs auto-zero phase margin at ss_cold, and the 0.38 mV offset, whose source is not measured yet, is the other part of the worst error.
10. The 0.36 mV residue offset comes from the drawn stage_full, and about half of it from the auto-zero clock. At tt the residue bench gives an offset of -0.002 mV and an error of 0.53 mV with the schematic stage_full, against 0.355 mV and 1.207 mV with the extracted one (`signoff sim signoff/adc.toml residue --corner tt --samples 0`, with and without `--schematic`, commit c1a5bf0). In the first channel of the cell the top-plate tracks overlap across the axis, because the input pair is interdigitated, so xp takes the level next to the lower tracks (pse, vssa and the tail) and xn the level above it. The extraction couples pse 0.766 fF to xp and 0.724 fF to xn, and the tail 4.15 and 3.71 fF. Plain ngspice of the same tt deck with the pse coupling of xp set to that of xn moved the offset to 0.184 mV and the error to 1.037 mV, while setting xp's couplings to the tail, vssa and the pair drains to xn's left the offset at 0.346 mV. The clocks ps, ps_b, pa and pa_b also couple unevenly to the two outputs and the CMFB nodes (ps 1.57 fF to voutp against 0.43 fF to voutn), and their share of the rest was not measured. A wire plan whose P and N halves are mirror images, with a static net between each top plate and the clock tracks, is the fix, and it is not drawn yet.
11. The extracted stage_full's residue gain error (-0.247 % at tt, against -0.104 % on the schematic stage_full) and the spread of the mismatch samples were split up in plain ngspice reruns of the residue decks. Taking the two 0.40 fF couplings between each top plate and its own output (xp to voutp, xn to voutn), which act as extra feedback capacitance, out of the extracted netlist of the CI run of 78fb801 gives 0.946 mV and -0.155 % at tt, against 1.238 mV and -0.247 % with them. On the schematic stage_full (`signoff sim signoff/adc.toml residue --corner tt --samples 2 --schematic`) samples 1 and 2 read 0.635 and 0.660 mV at 921.8 and 942.0 mV of output common mode, against 0.524 mV and 911.6 mV without mismatch. With the mismatch switched on inside one subcircuit only (a .param MC_MM_SWITCH in that subcircuit's definition, which keeps every draw; a wrapper around single extracted devices does not, since sample 1 with every wrapper left on read 3.505 mV against 1.643 mV), the bias cell alone puts sample 1 at 920.4 mV and sample 2 at 938.2 mV of common mode, while ota_full, the switches, stage_full's own capacitors and auto-zero switches, and clkgen move sample 1 by 1.2 mV at most. In the bias-only runs vcmref and vbp move by 1.3 mV at most, but vbn by -4.9 and -13.2 mV and vbcn by -22.4 and +27.0 mV. The common mode thus follows vbn, the gate of every OTA's tail: the CMFB has to carry the tail current that the bias cell's replica sets, and it moves the output common mode to do so. A larger tail replica and vbcn leg in the bias cell, and less coupling from each top plate to its output in the drawing (or Cs enlarged to match it), come next; neither is run yet.
12. stage_full's own configuration reads a higher residue error than the whole-macro configuration on the same extraction: 1.297 against 1.238 mV at tt, 1.206 against 1.142 mV at ss_cold and 1.876 against 1.830 mV at ff_hot (`signoff run signoff/stage_full.toml` on commit e079ba0, and `signoff sim signoff/adc.toml residue --corner CORNER --samples 0` on commit 9baf254). Both run the same leaves and the same extracted stage_full, and differ only in clkgen's kit cells. signoff takes the kit cells inside a cell listed by its schematic from the kit's SPICE netlists, which give only width and length, and it extracts the kit cells that a testbench instantiates itself from the kit's layout, with their junction areas and internal wiring. In the standalone testbench clkgen is part of the bench, so its flops, delay cells and drivers are extracted. The standalone deck run with every kit cell taken from the kit's SPICE (plain ngspice of the signoff run folder) reads the whole-macro figures exactly (1.238 mV, offset 0.305 mV, gain error -0.2471 %), and with only clkgen's cells extracted it reads the standalone ones (1.298 mV). The extracted cells lengthen the gap from ph1e falling to ph2e rising from 2.96 to 3.91 ns at tt, from 4.05 to 5.53 ns at ss_cold and from 2.40 to 3.14 ns at ff_hot, and slow the phase edges from 54 to about 70 ps (20 to 80 %), so stage one amplifies 0.93 ns less at tt before its residue is taken. The cells' own wiring gives about three quarters of the longer gap and the junction areas the rest. The extracted cells are the closer model of the drawn macro, so the whole-macro rows that depend on clkgen's timing, the clkgen non-overlap rows among them, are taken with a clock generator that runs faster than its cells will. The clkgen bench has not been run with extracted kit cells yet, and its longest non-overlap reads 4.801 ns at ss_cold against the 5 ns maximum.
13. With the logic as gates, the first powerdown run read 213.9 uA at tt. The operating point, reached by gmin stepping, had left stage one's low comparator (89 uA) and the flash's middle SR latch (117 uA) at their unstable balance points, and Gear at 0.5 ns steps damps the regenerating mode, so the transient held them there. A single comparator set to that point by a nodeset stayed there under Gear at 0.5 and 0.2 ns, resolved at 0.1 ns at tt and only at 0.05 ns at ff_hot, and resolved under the trapezoidal rule, which read clkgen's CLK-driven current 12 % low on the macro (264 against 300 nA). The powerdown deck now holds its steps under 40 ps for the first 4 ns with the corners of a pulse source, and every block but clkgen and the logic reads within 2 nA of the d_cosim run (`signoff sim signoff/adc.toml powerdown --samples 0` on branch commit 1181bbb). clkgen's CLK-driven current depends on the step ceiling (352, 310 and 300 nA at 0.2, 0.1 and 0.05 ns at tt), so the row's figure carries about 0.05 uA of that error.
14. With the logic as gates, four of the sixteen convert codes moved by one LSB (conversions 3, 6, 8 and 16) and the worst error went from 0.649 to 0.637 LSB. The gates capture every stage bit with at least 46.9 ns of setup and 50.7 ns of hold, every marked code equals the code formed from the stage bits, and the same four codes move with the logic on an ideal supply of its own, so the logic is not the cause. Whether the heavier load on clkgen's logic_clk buffer (37 flop clock pins in place of 10 fF) or the time-step sequence moves the stage decisions is not isolated.
15. The residue at every input rose by 0.25 to 0.43 mV in the last 2 ns before ph2e fell, with supply impedance or not: plain ngspice runs of the hot_low deck at ss, 1.71 V and 85 C on commit 6a34ed9, cut to 0.75 us, read the same rise with VDDD or VDDA fed through 1 milliohm in place of 0.5 ohm. It began as CLK rose, and the first nodes to move were stage one's Cs bottom plates, which the reference switches hold at VREFN and VREFP, by +0.20 and -0.43 mV, while the reference pins moved by 0.03 mV. The testbench stepped its input levels over 1 ns from each CLK rising edge, 1 ns before stage two took its sample, and the step fed through stage one's open sampling switches onto the held bottom plates. With each level 4 ns later, after ph2e has fallen, the rise is gone (+0.008 mV at the -0.30 V input, against +0.428 mV), and the sampled input still has 45 ns to settle. A full-scale sine at 5 MHz moves at most 7.9 mV/ns on each input, against 50 to 245 mV/ns in the testbench's steps, so the feedthrough that it leaves is about a sixth of the rise at a 50 mV step. The residue bench of adc.toml reads 1.085, 0.964 and 1.550 mV at tt, ss_cold and ff_hot with the later steps, and its fitted offset 0.156, 0.109 and 0.230 mV (`signoff sim signoff/adc.toml residue --corner tt,ss_cold,ff_hot --samples 0` on commit 8687967), so part of the offset of note 10 was this feedthrough.
16. The ramp at ff_hot read code 5 for its lowest level, code 4 at -0.483 V, once vbcp's diode had gone from W 6 to 9 (ramp 1.000 LSB in the CI run of 8687967, 0.000 in that of 6982d98). Plain ngspice runs of that run's ramp deck at ff_hot, cut to 0.95 us with every stage output saved, gave stage one's and stage two's outputs within 0.006 mV of each other with either diode, while stages 3 to 5 moved by 0.27, 1.2 and 2.75 mV and the flash input from -0.2965 to -0.2910 V. The flash's low threshold lies between -0.2918 and -0.2910 V, so a code centre reaches the flash input within 1 mV of a threshold instead of 125 mV from it: the conversion carries half an LSB of error. Against 2Vin - 0.5 V D at each stage, with Vin at the macro's pins, the stage errors add up to 2.12 mV referred to the input, 1.88 mV of it from stages 1 and 2, against 1.95 mV for half an LSB. Stepping the ramp's input 4 ns after each CLK rising edge, as the residue testbench does (note 15), moved the flash input by 0.8 mV and gave code 4, so the code at this level follows sub-millivolt changes at the flash and the row's 1 LSB holds either way. The ramp deck is unchanged; the error at full scale is the stage-one margin that the plan's margin step asks for.
17. A full-scale input that followed the opposite full scale carried up to 0.42 mV more residue error than the same input in a rising sequence, and the residue testbenches never showed it, because their levels rose from the wake at mid-scale. With the levels reordered so that the low end follows the wake at mid-scale and then the high end, and the high end the low end, the hot_low row read 1.807, 2.132 and 1.938 mV at tt, ss and ff, 1.71 V and 85 C, over the 2 mV limit at ss (`signoff sim signoff/hot_low.toml residue` on commit e1ec834 with the bias cell of 7735def). Plain ngspice runs of the hot_low deck at ss, 1.71 V and 85 C with resistors and capacitors high (the run folder of `signoff sim signoff/hot_low.toml residue --corner ss_hot_low` on commit 7735def, and the same deck set to the other corners), cut to six levels (the low end after the wake, the high end, the low end, mid-scale, the low end, the high end), read 1.760, -1.873, 2.132, 0.016, 1.708 and -1.888 mV. Between the low end after the high end and after mid-scale, stage one's output differed by about 210 mV early in amplification, and from 34 ns before the read the difference halved every 4 ns, down to 1.2 mV 6 ns before the read, a single time constant of 5.8 ns; it started on stage two's bottom plates, which enter stage two's sampling phase 250 mV apart in the two cases because they hold stage two's previous residue. So the memory is stage one's unfinished settling, not a state that the sampling phase fails to clear. The same six levels with a 120 ns clock, 10 ns more amplification, read 1.473 mV for the low end after the high end and 1.398 mV after mid-scale; at trim code 4, a third more current in every OTA, 1.563 and 1.483 mV. A 50 % higher tail alone (vbn's mirror leg W 4.5 to 6.75) left the CMFB loads to carry the rest, pulled the output common mode to 840 to 870 mV and read 2.486 mV. The bias cell's vbp and vcmref diodes are now W 7.35 and 22.1 in place of 9 and 27, which gives every OTA the currents of former code 3 at code 1 and adds no gate load on the ibias diode, whose settling the bias row holds. The six levels then read 1.658, 1.937 and 1.625 mV at ss, ff and tt, 1.71 V and 85 C (from 2.132, 1.938 and 1.807), and 1.797, 1.265 and 1.070 mV at ff_hot, tt and ss_cold (from 1.780, 1.285 and 1.092). At ss, ff and tt, 1.71 V and 85 C, the difference between the two low-end samples now decays with time constants of 5.1, 4.5 and 4.8 ns (5.8 ns at ss before), so at ss with resistors and capacitors high stage one still settles slower than the plan's 5 ns budget. On the seventeen-level testbenches (commit e1ec834) the hot_low row reads 1.625, 1.658 and 1.937 mV; the residue of adc.toml reads 1.182, 0.980 and 1.669 mV at tt, ss_cold and ff_hot against 1.177, 0.974 and 1.634 mV with the former bias cell; its ten mismatch samples at tt read 1.093 to 1.534 mV (mean plus three sample sigma 1.689 mV) against 1.093 to 1.524 mV (1.680 mV); the loop's worst DM margin is 66.41 deg at ss_cold and the bias lines settle within 241.4 ns at ss_cold (`signoff sim signoff/adc.toml residue bias loop --corner tt,ss_cold,ff_hot --samples 0`, and `residue --corner tt --samples 10`). At ff, 1.71 V and 85 C with resistors and capacitors low the error is nearly static, 1.911 mV after mid-scale and 1.937 mV after the high end, so the row has 0.063 mV of margin there. The CI run of 78759a3 reads the same residue figures, 1.676 mW of power while converting at tt against 1.485 mW in that of 8687967, and a worst model DNL of 0.328 LSB at ff_hot against 0.312 LSB.

## Model and trim

1. The flash threshold run first read the three flash comparators and the scaled stage's pair flipping back and forth across the whole 50 mV of each ramp (f_lo high at -272 mV, against a -250 mV threshold). The latches resolve a 1 mV difference only with tight tolerances, as the comparator bench had found. With `reltol=1e-5 vntol=1e-8` each output flips once, at -254.0, -128.0, 0.0, +119.0 and +254.0 mV at tt (plain ngspice of the model bench's flash deck with the tt header, during development of bench/model_flash.spice).
2. The first fit of the stage's settling took the time constant from a grid 5 % apart, which left a gain error of 0.06 % on a synthetic stage with a time constant of 8 ns and no gain error, because the settling still missing at the read instant was taken from the wrong time constant. Two finer grids about the best point bring it under 0.01 % (tests/test_model_bench.py).
3. The model bench's trim search finds code 1 at every process (|DNL| of 0.14 to 0.25 LSB at codes 0 to 6 at 27 C and 1.80 V, `make trim` on commit 2d5d1b3), so every transistor bench now runs at code 1 instead of the former hand-set code 4. At code 1 the bias lines settled in 269.4 ns at ss_cold, over the 250 ns row, the slowest being vbcp (0.121 V, so its 1 % band is 1.2 mV) and vcmref at 258.7 ns, because the vcmref legs carry 15 uA at code 1 against 20 uA at code 4 (`signoff sim signoff/adc.toml bias --corner tt,ss_cold,ff_hot --samples 0` on commit e68dd91). The vcmref legs and vbcp's sink grown by half at L 2 brought vbcp to 217 ns and vcmref to 238 ns, but vbcn to 260 ns, because every added gate loads the IBIAS diode, which 10 uA alone charges. The vcmref legs are now three times the vbp legs (22.5 uA at code 1) and vbcp's sink is W 24 at L 1 in place of W 24 at L 2, half the gate area, sized so that vbcp stays where it was (0.255 against 0.252 V at tt). The lines settle in 228.1, 247.5 and 215.3 ns at tt, ss_cold and ff_hot (vbcn the slowest), and the loop margins read 67.54 deg DM at worst (ss_cold) and 91.28 deg CM at worst (ff_hot) at code 1 (same command with `loop`, commit 43e4435). The margin of the bias row at ss_cold is 2.5 ns.
4. The first run of the planted cascode fault stopped the model bench at ss_cold and ff_hot in the flash threshold run, with no fault involved: the flash and scaled-stage thresholds move with the corner by more than the ±25 mV that each ramp spanned. At ss_cold the flash read -226 and +226 mV against ±250 mV and the scaled pair -106 and +114 mV, at ff_hot the low scaled threshold read -142 mV and the high flash threshold lay above the top of its ramp, and at ff_hot the low flash comparator also left the operating point in the wrong state for its first strobe (`signoff run signoff/adc.toml --only faults` on commit b23b8ef, run folders of the fault ota_cascode_short). Each ramp now spans ±50 mV at 2 mV a strobe, in the same 26 us, and the first two strobes are not read.
