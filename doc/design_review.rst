Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the
plan, and a second set of cases was found later by reading the plan and the specification.
Each finding below is kept with its failing case, its severity, the fix and the bench or run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shifter and cell stack does not fit 1.62 V at ss_cold, so the tails leave
       saturation and the Q search runs out of range.
     - serious
     - The shifters drive the cell gates through 1.5 pF MIM coupling capacitors, and a
       replica in ``bisq_bias`` sets the gate bias so that every tail stays above its Vdsat
       (0.155 V of margin at the worst corner of the extracted core).
     - ``ac`` at ss_cold, and ``headroom`` (``tail_margin_v`` at least 0.1 V) at every corner
   * - R2
     - The array's reactance pulls the centre frequency, so a model with a real array
       conductance resonates high.
     - serious
     - The shifter pole sits near 3.8 GHz at tt. The bank's centre code absorbs the pull,
       and the model holds a complex unit admittance (1.56 to 1.78 fF a code in the
       ``model`` bench's fit).
     - ``shifter`` (``lag_deg`` at most 14 degrees), the codes and centre printed by ``ac``,
       and ``model_agreement`` at every corner
   * - R3
     - Q enhancement multiplies the model's fit error, so a unit conductance fitted apart
       from the core puts the model more than 1 dB off.
     - serious
     - The model takes loss and unit admittance from AC runs of the whole circuit at the
       trimmed Q code and three codes either side, and runs at the transistors' own codes.
       Its gain is within 0.015 dB of the transistors at every corner.
     - ``model_agreement`` at every corner
   * - R4
     - The common mode resonates near 2.5 GHz, where the source followers show a negative
       conductance, and no differential row sees it.
     - serious
     - The ``kick`` bench adds a same-sign kick held to 40 dB at every corner. The first
       transient of the whole circuit did oscillate in common mode, so a 40 ohm resistor
       now damps the coil's centre tap (``bisq_ctdamp``).
     - ``kick`` (``decay_common_db``) at every corner
   * - R5
     - The frequency bank does not cover the corners, so the search pins at code 0 with the
       centre 8 MHz low.
     - minor
     - The fixed pair is two antiparallel MIMs, sized on the extracted core, and the step is
       56 fF (see T5).
     - ``ac`` (``f_code``, ``centre_error_mhz``, ``f_bracketed``) at every corner, and the
       crossing runs
   * - R6
     - The CPU budget left out the compression search and the planted faults.
     - minor
     - Faults are aimed at the ``ac`` bench, and the cells are drawn with binary weights as
       fingers, which in a scratch timing run made a transient ten times faster than 63
       separate unit cells (see the design failure notes).
     - CI's wall time, written in the README
   * - R7
     - Switching on the MSB cell ties its tail gate to the bias line and dips every mirrored
       current for tens of nanoseconds.
     - minor
     - The tails have their own branch ``vbq`` with 22 pF of MIM decoupling, 20 times the MSB
       tail's gate. The first code-step run still dipped 5.5 dB, from the MSB tail gate slewing
       through a minimum switch, so each cell's switch now scales with its weight.
     - ``codestep`` datasheet run, a Q step from 31 to 32 at tt
   * - R8
     - A cut serial frame loads an oscillating Q code.
     - minor
     - The code register applies a frame only when exactly ten bits arrived.
     - the logic bench's frames of 0 to 9 and of 11 or more bits; the planted fault
       ``long_frame_applied.patch`` shows that the bench catches a register that applies
       a long frame
   * - R9
     - The shifter pole sat below 3 f0 with a full-scale array on it.
     - minor
     - Each shifter runs at 1.8 mA. At 0.65 mA the pole was 2.2 GHz and the lag 14.5 degrees
       at ss_hot on the schematic, and the extracted core needed more, because its wiring and
       the followers' own wells load the shifter (see the design failure notes).
     - ``shifter`` at every corner
   * - S1
     - A filter tuned 20 MHz off its channel passes every row, because flatness, bandwidth
       and gain all hold for a large centre error.
     - serious
     - The ``ac`` bench reports the distance of the trimmed peak from 900 MHz, held to 8 MHz,
       and whether the frequency search bracketed 900 MHz inside the bank's range.
     - ``ac`` (``centre_error_mhz`` and ``f_bracketed``) at every corner
   * - S2
     - The common-mode check leaves out the output capacitance that causes the oscillation.
     - serious
     - Every bench loads each output with 0.5 pF for the mixer input, and ``bisq_leads``
       keeps estimated routing on the coil leads, the inputs and the outputs after the core
       is drawn.
     - ``kick`` (``decay_common_db``) at every corner
   * - S3
     - The reset state, Q code 0, loses the cells' common-mode damping and is never simulated.
     - serious
     - The same-sign kick also runs at Q code 0, held to 40 dB.
     - ``kick`` (``decay_common_reset_db``) at every corner
   * - T1
     - With the coil's halves coupled (k 0.5), the same-sign kick read 38 dB at tt and
       19 dB at ff_cold against the 40 dB row.
     - serious
     - The coil model states its coupling (``coil_k``, 0 to 0.7, default 0.7, the lowest
       figure of the sweep) with the differential 16 nH and Q 8 held. The low readings came
       from the simulator, not the circuit. Drawn with a K element, every transient that
       followed another transient started from a false operating point (tank nodes at
       -0.55 V), and the figure read the tank's slow return to its bias. The coupling is now
       drawn as its exact tee, and the same-sign kick reads over 100 dB for every k at tt,
       ff_hot and ff_cold. The centre-tap resistor stays, and no other circuit change was
       needed.
     - ``kick`` (``decay_common_db``, ``decay_common_reset_db``) at every corner at k 0.7,
       and the k sweep of ``make crossings``
   * - T2
     - ff at 1.62 V and 85 C, with passives low, gave the lowest gain (11.0 dB) and no
       corner saw it.
     - serious
     - ff_hot is a corner of every row. The input pair runs at 1.2 mA a side, each buffer
       follower at 4 mA and each array tail unit at about 62 uA at 27 C (set by
       ``bisq_tailbias``), and ff_hot gives 14.56 dB on the
       extracted core, for 29.8 mW at tt.
     - every row at ff_hot
   * - T3
     - Passives crossed against transistors set the input tail's margin (0.13 V at ss,
       85 C, passives low).
     - minor
     - No change needed. The crossing runs repeat the ``ac``, ``headroom`` and ``shifter``
       benches at the three crossings, on the schematic and on the extracted core.
     - ``make crossings``, recorded in the crossing notes
   * - T4
     - The kick rows read near 200 dB, the solver's floor, so they cannot tell a marginal
       design from a sound one.
     - minor
     - The ``ac`` bench searches, at the trimmed frequency code, for the first Q code whose
       resonance grows (phase rising through the peak) and prints its distance from the
       trimmed code.
     - ``ac`` (``q_margin_codes`` at least 4) at every corner
   * - T5
     - The bank kept two or three codes at each end on the schematic, before extraction and
       the coil's own capacitance.
     - minor
     - The fixed pair is sized on the extracted core. Since the bank was redrawn (P5, R4)
       the step is 32 to 54 fF about the trims and the pair is 13.3 um, a make variable, so
       the five corners trim to codes 3 to 12 with three codes in reserve at each end.
     - ``ac`` (``f_reserve_codes`` at least 2) at every corner
   * - L1
     - The drawn core ran the bank's current from the coil ports up a 23 um metal2 stub,
       along 0.8 um metal3 buses and through single via cuts, about 27 ohm a side in series
       with the tank capacitors. An extraction with resistance gave no -3 dB band at tt
       (``ac``), where the capacitance-only extraction gave 16.05 dB.
     - critical
     - The coil ports sit on metal5 over the bank, metal5 plates tie every MIM column and
       the fixed pair through via4 arrays, and six metal5 fingers a side feed the array's
       metal4 tank band. Every bench now simulates an extraction that keeps the resistance
       of tank_p, tank_n and the bank plates. The loss-equivalent resistance from each port
       is 0.10 ohm to the fixed pair, at most 0.08 ohm to a bank bit and 0.27 ohm to the
       array's strap, where the first core gave 26.7 to 29.6, 26.4 to 29.5 and 20.5 ohm.
     - ``tank_resistance`` (rows ``tank_fixed_resistance``, ``tank_bank_resistance``,
       ``tank_array_resistance``), and every bench of both configurations
   * - L2
     - A device written as W and nf is not modelled as its drawn fingers. In a bare ngspice
       run a pfet_01v8_lvt of W 64 um and nf 32 carried 7.8 % more current than 32 fingers
       of 2 um at the test bias, and the input pair's schematic said nf 25 where 50 fingers
       are drawn.
     - serious
     - ``wnflag=1`` in every configuration's spice options. Under the sign-off's own
       settings (``ngbehavior=hsa``) the option was already in effect, and the same single
       device test gave equal currents with and without it. The ``fingers`` bench then
       found what the option cannot fix. The kit's corner shift of threshold scales with an
       instance's own width, so a merged device written as W and nf carried 1.0 to 1.4 %
       more current than its fingers at ss. Merged devices are now m copies of one finger,
       and the input pair's schematic draws 50 fingers of 5 um.
     - ``fingers`` (row ``finger_merge``, at most 0.5 %) at every corner
   * - L3
     - ls_n carried 18.3 fF (10.7 %) more than ls_p, and the opposite-phase couplings were
       13.0 and 9.0 fF. Most of the difference came from inside the array (the ls_n strap
       0.3 um from the vdd strap, the tail columns crossing only ls_n), not from the channel.
     - minor
     - The middle channel is mirrored (vss, tank_p, ls_p, ls_n, tank_n, vdd), the array's
       vdd strap is narrowed and moved, and each unit's tail column crosses both gate
       straps. ls_p and ls_n now carry 199.0 and 197.8 fF (0.6 % apart), with couplings of
       10.75 and 9.82 fF.
     - the extracted capacitances, read from ``build/extracted/bisq_core.spice``
   * - H1
     - With codes trimmed at 27 C and 1.8 V and then held, the bandwidth at tt ran from
       17.4 MHz at 7 C to 42.7 MHz at 47 C, because the unit conductance falls as
       temperature rises at a constant tail current while the coil's loss rises, and the
       mirrors move the array's current with the supply.
     - serious
     - The array's tails are fed by ``bisq_tailbias``, whose current rises with
       temperature up to a ceiling and falls with the supply. The first version left the
       held band without margin, which the review of the held trim found (P1, P2), and the
       rise, the ceiling and the trim's target were changed there.
     - ``drift`` (rows ``window_bandwidth``, ``window_flatness``, ``window_gain``,
       ``window_centre_error``, ``window_q_margin``) and ``tailbias`` at every corner
   * - H2
     - The coil had no temperature coefficient. With the thick top metal's 3.5e-3 a
       kelvin, ff_hot trimmed to Q code 60 with no growing code up to 63, so the
       calibration mode had no threshold to find there.
     - serious
     - ``bisq_coil`` carries ``coil_tc`` (Q 8 at 27 C) in every corner run, and the
       ``ac`` bench prints the coil's series resistance at the corner. The stronger tail
       bias and the repaired shifters put the first growing code at 56 or below at every
       corner.
     - ``ac`` (``coil_r_ohm``, rows ``q_margin`` and ``q_threshold``) at every corner

