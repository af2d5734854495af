Variable-gain stage 1
=====================

``vga_stage1`` is the first of the two variable-gain stages of the VGA. It is a source-degenerated NMOS pair with diode-connected PMOS loads, whose gain is set by the ratio of the input-device current to the load current. Stage 2 is the same circuit with its own sizes.

Circuit
-------

The input pair (``nfet_01v8_lvt``) carries the tail current I1 scaled up elevenfold, split between two tail sources, one at each source. The tails mirror a short diode of their own length, fed with a quarter of I1 from the generator's copy of I1, so that the diode that takes I1 can be long (see Mismatch). A ``res_high_po`` resistor between the two sources degenerates the pair, and its midpoint is the pair's common-source node. An NMOS across the resistor bypasses it in triode. Its gate is driven from a diode-connected replica whose source sits on that midpoint and which carries a mirror of the share current less a dead-band current, so the bypass stays off at the lowest settings and turns on at the high ones.

Two neutralisers cancel the Miller part of the input pair's gate-drain capacitance, as in "Design of a Variable Gain Amplifier for an Ultra Wideband Receiver" (Chapter II, section A.3). Each is an ``nfet_01v8_lvt`` of the pair's length, half its width and the same finger width, with its gate on one input and its drain and source on the output of the same phase (``MNA`` from ``INP`` to ``OUTP``). Its gate and its channel both sit at the stage common mode, so it is off, and its capacitance is the overlap on its two sides, which follows the pair's gate-drain overlap over the corners. Every stage carries its own neutralisers, so the stage that follows cancels the Miller part of the load that it presents.

Each load is a ``pfet_01v8`` whose gate is driven from its drain through an NMOS follower and a ``res_high_po`` resistor. This is the active inductor of "Design of a Variable Gain Amplifier for an Ultra Wideband Receiver" (Chapter III, section A.3.a). The resistor sets the peaking zero. PMOS share sources beside the loads carry the rest of the input current.

A generator forms the target load current a·I2 − b·I1 once, at a quarter of the load's current, from long mirrors of I1 and I2. A second mirror doubles it into a half-scale replica half circuit. The main loads are made to carry the target by two loops.

- The share loop compares the main output common mode, taken from ``res_high_po`` sense resistors with ``cap_mim_m3_1`` capacitors across them, with the output of the replica, whose load carries twice the generator's current. Its amplifier drives the share sources. When the two outputs agree, each main load carries twice what the replica's load carries.
- The level loop compares the main output common mode with ``VCM`` and drives a PMOS header that feeds the loads' sources and their well (node ``VSRC``). A resistor in series with its compensation capacitor gives the loop a zero.

The follower sinks mirror the generator's output too, so each follower carries the load's target current. The ratio of follower gm to load gm, which sets the peaking, then holds over the control range. The reasons for these loops in place of the architecture's correction current through the follower resistor are in the design review.

At y = -y_max the target exceeds half the tail current, so the share loop holds the share sources off and the loads carry the whole input current. There the stage is most linear and its gain is lowest.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDD``, ``VSS``
     - supply
     - 1.8 V and ground, ``VSS`` is the substrate
   * - ``INP``, ``INN``
     - input
     - differential input at the stage common mode
   * - ``OUTP``, ``OUTN``
     - output
     - differential output at the stage common mode, in phase with the input
   * - ``I1``
     - input current
     - tail reference, I0(1+y)², sunk into a diode to ``VSS``
   * - ``I2``
     - input current
     - load-law reference, I0(1−y)², sunk into a diode to ``VSS``
   * - ``IB``
     - input current
     - amplifier bias, 10 µA at 27 °C, proportional to absolute temperature
   * - ``VCM``
     - input
     - the stage common mode

The stage common mode is 1.2 V. The benches set I0 to about 20 µA with an ideal 0.22 V across a ``res_high_po`` resistor, so I0 follows the resistor corner as the bias block's reference will, and y runs from -y_max to +y_max with y_max = 0.19. Every bench loads the outputs with a second copy of the stage at the same setting.

Sizes
-----

All sizes are in ``design/sizes.toml``, and ``cells/vga_stage1.spice`` is written from it by ``tanvo netlist``. This is the first sizing with neutralisers and with the compensation changed for them (see Neutralisation). The stage sizing search replaces it. The follower resistors are 0.6 µm long. At the kit's 0.5 µm minimum the generator draws a body under 0.35 µm, which breaks P+poly.1a, so the sizes reader refuses a ``res_high_po_0p35`` shorter than 0.51 µm.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (µm), fingers
     - Current at y = -y_max, +y_max (tt)
   * - Input pair
     - ``nfet_01v8_lvt``
     - 16 / 0.25, 4
     - 139, 296 µA each
   * - Neutralisers
     - ``nfet_01v8_lvt``
     - 8 / 0.25, 2
     - off
   * - Tails
     - ``nfet_01v8``
     - 44 / 0.5, 44
     - as the input pair
   * - Loads
     - ``pfet_01v8``
     - 12 / 0.5, 4
     - 139, 18 µA each
   * - Share sources
     - ``pfet_01v8``
     - 48 / 0.5, 12
     - 0, 277 µA each
   * - Followers
     - ``nfet_01v8``
     - 4 / 0.5, 2
     - the load's target current
   * - Bypass
     - ``nfet_01v8``
     - 24 / 0.15, 6
     - off, triode
   * - Degeneration
     - ``res_high_po_0p35``
     - two of 3 µm
     - about 3.7 kΩ each
   * - Header
     - ``pfet_01v8``
     - 24 / 0.15, 4
     - both loads and the replica
   * - Level Miller capacitor ``CLM``
     - ``cap_mim_m3_1``
     - 2 × 2
     - from ``CMS`` to ``NHD``

