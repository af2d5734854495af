Variable-gain stage 1
=====================

``vga_stage1`` is the first of the two variable-gain stages of the VGA. It is a source-degenerated NMOS pair with diode-connected PMOS loads, whose gain is set by the ratio of the input-device current to the load current. Stage 2 is the same circuit with its own sizes.

Circuit
-------

The input pair (``nfet_01v8_lvt``) carries the tail current I1 scaled up elevenfold, split between two tail sources, one at each source. A ``res_high_po`` resistor between the two sources degenerates the pair, and its midpoint is the pair's common-source node. An NMOS across the resistor bypasses it in triode. Its gate is driven from a diode-connected replica whose source sits on that midpoint and which carries a mirror of the share current less a dead-band current, so the bypass stays off at the lowest settings and turns on at the high ones.

Two neutralisers cancel the Miller part of the input pair's gate-drain capacitance, as in "Design of a Variable Gain Amplifier for an Ultra Wideband Receiver" (Chapter II, section A.3). Each is an ``nfet_01v8_lvt`` of the pair's length, half its width and the same finger width, with its gate on one input and its drain and source on the output of the same phase (``MNA`` from ``INP`` to ``OUTP``). Its gate and its channel both sit at the stage common mode, so it is off, and its capacitance is the overlap on its two sides, which follows the pair's gate-drain overlap over the corners. Every stage carries its own neutralisers, so the stage that follows cancels the Miller part of the load that it presents.

Each load is a ``pfet_01v8`` whose gate is driven from its drain through an NMOS follower and a ``res_high_po`` resistor. This is the active inductor of "Design of a Variable Gain Amplifier for an Ultra Wideband Receiver" (Chapter III, section A.3.a). The resistor sets the peaking zero. PMOS share sources beside the loads carry the rest of the input current.

A generator forms the target load current a·I2 − b·I1 once, at a quarter of the load's current. The main loads are made to carry it by two loops.

- The share loop compares the main output common mode, taken from ``res_high_po`` sense resistors with ``cap_mim_m3_1`` capacitors across them, with the output of a quarter-scale replica half circuit whose load carries the generator's current. Its amplifier drives the share sources. When the two outputs agree, the main loads carry what the replica's load carries.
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

The stage uses 28 µm and 8 µm. The step figure is taken after half recovery, and a level loop with 35° of phase margin has passed it before, so these figures do not show that either loop has margin. No loop-gain bench exists yet.

Common-mode steps
-----------------

The bench sources drive the control currents from a node ``ctl`` whose voltage is y. It sits at the parameter ``y``, so ``alterparam y`` still sets the level, and a pulse of ``ystep`` at ``ydelay`` with edges of ``yedge`` moves it for ``ywidth``. The stage and its load then change setting together, as the VGA's code moves both stages. ``VCM`` steps in the same way by ``vcmstep`` at ``vcmdelay`` with edges of ``vcmedge``. Both steps are zero unless a bench sets them. With both at zero, the ac, step and law benches at tt and ss_cold and the hd3 bench at tt gave the figures of the earlier sources, which read y in the B-sources, to within 0.0002 MHz of bandwidth and 0.000001 dB of HD3, and the step and law figures did not change.

The bench ``stage1_codestep`` moves y from -y_max to +y_max and back, with 10 ns edges and each level held for 1.5 µs. The longest recovery to within 5 mV, at ff_cold after extraction, takes 1.05 µs from the start of the rising edge. The row ``stage1_code_step_cm`` holds the largest distance of the output common mode from ``VCM`` from the first edge on, and ``stage1_code_step_settle`` the largest distance from 300 ns after the start of each edge to the next edge or the end, the worse of the two edges.

The limit of ``stage1_code_step_cm`` is the input common-mode range of the next stage. The bench ``stage1_cm_range``, which ``tanvo sim`` runs and the sign-off does not, holds ``VCM`` at 1.2 V and walks the input common mode down to 0.4 V and up to 1.8 V in 10 mV steps at the lowest setting. Where the gain at 1 MHz first leaves a band of 0.5 dB about its value at 1.2 V, it interpolates the end. When one end is not reached, the half-width is printed only if the other end is nearer than the walk's bound. The figures after extraction are from ``signoff sim`` with the bench added to a copy of ``signoff/vga.toml``:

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

