# Design failures

Each failure met while bringing up the first cut is kept here with its cause and its fix. Where a figure came from a scratch run rather than a project bench, the note says so.

## Common-mode oscillation near 2.6 GHz

The first transient of the whole circuit at tt gave a 900 MHz gain of -2.4 dB where the `ac` bench gave 13.2 dB. The tank's common mode, (tank_p + tank_n)/2, was oscillating at 2.5 V peak to peak within 10 ns and had pushed the cell gates off. A scratch AC analysis at tt, on a copy of the top level that brought the tank nodes out, drove a common-mode current into both tank nodes and found a net conductance of -4.9 mS at the common-mode resonance (2.6 GHz) at Q code 0 and -4.2 mS at the trimmed code. The source followers of the buffer and the shifters see a capacitive load in common mode, because the 100 ohm load is differential, and so present a negative input conductance there, which one coil half cannot supply.

A 40 ohm poly resistor was put between the coil's centre tap and vss (`bisq_ctdamp`), where it stays. The differential mode never sees it, because the centre tap is its virtual ground. The same scratch analysis then gave +5.3 mS at Q code 0 and +6.0 mS at the trimmed code, and the `kick` bench then showed the same-sign kick decaying by more than 109 dB at every corner of the first cut. The tank's DC level rises by the tank current times 40 ohm. A scratch operating point of the first cut at tt and the trimmed codes gave 0.109 V on the tank nodes. In the final design, with more current in the core, a scratch transient of the extracted core at tt holds the tank at 0.159 V, and the `headroom` bench keeps every current source at least 0.155 V above its Vdsat.

## Shifter lag over 14 degrees at ss_hot

With 0.65 mA in each shifter the `shifter` bench gave a pole of 2.2 GHz at ss_hot and 14.5 degrees of lag at 900 MHz. Each shifter then ran at 1.0 mA with a 240 um follower, and the same bench gave a pole of 3.8 GHz at tt and 3.1 GHz at ss_hot, with 10.6 degrees of lag at ss_hot, on the schematic. The extracted core needed more (see the shifter lag note below).

## Input pair at L 0.15 um loads the tank

Scratch DC sweeps of single devices showed that pfet_01v8 at L 0.15 um has a gm/gds of only 8 at the input pair's current density, so the pair's output conductance would have added about 0.43 mS to the tank loss. At L 0.25 um its threshold at ss_cold (about 0.93 V) leaves no room for the tail. The pair uses pfet_01v8_lvt at its shortest length, 0.35 um, with a gm/gds near 16.

## Centre frequency high at the middle bank code

With two 0.5 pF fixed MIMs the first `ac` run at tt peaked at 955 MHz at frequency code 8. The fixed pair became two 0.62 pF MIMs (17.5 um square), and the trim settled on codes 3 to 13 over the corners of the first cut. The pair was resized twice since (see the note on the centre frequency after extraction).

## Transients too slow with 63 unit cells

Drawn as 63 separate unit cells with their own switches, the array made a 100 ns transient at tt take 57 s in a scratch timing run, which put the kick bench near half an hour a corner. Each binary weight is now one cell whose devices have 1 to 32 fingers, so every weight keeps its own mismatch draw, and the same transient takes 5 s.

## Gain dip of 5.5 dB on a Q code step

A step of the Q code from 31 to 32 while receiving a -50 dBm tone dropped the output by 5.5 dB for about 60 ns (`codestep` run at tt). The bias line vbq moved only 7 mV, and holding it with an ideal source in a scratch copy left the dip unchanged. The cause was the switching order. Cells 0 to 4 turned off within 2 ns, while the MSB tail gate slewed from vdd to vbq through a minimum-size transmission gate and took about 50 ns. The transmission gate and the pull-up of every cell are now scaled with its weight, and the same run gave a dip of 0.8 dB that settled within 0.5 dB in 14 ns on the first cut. The same step on the final extracted core, in the datasheet's `codestep` run at tt (`make datasheet-runs`), drops the output by 2.9 dB and returns within 0.5 dB of its earlier level in 18 ns. On the repaired core, whose unit tails carry about 60 uA at 27 C, the same run gives 3.9 dB and 28 ns. The larger dip follows the larger tail currents, and it was not reduced further, because the specification holds no row on a code step.

## Same-sign kick read low with a coupled coil

With the coil's halves coupled by a K element (k 0.5), the `kick` bench read a same-sign decay of 36.5 dB at tt. A scratch copy of that run, which wrote the tank's common mode to a file, showed no ringing at all. The tank's mean level crept from 0.116 V to 0.129 V over the 300 ns window, and the figure read that slow return. The same common-mode step run as the first transient of a session gave a steady 0.1312 V and 110 dB. A scratch operating point taken after a short transient put the tank nodes at -0.548 V, against 0.131 V before it. In this ngspice, a K element leaves a false starting point for every analysis after a transient.

