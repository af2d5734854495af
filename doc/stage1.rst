Variable-gain stage 1
=====================

``vga_stage1`` is the first of the two variable-gain stages of the VGA. It is a source-degenerated NMOS pair with diode-connected PMOS loads, whose gain is set by the ratio of the input-device current to the load current. Stage 2 is the same circuit with its own sizes.

Circuit
-------

The input pair (``nfet_01v8_lvt``) carries the tail current I1 scaled up elevenfold, split between two tail sources, one at each source. A ``res_high_po`` resistor between the two sources degenerates the pair, and its midpoint is the pair's common-source node. An NMOS across the resistor bypasses it in triode. Its gate is driven from a diode-connected replica whose source sits on that midpoint and which carries a mirror of the share current less a dead-band current, so the bypass stays off at the lowest settings and turns on at the high ones.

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

All sizes are in ``design/sizes.toml``, and ``cells/vga_stage1.spice`` is written from it by ``tanvo netlist``. This is the first sizing, chosen from the runs below. The stage sizing search replaces it. The follower resistors are 0.6 µm long. At the kit's 0.5 µm minimum the generator draws a body under 0.35 µm, which breaks P+poly.1a, so the sizes reader refuses a ``res_high_po_0p35`` shorter than 0.51 µm.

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

The gain at 1 MHz was run against 21 values of y from -y_max to +y_max at every corner with ``tanvo law stage1``, on the schematic of the first sizing. The distance is from the least-squares straight line through the gain in dB against y.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span (dB)
     - Largest distance from a straight line (dB)
   * - tt
     - 23.61
     - 6.87
   * - ss_cold
     - 21.65
     - 8.02
   * - ss_hot
     - 24.83
     - 6.32
   * - ff_cold
     - 22.19
     - 6.82
   * - ff_hot
     - 24.52
     - 5.96

The law is far from a straight line. The gain stays near its lowest value up to about y = -0.13, where the bypass turns on over two settings and the gain rises by 10 to 13 dB, and then climbs evenly. The bypass replica of this sizing is a long, narrow device, so a small current beyond the dead band drives the bypass far into conduction. One other sizing was run the same way on the schematic, with a replica of 6 µm at 0.15 µm and a feed and a dead band three times as large. It gave a distance of 2.1 to 3.1 dB, but only 12.3 to 13.8 dB at the highest setting and 2.5 dB of peaking at ff_cold. The first sizing keeps the gain and peaking rows and leaves the law to the stage sizing search.

Figures after extraction
------------------------

The table gives every stage-1 row at the five locked corners, from ``signoff run signoff/vga.toml`` on the extracted layout of the first sizing, run at commit 2d51054 in a fresh clone. A figure that misses its limit is marked.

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
     - at most -2.5
     - -4.87
     - -2.78
     - -7.63
     - -2.81
     - -7.17
   * - Gain, highest setting (dB)
     - at least 18.5
     - 18.71
     - 19.35
     - 17.90 (missed)
     - 17.69 (missed)
     - 16.79 (missed)
   * - Bandwidth, highest setting (MHz)
     - at least 600
     - 412 (missed)
     - 404 (missed)
     - 320 (missed)
     - 642
     - 463 (missed)
   * - Peaking (dB)
     - at most 1
     - 0.02
     - 0.21
     - 0.78
     - 0.37
     - 0.13
   * - HD3, lowest setting (dBc)
     - at most -53
     - -55.2
     - -35.8 (missed)
     - -80.6
     - -41.4 (missed)
     - -67.3
   * - HD3, code 2 (dBc)
     - at most -53
     - -50.2 (missed)
     - -35.7 (missed)
     - -79.7
     - -39.3 (missed)
     - -65.0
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
     - 10.7
     - 14.5
     - 13.8
     - 10.3
     - 12.6
   * - Output CM after the step (mV)
     - at most 50
     - 3.9
     - 2.4
     - 5.0
     - 3.0
     - 6.9

Under mismatch, the gain at the highest setting at tt ran from 17.20 to 24.99 dB over the 10 samples, and 4 of them missed 18.5 dB (row ``stage1_gain_high_mismatch``). The layout is 76.5 µm by 140.8 µm, 10,688 µm² as the sign-off measures it.

The extracted stage is slower than its schematic. At tt the schematic reaches 581 MHz at the highest setting and the extracted layout 412 MHz. The extracted netlist adds about 24 fF of wiring capacitance to each output, and its junctions follow the drawn fingers and dummies instead of the schematic's estimate.

Open rows
---------

Each missed row stands in the pending list with its best figure. The misses point at the stage sizing search rather than at the circuit's form, with two exceptions that the search must settle.

- Bandwidth and gain at the highest setting. The gain-bandwidth product at ss_hot is about 2.5 GHz against the 5 GHz that 18.5 dB and 600 MHz need. An estimate from the device sizes puts the next stage's Miller capacitance, about 40 fF, as the largest part of each output's load. The architecture gives the search cross-coupled neutralisation to cancel it.
- HD3 at the cold corners. The follower sinks leave saturation at the lowest settings. A run on the extracted layout with the followers at three quarters of the load current reached -57 to -69 dBc at tt, ss_cold and the hot corners, and -50 dBc at ff_cold, but brought 1.2 to 2.1 dB of peaking at four corners.