Stage common mode
-----------------

The stage common mode was chosen between 1.2 V and 1.3 V from the HD3 and the tail headroom at ss_cold. The tail headroom is the tail's VDS less its VDSAT, as ngspice reports them, with the inputs held at the negative peak of the 0.5 V peak differential swing at the lowest setting. The figures are from ``tanvo sim stage1 --corner ss_cold --corner tt``, the second run with ``--param vcm=1.3``, on the schematic of the first sizing.

.. list-table::
   :header-rows: 1

   * - Stage common mode
     - Corner
     - Tail headroom (mV)
     - HD3 lowest, code 2 (dBc)
     - Gain highest (dB)
     - Peaking (dB)
     - Output CM error (mV)
   * - 1.2 V
     - ss_cold
     - 134
     - -35.8, -35.6
     - 18.55
     - 0.47
     - 2.2
   * - 1.2 V
     - tt
     - 160
     - -59.9, -52.3
     - 18.55
     - 0.22
     - 3.8
   * - 1.3 V
     - ss_cold
     - 219
     - -48.8, -47.3
     - 14.36
     - 2.70
     - 11.7
   * - 1.3 V
     - tt
     - 246
     - -51.4, -50.8
     - 16.43
     - 1.34
     - 3.4

1.3 V gives 85 mV more tail headroom and 12 to 13 dB better HD3 at ss_cold, but costs 2.1 to 4.2 dB of gain at the highest setting and brings 1.3 to 2.7 dB of peaking, since the load's drain-to-source voltage shrinks by the same 0.1 V. At 1.2 V the tail keeps 134 mV above saturation at ss_cold, and the stage meets its peaking row and its gain row at the cold corners there. 1.2 V is used. Neither level meets the HD3 row at ss_cold with this sizing.

Gain law
--------

The row ``stage1_gain_law`` holds the largest distance of the gain at 1 MHz in dB from its least-squares straight line against y, over 21 settings from -y_max to +y_max. The bench ``stage1_law`` prints the gain at each setting and ``python3 -m tanvo.law`` fits the line after each run. ``tanvo law stage1`` gives the same figures on the schematic. Its figures after extraction are in the table below.

The law is far from a straight line. The gain stays near its lowest value up to about y = -0.13, where the bypass turns on over two settings and the gain rises by 10 to 13 dB, and then climbs evenly. The bypass replica of this sizing is a long, narrow device, so a small current beyond the dead band drives the bypass far into conduction. One other sizing was run on the schematic with ``tanvo law stage1``, with a replica of 6 µm at 0.15 µm and a feed and a dead band three times as large. It gave a distance of 2.1 to 3.1 dB, but only 12.3 to 13.8 dB at the highest setting and 2.5 dB of peaking at ff_cold. The sizing search takes up the law.

Neutralisation
--------------

The bench ``stage1_neutraliser`` measures a neutraliser's capacitance from its gate to its joined drain and source, and the gate-drain capacitance of one input device in saturation (its source 0.27 V below the stage common mode, as at the lowest setting). The neutraliser's figure is taken twice, from the imaginary part of the gate current at 100 MHz and from the gate current during a 0.1 V ramp of 1 ns, and a test holds the two within 10% of each other and the neutraliser within 20% of the pair. The figures are from ``tanvo sim stage1``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Neutraliser, ac (fF)
     - Neutraliser, ramp (fF)
     - Input device, gate to drain (fF)
   * - tt
     - 4.22
     - 4.17
     - 4.08
   * - ss_cold
     - 3.97
     - 3.95
     - 3.95
   * - ss_hot
     - 4.39
     - 4.25
     - 3.96
   * - ff_cold
     - 4.28
     - 4.25
     - 4.22
   * - ff_hot
     - 4.90
     - 4.71
     - 4.22

A neutraliser of half the pair's width matches the pair within 1% at ss_cold and exceeds it by up to 16% at ff_hot, where its gate-to-channel capacitance grows with temperature. The width was chosen from the ac bench on the schematic, run with the neutraliser width changed in a copy of the sizes file. The figures are the worst over the five corners.

.. list-table::
   :header-rows: 1

   * - Neutraliser width (µm)
     - Bandwidth at ss_hot (MHz)
     - Largest peaking (dB)
   * - 0.84
     - 511
     - 0.94 at ff_cold
   * - 4
     - 575
     - 1.07 at ff_cold
   * - 8
     - 643
     - 1.42 at ff_cold
   * - 12
     - 680
     - 2.77 at ff_cold

In the layout each neutraliser is one piece of two 4 µm fingers at an end of the input pair's common-centroid row (``MNA M1A M1B M1B M1A MNB``), inside its end dummies and its guard ring, so that its overlaps are drawn like the pair's.

8 µm is the width at which the neutraliser equals the pair. On the schematic it brings 1.42 dB of peaking at ff_cold, but after extraction the stage peaks by 0.80 dB at most, and the bandwidth at ss_hot rises from 320 MHz to 397 MHz.