The coil model now draws the coupling as its exact tee (each half 8 nH, -M in the centre branch), which gives the same 16 nH differential and (1 - k) common-mode inductance without a K element. The `kick` bench then reads 101 to 116 dB for k of 0, 0.35 and 0.7 at tt, ff_hot and ff_cold (`signoff sim signoff/bisq.toml kick --at coil_k=0,0.35,0.7`). A scratch AC run at tt that drove equal currents into both tank nodes found the common-mode resonance at 2.2 to 2.7 GHz with a Q of 3.2 at k 0 and 1.6 at k 0.35, and no half-power points at k 0.7, so the 40 ohm centre-tap resistor damps the common mode over the whole range.

## Gain of 11 dB at ff_hot

At ff, 1.62 V and 85 C the first cut gave 11.0 dB, with 17.0 dB from the tank and -6.05 dB from the buffer, and the Q search stopped at code 54 of 63. The buffer followers lose gain at low supply, and the tank gain at a fixed bandwidth follows the input gm alone. The input pair went to 1.0 mA a side (W 250 um), each buffer follower to 4 mA, and the array's tail branch to 29 uA a unit, and ff_hot gave 13.6 dB at Q code 55 (`ac` bench, schematic). Power at tt rose from 20.6 to 25.2 mW (`power` bench). The later rise of the core's mirror units to 60 uA, for the shifter lag, put the input pair at 1.2 mA a side.

## Centre frequency six codes low after extraction

The first extraction of the drawn core moved every corner's frequency code down by about six steps (tt from code 9 to 3, ss_hot to code 0 with the search at its end), because the core's wiring and the drawn devices add about 0.34 pF across the tank in the `ac` bench's terms. The fixed MIM pair went from 16.2 um to 14.2 um squares, in the schematic and in the bank's script together. The later changes to the shifters and the array straps moved the codes up by one, and the pair went to 14.7 um, so that the extracted core trims to codes 4 to 12 over the five corners in the CI run recorded in the README.

## Q search at full scale at ff_hot after extraction

With the fixed pair retuned, ff_hot trimmed to Q code 63, the end of the array, with a bandwidth of 30.6 MHz there, so `q_margin_codes` was 1. The extraction adds capacitance on the shifter outputs and the tank, and the bank sits at a higher code with more switch loss, but the loss was not split further between these. The array's tail branch in `bisq_bias` then ran each unit at 33 uA (a 12 um diode for 8 um tails), and ff_hot trimmed to code 58 with the array unstable at no code up to 63 (`signoff sim signoff/bisq_core.toml ac --corner ff_hot`). The later rise of every mirror unit to 60 uA puts each unit tail at 40 uA.

## Transients ten times slower on the extraction

Magic extracts every finger as its own device, so the core came out as 657 MOS fingers where the schematic has 75 MOSFETs, and the `kick` bench at tt ran for more than 6 CPU minutes without finishing its first of four transients. `flow/merge_fingers.py` merged the fingers that share gate, body, model, length and both ends into one device with the summed width, areas and perimeters and the finger count as nf, and kept every extracted capacitor. The core then had 78 MOS devices and the whole `kick` bench at tt took 3 minutes. That form later proved about one percent too strong at ss and ff (see the note on merged devices below), so the merge now writes each group as m copies of one finger, with the finger's own width, areas and perimeters and mult for the mismatch area. The merged netlist is the one that every bench simulates (`extracted` in the sign-off configurations), and the `headroom` bench read 0.2145 V on it against 0.2125 V on the unmerged extraction at ss_cold.

## Cell tails short of headroom at ff_hot

After the array's tail units went to 33 uA, the `headroom` bench on the extracted core gave 0.084 V at ff_hot, against the 0.1 V row, on the cell tails. The gate replica in `bisq_bias` still ran its two unit devices at 12.5 uA each while a unit device carried 16.5 uA, so the cell gates sat one Vsg difference too high. The replica's sink went to 6.6 um (33 uA), and ff_hot then read 0.167 V, limited by the input tail (`signoff sim signoff/bisq.toml headroom --corner ff_hot`).

## Shifter lag of 19.5 degrees on the extracted core

On the schematic the shifter's pole sat at 3.2 GHz at ss_hot with 10.1 degrees of lag at 900 MHz. The first extraction gave 1.72 GHz and 19.5 degrees, and missed the 14 degree row at four corners. Scratch copies of the extracted netlist, each with one group of wiring capacitors taken out, located the cause: without the wiring on the shifter output lines the lag fell to 14.1 degrees, without the wiring on the follower nodes to 14.8 degrees, and without the 34 fF from each output line to the opposite tank line alone to 16.5 degrees. The follower node carries its own n-well, whose capacitance to the substrate the schematic's devices do not include, and the output lines run the length of the array beside the tank lines.

