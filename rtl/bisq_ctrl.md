# BISQ code register

bisq_ctrl holds the Q code and the frequency code that drive BISQ's code pins. You load both
codes with one serial frame, and the register applies all ten bits together on the rising edge
of csn, but only when exactly ten bits arrived while csn was low. A frame with fewer or more
bits is discarded and the old code stays. This matters because a cut frame could otherwise load
a large Q code (three stray bits could load q = 60), which gives more negative conductance than
the tank loses and makes the filter oscillate.

## Ports

| Port | Direction | Function |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| csn | input | frame select, active low; its rising edge applies the frame |
| sclk | input | serial clock, sdi is sampled on its rising edge |
| sdi | input | serial data, q5 first and f0 last |
| q[5:0] | output | Q code for the negative-gm array |
| f[3:0] | output | frequency code for the capacitor bank |

Every output comes straight from a flip-flop.

## Frame

Pull csn low, send q[5:0] and then f[3:0], each MSB first, and raise csn. The bits are taken on
rising sclk edges. sclk must stay low while csn is high.

The frame's timing limits are tabled in the BISQ datasheet, under Code register, and the flow's
constraints follow them. Its SDC clocks sclk at 20 ns and csn as a second clock of the same
period that rises 10 ns after sclk, so every path between the two domains gets half a period.

## Reset

Reset sets q to 0, so the array adds no negative conductance and the filter cannot oscillate at
power-up, and sets f to 8, the middle of the bank. A reset that arrives during a frame clears the
bit count, and the frame is applied only if exactly ten bits follow the release of rst_n before
csn rises.

## Bit count

The count is never cleared by csn, because an asynchronous clear from csn high would race the
output flops that the same csn edge clocks. Instead, each rising csn edge sets a tag flop in the
csn domain unequal to its copy in the sclk domain. The first sclk edge of the next frame sees the
difference, copies the tag and restarts the count at one. The count stops at eleven, so a long
frame can never wrap back to ten. Both transfers between the domains are ordinary clocked paths
that the frame timing above covers.

## Verification

| Run | Command | Result |
|---|---|---|
| testbench and reset test in Icarus | `make logic` | `failures` and `unknown_outputs`, each at most 0 |
| stock OpenROAD flow on sky130hd | `make flow` | `violations` at most 0, `setup_slack_ns` and `hold_slack_ns` at least 0 |

The testbench checks every frame against a reference model of these rules: every length from 0
to 40 bits, then 4000 random frames from a fixed seed, with frames of ten bits, short and long
frames, resets during a frame, and frames back to back at the shortest csn high time. The reset
test drives every other input unknown while reset is asserted and counts unknown output bits.
The flow repairs and times the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty
corners with a 5 % derate, and the figures are the worst of the two.
