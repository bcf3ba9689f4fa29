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

## Comparator, switches and clocks

1. Switch resistance checked at 0.65, 0.9 and 1.15 V missed the worst case near 0.95 V, where both devices are weak at ss_cold. The switches are checked in 50 mV steps and the sw_sample PMOS grew to 60 um (270 ohm worst case).
2. pfet_01v8_lvt has no model bin at L = 0.15 um. Every low-Vt PMOS uses L = 0.35 um, the kit minimum for that device.
3. Comparator thresholds at default tolerances were ruled by numerical error, with a false 9 mV hysteresis. Threshold benches use reltol 1e-5, vntol 1e-8 and a bounded step.
4. A NAND SR latch on the latch outputs loaded them differently with each held state. Small inverters buffer both outputs and a NOR latch holds the decision.
5. With the reference pair on a shared tail the VREFP/VREFN threshold was 141 mV instead of 250 mV, and with one tail for all four devices 272 mV instead of 125 mV. Each input device has its own long tail, the reference tails at 0.6 of the signal tails, which gives +120, -126 and +255 mV at tt.
6. Thresholds moved by tens of millivolts with the clock period, because the tail nodes float during reset. The threshold benches use the stage timing.
7. Mismatch runs seeded in the control section all drew the same sample, because parameters are evaluated before it runs. The seed is set with `pre_set rndseed` before the circuit loads.
8. inv_16 alone gave 1.4 ns rising edges and 0.42 ns true-to-complement skew at ss_cold. clkinv_16 in parallel gives 0.6 ns edges and skew under 0.13 ns.
9. The faster drivers cut the non-overlap to 1.77 ns at ff_hot. A fourth dlygate4sd3 in each wait chain gives 1.8 to 2.4 ns over the corners.

## Whole converter

1. The first residue run showed 12 mV of error. Stage one's output was read 0.5 ns before ph2 fell, and stage two's comparators, strobed on ph2e about 0.8 ns before that, had already kicked the node by several millivolts. Two changes followed. The residue now counts as stage two takes it, 0.2 ns before ph2e falls. Each stage's comparators strobe on its late sampling phase (ps) instead of the early one, so they kick only after the top plates have opened and the sample is fixed. The residue at tt is then within 0.7 mV of ideal and stays flat through the ph2e edge.
2. The residue bench took 14 CPU minutes per simulated microsecond. ngspice's default step ceiling equals the print step (0.1 ns), and the sparse solver spent most of its time factoring a matrix of about 10,000 equations. KLU and a 0.5 ns print step brought the stage bench to about 1.7 and the whole macro to about 4.6 to 7 CPU minutes per microsecond.
3. The power-down current at ss_cold and 85 C came out at 7.74 uA against 5 uA, almost all of it from VDDD, while tt gave 0.84 uA and ff_hot 4.39 uA. An operating point with every device current saved shows 7.4 uA in the twelve dlygate4sd3 cells of clkgen's phase chains. Their inputs sit high in power-down, and each cell then leaks 0.62 uA through the off hvt PMOS on its third node (W 0.42, L 0.5, Vgs 0, Vds -1.71 V) in the kit's ss model at 85 C. Holding the chain inputs low in power-down, or another delay element, should remove it. The row stays open until that change is made and run. The same operating point needs gmin stepping and leaves the comparator SR latches in arbitrary states, since the comparators see no clock edge while the phases are held; that draws current only at the first instants of the run.