The step bench adds a 50 mV step of ``VCM`` with a 0.1 ns edge at 11 settings, y = -y_max + k·y_max/5. The row ``stage1_vcm_step`` holds the overshoot of the output common mode over the whole response, the peak beyond the final value over the rise from the value before the step, worst over the settings. Each transient runs 200 ns past the step with a 50 ps step. At ss_cold on the schematic, at y = -0.114, a run with a 10 ps step to 580 ns past the step gave 17.55% against the bench's 17.58%.

The figures after extraction are from ``signoff sim signoff/vga.toml stage1_codestep stage1_step``, those on the schematic from ``tanvo sim stage1``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code step, largest (mV)
     - Code step, after 300 ns (mV)
     - VCM step overshoot (%), at y
     - Schematic, the same three
   * - tt
     - 1051
     - 154.6
     - 2.6 at -0.114
     - 1053, 154.6, 2.8 at -0.114
   * - ss_cold
     - 1088
     - 86.3
     - 16.9 at -0.152 (missed)
     - 1092, 88.7, 17.6 at -0.114
   * - ss_hot
     - 948
     - 281.8
     - 13.5 at -0.114
     - 960, 283.2, 9.7 at -0.076
   * - ff_cold
     - 1091
     - 385.3
     - 0
     - 1091, 296.0, 0
   * - ff_hot
     - 982
     - 253.9
     - 0
     - 981, 248.3, 0

Both code-step rows miss at every corner, the largest distance by about five times its limit. When y rises, the tail current more than doubles within the 10 ns edge, and the output common mode falls by 0.95 to 1.09 V. On the schematic it comes back to within 50 mV of ``VCM`` 430 to 590 ns after the start of the edge, after a rebound of up to 285 mV, and after extraction at ff_cold 740 ns. When y falls, it rises by about 0.45 V and comes back within 160 ns. In the VCM step at ss_cold on the schematic the output common mode peaks 1.4 ns after the step and then rings at about 380 MHz below its final value. At the ff corners it does not pass its final value. The recovery times, the rebound, the peak and the ringing were read from waveforms of the same transients, written out in separate runs with a 10 ps step for the VCM step. Tests run the three measurements on behavioural stand-ins.

HD3 near 0 dB
-------------

The lowest-setting gain moves by about 5 dB over the corners, so the code nearest 0 dB total gain is the lowest only at the corner with the most gain. The row ``stage1_hd3_near0`` takes HD3 at the highest of the 64 codes whose stage gain at 1 MHz is at most -3.0 dB at that corner. Code c is the setting y = -y_max + 2c·y_max/63. The hd3 bench runs an ac analysis at 1 MHz at every code, since the gain need not rise with the code, keeps the highest code that qualifies and runs the transient there. When no code qualifies it prints no figure, and the row fails. Tests run the same search on a behavioural stand-in. The figures are from the sign-off run of the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain at 1 MHz (dB)
     - Output fundamental (V peak)
     - HD3 (dBc)
   * - tt
     - 10
     - -4.94
     - 1.09
     - -13.6
   * - ss_cold
     - 7
     - -3.16
     - 1.22
     - -12.5
   * - ss_hot
     - 10
     - -4.25
     - 0.81
     - -15.5
   * - ff_cold
     - 12
     - -3.58
     - 1.31
     - -13.2
   * - ff_hot
     - 14
     - -5.32
     - 0.90
     - -16.7

At each corner the chosen code lies just below the bypass turn-on, and the 0.5 V peak input turns the bypass on. The output fundamental is 1.6 to 2.3 times the 0.5 V peak input, 4 to 10 dB above the small-signal gain. In a 2 µs transient at tt, code 10, on the extracted netlist before the neutralisers, the first period gave -45 dBc at 0.28 V and the stage settled into its higher-gain state from the eighth period on.

The bench keeps its 20 ps step and ten periods. A 50 ps step and four periods were compared with them on the extracted netlist at tt and ss_cold, by overriding the bench's parameters ``hd3_step`` and ``hd3_periods``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - 20 ps, ten periods (dBc)
     - 50 ps, four periods (dBc)
     - Difference (dB)
   * - tt
     - lowest setting
     - -56.12
     - -56.14
     - -0.02
   * - tt
     - code 2
     - -53.36
     - -53.98
     - -0.62
   * - tt
     - near 0 dB
     - -13.65
     - -21.69
     - -8.04
   * - ss_cold
     - lowest setting
     - -35.69
     - -35.99
     - -0.30
   * - ss_cold
     - code 2
     - -35.95
     - -36.06
     - -0.11
   * - ss_cold
     - near 0 dB
     - -12.47
     - -12.77
     - -0.30

