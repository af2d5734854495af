Post amplifier
==============

``vga_post`` is stage 3 of the VGA, a fixed-gain amplifier of about 8 dB that drives the load of 1 pF from each output to ``VSS``. A source-degenerated NMOS gain stage drives two NMOS source followers, and the followers carry the load, so the gain stage's signal current and its input devices stay small.

Circuit
-------

The input pair ``M1A``/``M1B`` (``nfet_01v8``) has one tail at each source, ``MTA`` and ``MTB``. Strips of ``res_high_po`` between the two sources degenerate it, and a MIM capacitor ``CDG`` across the same two nodes bypasses the degeneration above a few hundred megahertz. The zero that it adds sits near the pole of the gain stage's outputs ``XN``/``XP`` and widens the bandwidth without peaking. Each gain-stage output has a ``res_high_po`` load ``RLA``/``RLB`` to VDD beside a PMOS current source ``MPA``/``MPB`` that carries the rest of the tail current.

The followers ``MFA``/``MFB`` (``nfet_01v8_lvt``) take ``XN``/``XP`` to ``OUTN``/``OUTP``, with sinks ``MSA``/``MSB``. Each follower's bulk is its own source, in a p-well of its own on deep n-well, so its VGS carries no body effect and the gain stage's level sits lower by as much, which leaves the PMOS sources room at a low supply (see Low supply). ``OUTP`` rises with ``INP``.

Two MIM capacitors ``CNA``/``CNB`` cross from each input to the gain-stage output of the same phase (``INP`` to ``XP``), as the thesis's stage 3 does with its cross-coupled devices ("Design of a Variable Gain Amplifier for an Ultra Wideband Receiver", Chapter II, section A.3, and Chapter III, section A.4). Each cancels the Miller part of the input pair's gate-drain capacitance and part of that of the wiring between the inputs and the gain-stage outputs.

Every tail and sink mirrors the diode ``MND``. Its current is set inside the cell from the ``VREF`` pin: an error amplifier (``MEA``/``MEB``, ``pfet_01v8_lvt``, with the mirror load ``MLA``/``MLB``) compares the top of ``RRF`` with ``VREF`` and drives ``NRF``, the gate of the pass device ``MPR`` that feeds ``RRF`` and of ``MPC``, three times its width, that feeds ``MND``. The tails therefore follow 1/R of the ``res_high_po`` corner, as the architecture asks (Bias and references). ``CRF`` at ``NRF`` is the loop's compensation. The error amplifier's tail is a PMOS copy of ``IB``.

The CMFB senses the mean of the gain stage's level and the output level: four 20 µm ``res_high_po`` resistors join ``XN``, ``XP``, ``OUTN`` and ``OUTP`` at ``SX``. Its amplifier (``MCA``/``MCB``, ``nfet_01v8_lvt``, with the mirror load ``MCL``/``MCM`` and the tail ``MCT`` from ``IB``) compares ``SX`` with ``VOCM`` and drives ``NCM``, the gates of the PMOS sources. Its compensation ``CCM`` sits at ``NCM`` and none sits across the sense resistors, which would load the outputs. Because ``SX`` is the mean, the gain stage's level sits half a follower VGS above ``VOCM`` and the output half a VGS below, and over the corners each moves by half the VGS spread.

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
     - differential input at the stage common mode, 1.2 V at a 1.8 V supply, which follows VDD
   * - ``OUTP``, ``OUTN``
     - output
     - differential output, in phase with the input, common mode about 0.6 V
   * - ``VREF``
     - input
     - tail reference voltage, 0.22 V, forced across ``RRF``
   * - ``VOCM``
     - input
     - CMFB reference, 0.87 V, the mean of the gain stage's level and the output level, which must not follow VDD
   * - ``IB``
     - input current
     - amplifier bias, 10 µA at 27 °C, proportional to absolute temperature

Choice of topology
------------------