Review of the changed plan for the held trim
--------------------------------------------

The tail bias, the trim's new target, the repaired tank wiring and the wider shifters changed
the plan, so the changed plan was reviewed by one reviewer who had only the specification and
that plan, and who ran no simulation. The findings below are the reviewer's, each with what
was done about it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The plan's calibration still sets the Q code to q_osc less 31 MHz over the bandwidth
       of one code, while the trim now aims at 32.4 MHz. With q_osc up to one code late and
       n rounded, the calibrated bandwidth falls to 24.8 to 26.2 MHz at some temperatures,
       under the 28.3 MHz flatness edge.
     - serious
     - When the calibration mode is built, its target is the trim's own (31.3 MHz since
       the held-margin work), and the
       threshold and the code step are both taken from the growth rates one and two codes
       above q_osc, which lands within half a code of the target whether or not a trial
       fires late.
     - the calibration bench, not built yet
   * - W2
     - The held centre error cannot meet 8 MHz with this bank. A trim leaves up to half a
       bank step (8 to 20 MHz steps), and the centre moves about -3.25 MHz from 27 to 47 C,
       so the largest step would have to be 9.5 MHz or less.
     - serious
     - None in this work. The limit is the specification's and is not eased, so the row
       stays in ``signoff/pending`` with its best figure. A finer, more uniform bank step in
       the drawn core is the fix that the review names.
     - ``drift`` (``window_centre_error``) at every corner
   * - W3
     - The supply sense of ``bisq_tailbias`` is a poly resistor from vdd into an NMOS diode,
       which no mirror gate controls, so a standby that pulls the mirror gates would still
       draw about vdd over that resistor.
     - serious
     - When standby is built, a PMOS in series with the sense resistor, opened by en.
     - the standby bench, not built yet
   * - W4
     - The tail current's ceiling is the supply less a Vgs over one poly resistor, so it
       follows the poly's spread. Fast transistors with high passives at 85 C and 1.62 V
       could lift the first growing code above 61, and slow transistors with low passives
       could raise the ceiling into the tail's headroom.
     - serious
     - The crossing runs now include ff_hot_phigh beside ss_hot_plow. Their first run on the
       clamped bias found the case: the cell-gate replica's sink read 0.051 V of headroom at
       ss_hot_plow. It now mirrors a sparser diode of its own, and the final run holds every
       row at every crossing, with 0.107 V at ss_hot_plow and a first growing code of 60 at
       ff_hot_phigh. The ceiling still follows the poly, so those two margins stay thin.
     - ``make -k crossings``
   * - W5
     - The calibration's pull constant is fixed at 0.57 MHz a code, while the pull scales
       with the unit conductance, which moves with temperature. The count's target would
       be 2 to 3.6 MHz off at the ends of the temperature range.
     - minor
     - When the calibration mode is built, the pull is scaled by the measured code step.
     - the calibration bench, not built yet
   * - W6
     - The held window's margin was shown on the nominal devices only, while the tail sink
       runs near threshold, where mismatch moves its current most.
     - minor
     - ``drift`` now runs ten mismatch samples at tt, and a row holds the window's
       flatness in every sample. The bandwidth reached 36.08 MHz at 47 C in one sample,
       but that sample sits on the trim's code boundary and read 33.17 MHz in another
       build, so it is printed, held by no row, and listed in ``signoff/pending``.
     - ``drift`` (``window_flatness_mismatch``, and ``window_bw_mhz`` in each sample)

