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