Four changes followed, each measured with the `shifter` bench at ss_hot on the extracted core. The shifters moved under the array's west end, where the array takes its gate lines, so the output buses in the channel are half as long, and a vss bus now separates them from the tank lines (18.9 degrees). Each shifter got 30 mirror units instead of 20 (16.8 degrees). The array's gate straps now run beside the tank strap of their own phase, ls_p beside tank_p, which turns the coupling from a loss of swing into a small feed-forward (14.9 degrees). Last, the mirror master in `bisq_bias` went from 12 um to 10 um, so every mirror unit of the core carries 60 uA rather than 50 uA, with the buffer's mirror narrowed to keep it at 4 mA and the cell replica's resistor shortened to 11.5 um to keep its sink out of triode (13.7 degrees, 29.3 mW at tt, `signoff sim signoff/bisq.toml shifter power`).

## Code register flow short of setup slack

The first run of the stock flow on `bisq_ctrl` gave -4.72 ns of setup slack at the slow corner and -4.92 ns at the fast one, and its router needed 17 passes to clear one spacing fault. rst_n was timed against the sclk clock, and its recovery to the flops that csn clocks set the failing paths. rst_n is released with the bus idle, so the SDC now bounds it as a half-period limit on the reset tree with no hold check, and the die was fixed at 90 um by 90 um with room between the pins and the power stripes. The `flow` bench then gave 4.871 ns of setup slack, 0.214 ns of hold slack and no violation. The failing figures are from scratch runs of the flow, not kept.

## Model fit misses

Three misses were met while fitting the Verilog-A model, each in a scratch run of the `model` bench at one corner. With the coil's loss folded into a parallel conductance, the model put the peak 2 MHz off and the bandwidth 1.5 MHz narrow, so the coil's series resistance (11.3 ohm, from the coil model) is now its own element. With a constant conductance at each input pin, the model became unstable at ss_hot, where the pins' conductance is negative (-0.07 mS) through the input pair's gate-drain capacitance to the swinging tank, so that capacitance is now fitted and drawn to the opposite tank node. A second white noise source on an unnamed branch between the tank nodes was dropped from .noise in this OpenVAF and ngspice build, so each noise source now has a named branch, and a test compares the model's noise with its closed form.

## No passband with the tank wiring's resistance

The first drawn core was signed off on an extraction that held capacitance only. Extracted with resistance, it had 26.4 to 29.6 ohm a side between the coil ports and the bank's MIM plates, and the `ac` bench at tt found no -3 dB band at all, because about 56 ohm in series with 1.33 pF adds more loss than the coil's own. The coil ports were moved onto the bank and the tank was strapped on metal5 (see L1 in the design review), every bench now simulates the extraction with the tank nets' resistance kept (`flow/reduce_wiring.py` shorts the resistance of every other net), and the `tank_resistance` bench holds the resistance from each port.

## Merged fingers ran through one finger's contact

With resistance kept on the tank nets, each finger's drain is a piece of its own, with about 214 ohm of contact resistance. The merge first joined each merged device at one finger's piece, so a whole weight's current ran through that one contact, and the `ac` bench at tt trimmed to Q code 63 with a margin of one code. The merge now ties the pieces that a device's fingers reach into one node, so that every finger's contact carries its own share.

## Merged devices one percent stronger than their fingers at ss and ff

The `fingers` bench compares each merged device's operating current with the sum of its drawn fingers. It gave 0.006 % at tt and 0.67 to 1.21 % at the four other corners. A single device at ss, written once as W 256 um and nf 32 and once as 32 fingers of 8 um, carried 1.04 % more current in the first form, in a scratch run with the sign-off's own settings. The kit's models scale their corner shift of threshold by an instance's own width, which is the total width when a device is written with nf. The merge now writes m copies of one finger with mult set to the finger count, which keeps the mismatch area, and the bench reads under 0.01 % at every corner.

## Gate-line imbalance inside the array

Mirroring the middle channel alone left ls_n 12.8 fF heavier than ls_p. The ls_n strap ran 0.3 um from the array's vdd strap, and every unit's tail column crossed only the ls_n strap. The vdd strap was narrowed and moved, and the tail columns were carried over both gate straps. A first attempt with whole metal5 sheets over the array coupled ls_p to both tanks by about 4 fF more, so the tank buses became fingers that cross both bands and keep 3 um clear of the array.

## Shifter lag over 14 degrees after the tank straps

