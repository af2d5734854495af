Design review
=============

The architecture review found seventeen faults in the architecture, each with a failing case and a fix. The table gives, for each, the test or run that covers it in the project. A row whose part is not built says so. The stage-1 and post-amplifier rows are those of ``signoff/vga.toml``, run at the five locked corners on the extracted netlist.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A gain that follows one generator current, (1+y)^2p, misses the dB-linear law by 6.6 to 14 dB over 48 dB of span.
     - blocks gain_linearity
     - The tail mirrors I1 and the load carries a·I2 − b·I1, so the stage gain follows a ratio of currents.
     - For stage 1, row ``stage1_gain_law`` (21 values of y at every corner). The VGA's gain bench is not built yet.
   * - 2
     - Stage 1 cannot pass 0.5 V peak differential at the code nearest 0 dB with a starved tail.
     - blocks hd3, output_swing
     - Split-tail ``res_high_po`` degeneration with a triode bypass, a tail of about 290 µA at the lowest setting.
     - Rows ``stage1_hd3_low`` and ``stage1_hd3_code2``.
   * - 3
     - The post amplifier's HD3 at a 1.5 mA tail.
     - blocks hd3
     - A tail of about 2.5 mA set by a voltage across ``res_high_po``.
     - Rows ``post_hd3`` and ``post_output_swing``. The post amplifier drives the load from source followers, so its gain stage carries 0.64 to 0.81 mA per side (see the post amplifier's description). The VGA's hd3 bench is not built yet.
   * - 4
     - A sign-only SAR search leaves a whole LSB.
     - blocks offset
     - The half-step cell ``TH`` during the search.
     - Not built yet (trim DAC and SAR routine).
   * - 5
     - A trim range sized from clipped offsets.
     - blocks offset
     - Input-referred offsets from a DC search, converted per corner.
     - Not built yet (``tanvo.trim``).
   * - 6
     - A generator current that follows the diode stack, and a sum I1 + I2 that grows with code.
     - blocks supply_current, gain_min, gain_max
     - A replica loop sets the generator's mid-code current, and the supply takes the worst code.
     - Not built yet (``vga_expgen``). The stage benches already feed I0 from a voltage across ``res_high_po``.
   * - 7
     - The PTAT corner factor was 1.45, not 1.50.
     - blocks supply_current
     - The supply budget uses 1.50 for PTAT blocks and 1.15 for the V/R-biased ones.
     - Row ``stage1_supply`` for stage 1. The ``supply`` bench and the bias cell are not built yet.
   * - 8
     - Losing the trim DAC's MSB is caught by the offset row only by chance.
     - blocks the faults check
     - A ``trim_range`` row, and a cut at a device terminal.
     - Not built yet (trim DAC).
   * - 9
     - About 390 ngspice starts do not finish within the hour on two cores.
     - blocks CI
     - The budget is counted for two cores and CI runs the sign-off whole.
     - The two-core timing of a full ``signoff run`` in the README.
   * - 10
     - The output pole falls short at ss_hot.
     - blocks bandwidth
     - The output pole is sized at ss_hot.
     - Row ``post_bandwidth``, whose least figure is at ss_hot. The VGA's gain bench is not built yet.
   * - 11
     - A ``pfet_01v8`` bias loop amplifier has no headroom at ss_cold.
     - blocks start-up and bias
     - A ``pfet_01v8_lvt`` input pair.
     - Not built yet (``vga_bias``).
   * - 12
     - A MIM across the post amplifier's sense resistors loads the output.
     - degrades bandwidth
     - The compensation sits at the error amplifier's output.
     - In the post amplifier the CMFB's MIM ``CCM`` sits at its amplifier's output ``NCM`` and the sense resistors carry none. Rows ``post_cmfb_pm``, ``post_cmfb_gm`` and ``post_bandwidth``. In stage 1 the capacitors across the sense resistors are kept at 2.5 µm square, since they load each output through the common-mode node.
   * - 13
     - The stage gain span was counted with a linear law and a load that the chain cannot have.
     - blocks gain_max
     - The load current a·I2 − b·I1 falls about tenfold over the control range.
     - Rows ``stage1_gain_low``, ``stage1_gain_high``, ``stage1_bandwidth`` and ``stage1_gain_law``.
   * - 14
     - A bypass driven from I1 changes its conductance only twofold.
     - blocks gain_max, or gain_min and hd3
     - The bypass replica carries a mirror of the share current less a dead band, with its source on the midpoint of the degeneration.
     - Rows ``stage1_gain_low``, ``stage1_gain_high``, ``stage1_hd3_low``, ``stage1_hd3_near0`` and ``stage1_gain_law``, with the bypass in place.
   * - 15
     - HD3 shares add in amplitude, and PTAT tails shrink at ss_cold.
     - blocks hd3
     - A budget of -53 dBc for each variable stage, and tails that follow a voltage across ``res_high_po``.
     - Rows ``stage1_hd3_low``, ``stage1_hd3_code2``, ``stage1_hd3_near0`` and ``post_hd3``. In the stage benches I0 is an ideal voltage across a ``res_high_po`` resistor. The post amplifier forces its ``VREF`` pin across its own ``res_high_po`` resistor and mirrors that current to every tail.
   * - 16
     - The lowest code cannot sit within half a step of 0 dB.
     - blocks gain_min, or hd3 at ss_cold
     - Each stage holds its HD3 share at the codes that can be nearest 0 dB.
     - Rows ``stage1_hd3_low`` (code 0), ``stage1_hd3_code2`` (code 2) and ``stage1_hd3_near0`` (the highest code at or below -3.0 dB at each corner). Code 1 is not run.
   * - 17
     - A CMFB that moves the follower current moves the peaking zero.
     - degrades bandwidth, group delay, CMFB stability
     - Revised in the stage as built: the follower carries the load-law current and the level is moved by a header, not by the follower (see below).
     - Rows ``stage1_bandwidth``, ``stage1_peaking``, ``stage1_cmfb_step`` and ``stage1_cm_after_step``.

Stage common-mode control
-------------------------

The architecture holds each stage's output level by steering a correction current through the resistor between the active-inductor follower and the load gate, with the follower at a fixed current. The built stage does three things differently.

The loads' sources and their well sit on a node ``VSRC`` fed from VDD by a PMOS header. A level amplifier compares the main output common mode with the reference ``VCM`` and drives the header. Single-device runs showed the uncorrected level moving from about 1.09 V at the lowest setting at ss_cold to 1.63 V at the highest at ff_hot. Moving 0.6 V through the follower resistor costs 0.6 V over that resistor on each side, while the resistor must stay at 1 to 4 kΩ for the peaking, which is 150 to 460 µA a side against a 0.86 mA stage.

The share sources are driven by a second amplifier, which holds the main output common mode equal to the output of a quarter-scale replica half circuit. The replica's load carries a quarter of the target load current a·I2 − b·I1, formed once in a generator. The main loads therefore carry the target current instead of the open-loop difference between the tail and the share sources.

The follower sinks mirror the generator's output, so the follower carries the load's target current and the ratio of follower gm to load gm, which sets the peaking, holds over the control range. A fixed follower peaks by 7.8 to 10.1 dB at the lowest setting in the review's runs.

One reviewer, given the architecture, the faults above, the second review's cases and this change, tried to break the schematic by simulation. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 46

   * - #
     - Case found
     - Severity
     - Status
   * - R1
     - At the lowest settings the load gates sit at 0.08 to 0.11 V, so the follower sinks are in triode and the followers carry 80 to 106 µA of a 150 to 167 µA target. HD3 suffers by 4 to 11 dB at tt and the cold corners.
     - blocks HD3
     - Open. HD3 fails at the cold corners, and there the gain at the lowest setting misses its -5.0 dB row, since the loads act as weak diodes. Followers of ``nfet_01v8_lvt`` put the sinks in saturation on the schematic but brought 2.3 to 4.5 dB of peaking at the lowest settings (the stage description, Open rows). The load width, the follower model and share of the load current and the stage common mode are variables of the stage sizing search.
   * - R2
     - Peaking moves over the code, worst where the sinks leave triode before the bypass turns on, 3.3 dB at ff_cold.
     - blocks peaking
     - Mended in the first sizing by doubling the bypass feed, which moves the bypass turn-on ahead of that region, and by halving the bypass to 24 µm, which takes capacitance off the pair's sources. After extraction the stage peaks by 0.78 dB at most. Row ``stage1_peaking``.
   * - R3
     - The 20 µA common-mode step rings at about 250 MHz with 13 to 54% overshoot, through the shared ``VSRC`` node.
     - blocks the CMFB step row
     - Mended by a resistor in series with the level loop's compensation capacitor (``RZE``), which adds a zero, and by larger compensation capacitors. That zero left the level loop with 22.5° of margin (L1 below). With the level amplifier at a quarter of its current and a 14 µm zero resistor the current step overshoots by 10.1 to 12.3% after extraction. Row ``stage1_cmfb_step``, whose figure is taken after half recovery, and the loop-gain and VCM step rows.
   * - R4
     - At the highest setting at the cold corners the share amplifier's output reaches the bottom of its range, and the main load carries 26% more than the replica.
     - blocks gain_high at ff_cold
     - Open. After extraction the gain at the highest setting is 17.69 dB at ff_cold, which meets the revised 16.5 dB row. The share amplifier's output range is left to the stage sizing search. Row ``stage1_gain_high``.
   * - R5
     - Under mismatch the top-setting load current spreads by σ ≈ 50%, mostly from the small generator mirrors. Seven of 16 samples fall below 18.5 dB at tt.
     - degrades gain_high, defeats part of the change
     - Mended. The generator's mirrors are long and have area, I1 enters a long diode and the tails mirror a short one of their own, and the replica is at half scale with its own return. Over 30 samples at tt on the schematic the load current at the highest setting spreads by σ = 10.5% against 48.1% before, and the gain by 0.37 dB against 1.58 dB. Row ``stage1_gain_high_mismatch``: 18.44 to 19.44 dB after extraction.
   * - R6
     - At the lowest setting the share loop can act only one way, so after the step the output stays 41 to 65 mV high.
     - blocks the output CM row after a disturbance
     - Mended by letting the level amplifier sense the main output common mode instead of the replica's, so the header holds the level whatever the share loop does. After the step the extracted stage settles within 6.9 mV. Row ``stage1_cm_after_step``.
   * - R7
     - A full-range code step swings the output common mode to 0.08 V and 1.6 V for up to 200 ns.
     - blocks the code-step rows
     - Open. It matters once the AGC loop moves the code. After extraction the output common mode moves by 0.93 to 1.08 V, and 300 ns after the edge it is still 235 to 473 mV away. The limit of 199 mV is the nearer end of the next stage's input common-mode range at ss_cold. Rows ``stage1_code_step_cm`` and ``stage1_code_step_settle``, pending.
   * - R8
     - The bypass feed and dead-band devices are minimum size, and in one of eight mismatch samples at ss_cold the bypass turns on at the lowest setting.
     - blocks gain_low in that sample
     - Mended. Both devices have twice their width at the same ratio, and with the new generator the bypass replica's drive stays at -343 mV or below in ten samples at ss_cold on the schematic, where one sample of the first sizing reached +751 mV. Row ``stage1_gain_low_mismatch`` (10 samples at ss_cold): -2.82 to -1.66 dB after extraction, which misses -5.0 dB as the nominal does (R1).
   * - L1
     - A loop-gain bench (double injection at ``NHD``) found the level loop with 22.5° of phase margin at ss_cold, y = -0.114, on the schematic, 38.3° after extraction. It crossed 0 dB on the plateau that the zero resistor gives, at up to 357 MHz.
     - blocks the loop margin rows, rings on a VCM step
     - Mended. The level amplifier's tail carries a quarter of its first current and the zero resistor is 14 µm. After extraction the least phase margin is 55.3° and the least gain margin 14.2 dB, both at ss_cold. Rows ``stage1_level_pm``, ``stage1_level_gm``, ``stage1_share_pm`` and ``stage1_share_gm``. The slower loop costs about 4 dB of HD3 at tt.
   * - L2
     - The current-step figure, taken after half recovery, read 9.8 to 13.7% on the loop of L1, while a VCM step with its overshoot taken over the whole response read 16.9% at ss_cold after extraction.
     - hid L1
     - Mended. The step bench adds a 50 mV VCM step at 11 settings with its overshoot over the whole response, now 0.74% at most. Row ``stage1_vcm_step``.

The reviewer did not examine extracted parasitics, the trim DAC's standing current, noise, PSRR, group delay, the supply at ±5% or the crossed corners, and ran transients only, no loop-gain analysis. Rows L1 and L2 come from the project's own loop-gain and step benches, not from that reviewer.

Second review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status
   * - 1
     - The top-setting load current is a small open-loop difference that mismatch can erase, and no row sees it.
     - Mended for stage 1. The share loop slaves the main load current to the replica, and the generator forms a·I2 − b·I1 from long mirrors, so the difference spreads by σ = 7.1% at tt (R5 above). Row ``stage1_gain_high_mismatch``.
   * - 2
     - A common-mode loop can oscillate at the high codes while every row passes, since no transient runs there.
     - Handled for stage 1. The step bench runs at y = -y_max, 0 and +y_max at every corner. The VGA-level rows come with the post amplifier and the top level.
   * - 3
     - No bench powers the block up, so a start-up circuit that fails can pass.
     - Not built yet. The bias cell's pending row carries the rule: a transient that ramps VDD from 0 V, fast and slow, at every corner, must reach the reference current and the output common mode.
   * - 4
     - The gain DAC biased from PTAT but the generator from V/R makes y move with the corner.
     - Not built yet. The pending rows of the gain DAC and the generator carry the rule that the ladder reference, its half-scale offset and I0 all come from the voltage-over-``res_high_po`` reference. The stage benches already feed I1 and I2 from one such I0.
   * - 5
     - The trim DAC's standing 63.5 units per side upset the load current.
     - Not built yet. The trim DAC's pending row carries the rule that a fixed opposite current from the same trim bias cancels the standing current, and both enter the stage benches once the DAC's unit current is known.

Revised split
-------------

Stage 1's output node carries about 100 fF of devices before wiring, so the first split's 18.5 dB at 600 MHz was out of reach. The split moved to a stage span of -5.0 to 16.5 dB at 480 MHz with a post amplifier of about +8 dB, and one reviewer worked cases through the revision (findings 18 to 24 of the architecture's review). The table gives what covers each in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 36 28 32

   * - #
     - Failing case
     - Fix
     - Covered by
   * - Split
     - 18.5 dB at 600 MHz needs 5 GHz of gain-bandwidth at ss_hot, against about 3.6 GHz on the schematic.
     - Stage rows at -5.0 dB and 16.5 dB at every corner, 480 MHz at the highest setting, and cross-coupled neutralisers that follow the input pair's gate-drain capacitance.
     - Rows ``stage1_gain_low``, ``stage1_gain_high``, ``stage1_bandwidth`` and ``stage1_peaking``. The neutralisers' capacitance is compared with the pair's by two methods in the bench ``stage1_neutraliser``.
   * - Law
     - Two stages whose laws bend alike add their distances from a straight line, and stage 1's was 6.0 to 8.0 dB.
     - Each stage holds its own law within 0.6 dB.
     - Row ``stage1_gain_law``, from the gain-law bench at 21 settings of y at every corner.
   * - 18
     - The post amplifier misses -47 dBc at a 2.5 mA tail.
     - A source-follower output stage, or the thesis's active inductive load.
     - Both were measured on the schematic with real tails and CMFB, and the follower output stage was chosen. Rows ``post_hd3``, ``post_supply`` and ``post_supply_mismatch``.
   * - 19
     - The post amplifier's input capacitance breaks stage 2's pole.
     - An input-capacitance row of 60 fF per side at 300 MHz.
     - Row ``post_input_capacitance``, held with cross-coupled MIM neutralisers. Stage 2's bandwidth row with the post amplifier as its load is not built yet (``vga_stage2``).
   * - 20
     - The post amplifier's gain spreads by 2 dB over the corners, so a stage span counted from a resistor ratio is short.
     - The post amplifier's window from its own five-corner run, and each stage from -5.0 to 16.5 dB at every corner.
     - Rows ``stage1_gain_low``, ``stage1_gain_high``, ``post_gain`` and ``post_gain_mismatch``.
   * - 21
     - With the stages unequal, the code nearest 0 dB lies beyond the codes that the stage's HD3 rows run.
     - The stage's HD3 is held at the highest code whose stage gain is at most -3.0 dB at that corner.
     - Row ``stage1_hd3_near0``. The bench scans all 64 codes at 1 MHz, because the gain need not rise with the code, and tests on a behavioural stand-in cover its choice of code.
   * - 22
     - A level loop with 35° of phase margin passed the step row, whose overshoot is taken after half recovery.
     - Loop-gain rows for every common-mode loop, and a VCM step whose overshoot is taken over the whole response.
     - Rows ``stage1_level_pm``, ``stage1_level_gm``, ``stage1_share_pm`` and ``stage1_share_gm`` from the bench ``stage1_loop`` at 11 settings and every corner, and ``stage1_vcm_step``. The level loop was mended (L1 above). The post amplifier's CMFB and tail-reference loops have the rows ``post_cmfb_pm``, ``post_cmfb_gm``, ``post_reference_pm`` and ``post_reference_gm``.
   * - 23
     - A follower output stage has no headroom at a 0.8 V output common mode.
     - An output common mode near 0.6 V, with the active inductive load measured beside it.
     - The output common mode is 0.6 V. Rows ``post_gain``, ``post_hd3`` and ``post_output_cm``.
   * - 24
     - The follower's level moves the post amplifier's gain stage out of its window over the corners.
     - The gain stage's output level is held, and the output common mode carries its own row.
     - The CMFB holds the mean of the gain stage's level and the output level, so each moves by half the followers' VGS over the corners. Rows ``post_hd3``, ``post_gain`` and ``post_output_cm``. Holding the gain stage's level alone put the output 102 to 110 mV from its level at ss_cold and ff_hot.

Post amplifier
--------------

One reviewer, given the architecture, findings 3, 10, 12, 15 and 18 to 24 and the chosen schematic of the post amplifier, tried to break it by simulation before it was drawn. That schematic had 280/0.35 PMOS sources, 160/0.15 followers at 0.45 mA, 2/2 devices in the reference amplifier, a single-finger tail diode and no neutralisers or degeneration capacitor. The cell was then extracted, and the sizes changed as the post amplifier's description gives. The cases below were run again on the cell as built where the status gives a figure.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 46

   * - #
     - Case found
     - Severity
     - Status
   * - P1
     - At VDD = 1.71 V the CMFB still holds the gain stage's level near 1.24 V, so the whole drop comes off the PMOS sources. HD3 fell to -42.0 dBc at ss_cold and -42.9 dBc at ss_hot.
     - blocks HD3 at the supply crossings
     - Mended. Each follower's bulk is on its source, in an isolated p-well on deep n-well, which lowers the gain stage's level by 48 mV, with ``VOCM`` at 0.87 V and degeneration strips of 0.8 µm (see the description of the post amplifier, Low supply). After R and C extraction HD3 at 1.71 V is -50.5 dBc at worst, at ff_hot, against -41.6 dBc at ss_cold on the schematic before, with the stage common mode following VDD. Rows ``post_hd3_low_supply`` and ``post_gain_low_supply`` and the other rows at 1.71 V, met at every locked corner in the sign-off run at commit 907fc6e.
   * - P2
     - A ``VOCM`` that follows VDD, as one from a string off VDD does, puts the output common mode 105.7 mV from its level at ss_cold and 1.71 V.
     - blocks the output CM row at the supply crossings
     - Mended in the benches, open for the bias cell. At 1.71 V the benches hold ``VOCM`` at 0.87 V and let the stage common mode follow VDD, and the output level stays within 58.3 mV of 0.6 V after R and C extraction (row ``post_output_cm_low_supply``). The bias cell must supply such a ``VOCM``, a rule carried by its pending row.
   * - P3
     - Under mismatch the supply spread by σ = 0.20 mA at ff_cold, and 5 of 20 samples exceeded 2.88 mA. The reference amplifier (2/2 devices) gave ``VR`` a σ of 12 mV, and the tail diode was one 2 µm finger.
     - degrades the supply row
     - Mended. The reference amplifier's devices are 8/2 in two fingers, the tail diode has three fingers fed from a copy three times the pass device, and the followers carry a quarter less. Over 20 samples at ff_cold after R and C extraction the supply runs from 1.86 to 2.05 mA (σ = 0.055 mA). Rows ``post_supply`` and ``post_supply_mismatch``. The crossed corner ss with low passives, 2.94 mA on the schematic given to the reviewer, is not run again.
   * - P4
     - Mismatch and a 1.71 V supply together took the gain to 7.44 dB at ff_cold (one seed of 20).
     - degrades the gain window
     - Mended by P3 and the degeneration strips. Over 20 samples at ff_cold after R and C extraction, at commit 907fc6e, the gain runs from 7.66 to 8.70 dB at 1.8 V and from 7.71 to 8.70 dB at 1.71 V. Row ``post_gain_mismatch``, at 1.8 V.
   * - P5
     - An input common mode 50 mV high leaves HD3 at -47.09 dBc at ff_hot.
     - degrades HD3
     - Open. With the followers' bulk on their source, at commit 93bc865, it is -47.3 dBc at ff_hot on the schematic and -46.76 dBc after extraction (case V1). The stage common mode is held within 50 mV by stage 2's output common-mode row, so this is the edge of the window that stage 2 must keep. Listed under the crossings study in ``signoff/pending``.

The reviewer found the following held on the schematic given to the reviewer: the swing (±0.92 V of differential output at ss_cold), the supply at ±5% apart from HD3, the input common mode at 1.15 V, the crossed corners sf and fs at 1.8 V, the loop margins at 1.71 and 1.89 V and at the crossed corners, steps of ``VOCM`` (2.4 to 3.6% overshoot), start-up from a VDD ramp at every corner with no second operating point, and HD3 under mismatch at 1.8 V. The reviewer did not run the extracted netlist, a stage-2 driver, noise or PSRR.

Review of commit 79dd113
------------------------

A review of commit 79dd113 found both drawn cells signed off on capacitance alone, where the architecture asks for Magic's R and C extraction (Verification, Sign-off and CI budget; findings 25 and 33). The sign-off's own R and C extraction of stage 1 held 23,554 resistors, and ngspice did not finish its first operating point within 30 minutes. It also found two modules of the tool importing each other, a level loop whose margin only the layout supplied, and benches too long for the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 46

   * - #
     - Case found
     - Severity
     - Status
   * - X1
     - Neither drawn cell is signed off on its wiring resistance.
     - blocks sign-off
     - Mended for the signal nets of both cells and for the post amplifier's supplies. Each cell is signed off on Magic's R and C extraction, reduced by exact star-mesh elimination of quick nodes (see Extraction). At tt the reduced netlists agree with those that keep every node within 0.03% on supply current, output level, gain and bandwidth. Stage 1's supplies are lumped: the full extraction drops 10.2 mV along ``VDD`` and 8.5 mV along ``VSS`` at tt and gives 4.3% less supply current and 2.2% less bandwidth, which stands in ``signoff/pending``. Rows that moved from capacitance alone (commit 79dd113) to the R and C sign-off run at commit f0f9b12: ``stage1_gain_high`` from 17.05 to 16.44 dB at ff_hot, now missed and pending; ``stage1_bandwidth`` from 388 to 398 MHz at ss_hot; ``stage1_gain_low`` from -2.37 to -1.99 dB at ss_cold; ``stage1_code_step_settle`` from 473 to 940 mV at ss_cold; ``stage1_level_pm`` from 55.3° to 58.7° at ss_cold; ``post_bandwidth`` from 407 to 325 MHz at ss_hot; ``post_supply`` from 2.36 to 2.03 mA at worst; ``post_input_capacitance`` from 54.8 to 56.2 fF; ``post_hd3`` from -49.2 to -48.5 dBc at worst.
   * - X2
     - Lumped, the post amplifier's supplies hide a rise of 24.8 mV of ``VSS`` at its tails' sources at tt, with which its supply current is 13% and its bandwidth 9% lower at tt than with the supplies lumped.
     - degrades the bandwidth row
     - Mended in part. The post amplifier keeps its supplies' resistance in the sign-off, its supply spines are 3 µm wide instead of 1 µm (30.8 mV before, at the earlier degeneration length), and its degeneration strips are 0.65 µm instead of 0.85 µm for the gain that the wiring took. ``post_bandwidth`` is met with 325 MHz at ss_hot against 320 MHz. The metal2 stubs from the tail and sink groups to their rails are as narrow as before.
   * - X3
     - ``tanvo/bench.py`` and ``tanvo/loopgain.py`` import each other.
     - obscures the tool
     - Mended. ``tanvo.loopgain`` cuts a netlist and reads a run's data and imports neither. ``tanvo.loopbench`` writes the cut copy, runs the bench for ``tanvo loop`` and as the sign-off's command, and imports ``tanvo.bench`` and ``tanvo.loopgain``. The tests check what they checked before, through the new module.
   * - X4
     - The level loop has 37.9° of phase margin at ss_cold on the schematic against its 45° row, and only the layout lifts it.
     - misleads a search on the schematic
     - Mended. The margin came from 3.26 fF of wiring from ``CMS`` to ``NHD``, across the level amplifier (see the description of stage 1, Common-mode loop gain). ``CLM``, a 2 × 2 µm MIM capacitor, now joins the two. At ss_cold the level loop has 76.5° and 17.3 dB on the schematic (``tanvo loop stage1``) and 75.9° and 17.7 dB after R and C extraction, in the sign-off run at commit 243dded. The current step's overshoot rose from 11.3% to 14.2% at ss_hot with the bench as it was, against 15%, and reads 14.3% with its 2 ns steps.

Post amplifier at the low supply
--------------------------------

One reviewer, given the post amplifier with its followers' bulk on their source, ``VOCM`` at 0.87 V and 0.8 µm degeneration strips (commit 93bc865), tried to break it by simulation on the schematic and on the R and C extraction. The extraction then gained the p-well junctions (case V3), and the figures in the status column are from commit 907fc6e where a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 14 46

   * - #
     - Case found
     - Severity
     - Status
   * - V1
     - With the input common mode 50 mV high, HD3 after extraction is -46.76 dBc at ff_hot and 1.8 V, -46.54 dBc at sf and 125 °C, and -43.72 dBc at ff_hot and 1.89 V. The input common mode follows VDD while the gain stage's level is held against a fixed ``VOCM``, so the input pair runs out of drain room at ff_hot.
     - degrades HD3 at the edge of the stage common-mode window
     - Open, as case P5. ``VOCM`` at 0.88 V gains about 0.4 dB at ff_hot and 1.89 V but costs 0.8 dB at ss_hot and 1.71 V, and input pairs of 24 to 30 µm or 0.22 to 0.25 µm long gained nothing there on the schematic. Stage 2's output common-mode row bounds the input, and the case is listed under the crossings study in ``signoff/pending``.
   * - V2
     - HD3 at ff_hot and 1.89 V is -47.05 dBc after extraction, and 2 of 20 mismatch samples on the schematic reach -46.65 and -46.73 dBc.
     - the supply crossing fails under mismatch
     - Open. On the extraction at commit 907fc6e (``tanvo sim post --bench post_hd3 --corners benches/crossings.toml --corner ff_hot_1v89 --cells build/rc/vga_post.spice --samples 20``), 11 of 20 samples miss the row, from -47.65 to -45.62 dBc with a mean of -46.87 dBc, while the nominal run gives -47.06 dBc. The cause is that of V1. The crossings study runs nominal corners, and this case is listed under it in ``signoff/pending``.
   * - V3
     - Magic extracts only 24.7 fF between each isolated p-well and its deep n-well, where the kit's junction is about 72 fF at tt. With the junctions as diodes, the bandwidth at ss_hot and 1.71 V fell from 342.1 to 327.0 MHz.
     - overstates the bandwidth margin
     - Mended. The layout script writes each isolated p-well's area and perimeter, and the extraction adds the rest of the junction at ss, 62.9 fF a side (see Extraction, Flow). The bandwidth is 340 MHz at ss_hot and 331 MHz at ss_hot and 1.71 V in the sign-off run at commit 907fc6e.
   * - V4
     - The extracted cell has a differential output offset of -33.3 mV at tt without mismatch, -23.1 mV before the change. The tails' sources sit at unequal heights on ``VSS``, 25.65 mV for ``MTA`` against 20.69 mV for ``MTB`` at tt, since ``MTA`` shares its row with the followers and the sinks. Over 20 samples at ff_cold and 1.71 V the offset runs from -64.4 to +5.6 mV.
     - uses trim range
     - Open. The trim range must be derived with the extracted post amplifier, which the trim step's pending row carries. Drawing ``MTA`` and ``MTB`` as one common-centroid group, or giving them equal ``VSS`` straps, would remove it.
   * - V5
     - ``tanvo sim --cells`` ran the extracted netlist without the sign-off's ``klu rshunt=1e12``, so nodes of the sense strips had no dc path and the operating point came from a transient, with supply and level figures about 1% apart between runs.
     - misleads runs on the extraction
     - Mended. ``tanvo sim`` and ``tanvo loop`` add the options of ``signoff/vga.toml`` to every run on a netlist given with ``--cells``, and at the five corners at 1.71 V they give the sign-off's figures.

The reviewer found the following held: every crossing of ``benches/crossings.toml`` on the extraction, power-up and power-down from VDD ramps of 10 ns to 100 µs at every locked corner and 1.71 and 1.89 V on the schematic with the junctions as diodes, and on the extraction at two corners, with one operating point and no forward-biased p-well, the gain over 20 samples at ff_cold and 1.71 V (7.71 to 8.70 dB), HD3 over 20 samples at ff_hot and 1.71 V on the schematic (-50.67 dBc at worst), recovery from overloads of up to 17 times full scale within 11 ns, the CMFB margins with the junctions, supply ripple, and leakage of 0.18 nA per p-well at 125 °C. The reviewer did not run the sign-off itself, HD3 under mismatch on the extraction, mismatch at tt or ss_hot and 1.71 V on the extraction, gradients between the two p-wells, noise or a stage-2 driver. In the reviewer's ramp runs the kit's level-3 ``pw2dn`` diode left a constant 30.5 µA after a step, which looked like a second operating point. The extraction adds a capacitor, since the sign-off's comparison of the extracted netlist with the schematic admits no device that the schematic lacks.