The neutralisers also load each output with a few femtofarads for the common mode, which moved the common-mode loops. After extraction the overshoot of the step row rose from 14.5% to 23.0% at ss_cold, at the highest setting. The share loop's compensation capacitor and the level loop's zero resistor were changed, each build extracted and the step bench run at every corner:

.. list-table::
   :header-rows: 1

   * - Share compensation (µm square)
     - Level zero resistor (µm)
     - Worst overshoot (%)
   * - 20
     - 6
     - 23.0 at ss_cold
   * - 22
     - 6
     - 20.7 at ss_cold
   * - 25
     - 6
     - 17.3 at ss_cold
   * - 28
     - 6
     - 16.5 at ff_hot
   * - 30
     - 6
     - 17.1 at ss_hot
   * - 28
     - 4
     - 21.9 at ss_hot
   * - 28
     - 8
     - 13.7 at ff_hot

That sizing used 28 µm and 8 µm. The step figure is taken after half recovery, and it did not show that the level loop then had 22.5° of phase margin at ss_cold on the schematic. The level loop's compensation was set again with the loop-gain bench (see Common-mode loop gain).

Mismatch
--------

At the highest setting the target load current is a small difference of two larger currents, a·I2 = 21.4 µA and b·I1 = 17.2 µA at tt for a target of 4.2 µA, so an error in either term grows about fivefold in the difference. In the first sizing the generator's mirrors were 0.5 to 3.25 µm² at L = 0.5 µm and the load current spread by σ = 48%.