After the tank repair the `shifter` bench gave 15.9 degrees at ss_hot and 15.4 degrees at ff_hot. Scratch copies of the extraction, each with one group of parts taken out, showed that the gate lines' own capacitance was not the main cause. About 60 ohm lay between the coil port and the followers' gates, 47 ohm of it in gates contacted at one end and 13 ohm in the channel bus with single via2 cuts. The followers' gates are now contacted at both ends, each shifter's tank pin is fed on metal4 from the array's band, and each follower is 360 um (36 fingers of 10 um) at the same current. The lag is now 13.0 degrees at ss_hot.

## Held trim leaves the hold window

With codes trimmed at 27 C and 1.8 V and then held, the first tank-repair runs gave 17.4 MHz of bandwidth at 7 C and 42.7 MHz at 47 C at tt, which misses flatness cold and the bandwidth row hot. An ideal constant tail current left 17.3 and 43.2 MHz, and the core alone still moved about 25 MHz a volt with the supply. An ideal tail current rising 1.3 % a kelvin and falling half of itself a volt held the window in a scratch run, which set the target for `bisq_tailbias`. No poly resistor of the kit has a negative coefficient in these models (res_high_po reads +0.47e-3 a kelvin), so a constant-gm reference on poly cannot supply the rise. The block instead biases an L 2 NMOS near threshold from a divided zero-temperature-coefficient voltage.

## Tail headroom at the hot corners

The first tail bias rose about 1.8 times from 27 to 85 C, and at 1.62 V and 85 C the tail's Vdsat, the cell's Vsg and the gate replica's sink no longer fitted the supply, so the `headroom` bench read -0.113 V at ss_hot and -0.193 V at ff_hot. A wider sink with a stronger replica (0.040 V), lower unit currents (the first growing code rose to 64 at ff_hot) and a raised cell-gate bias (0.013 V) each fell short. A ceiling built of mirrors, which takes the smaller of the rising current and a current from the supply sense, with the gate replica's sink fed from the same sense, met the headroom row at every corner (0.114 V at ss_hot in a scratch run), while the first growing code stays at 56 or below. After the replica sink's change below, the CI run gives 0.113 V at ff_hot as the smallest margin. A ceiling made of two NMOS devices in series was tried first and behaved as a source follower, which cut the current at 27 C from 90 to about 66 uA before it clipped anything.

## Planted tail fault no longer caught by the bandwidth row

`halved_array_tails.patch` halves every unit tail current. With the stronger units the trim still finds a code inside 36 MHz at every corner, so the bandwidth row no longer catches it. The fault still moves the model's unit conductance, and it leaves no growing code up to 63 at any corner, so its entry now names the `q_threshold` row.

## Held centre error at ss

The `drift` bench's window_centre_error row (at most 8 MHz over the hold window) stays unmet at ss. The trim at 27 C and 1.8 V with ss transistors and high passives lands on frequency code 4 with its peak 7.5 MHz low, because the bank's step there is about 16 MHz, and the held centre then moves about -3.5 MHz at 47 C and -1 MHz at 1.71 V. Three designs were run through the bench. The first tail bias on the first tank repair gave 7.5 MHz, the best figure, but it broke the headroom row at the hot corners. The same bias on the final layout, with its wider shifters, gave 9.5 MHz. The clamped tail bias that is built gave 11 MHz, because its larger current at 47 C pulls the centre further down. A trim target of 32 MHz in place of 32.4 MHz left the tt centre error at the cold edge at 9.0 MHz on the stand-in for the repaired wiring. The row is listed in `signoff/pending` with its figure. The review of the changed plan (W2 in the design review) shows that the bank's largest step would have to be 9.5 MHz or less, so the fix lies in a finer, more uniform bank in the drawn core.

## Cell-gate replica's sink short of headroom at the ss crossings

The crossing runs gave the `headroom` bench 0.064 V at ss_cold_plow and 0.051 V at ss_hot_plow, on M7 of `bisq_bias`, the sink of the cell-gate replica. Low passives raise the tail bias's poly-set ceiling, so the unit tails carried 93 uA at ss_hot_plow against 74 uA at ss_hot, and the sink and the hottest tail then shared only about 0.18 V of margin between them. Moving vgc with R2, M6 or a sink fed from vbn only trades one margin for the other. M7 now mirrors a diode of its own, eight times sparser than the sense diode, at the same current, which lowers its Vdsat from 0.096 to 0.058 V, and R2 went from 11.5 to 10.5 um to centre vgc. The same crossings then read 0.136 V and 0.107 V, and the five corners kept every row (scratch runs of the `headroom` bench on the crossing and sign-off configurations). Widening the sense diode and its copies gave more margin but moved the tail current at tt from 61.4 to 57.9 uA, and with it the trim, so it was not kept.

## Held bandwidth under mismatch