Two topologies were measured on the schematic at the five corners, each with its own tails, tail reference and CMFB, on this project's benches ``post_ac``, ``post_hd3`` and ``post_loop``. Each was sized for the rows by a separate run before the choice, from the feasibility sizings of the architecture (Linearity).

- Active inductive load (thesis Chapter III, section A.4): an ``nfet_01v8`` 28/0.15 pair at 1.0 to 1.3 mA per side over the corners with eleven 0.55 µm degeneration strips (about 137 Ω), ``pfet_01v8`` 7/0.15 loads whose gates follow the outputs through ``nfet_01v8_lvt`` 10/0.15 followers and 55 µm resistors, PMOS 100/0.5 sources beside them on the CMFB, output at 1.0 V.
- Follower output stage: the circuit above before its review, with 280/0.35 PMOS sources, 160/0.15 followers at 0.45 mA, no degeneration capacitor and no neutralisers, output at 0.6 V.

.. list-table:: Schematic figures of the two topologies
   :header-rows: 1

   * - Corner
     - Gain (dB), inductive / follower
     - Bandwidth (MHz)
     - Input capacitance (fF)
     - HD3 (dBc)
     - Supply (mA)
     - CMFB phase margin (deg)
   * - tt
     - 8.51 / 8.32
     - 437 / 450
     - 40.5 / 48.0
     - -74.3 / -52.0
     - 2.32 / 2.38
     - 59.7 / 70.0
   * - ss_cold
     - 9.11 / 8.17
     - 418 / 432
     - 38.9 / 45.2
     - -54.5 / -51.8
     - 2.10 / 2.25
     - 59.0 / 68.7
   * - ss_hot
     - 8.44 / 8.25
     - 370 / 364
     - 36.0 / 43.8
     - -52.9 / -49.7
     - 2.05 / 2.12
     - 58.6 / 68.8
   * - ff_cold
     - 9.21 / 7.98
     - 509 / 559
     - 45.2 / 51.9
     - -54.5 / -54.0
     - 2.65 / 2.66
     - 63.5 / 71.2
   * - ff_hot
     - 7.86 / 8.02
     - 423 / 469
     - 41.2 / 51.1
     - -55.2 / -49.6
     - 2.50 / 2.53
     - 55.1 / 71.8

Both met every row on the schematic. The inductive load had more HD3 margin and less input capacitance, but its gain spread by 1.35 dB within the 2 dB window, against 0.34 dB for the followers, and its CMFB kept 11.6 dB of gain margin at ss_cold against at least 17.6 dB. A first layout of the inductive load, with two-finger loads and followers for its common-centroid rows, drawn with the same library and extracted by ``signoff sim`` before the choice (not kept), peaked by 2.8 to 4.2 dB, presented 60.5 fF at ff_cold and gave 7.39 dB at ff_hot, because the wiring at the outputs raises the Q of the active inductor. The follower output stage has no inductive node, so it was chosen. Its first layout lost a third of its bandwidth (243 MHz at ss_hot) and presented 63.0 fF at ff_cold, which the degeneration capacitor and the neutralisers mended.

Output common mode
------------------

The output common mode is 0.6 V, the bottom of the window that the architecture allows (DC plan, Post amplifier). Above the gain stage, the PMOS sources need their VDSAT plus the 0.275 V peak swing of the gain stage's outputs. At ss_cold their drain now sits 0.61 V below VDD at 1.8 V and 0.51 V below it at 1.71 V, with a VDSAT of 0.13 V. A higher output needs a higher gain-stage level at ss_cold. In the follower topology's sizing runs, HD3 at ss_cold fell from -49.7 dBc with the gain stage at 1.253 V to -45.0 dBc at 1.305 V, and holding it at 1.22 V instead of 1.19 V cost 1.1 to 1.3 dB at the hot corners. The input pair is not the limit at ff_hot, where its drain kept 0.80 V above its source at rest with the earlier, higher level.