Each mirror's current error is σ(ΔI/I) = (gm/ID)·σ(ΔVT), with σ(ΔVT) = A·(1/(W1·L1) + 1/(W2·L2))^½. The kit's mismatch models draw the threshold of each device with a deviation of A/(W·L)^½, where A is 3.356 mV·µm for ``nfet_01v8`` and 5.856 mV·µm for ``pfet_01v8`` (the parameters ``vth0_slope`` of the kit's invariant parameter set, used by every bin of the sizes here). The generator's mirrors are now long, so that they run in strong inversion at a low gm/ID and have area. I1 enters a diode of 8/2 µm, which the tails' 0.5 µm length could not share, so the tails mirror a diode of their own that the generator's copy of I1 feeds. The table gives the three mirrors whose errors grow in the difference, with gm/ID from an operating point at the highest setting at tt on the schematic.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Areas (µm²), first sizing
     - gm/ID (1/V)
     - σ(ΔI/I), first sizing
     - Areas (µm²), now
     - gm/ID (1/V)
     - σ(ΔI/I), now
   * - ``MR2`` to ``MLA``, a·I2
     - 2, 3.25
     - 13.8
     - 4.2%
     - 16, 26
     - 10.9
     - 1.2%
   * - ``MR1`` to ``MC``, I1
     - 2, 0.5
     - 10.5
     - 5.6%
     - 16, 8
     - 7.8
     - 1.1%
   * - ``MCD`` to ``MLB``, b·I1
     - 1, 2.5
     - 8.2
     - 5.7%
     - 32, 40
     - 4.2
     - 0.6%

Taken in quadrature with the weights of their terms, these give σ = 40% for the generator's output in the first sizing and 7.9% now. The mismatch run below gives 49.5% and 7.1%. The rest of the spread is in the replica, which sets the main loads to twice its own current through the share loop. The replica load and follower were doubled to half scale, and the generator's output now reaches the replica through long mirrors of its own (``MLC``, ``MRR``, ``MTR``) instead of the short return that also feeds the follower sinks. A larger share amplifier (4/1 µm input pair, 2/1 µm loads) took the spread from 10.4% to 9.8% only, in runs before the level amplifier's change, and slows the loop, so it was not kept.

The figures come from ``tanvo sim stage1 --bench stage1_load --corner tt --samples 30`` on the schematic, with seeds 1 to 30, at commit 4de3575 for the first sizing and with the sizes of this document. The load current is the mean of the two main loads at y = +y_max.

.. list-table::
   :header-rows: 1

   * - Figure at y = +y_max, tt
     - First sizing, mean
     - σ
     - Now, mean
     - σ
   * - Load current (µA)
     - 17.27
     - 8.32 (48.1%)
     - 16.88
     - 1.77 (10.5%)
   * - Generator output a·I2 − b·I1 (µA)
     - 4.07
     - 2.02 (49.5%)
     - 4.21
     - 0.30 (7.1%)
   * - Gain at 1 MHz (dB)
     - 19.02
     - 1.58
     - 18.80
     - 0.37

The gain at the highest setting ran from 16.32 to 23.20 dB over the 30 samples in the first sizing and runs from 18.20 to 19.72 dB now. The mend costs supply current: the longer mirrors carry I1/2 instead of I1/4, the tails' diode takes I1/4 and the replica and its return take twice as much. The stage draws 0.716 mA at tt on the schematic, 39 µA more than before.

At the lowest setting the bypass must stay off. Its replica is fed by a 1/15 copy of the share current and loaded by a dead-band current of 0.21·I1, so the bypass turns on once the share current passes about 3.2·I1. In the first sizing both devices were near the kit's smallest. Both now have twice the width at the same ratio, so the turn-on point is unchanged and their own spread is smaller. The bench ``stage1_load`` also prints the bypass replica's gate less the degeneration midpoint at y = -y_max. From ``tanvo sim stage1 --bench stage1_load --corner ss_cold --samples 10``, at commit 4de3575 and with the sizes of this document:

.. list-table::
   :header-rows: 1

   * - Figure at y = -y_max, ss_cold, 10 samples
     - First sizing
     - Now
   * - Bypass drive, greatest (mV)
     - +751
     - -343
   * - Gain at 1 MHz (dB)
     - -3.33 to +2.06
     - -3.20 to -1.54
   * - Share current, greatest (µA)
     - 22.3
     - 23.8

In the first sizing one sample turned the bypass on. Now every sample keeps it off by more than 0.3 V. The gain at the lowest setting still misses -5.0 dB at ss_cold in every sample, as it does without mismatch, because the follower sinks sit in triode there (review finding R1). The row ``stage1_gain_low_mismatch`` holds the ten samples after extraction.

Common-mode steps
-----------------

The bench sources drive the control currents from a node ``ctl`` whose voltage is y. It sits at the parameter ``y``, so ``alterparam y`` still sets the level, and a pulse of ``ystep`` at ``ydelay`` with edges of ``yedge`` moves it for ``ywidth``. The stage and its load then change setting together, as the VGA's code moves both stages. ``VCM`` steps in the same way by ``vcmstep`` at ``vcmdelay`` with edges of ``vcmedge``. Both steps are zero unless a bench sets them. With both at zero, the ac, step and law benches at tt and ss_cold and the hd3 bench at tt gave the figures of the earlier sources, which read y in the B-sources, to within 0.0002 MHz of bandwidth and 0.000001 dB of HD3, and the step and law figures did not change.

The bench ``stage1_codestep`` moves y from -y_max to +y_max and back, with 10 ns edges and each level held for 1.5 µs. In the first sizing the longest recovery to within 5 mV, at ff_cold after extraction, took 1.05 µs from the start of the rising edge. The row ``stage1_code_step_cm`` holds the largest distance of the output common mode from ``VCM`` from the first edge on, and ``stage1_code_step_settle`` the largest distance from 300 ns after the start of each edge to the next edge or the end, the worse of the two edges.

The limit of ``stage1_code_step_cm`` is the input common-mode range of the next stage. The bench ``stage1_cm_range`` holds ``VCM`` at 1.2 V and walks the input common mode down to 0.4 V and up to 1.8 V in 10 mV steps at the lowest setting. Where the gain at 1 MHz first leaves a band of 0.5 dB about its value at 1.2 V, it interpolates the end. When one end is not reached, the half-width is printed only if the other end is nearer than the walk's bound. The bench is listed in ``signoff/vga.toml`` without a row, so the sign-off does not run it and ``signoff sim signoff/vga.toml stage1_cm_range --corner ss_cold,ff_hot`` does. The limit was set from the first sizing. The same command on this sizing gives a low end of 0.997 V and a half-width of 202.7 mV at ss_cold, and 0.935 V to 1.668 V with a half-width of 264.8 mV at ff_hot, so the limit of 199 mV stands. The first sizing gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1.2 V (dB)
     - Low end (V)
     - High end (V)
     - Half-width to the nearer end (mV)
   * - ss_cold
     - -2.78
     - 1.000
     - beyond 1.8
     - 199.8
   * - ff_hot
     - -7.17
     - 0.936
     - 1.669
     - 263.6

Below the range the gain rises, and above it the gain falls. The row's limit is 199 mV. On the schematic the ends are 0.934 to 1.005 V and 1.672 V to beyond 1.8 V over the five corners.

The step bench adds a 50 mV step of ``VCM`` with a 0.1 ns edge at 11 settings, y = -y_max + k·y_max/5. The row ``stage1_vcm_step`` holds the overshoot of the output common mode over the whole response, the peak beyond the final value over the rise from the value before the step, worst over the settings. Each transient runs 200 ns past the step with steps of at most 500 ps. On the first sizing at ss_cold, y = -0.114, on the schematic, a run with a 10 ps step to 580 ns past the step gave 17.55% against the bench's 17.58%.

The transients of the step and code-step benches were shortened for the CI budget. The current step's transient now takes steps of at most 2 ns instead of 0.2 ns, the VCM step's at most 500 ps instead of 50 ps, and the code step's at most 8 ns instead of 0.2 ns. Each was compared with its earlier form on the R and C extraction with ``CLM`` by overriding the parameters ``step_max``, ``vcm_step_max`` and ``code_step_max`` (for example ``signoff sim signoff/vga.toml stage1_step --corner tt,ss_hot --at step_max=2n --at vcm_step_max=500p``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Earlier form
     - Shortened
     - Difference
   * - Current step overshoot (%)
     - tt
     - 11.83
     - 11.94
     - +1.0%
   * - Current step overshoot (%)
     - ss_hot
     - 14.19
     - 14.33
     - +1.0%
   * - CM after the current step (mV)
     - tt, ss_hot
     - 2.41, 2.79
     - 2.41, 2.79
     - 0
   * - VCM step overshoot (%)
     - tt, ss_hot
     - 0, 0
     - 0, 0
     - 0
   * - Code step, largest (mV)
     - tt
     - 1030.9
     - 1030.7
     - -0.02%
   * - Code step, largest (mV)
     - ss_cold
     - 1072.1
     - 1073.1
     - +0.1%
   * - Code step, after 300 ns (mV)
     - tt
     - 411.5
     - 408.0
     - -0.8%
   * - Code step, after 300 ns (mV)
     - ss_cold
     - 926.4
     - 924.7
     - -0.2%

Steps of at most 4 ns and 1 ns in the step bench gave 13.21% of overshoot at tt, 11.7% above the earlier form, and were not used.

The figures are from the sign-off run of Figures after extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code step, largest (mV)
     - Code step, after 300 ns (mV)
     - VCM step overshoot (%), at y
   * - tt
     - 1031
     - 408.0
     - 0
   * - ss_cold
     - 1073
     - 924.7
     - 0
   * - ss_hot
     - 951.4
     - 380.8
     - 0
   * - ff_cold
     - 1070
     - 347.5
     - 0
   * - ff_hot
     - 927.9
     - 239.7
     - 0

Both code-step rows miss at every corner, the largest distance by about five times its limit. When y rises, the tail current more than doubles within the 10 ns edge, and the output common mode falls by about 1 V. In the first sizing, whose waveforms were read from the same transients, the output common mode came back to within 50 mV of ``VCM`` 430 to 590 ns after the start of the rising edge on the schematic, after a rebound of up to 285 mV, and after extraction at ff_cold after 740 ns. When y fell, it rose by about 0.45 V and came back within 160 ns. With the slower level loop of this sizing it is still 240 to 925 mV away 300 ns after the edge. The first sizing's VCM step peaked 1.4 ns after the step at ss_cold on the schematic and then rang at about 380 MHz, 16.9% over its final value after extraction. With the mended level loop and ``CLM`` the output common mode follows VCM without passing its final value at any corner. Tests run the three measurements on behavioural stand-ins.

HD3 near 0 dB
-------------

The lowest-setting gain moves by about 5 dB over the corners, so the code nearest 0 dB total gain is the lowest only at the corner with the most gain. The row ``stage1_hd3_near0`` takes HD3 at the highest of the 64 codes whose stage gain at 1 MHz is at most -3.0 dB at that corner. Code c is the setting y = -y_max + 2c·y_max/63. The hd3 bench runs an ac analysis at 1 MHz at every code, since the gain need not rise with the code, keeps the highest code that qualifies and runs the transient there. When no code qualifies it prints no figure, and the row fails. Tests run the same search on a behavioural stand-in. The figures are from the sign-off run of Figures after extraction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain at 1 MHz (dB)
     - Output fundamental (V peak)
     - HD3 (dBc)
   * - tt
     - 12
     - -4.50
     - 1.15
     - -15.6
   * - ss_cold
     - none
     - -1.99 at code 0
     - -
     - -
   * - ss_hot
     - 12
     - -7.06
     - 0.83
     - -18.2
   * - ff_cold
     - none
     - -2.19 at code 0
     - -
     - -
   * - ff_hot
     - 12
     - -6.05
     - 0.93
     - -17.6

At each corner that has such a code, it lies just below the bypass turn-on, and the 0.5 V peak input turns the bypass on. The output fundamental is 1.7 to 2.3 times the 0.5 V peak input, 11 to 12 dB above the small-signal gain. In a 2 µs transient at tt, code 10, on the extracted netlist before the neutralisers, the first period gave -45 dBc at 0.28 V and the stage settled into its higher-gain state from the eighth period on.

The bench runs six periods in steps of 400 ps. It ran ten periods in 20 ps steps before, and the shorter forms were compared with that on the R and C extraction with ``CLM`` by overriding the bench's parameters ``hd3_step`` and ``hd3_periods`` (for example ``signoff sim signoff/vga.toml stage1_hd3 --corner tt,ss_cold,ff_hot --at hd3_step=400p --at hd3_periods=6``). ss_cold has no code at or below -3.0 dB, so ff_hot stands in for it near 0 dB. The largest distance from the earlier form, in dB:

.. list-table::
   :header-rows: 1

   * - Form
     - Lowest setting
     - Code 2
     - Near 0 dB
   * - 50 ps, eight periods
     - 0.015
     - 0.047
     - 0.044
   * - 100 ps, eight periods
     - 0.013
     - 0.048
     - 0.045
   * - 50 ps, six periods
     - 0.032
     - 0.225
     - 0.182
   * - 100 ps, six periods
     - 0.030
     - 0.225
     - 0.183
   * - 200 ps, six periods
     - 0.028
     - 0.228
     - 0.186
   * - 400 ps, six periods
     - 0.019
     - 0.239
     - 0.199
   * - 200 ps, five periods
     - 0.039
     - 0.430
     - 0.355
   * - 100 ps, four periods
     - 0.054
     - 0.725
     - 0.696

The figures at ten periods in 20 ps steps were -48.06, -47.57 and -15.36 dBc at tt, -37.08 and -36.16 dBc at ss_cold and -59.71, -59.95 and -17.43 dBc at ff_hot. Four periods end while the stage at the near-0 dB code is still moving into its higher-gain state.

Common-mode loop gain
---------------------

The bench ``stage1_loop`` measures the return ratio T of both common-mode loops, each cut at its amplifier's output, at 11 settings y = -y_max + k·y_max/5 (k = 0 to 10). ``python3 -m tanvo.loopbench stage1`` copies the stage's subcircuit from the netlist under test as ``vga_stage1_loop``, with ``NHD`` (level loop) and ``NSH`` (share loop) each split in two. The drains and sources of the transistors on the net go to its driver side (``ME2`` and ``MEL2``, ``MD2`` and ``MDL2``, or their extracted fingers), and the gates, the bulks and every resistor, capacitor and extracted parasitic to its load side. The deck ``benches/stage1_loop.sp`` joins the two sides of each net by a 0 V source and feeds a 0 A source into the driver side, so the operating point is the stage's own and one loop stays closed while the other is measured. The command refuses a netlist without the subcircuit, the net, a driver or a load on it.

Each loop is run twice from 1 Hz to 10 GHz at 40 points a decade, with 1 V in series, load side positive, and with 1 A into the driver side. The source's current i is counted from the load side to the driver side, so the load takes −i and the driver 1 + i.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Tv
     - −v(driver side) / v(load side), with the voltage injection
   * - Ti
     - (1 + i) / (−i), with the current injection
   * - T
     - (Tv·Ti − 1) / (Tv + Ti + 2), positive at low frequency in a loop with negative feedback
   * - Phase margin
     - 180° plus the phase of T at each 0 dB crossing, the phase taken continuously from its value at 1 Hz
   * - Gain margin
     - −|T| in dB wherever that phase passes −180° or another odd multiple of 180°

Both margins are interpolated linearly in log f between points. Every crossing counts, and each figure is the least over the settings at which the loop crosses 0 dB, printed with its y. A setting at which the loop stays below 0 dB is printed with its largest loop gain and gives no margin. When no setting crosses, the bench prints no margin for that loop and its rows fail as not measured, and so does the gain margin row when the phase passes −180° at no crossing setting. A loop that crosses 0 dB with more than 90° of phase at 1 Hz has positive feedback, and the run fails. ``tanvo loop stage1`` runs the same bench on the schematic and prints every setting.

The method is checked by tests against a loop of ideal elements, an inverting amplifier of 60 dB with poles at 1 kHz and 1 MHz whose 10 kΩ output drives 20 kΩ in parallel with 1 pF through the cut. T agrees with its return ratio within 10⁻⁵ up to 100 MHz, and the phase margin is 58.78° against 58.72° calculated. On the schematic at ss_cold and y = -0.114, T/(1+T) from the level loop's T peaks by 9.36 dB at 376 MHz. A direct ac run from ``VCM`` with both loops closed peaks by 8.00 dB at ``CMS`` and by 8.99 dB at the output common mode, both at 376 MHz. T scaled by 2 or by 1/2, or of the other sign, would predict 22.2, 0.6 or 1.5 dB.

The cross-check against a direct ac run needs a loop that peaks, so it runs on the netlist of the first sizing, kept as a test input. With the mended level loop the closed loop barely peaks, and a wrong T would not show.

The first sizing failed the rows. Its level loop crossed 0 dB at up to 357 MHz on the schematic, and its least phase margin was 22.5° at ss_cold, y = -0.114, on the schematic and 38.3° after extraction, once the generator of the section Mismatch was in. The zero resistor in series with ``CCE`` was long enough that above the zero the loop gain stayed flat at about gm·R of the level amplifier, and it crossed 0 dB on that plateau, where the header node and the amplifier's mirror take the phase. A shorter resistor lowers the plateau and gives margin, but the 20 µA current step then leaves a deeper dip below its final value. The common-mode impedance of the outputs has two zeros at DC, one for each integrating loop, so the step response has no net area, and the fast rise must be paid back by a dip. The dip is shallower the slower the level loop's integrator is against its plateau. The level amplifier's tail therefore got a role of its own (``level_tail``) and now carries a quarter of its first current, and the zero resistor is 14 µm long instead of 8 µm. The plateau falls to less than half and the integrator's gain to about a quarter.

Each build below was extracted and ``signoff sim signoff/vga.toml stage1_step stage1_loop`` run at every corner. The figures are the worst over the corners.

.. list-table::
   :header-rows: 1

   * - Level amplifier tail (W/L, µm)
     - Zero resistor (µm)
     - Share compensation (µm square)
     - Level phase margin (°)
     - Current step overshoot (%)
   * - 1/1
     - 8
     - 28
     - 38.3
     - 18.2
   * - 1/1
     - 6
     - 28
     - 51.2
     - 23.9
   * - 0.5/1
     - 8
     - 28
     - 64.4
     - 19.8
   * - 0.5/1
     - 8
     - 22
     - 64.5
     - 20.7
   * - 0.5/1
     - 10
     - 28
     - 49.7
     - 15.4
   * - 0.5/1
     - 12
     - 30
     - 42.0
     - 12.7
   * - 0.5/2
     - 12
     - 28
     - 61.9
     - 13.7
   * - 0.5/2
     - 14
     - 28
     - 55.3
     - 12.3
   * - 0.5/2
     - 16
     - 28
     - 49.7
     - 11.3
   * - 0.5/2
     - 20
     - 28
     - 38.8
     - 13.0
   * - 0.42/3.4
     - 24
     - 28
     - 60.6
     - 12.7

The stage uses 0.5/2 µm and 14 µm. The slower level amplifier costs HD3 at tt. With the generator of this sizing, the hd3 bench after extraction at tt gave -54.6 dBc at the lowest setting and -51.8 dBc at code 2 with the first level amplifier and its 8 µm resistor, and it gives -51.0 and -48.8 dBc now (``signoff sim signoff/vga.toml stage1_hd3 --corner tt`` on each build). Both rows already miss at the cold corners and are left to the stage sizing search, which must weigh the level loop's speed against HD3.

The least margins of this sizing, from ``tanvo loop stage1`` on the schematic and from the sign-off run of Figures after extraction (R and C), with the setting y at which each occurs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Level phase margin (°), schematic, extracted
     - Level gain margin (dB), schematic, extracted
     - Share phase margin (°), schematic, extracted
     - Share gain margin (dB), schematic, extracted
   * - tt
     - 86.6 at -0.114, 87.1 at -0.076
     - 17.5 at -0.076, 18.0 at +0.190
     - 78.5 at +0.190, 70.4 at +0.190
     - 37.5 at +0.190, 23.6 at +0.114
   * - ss_cold
     - 76.5 at -0.114, 75.9 at -0.076
     - 17.3 at -0.076, 17.7 at +0.190
     - 82.3 at -0.038, 74.1 at +0.190
     - 36.3 at +0.190, 27.0 at +0.114
   * - ss_hot
     - 85.2 at -0.076, 82.0 at +0.190
     - 18.3 at -0.076, 18.2 at +0.190
     - 76.2 at +0.190, 68.6 at +0.190
     - 40.7 at +0.190, 22.2 at +0.152
   * - ff_cold
     - 90.3 at -0.190, 99.7 at -0.076
     - 17.0 at -0.190, 19.2 at -0.076
     - 82.8 at -0.038, 78.5 at +0.190
     - 35.0 at +0.038, 26.4 at +0.076
   * - ff_hot
     - 117.9 at -0.076, 110.6 at +0.190
     - 19.1 at -0.076, 20.2 at -0.038
     - 76.9 at +0.190, 70.7 at +0.190
     - 29.8 at +0.114, 22.7 at +0.152

Every loop row is met on the schematic and after R and C extraction. Before ``CLM`` the level loop had only 37.9° at ss_cold on the schematic, at y = -0.114, against 58.7° after extraction. The margin came from the wiring. In runs of the loop bench at ss_cold on copies of that schematic netlist with capacitors of the lumped extraction at commit 1c822ef added, those touching ``CMS`` alone gave 58.3°, and of them the coupling of 3.26 fF from ``CMS`` to ``NHD``, the level amplifier's input and output, gave 58.1° by itself, while 10 to 30 fF from ``CMS`` to ``VSS`` gave 37.2° to 37.8°. All of the lumped extraction's capacitance gave 62.0°. That coupling is a Miller capacitance around the level amplifier, so it is now drawn: ``CLM``, the smallest MIM capacitor of the kit at 2 × 2 µm, joins ``CMS`` to ``NHD``. The schematic figures of the table are with it (``tanvo loop stage1``), and so are the extracted ones, where the wiring adds its own coupling. ``CLM`` costs step response: after extraction the overshoot of the current step rose from 11.3% to 14.2% at ss_hot, with the step bench in its earlier form, against the row's 15%. The share loop stays below 0 dB at y = -y_max, where it holds the share sources off, at every corner but ff_hot after extraction, and at tt, ff_cold and ff_hot on the schematic.

Figures after extraction
------------------------

The table gives every stage-1 row at the five locked corners, from ``signoff run signoff/vga.toml`` at commit 243dded on the R and C extraction of this sizing, with the supplies lumped, as the document Extraction describes, and with the benches shortened as the sections above give. A figure that misses its limit is marked. Figures after extraction elsewhere in this description come from the same run where they say so, and otherwise from Magic's extraction of capacitance alone, before commit f0f9b12. With capacitance alone the gain at the highest setting was 17.05 dB at ff_hot. The wiring of the pair's sources ``SA`` and ``SB`` degenerates the pair: in an operating point and ac sweep at the highest setting at tt on an earlier build of the same extraction, with either net's resistors removed from a copy of the netlist, the gain at the highest setting rose by 0.33 dB.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot

   * - Gain, lowest setting (dB)
     - at most -5.0
     - -4.54 (missed)
     - -1.99 (missed)
     - -7.33
     - -2.19 (missed)
     - -6.85

   * - Gain, highest setting (dB)
     - at least 16.5
     - 18.27
     - 18.69
     - 17.46
     - 17.48
     - 16.44 (missed)

   * - Bandwidth, highest setting (MHz)
     - at least 480
     - 542
     - 551
     - 398 (missed)
     - 779
     - 546

   * - Peaking (dB)
     - at most 1
     - 0.22
     - 0.35
     - 0.45
     - 0.57
     - 0.04

   * - HD3, lowest setting (dBc)
     - at most -53
     - -48.1 (missed)
     - -37.1 (missed)
     - -66.6
     - -47.8 (missed)
     - -59.7

   * - HD3, code 2 (dBc)
     - at most -53
     - -47.7 (missed)
     - -36.4 (missed)
     - -66.2
     - -42.0 (missed)
     - -60.0

   * - HD3, near 0 dB (dBc)
     - at most -53
     - -15.6 at code 12 (missed)
     - no code at or below -3.0 dB (missed)
     - -18.2 at code 12 (missed)
     - no code at or below -3.0 dB (missed)
     - -17.6 at code 12 (missed)

   * - Gain law, distance from a straight line (dB)
     - at most 0.6
     - 6.44 (missed)
     - 6.71 (missed)
     - 6.11 (missed)
     - 6.70 (missed)
     - 6.20 (missed)

   * - Output CM error (mV)
     - at most 50
     - 2.4
     - 2.2
     - 2.7
     - 2.0
     - 4.8

   * - Stage current (mA)
     - at most 0.86
     - 0.714
     - 0.649
     - 0.624
     - 0.818
     - 0.783

   * - Current step overshoot (%)
     - at most 15
     - 11.9
     - 11.8
     - 14.3
     - 11.5
     - 12.9

   * - Output CM after the current step (mV)
     - at most 50
     - 2.4
     - 1.5
     - 2.8
     - 2.2
     - 4.8

   * - Level loop phase margin (°)
     - at least 45
     - 87.1
     - 75.9
     - 82.0
     - 99.7
     - 110.6

   * - Level loop gain margin (dB)
     - at least 10
     - 18.0
     - 17.7
     - 18.2
     - 19.2
     - 20.2

   * - Share loop phase margin (°)
     - at least 45
     - 70.4
     - 74.1
     - 68.6
     - 78.5
     - 70.7

   * - Share loop gain margin (dB)
     - at least 10
     - 23.6
     - 27.0
     - 22.2
     - 26.4
     - 22.7

   * - Code step, largest CM distance (mV)
     - at most 199
     - 1031 (missed)
     - 1073 (missed)
     - 951 (missed)
     - 1070 (missed)
     - 928 (missed)

   * - Code step, CM distance after 300 ns (mV)
     - at most 50
     - 408 (missed)
     - 925 (missed)
     - 381 (missed)
     - 347 (missed)
     - 240 (missed)

   * - VCM step overshoot (%)
     - at most 15
     - 0
     - 0
     - 0
     - 0
     - 0

The span of the law over the 21 settings is 20.0 to 24.8 dB. Under mismatch, the gain at the highest setting at tt runs from 17.78 to 18.82 dB over the 10 samples of ``stage1_gain_high_mismatch``, against 17.75 to 25.47 dB in the first sizing. The gain at the lowest setting at ss_cold runs from -2.90 to -1.31 dB over the 10 samples of ``stage1_gain_low_mismatch``, which misses -5.0 dB as the nominal does. Both mismatch rows read the bench ``stage1_ends``, which takes the gain at 1 MHz at the two ends of the control range as ``stage1_ac`` does, from one frequency each. On the schematic at tt (``tanvo sim stage1 --corner tt``) both benches give 18.76 dB and -4.912 dB. The layout is 103.7 µm by 146.6 µm with 3 µm supply spines and ``CLM``, 15,096 µm² as the sign-off measures it, against 10,958 µm² before the generator's mirrors grew.

Open rows
---------

Each missed row stands in the pending list with its best figure. They point at the stage sizing search.

- Gain at the lowest setting and HD3 at the cold corners. The follower sinks sit in triode at the lowest settings at the cold corners (review finding R1), so the loads act as weak diodes there, and the gain is 3.0 dB above its row. At ss_cold this alone fails the VGA's HD3 row of -40 dBc, since 1 Vpp at 0 dB gain puts the same 0.5 V peak on the stage's input. Runs of the ac and hd3 benches on the schematic with the followers and the replica follower changed to ``nfet_01v8_lvt``, other sizes as at commit 5f46ba7, put the sinks in saturation. The gain at the lowest setting was then -5.3 to -7.5 dB and HD3 at the lowest setting -50.9 dBc at ss_cold, but the stage peaked by 2.3 to 4.5 dB at the lowest settings, where the source-node capacitance of the degenerated pair, most of it the tails' drains, lifts the gain above 1 GHz. A longer degeneration (4.5 µm) met the gain row on the schematic and moved HD3 at ss_cold to -39 dBc, with 2.3 dB of peaking at ss_hot.
- Gain at the highest setting at ff_hot. The wiring of ``SA`` and ``SB`` costs about 0.6 dB at tt, and a 30 µm bypass in place of 24 µm gave 16.44 dB as well, with 0.83 dB of peaking at ss_hot, in a sign-off run of ``stage1_ac`` before ``CLM``.
- Bandwidth at the highest setting. The gain-bandwidth product after R and C extraction at ss_hot is about 3.0 GHz (17.46 dB at 398 MHz). 480 MHz needs 3.6 GHz at that gain, or 3.2 GHz if the gain at ss_hot were brought down to the row's 16.5 dB, which ff_hot's 16.44 dB, already below the row, does not allow without a change in the corner spread. The extracted stage is slower than its schematic (604 MHz there), through the wiring on each output and the junctions of the drawn fingers and dummies.
- HD3 at tt. The level amplifier at a quarter of its first current costs about 4 dB (see Common-mode loop gain).
- The code step. The common-mode loops cannot follow a tail current that doubles within 10 ns. The slew of the code, which the gain DAC and the generator will set, and the loops' range are left to the search and to those cells.
- HD3 near 0 dB and the gain law. Both follow from the bypass, which turns on over two settings of y and, near its turn-on, under a large input. The dead band, the replica and the bypass size are variables of the search.