The two rows that hold the window under mismatch (ten samples at tt, each trimmed at 27 C and 1.8 V) were added after the review of the changed plan. The first CI run with them gave 36.08 MHz at 47 C in sample 1, against the 36 MHz row, with 32.4 to 35.1 MHz in the other nine samples and 35.49 MHz on the nominal devices. A sample's trim can sit up to half the 2.8 MHz code step above the 32.4 MHz target, and the held bandwidth then rises 2.7 to 3.5 MHz to 47 C, because the tail current rises a little less than the loss. A third clean-clone build read 33.17 MHz in the same sample, because it trimmed one code higher. The extraction with resistance is not reproducible (two runs of `signoff extract` on the same layout gave 18107 and 18111 resistors), and the sample sits on the code boundary, so a row on it would pass or fail by build. The row was therefore taken out, the figure is still printed in every sample, and the miss is listed in `signoff/pending`. A trim target near 31.5 MHz would centre the held band between the flatness edge and the row, at some cost in flatness margin at ss_hot, and was not run here.

## Headroom bench blind to the new bias devices

The `headroom` bench read only the current sources of the first bias block, so the new tail bias and the replica's sink chain could have left saturation unseen. It now also reads the sources of `bisq_tailbias` (xm1, xm4, xm5, xm10) and of the sink chain in `bisq_bias` (xm10, xm12), which sit 0.43 V or more above Vdsat at the five corners, so the row's figure did not move. The clamp's comparator is left out, because one side of it is in triode below the ceiling by design.

## Tail current ceiling rising with the supply

The clamp in `bisq_tailbias` took its ceiling from the supply sense (a 66/2 copy of the sense diode, 1.1 times vdd less vsense over 60 um of poly), so the ceiling rose with the supply while the rise fell. In a scratch sweep of the block alone the ceiling rose 8.7 % per 0.1 V at tt and 27 C, and at ss, 47 C and 1.71 V it stood only 14 % above the rise (18.1 against 15.8 uA), with the two meeting at 47 C and 1.62 V. Above the ceiling the array's supply slope changes sign. The schematic's text still gave 21.6 uA and a crossover near 75 C.

The ceiling device is now an lvt 4.1/2 on a node of its own, vceil, which sits 30 um of poly below a 2.6/2 diode fed with 30 uA from vbp. A 19/2 copy of the supply sense pulls vceil down with the supply, and a 5.58/2 copy of the rise device pulls it down as the temperature rises. The ceiling then falls about 5 % per 0.1 V, stays at least 1.19 times the rise from 7 to 47 C and 1.71 to 1.89 V, and meets the rise between 59 and 63 C at tt, ss and ff (`signoff sim signoff/bisq.toml tailbias`). The smallest `headroom` margin went from 0.113 V at ff_hot to 0.129 V at ss_hot, and the first growing Q code at ff_hot from 56 to 58 (`signoff sim signoff/bisq.toml headroom ac`).

Two steps on the way were dropped, both in scratch sweeps of the block. Hung from vflat, the ceiling's pull loaded the rise's own reference by 4.4 uA and cut the tail current at 27 C from 86.9 to 71 uA. With the sense copy alone the ceiling had no temperature slope, so a ceiling 1.2 times the rise at 47 C held 12 % more tail current than before at 85 C and 1.62 V at tt. The copy of the rise device removes that.

## Tail bias noise passed into the channel

The tail bias's reference had its pole at 3.3 MHz (vdiv's 2 pF against about 24.5 kohm) and nothing after it was filtered, so its noise reached every tail across the 20 MHz channel and modulated the gain. No bench saw it, because .noise has no carrier. The `amnoise` bench now estimates it from the noise on vbq and the gain's sensitivity to the tail current. On that design it gave 1.58 ppm/sqrt(Hz) of tail current noise at 100 kHz and -58.6 dBc of AM sidebands from 1 kHz to 1 MHz at tt, and -69.6 dBc at ff_hot (`signoff sim signoff/bisq.toml amnoise`).

25 um of poly and 22 pF between vbt and the gate of the 320/2 sink in `bisq_bias` now put a pole at 0.17 to 0.26 MHz over the corners (scratch AC runs of the two bias blocks), ahead of the master and not on vbq. The code step at tt is unchanged, with a dip of 3.85 dB before and 3.86 dB after and 55.35 ns to come within 0.5 dB in both (`signoff sim signoff/bisq.toml codestep --corner tt`). The AM figure at tt only fell to -60.8 dBc, because most of it lies below the pole. In a scratch .noise of the two bias blocks at tt, the 11.5/2 sense copy on vdiv gave 47 % of the noise on vbq and the zero-TC diode 13 %, mostly flicker. At the hot corners the clamp passes the noise of its own reference, and ff_hot reads -64.9 dBc against -69.6 dBc before, with the 19/2 sense copy on vceil as the largest part (25 %).