Review of the held trim and the redrawn tank
--------------------------------------------

Two reviewers read the design as landed (the tail bias, the drift bench, the redrawn tank
wiring and its reduction), ran hand calculations on its extraction and scratch reruns of
``drift``, ``shifter``, ``ac`` and ``noise``. Their findings are below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The trim kept the code nearest 32.4 MHz with a step of about 2.8 MHz, and the held
       bandwidth rose 2.7 to 3.5 MHz to 47 C, so a part that trimmed high in its step passed
       36 MHz (36.07 MHz in one mismatch sample, 35.91 MHz at 47 C and 1.71 V on the nominal
       devices), and the pending entry blamed the extraction.
     - serious
     - The tail's rise went from 1.64 to 1.75 between 7 and 47 C, which flattens the held
       band, and the trim's target went to 31.1 MHz from the budget that ``drift`` prints at
       each corner. The row on the held bandwidth under mismatch is back and its 'tool:'
       entry is gone. In the CI run
       the held bandwidth is at most 33.88 MHz at every corner and 34.06 MHz in the worst of
       ten samples, with 0.6 to 1.1 MHz of budgeted room at each edge.
     - ``drift`` at the window's four corners and edges (rows ``window_bandwidth`` and
       ``window_bandwidth_mismatch``)
   * - P2
     - The window's corners were not run, and the tail ceiling rose about 7.5 % per 0.1 V
       while the rise fell 5.3 %, so at 47 C and 1.71 V the rise was already clipped.
     - serious
     - ``drift`` holds the four corners of the window beside the middles of its edges. The
       ceiling now comes from a reference of its own that falls with the supply and with
       temperature, about 6 % per 0.1 V and 1 % a kelvin, and stays 1.63 times the rise or
       more over the window at tt, ss and ff. ``tailbias`` prints the ceiling and the
       crossover temperature at 1.71, 1.8 and 1.89 V. In ten mismatch
       samples the ceiling's smallest margin is 1.34.
     - ``drift`` and ``tailbias`` at every corner, ``tailbias`` in ten mismatch samples
   * - P3
     - One small master sets every array tail, so its mismatch moves all 63 units at once.
     - moderate
     - None for the rows, which ten samples of ``ac`` at ff_cold showed with room. The
       tail bias's own samples spread the tail current at 27 C from 77.6 to 110.9 uA, and
       the ceiling's margin over the rise fell to 1.03 in the sample with the most current,
       so the ceiling was widened and steepened with temperature until the worst of ten
       samples kept 1.34.
     - ``tailbias`` and ``drift`` in ten mismatch samples at tt
   * - P4
     - Bias noise under a 3.3 MHz pole modulates the enhancement, estimated at -62 dBc in
       1 MHz, and no bench saw it.
     - moderate
     - 25 um of poly and 22 pF between vbt and the 320/2 sink's gate in ``bisq_bias`` put
       a pole at 0.17 to 0.26 MHz ahead of the master, not on vbq. The ``amnoise`` bench
       prints the AM sidebands from 1 kHz to 1 MHz, flicker included. The CI design reads
       -58.5 to -62.6 dBc, and the code step at tt recovers as before (3.86 dB, the same
       time to within 0.5 dB).
     - ``amnoise`` at every corner, and ``codestep`` at tt
   * - P5
     - ``tank_resistance`` stopped at the MIMs' tank-side plates, while on the plate side
       the extraction had 96 ohm a side for bit 0, most of it one resistor that Magic lumped
       at the switch stripe, and the bits on cost 8 to 10 % of the coil's loss.
     - serious
     - The bench carries each bit's loop through its plate wiring, switch contacts and the
       switch's Ron at the corner, and a row holds the bits on at the trimmed code to 3 % of
       the coil's loss. The switches are 6.6 um fingers fed along their length, whose
       middle cut removes the lumped artefact (3.8 ohm a plate by hand, 2.6 ohm extracted
       for bit 0), and the p and n plates carry equal junctions. The bits on at the
       trimmed code cost 1.36 to 2.18 % of the coil's loss over the corners in the CI run.
     - ``tank_resistance`` (row ``bank_loop_loss``) at every corner
   * - P6
     - The reduction shorted ls_p and ls_n, about 27 ohm loss-equivalent to the gates, and
       keeping them moved ss_hot's frequency reserve to the row's limit.
     - moderate
     - ls_p and ls_n keep their wiring resistance in every bench. The lines are doubled on
       metal4 between the shifter's columns, each coupling MIM's top plate rises to its line
       on metal4, and each line enters the array through four cuts. The input pair's drains
       are fed from the array's middle fingers, 2.63 and 2.57 ohm a side (19.5 and 24.6
       before). ss_hot's shifter lag is 12.74 degrees and every corner keeps three frequency
       codes or more in reserve, after the fixed pair went to 13.3 um.
     - every bench
   * - P7
     - One typical wiring extraction served every corner, while the kit's high corner raises
       a via about 2.6 times.
     - moderate
     - ``make wiring-corners`` extracts the core in Magic's ngspice(hrhc) and ngspice(lrlc)
       styles and runs ``ac`` and ``noise`` at ss_hot and ff_hot on them. Gain and noise
       figure move by 0.2 dB or less, but the high style adds enough wiring capacitance to
       take two bank steps at ss_hot (see the wiring corner notes). The gap stays in
       ``signoff/pending`` under a 'tool:' key.
     - ``make wiring-corners``, recorded in the wiring corner notes, and a 'tool:' row in
       ``signoff/pending``