At tt the shorter run misses by 0.62 dB at code 2 and by 8 dB at the near-0 dB code, where four periods end while the stage is still moving into its higher-gain state. It does not agree within 0.5 dB and is not used.

Figures after extraction
------------------------

The table gives every stage-1 row at the five locked corners, from ``signoff run signoff/vga.toml`` on the extracted layout of this sizing, run at commit 5f46ba7 in a fresh clone. A figure that misses its limit is marked.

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
     - -4.87 (missed)
     - -2.78 (missed)
     - -7.63
     - -2.81 (missed)
     - -7.17
   * - Gain, highest setting (dB)
     - at least 16.5
     - 18.71
     - 19.35
     - 17.90
     - 17.69
     - 16.79
   * - Bandwidth, highest setting (MHz)
     - at least 480
     - 559
     - 553
     - 397 (missed)
     - 862
     - 576
   * - Peaking (dB)
     - at most 1
     - 0.23
     - 0.33
     - 0.20
     - 0.80
     - 0.06
   * - HD3, lowest setting (dBc)
     - at most -53
     - -56.1
     - -35.7 (missed)
     - -86.2
     - -40.4 (missed)
     - -70.2
   * - HD3, code 2 (dBc)
     - at most -53
     - -53.4
     - -36.0 (missed)
     - -81.4
     - -39.7 (missed)
     - -67.9
   * - HD3, near 0 dB (dBc)
     - at most -53
     - -13.6 (missed)
     - -12.5 (missed)
     - -15.5 (missed)
     - -13.2 (missed)
     - -16.7 (missed)
   * - Gain law, distance from a straight line (dB)
     - at most 0.6
     - 6.86 (missed)
     - 7.57 (missed)
     - 6.61 (missed)
     - 6.80 (missed)
     - 6.22 (missed)
   * - Output CM error (mV)
     - at most 50
     - 3.8
     - 2.4
     - 5.0
     - 2.9
     - 6.9
   * - Stage current (mA)
     - at most 0.86
     - 0.677
     - 0.617
     - 0.589
     - 0.780
     - 0.741
   * - CMFB step overshoot (%)
     - at most 15
     - 9.8
     - 12.3
     - 13.0
     - 9.9
     - 13.7
   * - Output CM after the step (mV)
     - at most 50
     - 3.9
     - 2.4
     - 5.0
     - 3.0
     - 6.9

The span of the law over the 21 settings is 21.1 to 25.5 dB. Under mismatch, the gain at the highest setting at tt ran from 17.75 to 25.47 dB over the 10 samples, which meets ``stage1_gain_high_mismatch``. The same seeds gave 16.40 dB in one sample on the layout before the compensation change, since the kit's mismatch draw follows the order of the devices in the extracted netlist, so the row is met by this draw and not by a smaller spread. The layout is 77.3 µm by 142.8 µm, 10,958 µm² as the sign-off measures it.

Open rows
---------

Each missed row stands in the pending list with its best figure. They point at the stage sizing search.

- Gain at the lowest setting and HD3 at the cold corners. The follower sinks sit in triode at the lowest settings at the cold corners (review finding R1), so the loads act as weak diodes there, and the gain is 2.2 dB above its row. Runs of the ac and hd3 benches on the schematic with the followers and the replica follower changed to ``nfet_01v8_lvt``, other sizes as in this sizing, put the sinks in saturation. The gain at the lowest setting was then -5.3 to -7.5 dB and HD3 at the lowest setting -50.9 dBc at ss_cold, but the stage peaked by 2.3 to 4.5 dB at the lowest settings, where the source-node capacitance of the degenerated pair, most of it the tails' drains, lifts the gain above 1 GHz. A longer degeneration (4.5 µm) met the gain row on the schematic and moved HD3 at ss_cold to -39 dBc, with 2.3 dB of peaking at ss_hot.
- Bandwidth at the highest setting. The gain-bandwidth product after extraction at ss_hot is about 3.1 GHz (17.9 dB at 397 MHz). 480 MHz needs 3.8 GHz at that gain, or 3.2 GHz if the gain at ss_hot were brought down to the row's 16.5 dB, which ff_hot's 16.79 dB does not allow without a change in the corner spread. The extracted stage is slower than its schematic (643 MHz there), through the wiring on each output and the junctions of the drawn fingers and dummies.
- HD3 near 0 dB and the gain law. Both follow from the bypass, which turns on over two settings of y and, near its turn-on, under a large input. The dead band, the replica and the bypass size are variables of the search.