## Held bandwidth sloping over the window

With a tail rise of 1.64 from 7 to 47 C, the held bandwidth at tt ran from 32.79 MHz at 7 C to 35.48 MHz at 47 C around 33.55 MHz at the trim (`signoff sim signoff/bisq.toml drift --corner tt,ss_hot`). Three steeper rises were made by a lower divider tap, with the rise device widened to keep the current at 27 C, and each was run through the same bench. A rise of 1.75 (31.6 um in the divider, a 70.5/2 rise device) holds the bandwidth at tt within 33.39 to 33.98 MHz and at ss_hot within 32.03 to 32.81 MHz, and it is built. The held centre error at ss moved from 11 to 11.5 MHz on the bench's 0.5 MHz grid, and that row stays in `signoff/pending`.

## Tail ceiling reached inside the window under mismatch

With the ceiling of 4.1/2 above, the `drift` bench's ten mismatch samples at tt held every sample but one within 31.2 to 34.8 MHz, while sample 2 read 40.16 MHz at 47 C and 1.71 V, and its first growing code rose from 37 at the trim to 40 at 47 C (`signoff sim signoff/bisq.toml drift --corner tt --samples 10`). Its tail current stopped rising below 47 C. The `tailbias` bench's own ten samples showed why: the tail current at 27 C spread from 77.6 to 110.9 uA, mostly through the zero-TC reference that the rise device follows near threshold, while the ceiling comes from a reference of its own, so the ceiling's margin over the rise fell to 1.03 in the samples with the most current. Scaling the reference devices to a longer L moved their currents by half and more, because the kit's threshold changes with length, and a ceiling raised 11 % at every temperature cut the `headroom` row to 0.082 V at ss_hot.

The ceiling device went to 9.6/2, the rise device's copy on vceil to 11.16/2 and the sense copy to 21.5/2. The ceiling now falls about 1 % a kelvin and about 6 % per 0.1 V, stands 1.63 times the rise or more over the window at tt, ss and ff and 1.34 times in the worst of ten samples at tt, and holds the same 19 uA at 85 C and 1.62 V as before (`signoff sim signoff/bisq.toml tailbias --samples 10`, and scratch operating points of the block alone). The `headroom` row then read 0.146 V at ss_hot and 0.136 V at ff_hot.

## Bank loops at 9.8 % of the coil's loss

The `tank_resistance` bench read the bank's wiring only as far as the MIMs' tank-side plates. Carried past them, through the plate wiring, the switch contacts and the switch's Ron at the corner, it gave 133 uS at tt for the bits on at the trimmed code 6, which is 9.8 % of the coil's 1.36 mS at 27 C, and 8.1 to 10.0 % at the other corners (`signoff sim signoff/bisq.toml tank_resistance` at the five corners, on the core as it then was). Every bit on cost 23.5 % at tt. The 6.25 um unit switch had 121 ohm of Ron at tt and 153 ohm at ff_hot, and each plate of bit 0 had 96 ohm of wiring, 92.3 ohm of it in one resistor at the switch stripe.

That stripe has 18 licon cuts, so its contacts give 185/18 = 10.3 ohm, and the mcon, via1 and metal1 add about 1 ohm wherever the current enters. Magic lumps the device's terminal at the middle of the gate edge, and where no cut lies there it routes the stripe's current through the diffusion, 140.7 ohm for each 0.34 um between cuts, so the two ladders in parallel come to about 88 ohm. In scratch extractions of one 6.25 um stripe, feeding it on metal2 along its whole length instead of on one half gave 96.3 ohm against 97.5 ohm, while finger widths of 5.8 to 6.0, 6.5 to 6.7, 7.1 to 7.4 and 7.8 to 8.1 um, which put a cut at the middle, gave 18 to 20 ohm. The 92 ohm is an artefact of the extraction, but it is what every bench simulated.