The work on these findings turned up four more, none of them fixed here. Each off bank bit
keeps its two 50 kohm plate resistors across the tank's swing, about 8 uS a bit by hand,
which is simulated but not budgeted and changes with the frequency code. The bench's split
of the array's wiring into strap and contacts depends on how finely the network is drawn,
so on the finer netlist of the wiring corners the same 3.67 ohm total splits into 2.24 ohm
of strap, over the row's 1 ohm. The ``shifter`` bench reads the lag at the core's ls ports,
which sit at the shifter end of the lines, so the gates lag a little more. The finger merge
ties each merged device's gate pieces together, which lowers the gate lines' loss-equivalent
resistance from 28.0 to 26.9 ohm.

Review of the changed plan for the held margin
----------------------------------------------

One reviewer, who had only the specification and the changed plan, worked cases through the
trim, the tank wiring, holding the trim and calibration's third step. The cases keep that
review's names, which are not those of the first review at the top of this page.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Half a Q step either side, a rise to 47 C of up to 3.5 MHz, a fall to 7 C of about
       0.8 MHz and the sample spread used 7.4 MHz of the 7.7 MHz band at ss, so no one
       target held both edges with room.
     - serious
     - The steeper tail rise took most of the slope out of the held band, so the sum at
       each corner is well inside the band, and the target was chosen from it. The CI run's sums are 5.9
       to 6.4 MHz of 7.7 MHz, with the samples' extra rise (up to 1.1 MHz) and fall (up to
       0.5 MHz) counted.
     - ``drift`` (the ``budget_*`` figures) at every corner and in ten samples
   * - R2
     - A slow pole on vbq would leave the tails low after a wake-up and after a code step.
     - serious
     - The filter sits between vbt and the sink's gate, ahead of the low-impedance master,
       and vbq keeps its 22 pF and the diode's conductance. The code step at tt dips
       3.86 dB and recovers in the same time as before.
     - ``codestep`` at tt; the wake-up row comes with standby
   * - R4
     - A four-bit bank with two codes of reserve needs a step of at least 9.1 MHz (about
       12.5 MHz at ss), so with the held centre's drift the error at ss is at least
       9.75 MHz.
     - serious
     - The step was made as small as the frequency reserve allows (8 to 12.5 MHz at the
       trimmed codes, with three codes in reserve at ss_hot and ff_cold), and the held centre
       error is 6 MHz at ss in the CI run. The held peak still moves about 4.5 MHz over the
       window, most of it the array's pull, so a part that trims near the end of an ss step
       could hold about 10.5 MHz. That margin is listed in ``signoff/pending``. The bank
       absorbs 39 fF of coil capacitance at ss_hot and 146 to 379 fF elsewhere, and the
       fixed pair's size is a make variable.
     - ``drift`` (``window_centre_error``, ``window_centre_drift_mhz``) and
       ``tank_resistance`` (``step_down_mhz``, ``step_up_mhz``, ``absorb_ff``) at every
       corner
   * - R5
     - A 10 % budget for the bank's loops eats the threshold's room.
     - serious
     - The row is 3 % of the coil's loss at 27 C (about 41 uS), judged at every corner with
       that corner's Ron. The CI run gives 1.36 to 2.18 %, and
       2.5 to 6.8 % with every bit on.
     - ``tank_resistance`` (row ``bank_loop_loss``)

Datasheet text after sign-off
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The Trim section gave one pass of the two searches, not the two passes that the
       benches run and that gave the datasheet's codes.
     - moderate
     - A step runs both searches once more.
     - ``benches/trim.ctl``, which every trimming bench runs