The followers' VGS runs from 0.42 V at ff_hot to 0.65 V at ss_cold. Holding the gain stage's level alone would put the output about 100 mV from its level at ss_cold and ff_hot, and holding the output alone moves the gain stage by the whole spread (finding 24 of the architecture's review), so the CMFB holds the mean.

.. list-table:: Operating point on the schematic (``tanvo sim post --bench post_op``, and with ``--corners benches/crossings.toml`` for 1.71 V)
   :header-rows: 1

   * - Corner
     - Gain-stage level (V)
     - Output level (V)
     - Follower VGS (V)
     - Sources' VSD at 1.8 / 1.71 V (V)
     - ``VR`` (mV)
   * - tt
     - 1.147
     - 0.594
     - 0.553
     - 0.653 / 0.560
     - 219.0
   * - ss_cold
     - 1.194
     - 0.547
     - 0.647
     - 0.606 / 0.514
     - 216.6
   * - ss_hot
     - 1.146
     - 0.598
     - 0.549
     - 0.654 / 0.562
     - 223.0
   * - ff_cold
     - 1.126
     - 0.614
     - 0.513
     - 0.674 / 0.579
     - 217.2
   * - ff_hot
     - 1.083
     - 0.660
     - 0.424
     - 0.717 / 0.623
     - 229.4

``VR``, the top of ``RRF``, misses ``VREF`` by -1.5% to +4.3%, a systematic offset of the error amplifier from the unequal drain voltages of its pair. The tails still follow 1/R.

Sizes
-----

All sizes are in ``design/sizes.toml``, and ``cells/vga_post.spice`` is written from it by ``tanvo netlist``. The scalar ``degeneration_strips`` gives the number of degeneration strips, which the writer numbers ``RD1`` upwards. Currents are at tt on the schematic.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (µm), fingers
     - Job
   * - ``M1A``, ``M1B``
     - ``nfet_01v8``
     - 36 / 0.18, 4
     - input pair, 715 µA each
   * - ``MTA``, ``MTB``
     - ``nfet_01v8``
     - 78 / 0.5, 39
     - tails, 13 times ``MND``
   * - ``RD1``, ``RD2``
     - ``res_high_po_0p35``
     - l = 0.8
     - degeneration, two strips in parallel, about 0.88 kΩ
   * - ``CDG``
     - ``cap_mim_m3_1``
     - 13 × 13
     - degeneration capacitor
   * - ``CNA``, ``CNB``
     - ``cap_mim_m3_1``
     - 2.6 × 2.6
     - neutralisers
   * - ``RLA``, ``RLB``
     - ``res_high_po_0p35``
     - l = 2
     - loads, about 2.95 kΩ
   * - ``MPA``, ``MPB``
     - ``pfet_01v8``
     - 240 / 0.35, 48
     - current sources, 524 µA each
   * - ``MFA``, ``MFB``
     - ``nfet_01v8_lvt``
     - 120 / 0.15, 6
     - followers, 333 µA each, bulk on the source
   * - ``MSA``, ``MSB``
     - ``nfet_01v8``
     - 36 / 0.5, 18
     - follower sinks, 6 times ``MND``
   * - ``RRF``
     - ``res_high_po_0p35``
     - l = 10
     - tail reference resistor, about 11 kΩ, 20 µA
   * - ``MPR``, ``MPC``
     - ``pfet_01v8``
     - 6 / 1, 1 and 18 / 1, 3
     - pass device and its copy into ``MND``
   * - ``MND``
     - ``nfet_01v8``
     - 6 / 0.5, 3
     - tail diode, 60 µA
   * - ``MEA``, ``MEB``
     - ``pfet_01v8_lvt``
     - 8 / 2, 2
     - reference amplifier pair
   * - ``MLA``, ``MLB``
     - ``nfet_01v8_lvt``
     - 8 / 2, 2
     - reference amplifier load
   * - ``CRF``
     - ``cap_mim_m3_1``
     - 8 × 8
     - reference loop compensation at ``NRF``
   * - ``MIB``, ``MIT``, ``MPD``, ``MPE``
     - ``nfet_01v8``, ``pfet_01v8``
     - 2 / 1 and 4 / 1, 1
     - ``IB`` diode and its copy into the reference amplifier's tail, 10 µA
   * - ``MCT``
     - ``nfet_01v8``
     - 2 / 1, 1
     - CMFB amplifier tail, 10 µA
   * - ``MCA``, ``MCB``
     - ``nfet_01v8_lvt``
     - 4 / 0.5, 1
     - CMFB amplifier pair
   * - ``MCL``, ``MCM``
     - ``pfet_01v8``
     - 2 / 0.5, 1
     - CMFB amplifier load
   * - ``RSA`` to ``RSD``
     - ``res_high_po_0p35``
     - l = 20
     - CMFB sense, about 21 kΩ each
   * - ``CCM``
     - ``cap_mim_m3_1``
     - 10 × 10
     - CMFB compensation at ``NCM``

The sizes moved from the schematic given to the reviewer after its review and its first extraction. The reference amplifier went from 2/2 to 8/2 and the tail diode from one finger to three, which cut the supply's spread under mismatch by half, and ``CRF`` restored the reference loop's margin that the larger devices took. The followers carry a quarter less, the PMOS sources went from 280 to 240 µm in 48 fingers, and ``CDG`` and the neutralisers were added, for the bandwidth and the input capacitance after extraction. The first sign-off run on the R and C extraction, with the supplies lumped, took the gain down by about 0.5 dB, to 7.45 dB at ff_cold and to 7.12 dB in one mismatch sample there, so the degeneration strips went from 0.85 µm to 0.65 µm. In the same kind of run, strips of 0.75 µm left one sample of ten at 7.46 dB. With the followers' bulk on their source the gain rose by about 0.7 dB on the schematic, and the strips went to 0.8 µm, which left it 0.1 to 0.3 dB above where it was.

Benches
-------

Every bench drives the inputs at the stage common mode through a copy of stage 1's output impedance at its highest setting: a Norton source with 1.65 kΩ in series with 260 nH, and 150 fF across both, on each side. The network was fitted to the stage-1 schematic at tt from 1 MHz to 3 GHz, less the 54 fF per side that the architecture gives for the load stage's input (Budgets, Bandwidth). The stage common mode is 1.2 V scaled with VDD, as from the top level's resistor string. ``VREF``, ``VOCM`` and ``IB`` come from ideal sources, ``VOCM`` at 0.87 V whatever the supply.

- ``post_ac`` gives the supply current and the output level at the operating point, the gain at 1 MHz and the -3 dB bandwidth from the input pins to the differential output, the peaking, and the input capacitance per side at 300 MHz from the admittance of one input under the differential drive.
- ``post_hd3`` scales a 20 MHz tone from the small-signal gain, then twice from the fundamental of a transient, to 1.01 Vpp at the output, so that the swing row is met by a converged run and HD3 is read at no less than 1.00 Vpp. Each transient runs two periods in 100 ps steps, and the fundamental and third harmonic are read over the last period. The tone is capped at 1 V peak, so a stage that clips ends the search with its swing below the row. The bench ran four periods in 50 ps steps before. On the R and C extraction at commit 1c822ef (``signoff sim signoff/vga.toml post_hd3 --corner tt,ss_hot,ff_hot --at hd3_step=200p,100p,50p --at hd3_periods=2,3,4``, in two runs that together cover the combinations below) the shorter forms agree with the longer within 0.07 dB. Steps of 200 ps put the fundamental of ``fourier`` 0.4% from that of the bench's own projection, which a test holds within 0.3% on the behavioural stand-in, so the bench takes 100 ps:

  .. list-table::
     :header-rows: 1

     * - Corner
       - 50 ps, four periods (dBc)
       - 100 ps, three periods (dBc)
       - 100 ps, two periods (dBc)
       - 200 ps, two periods (dBc)
     * - tt
       - -50.92
       - -50.95
       - -50.90
       - -50.86
     * - ss_hot
       - -48.69
       - -48.71
       - -48.67
       - -48.62
     * - ff_hot
       - -48.55
       - -48.57
       - -48.52
       - -48.48
- ``post_loop`` (run as the command ``python3 -m tanvo.loopbench post``) cuts ``NCM`` and ``NRF`` and gives the return ratio of each loop by Middlebrook's double injection, as stage 1's loop bench does.
- ``post_op`` gives the gain stage's level, the output level, the followers' VGS, the PMOS sources' VSD and ``VR`` at the operating point.
- ``post_cin_hand`` is run by ``tanvo sim post`` on the schematic only, since it names devices.

Tests on a behavioural stand-in with a known pole, Miller capacitance, third-order term and clip hold the ac and hd3 benches.

Input capacitance from the device capacitances
----------------------------------------------

``post_cin_hand`` biases copies of the input device at the operating point of ``M1A`` and reads its gate-source, gate-drain and gate-bulk capacitances at 300 MHz, and a copy of the neutraliser. It then forms Cgs(1 − As) + Cgd(1 + Ad) + Cgb + Cn(1 − Ax), with As, Ad and Ax the gains at 1 MHz from ``INP`` to ``SA``, ``XN`` and ``XP``, and compares it with the admittance figure of the same run. At tt on the schematic (``tanvo sim post --bench post_cin_hand --corner tt``) the formula gives 25.5 fF against 25.1 fF, with Cgs = 34.2 fF, Cgd = 8.7 fF, Cgb = 7.8 fF, Cn = 15.1 fF, As = 0.60 and Ad = Ax = 3.07. A test holds the two within 15%. Without the neutralisers the formula gives 56.7 fF. After extraction the figure is 22 to 29 fF higher than on the schematic (``tanvo sim post --bench post_ac``), mostly the wiring of ``INP`` and ``INN``.

Results after extraction
------------------------

Every row at every corner, from ``signoff run signoff/vga.toml`` at commit 907fc6e on the R and C extraction with the supplies' resistance kept and the p-well junctions added, as the document Extraction describes. Where two figures are given, the first is at 1.8 V and the second at 1.71 V, from the rows with the suffix ``_low_supply``. Peaking, input capacitance and supply current have rows at 1.8 V only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain at 1 MHz (dB)
     - 7.5 to 9.5
     - 8.75 / 8.84
     - 8.79 / 8.84
     - 8.79 / 8.89
     - 8.25 / 8.29
     - 8.34 / 8.47
   * - Bandwidth (MHz)
     - at least 320
     - 431 / 423
     - 478 / 470
     - 340 / 331
     - 526 / 521
     - 396 / 382
   * - Peaking (dB)
     - at most 1
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - Input capacitance (fF)
     - at most 60
     - 50.1
     - 43.7
     - 46.6
     - 55.5
     - 55.9
   * - HD3 at 1.01 Vpp (dBc)
     - -47 or better
     - -54.3 / -54.3
     - -56.1 / -54.5
     - -51.8 / -50.6
     - -56.2 / -58.4
     - -50.0 / -50.5
   * - Output swing (Vpp)
     - at least 1.0
     - 1.01 / 1.01
     - 1.01 / 1.01
     - 1.01 / 1.01
     - 1.01 / 1.01
     - 1.01 / 1.01
   * - Output level from 0.6 V (mV)
     - at most 100
     - 4.8 / 7.4
     - 52.7 / 54.7
     - 0.1 / 1.7
     - 13.5 / 9.1
     - 61.2 / 58.3
   * - Supply (mA)
     - at most 2.88
     - 1.76
     - 1.60
     - 1.61
     - 1.95
     - 2.02
   * - CMFB phase margin (deg)
     - at least 45
     - 60.1 / 60.2
     - 58.4 / 58.6
     - 57.6 / 57.8
     - 63.5 / 63.6
     - 62.5 / 62.8
   * - CMFB gain margin (dB)
     - at least 10
     - 14.3 / 14.2
     - 14.0 / 13.9
     - 13.1 / 13.0
     - 16.0 / 15.9
     - 14.9 / 14.8
   * - Reference phase margin (deg)
     - at least 45
     - 62.8 / 63.4
     - 61.0 / 61.7
     - 64.6 / 64.7
     - 62.6 / 63.3
     - 71.2 / 69.2
   * - Reference gain margin (dB)
     - at least 10
     - 16.6 / 16.8
     - 17.2 / 17.4
     - 16.5 / 16.7
     - 17.3 / 17.5
     - 17.3 / 17.5

The rows ``post_gain_mismatch`` and ``post_supply_mismatch`` in the same run gave 7.66 to 8.70 dB and 1.87 to 1.99 mA over their 10 samples at ff_cold.

Over 20 samples at ff_cold (``signoff sim signoff/vga.toml post_ac --corner ff_cold --samples 20 --at vdd=1.71,1.8`` at commit 907fc6e) the gain ran from 7.66 to 8.70 dB (σ = 0.28 dB) at 1.8 V and from 7.71 to 8.70 dB at 1.71 V, the supply from 1.81 to 2.05 mA (σ = 0.061 mA) at 1.8 V, and the output level stayed within 30.4 mV of 0.6 V. At commit f0f9b12, with the followers in one common-centroid row and their bulk on ``VSS``, the gain had run from 7.70 to 8.62 dB (σ = 0.23 dB).

Low supply
----------

At 1.71 V the stage common mode follows VDD from its resistor string, to 1.14 V, and ``VOCM`` does not, as the top level will supply them (architecture, Bias and references). The benches take both so, through ``vcm`` and ``vocm`` in ``benches/post_sources.inc``. The CMFB holds the mean of the gain stage's level and the output level from ground, so the whole drop of VDD comes off the PMOS sources ``MPA``/``MPB``. As signed off at commit c6d0383, with the followers' bulk on ``VSS``, the sources kept 0.47 V at ss_cold and 1.71 V at rest (``post_op``). Less the 0.275 V peak of the swing, that leaves them roughly 65 mV beyond a VDSAT of 0.13 V, against about 150 mV at 1.8 V.

Each lever below was applied alone to a copy of the schematic of commit c6d0383 and run through the ``post_ac`` and ``post_hd3`` benches at both supplies and the five locked corners. The bandwidths are schematic figures, which the R and C extraction takes down by about 40% at ss_hot.

.. list-table::
   :header-rows: 1

   * - Lever
     - HD3 at 1.71 V, tt / ss_cold / ss_hot / ff_cold / ff_hot (dBc)
     - Least HD3 at 1.8 V (dBc)
     - What breaks
   * - none, as signed off at commit c6d0383
     - -45.2 / -41.6 / -42.3 / -48.7 / -46.9
     - -48.1
     - HD3 at 1.71 V
   * - ``VOCM`` at 0.87 V
     - -47.7 / -44.9 / -44.7 / -50.8 / -48.1
     - -48.4
     - HD3 at 1.71 V
   * - ``VOCM`` = VDD - 0.91 V
     - -52.2 / -52.5 / -48.3 / -55.1 / -48.8
     - -48.1
     - output level 148 mV from 0.6 V at ss_cold and 1.71 V
   * - output level 0.53 V (``VOCM`` 0.82 V)
     - -51.6 / -51.1 / -48.0 / -54.3 / -49.1
     - -47.1
     - HD3 at ff_hot and 1.8 V, 0.1 dB from its row on the schematic
   * - sources 480/0.35 µm
     - -49.7 / -47.2 / -46.6 / -52.9 / -49.7
     - -49.7
     - HD3 at ss_hot, and bandwidth 392 MHz at ss_hot against 555 MHz
   * - sources 480/0.35 µm, ``VOCM`` 0.86 V
     - -52.3 / -51.2 / -48.8 / -55.3 / -50.6
     - -49.2
     - bandwidth 390 MHz at ss_hot against 555 MHz
   * - followers' bulk on their source, ``VOCM`` 0.85 V
     - -53.4 / -53.4 / -50.5 / -55.6 / -50.8
     - -49.1
     - gain 9.70 dB at ss_hot and 1.71 V, 0.2 dB over its window
   * - the same with ``VOCM`` 0.87 V and 0.8 µm strips, as built
     - -53.9 / -53.0 / -50.7 / -56.4 / -52.1
     - -50.5
     - nothing

Raising the sources' room with their width or by lowering ``VOCM`` trades it against the bandwidth, the output level or HD3 at 1.8 V. With each follower's bulk on its own source, the follower's VGS falls by 52 to 59 mV over the corners, and the gain stage's level by 48 mV, while the output stays within 10 mV of where it was. The followers then lose their body effect, and the gain rises by about 0.7 dB, which the longer degeneration strips return. ``VOCM`` at 0.87 V centres the output level between ss_cold and ff_hot.

After R and C extraction every row of the post amplifier holds at 1.71 V, where the sign-off runs its rows ``post_gain_low_supply``, ``post_bandwidth_low_supply``, ``post_hd3_low_supply``, ``post_output_swing_low_supply``, ``post_output_cm_low_supply`` and the four loop-margin rows at every locked corner (see Results after extraction).

Crossings
---------

The crossings study runs the benches at the supply 5% low and high and at the crossed corners of the architecture (Verification, Crossings), listed in ``benches/crossings.toml``. The figures below are from ``tanvo sim post --bench post_ac --bench post_hd3 --corners benches/crossings.toml --cells build/rc/vga_post.spice`` and ``tanvo loop post`` with the same options, on the R and C extraction of commit 907fc6e, outside CI. Runs on an extracted netlist take the sign-off's ngspice options, and at the five corners at 1.71 V they give the sign-off's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Bandwidth (MHz)
     - Input capacitance (fF)
     - HD3 (dBc)
     - Output level from 0.6 V (mV)
     - Supply (mA)
     - CMFB margins (deg / dB)
     - Reference margins (deg / dB)
   * - tt, 1.71 V
     - 8.84
     - 423
     - 49.9
     - -54.3
     - 7.4
     - 1.72
     - 60.2 / 14.2
     - 63.4 / 16.8
   * - ss_cold, 1.71 V
     - 8.84
     - 470
     - 43.6
     - -54.5
     - 54.7
     - 1.56
     - 58.6 / 13.9
     - 61.7 / 17.4
   * - ss_hot, 1.71 V
     - 8.89
     - 331
     - 46.9
     - -50.6
     - 1.7
     - 1.56
     - 57.8 / 13.0
     - 64.7 / 16.7
   * - ff_cold, 1.71 V
     - 8.29
     - 522
     - 55.1
     - -58.5
     - 9.1
     - 1.91
     - 63.6 / 15.9
     - 63.3 / 17.4
   * - ff_hot, 1.71 V
     - 8.47
     - 382
     - 55.9
     - -50.5
     - 58.3
     - 1.91
     - 62.8 / 14.8
     - 69.2 / 17.5
   * - ss_cold, 1.89 V
     - 8.83
     - 482
     - 43.5
     - -55.9
     - 50.6
     - 1.63
     - 58.5 / 14.1
     - 60.4 / 17.1
   * - ff_hot, 1.89 V
     - 8.30
     - 413
     - 55.8
     - -47.06
     - 63.3
     - 2.16
     - 62.1 / 14.9
     - 74.5 / 17.2
   * - sf, -40 °C
     - 8.69
     - 493
     - 49.8
     - -54.7
     - 0.2
     - 1.76
     - 60.6 / 14.8
     - 61.6 / 17.6
   * - sf, 125 °C
     - 8.68
     - 357
     - 51.4
     - -49.0
     - 50.6
     - 1.76
     - 59.7 / 13.8
     - 64.2 / 16.6
   * - fs, -40 °C
     - 8.81
     - 501
     - 49.1
     - -58.6
     - 51.9
     - 1.72
     - 60.9 / 14.8
     - 61.9 / 16.7
   * - fs, 125 °C
     - 9.06
     - 378
     - 49.9
     - -53.2
     - 4.1
     - 1.89
     - 59.6 / 13.7
     - 78.9 / 18.1
   * - ss, -40 °C, low R and C
     - 8.64
     - 520
     - 51.8
     - -57.8
     - 58.8
     - 2.02
     - 63.4 / 15.7
     - 64.3 / 18.9
   * - ss, 125 °C, low R and C
     - 8.69
     - 387
     - 52.9
     - -51.3
     - 9.0
     - 2.01
     - 62.8 / 14.9
     - 67.6 / 17.9
   * - ff, -40 °C, high R and C
     - 8.45
     - 490
     - 46.8
     - -55.6
     - 19.5
     - 1.53
     - 58.7 / 14.2
     - 59.1 / 15.8
   * - ff, 125 °C, high R and C
     - 8.48
     - 358
     - 48.9
     - -49.5
     - 69.1
     - 1.64
     - 57.2 / 13.0
     - 68.8 / 16.0

Every row holds at every crossing. The least margin is HD3 at ff_hot and 1.89 V, -47.06 dBc against -47 dBc, where the stage common mode rises with VDD to 1.26 V while the CMFB holds the gain stage's level, so the input pair's drain comes nearest its source. Under mismatch there 11 of 20 samples miss the row, down to -45.6 dBc (see the design review, case V2), and an input common mode 50 mV high reaches the same edge at 1.8 V (cases P5 and V1). Both are listed under the crossings study in ``signoff/pending``.

The split
---------

The measured window of 8.25 to 8.89 dB after extraction, over both supplies, keeps the architecture's split (Budgets, Gain). At the lowest code the two stages must bring the chain to 0 dB with the post amplifier at its highest, 8.89 dB, so each needs -4.45 dB or less against its -5.0 dB row. At the highest code they must reach 40 dB with the post amplifier at 8.25 dB, so each needs 15.9 dB or more against its 16.5 dB row. The input capacitance of at most 55.9 fF stays within the 60 fF that stage 2's bandwidth budget assumes, and the supply of at most 2.02 mA leaves 0.86 mA of the post amplifier's 2.88 mA. The supply is lower than with capacitance alone (2.36 mA), because the tails' and sinks' sources sit up to 25 mV above the ``VSS`` pin and carry less than their ratio to ``MND`` (see Extraction, Drop along the supplies).

Layout
------

``layout/vga_post.tcl`` draws the cell with the library of ``layout/lib.tcl``. The input pair (``M1A M1B M1B M1A``) and the PMOS sources are common-centroid rows with a dummy at each end, and the sinks are a common-centroid pair of lines. Every transistor and resistor group sits in its own guard ring. The followers cannot share a well, since each one's bulk is its own output, so each sits with a dummy at either end in an isolated group: its p-tap ring on the output lies inside an n-well ring on VDD over a deep n-well. The sinks lie between the two, which keeps the deep n-wells farther apart than the 6.3 µm that the kit requires. The gain stage's loads, sources and sense resistors face the input pair, the followers and their sinks across one channel, so ``XN`` and ``XP`` stay short, and the input pair sits near the left edge, where the ``INP`` and ``INN`` pins are. The supply spines at the cell's edges are 3 µm wide. The cell measures 144.9 × 100.4 µm.

Open points
-----------

Case P5 of the design review stands: an input common mode 50 mV high leaves HD3 at the edge of its row at ff_hot, and a supply 5% high comes as near. ``VOCM`` must come from a reference that does not follow VDD, which the bias cell's pending row carries.