The switches are now 5, 11, 21 and 47 fingers of 6.6 um (33 to 310 um), each stripe fed on metal2 along its whole length. They are turned so that the stripes run across the channel into a metal2 to metal4 spine at each end, and a metal4 bus takes each spine over the trunks to the bit's own trunk. The channel is 1.5 um wider. The odd finger counts give the two plates of a bit the same junction area when it is off, where the p plates had carried 1.88 times the n plates' area at bit 1 and 1.22 to 1.44 times at bits 2 and 3. For bit 0 the hand figure of the contacts is now 3.8 ohm a plate (19 cuts a stripe, and three stripes carrying one, two and two fingers' current) and the extraction gives 2.6 ohm. The bits on at the trimmed code cost 1.36 to 2.18 % of the coil's loss over the five corners, and every bit on 2.5 to 6.8 % (`signoff sim signoff/bisq.toml tank_resistance` at the five corners on the final layout).

## Bank's west MIM column against the driver tracks

Widening the bank's channel by 0.75 um a side moved the west MIM column to 0.9 um from the metal3 output track of the top driver, and DRC found capm.11 in 27 places and capm.2b_a in 5 (`signoff run signoff/bisq_core.toml --only drc,lvs`). The four tracks moved 1 um west, and the same run then passed DRC and LVS.

## Fixed pair after the wider switches

The wider switches add their off capacitance to the tank, so with the 14.7 um fixed pair the tt trim fell from frequency code 6 to 4, and the peak at code 2 sat only 110 fF of tank capacitance above 900 MHz at tt. With a 13.5 um pair, ss_hot trimmed to code 4 with its peak 8.5 MHz low, because the trim's 2 MHz grid found codes 3 and 4 equally far from 900 MHz, and ff_cold trimmed to code 13. With 13.9 um, ss_hot fell to code 2, where the peak was 0.8 MHz above 900 MHz and only 3.6 fF could be absorbed (`signoff sim signoff/bisq.toml tank_resistance` at the five corners for each size). The pair is now 13.6 um, which trims the corners to codes 3 (ss_hot) to 13 (ff_cold) with every peak within 4.5 MHz of 900 MHz in the `ac` bench.

## Fixed pair below 13.6 um failing DRC and LVS

With the fixed pair's size a parameter, `make FIXED_MIM=11.3 netlists layout` drew a core that failed DRC (met5.1 in 2 places and met5.3-via4.4 in 8) and LVS (`signoff run signoff/bisq_core.toml --only drc,lvs`), and 10.0 um also failed met4.5b. The via4 array that ties each fixed MIM's top plate up to the metal5 plate and the metal4 drop onto the MIM kept the offsets drawn for 14.7 um, so they reached past the metal5 plate and close to the bottom-plate tab. Both now shrink with the MIM where it is smaller than they are, and the same run passes at 10.0, 11.3 and 15.0 um. At 13.6 um the drawn core is unchanged.

## Input pair's drains fed from the ends of the channel lines

The `tank_resistance` bench's figures for the input pair's drains gave 19.48 ohm on tank_p and 24.55 ohm on tank_n, 26 % apart, on the extraction of the core before the change below (`python3 benches/tank_resistance.py` on that build's reduced extraction). The drains reached the coil ports only through the middle channel's 0.8 um metal3 lines, which take the tank from the shifter's metal4 columns, and each drain track was fed from one end: tank_p at the pair's west end after about 88 um of line, tank_n at its east end after about 138 um. Each drain track now has four metal3 taps, fed over metal5 buses in the middle channel from the two fingers nearest the array's middle, tank_p on metal5 and tank_n on metal4 under the tank_p bus, so that the two sides are drawn alike. The bench then gave 2.646 and 2.585 ohm, 2.35 % apart (`signoff sim signoff/bisq.toml tank_resistance`).

## Shifter lag over 14 degrees with the high-resistance wiring

With the resistance of ls_p and ls_n kept in the extraction, the first five-corner run gave 13.23 degrees of shifter lag at ss_hot, against 12.92 degrees with it shorted (`signoff sim signoff/bisq.toml ac shifter noise --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 -j 2`). The `shifter` bench on the core extracted in Magic's high-resistance style gave 15.05 degrees at ss_hot (`signoff sim build/wiring_corners/hrhc.toml shifter --corner ss_hot --samples 0`, after `make wiring-corners`). Each coupling MIM reached its channel line through its pin's single vias, about 10 ohm, and the lines ran on 0.8 um metal3 into the array's pins through single cuts, 11 to 15 ohm more, so that the gates lay 32.5 and 36.9 ohm, loss-equivalent, from the MIMs. Each MIM's top plate now rises on metal4 straight to its line, the lines are doubled on metal4, and they enter the array through four cuts, which leaves 20.0 and 22.4 ohm. The same runs then gave 12.86 degrees on the sign-off's extraction and 13.99 degrees in the high style at ss_hot. The rest lies in the array's 0.5 um metal3 straps and its 351 ohm gate contacts, and in the followers' tank feed. Scratch copies of the high-style extraction, before this change, with either the lines' wiring or the tank nets' wiring shorted each took about 1 degree off.

## Bank out of range at ss_hot with the high-capacitance wiring

`make wiring-corners` trims the core extracted in Magic's high style at frequency code 0 at ss_hot, with its peak at 899 MHz and 900 MHz outside the bank's range, so the `frequency_trim_range` and `frequency_reserve` rows miss there. That style gives the tank nets about 47 % more wiring capacitance than the typical one (864 against 586 fF on tank_p), about two bank steps. On the sign-off's extraction ss_hot trims at frequency code 2, the reserve row's limit, since ls_p and ls_n keep their resistance (code 3 before). A scratch copy of that extraction with all the lines' wiring shorted, apart from the gates' own contacts, still trimmed at code 2, so the lines' wiring does not decide it. No fix was made here, because the bank's step and range are being reworked, and the miss is listed in `signoff/pending`.

## Frequency search tied on a 2 MHz grid

The trim's AC runs used a 2 MHz grid, and the frequency search keeps whichever of its last two codes peaks nearer 900 MHz, taking the higher one on a tie. With the finer bank, ties were common: at ff_cold the search kept code 13 (895.5 MHz) where code 12 peaked near 903.5 MHz, which left two codes of reserve instead of three, and with a 13.5 um fixed pair ss_hot trimmed 8.5 MHz low (scratch `tank_resistance` and `ac` runs on the bank's branch). The trim's runs now use the 0.5 MHz grid of the response measurement.

## Frequency reserve at its limit at ss_hot

With the shifter lines' resistance kept, the steeper tail rise and the 0.5 MHz grid, ss_hot trimmed to frequency code 2 with its peak at 900 MHz, so `frequency_reserve` read 2, its limit, while ff_cold sat at code 12 (`signoff sim signoff/bisq.toml ac` at the five corners). The fixed pair went from 13.6 to 13.3 um, which raises every corner's peak by about half a step, and the same run gave codes 3 (ss_hot) to 12 (ff_cold), three codes of reserve at both ends and centre errors of 3.5 MHz or less. The drawn core at 13.3 um passes DRC and LVS (`signoff run signoff/bisq_core.toml --only drc,lvs`).

## Held bandwidth over 36 MHz under mismatch, resolved

The held bandwidth's row under mismatch came back with the window's corners. With the 32.4 MHz target and the tail rise of 1.64, the ten samples at tt reached 36.57 MHz at 47 C and 1.71 V in sample 1, and the nominal part 35.91 MHz (`signoff sim signoff/bisq.toml drift --corner tt --samples 10`). The budget that the bench now prints put the nominal part at 6.33 of the 7.7 MHz band, with 0.32 MHz too little room at the top. The steeper rise (1.75) cut the held rise at tt from 2.32 to about 1 MHz, and the target went to 31.3 MHz, the middle of what the budgets at tt, ss_hot and ff_hot left once the samples' extra rise (up to 1.15 MHz) and fall (up to 0.47 MHz) were counted. @@MCRESULT

## Model bench stopped by a switch's channel noise at ff_cold

The first clean-clone CI run of this design lost both model rows, because the `model` bench at ff_cold stopped on a -nan in its noise table. The kit's nfet_01v8 gives a -nan channel part (`.id`) for the bank's two on switches (bits 2 and 3 at frequency code 12), whose plates sit at the same DC level, and ngspice writes a finite total for each device without it. The bench read every column and failed on any value that was not finite. It now drops the per-part columns, which the fit never reads, before that check, and a device total or a spectrum that is not finite still stops it. The same bench at ff_cold then gave a gain error of 0.0049 dB and 78.5 dB of dynamic range (`signoff sim signoff/bisq.toml model --corner ff_cold`). Note that the switches' channel noise is missing from the device totals too, so .noise reads the bank's on switches as their contact and diffusion resistance alone.

## Crossed-shifter fault no longer applying

The redrawn shifter lines moved the lines that the planted fault `crossed_shifter_outputs.patch` edited, so in the same CI run the patch failed to apply and the faults check failed. The patch now takes each array drop to the other line and swaps the two line labels, beside the netlist's crossed shifter, and the copy it makes extracts and matches its schematic. In a scratch copy with the patch applied, the `ac` bench at tt read 316 MHz of bandwidth against the 36 MHz row.

## CI at an hour

The same CI run took about an hour of wall time on 8 cores, against 14 to 18 minutes for the design before this work. The `kick` bench, 15 runs of four transients with 25 ps steps, took 45 minutes of that run, and `compression` took 15 minutes a corner. The merged extraction grew from 305 to 381 nodes with the bank's new switches and the kept shifter lines, which made a 100 ns transient 1.3 times slower in a scratch run, and the drift bench now holds ten points. The transient benches had run on ngspice's sparse solver. With KLU the `kick` bench at tt took 7.9 minutes against 11.9 minutes on the sparse solver (`signoff sim signoff/bisq.toml kick --corner tt`, both with one other run beside them), so every transient bench now selects KLU, while `noise`, `amnoise` and the model's small-signal deck keep the sparse solver that .noise needs.
