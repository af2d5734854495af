Extraction
==========

The sign-off simulates each drawn cell from Magic's resistance and capacitance extraction of its layout. The project makes that netlist itself and hands it to the sign-off through the cell's ``extracted`` key in ``signoff/vga.toml``. The sign-off then matches it against the schematic in LVS and requires it to hold at least half of Magic's capacitance before any bench runs on it.

Flow
----

``make extracted`` runs ``layout/extract.tcl`` in Magic for each drawn cell, in ``build/rc/CELL/``. The script reads the cell's GDS, flattens it and labels every inner net at one point of its metal3 track, from the list that the layout script writes beside the GDS (``build/gds/CELL.nets``), so that each net keeps its schematic name. The GDS itself carries no inner labels. Magic then writes the cell twice: once with capacitance only, and once with ``extresist`` on every net, supplies included, at a threshold of zero and a tolerance of 10\ :sup:`-6`, so that no net is left lumped.

``python3 -m tanvo.parasitics`` joins the two into ``build/rc/CELL.spice``:

- The capacitance is that of the lumped extraction. With resistance, Magic also gives every node of a resistor network a capacitance to the substrate, marked ``**FLOATING``, which repeats a share of the net's capacitance: for stage 1 they sum to 1155 fF, against 1053 fF for the whole lumped extraction. Those capacitances serve only as weights that spread each net's capacitance to the supplies over the net's nodes. Capacitance between two signal nets stays between their main nodes.
- The resistors are Magic's. A node with at most a given number of neighbours and a time constant below 1 ps is eliminated by the star-mesh transform, which leaves the resistance between the remaining nodes exact, and its capacitance goes to its neighbours in proportion to their conductance. The resistance from each net's main node to each of its device terminals is then compared with the network as extracted, and a change of more than one part in 10\ :sup:`6` is an error. A net of more than 1500 nodes is compared with its complete elimination instead of a dense solve.
- Stage 1's supplies are lumped, each into its main node, and their drop is given below. The post amplifier keeps its supplies' resistance.
- Magic gives an isolated p-well only 120 aF/µm² of area capacitance to its deep n-well, against 262 aF/µm² for the junction at tt and 1.2 V of reverse bias, and nothing for its sides. The layout script writes each isolated p-well's net, the net of its n-well, and its area and perimeter inside the n-well ring to ``build/gds/CELL.wells``, and a capacitor between the two nets adds the rest of the junction. The junction is that of the kit's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` at the output common mode, 1.2 V below VDD, taken at ss, where the kit makes it 21% larger than at tt and largest among the locked corners, since the sign-off reads only fixed capacitors. Each of the post amplifier's two p-wells (205.8 µm², 64.9 µm) gets 62.9 fF on top of Magic's 24.7 fF. A test compares the formula with the kit's diode in ngspice at tt and ss within 2%.

The pieces of a net are named ``NET__tN`` at a device terminal and ``NET__nN`` elsewhere, so a bench that probes ``v(xdut.NET)`` reads the net's main node. The loop-gain command cuts a net with pieces at the drains and sources on it, and the pieces they sit on become the load side together.

.. list-table:: The netlists of the sign-off, from ``make extracted`` at commit f0f9b12
   :header-rows: 1

   * - Cell
     - Resistors, extracted
     - Resistors, reduced
     - Nodes eliminated
     - Supplies
     - Wiring capacitance (fF)
   * - ``vga_stage1``
     - 24,965
     - 2,601
     - 1,698
     - lumped
     - 1053
   * - ``vga_post``
     - 23,118
     - 15,478
     - 13,106
     - kept, nodes of up to 16 neighbours eliminated
     - 824

The sign-off's own extraction with ``parasitics = "rc"``, which reduces the network differently, left stage 1 with 23,554 resistors, and ngspice did not finish the first operating point of ``stage1_ac`` within the sign-off's 30-minute time-out. ``[spice] options`` in ``signoff/vga.toml`` sets KLU and a 1 TΩ shunt at every node for every simulation. With the table removed, ``signoff sim signoff/vga.toml stage1_short post_short --corner tt`` took 44 s instead of 7 s, and the default solver gave the post amplifier 1.760 mA of supply current on the signed-off netlist and 1.784 mA on the full one, where KLU gives 1.772 mA on both. Stage 1's figures moved by less than 0.1%.

Comparison with the full extraction
-----------------------------------

``make full-extraction`` writes two more netlists of each cell: ``CELL.full.spice`` keeps every resistor as extracted, supplies included, and ``CELL.kept.spice`` lumps the supplies and keeps every other node. The short benches ``stage1_short`` and ``post_short`` take the operating point at the highest setting and one ac sweep. No row reads them, so the sign-off does not run them, and ``signoff sim`` selects the netlist through the variable ``extraction``:

::

    make extracted full-extraction
    signoff sim signoff/vga.toml stage1_short post_short --corner tt
    signoff sim signoff/vga.toml stage1_short post_short --corner tt -D extraction=.kept
    signoff sim signoff/vga.toml stage1_short post_short --corner tt -D extraction=.full

.. list-table:: Short benches at tt, at commit f0f9b12
   :header-rows: 1

   * - Cell and netlist
     - Supply current (mA)
     - Output common mode (V)
     - Gain at 1 MHz (dB)
     - Bandwidth (MHz)
   * - ``vga_stage1``, signed off (supplies lumped, quick nodes eliminated)
     - 0.6809
     - 1.2024
     - 18.268
     - 541.50
   * - ``vga_stage1``, supplies lumped, every node kept
     - 0.6809
     - 1.2024
     - 18.268
     - 541.49
   * - ``vga_stage1``, full
     - 0.6516
     - 1.2024
     - 18.266
     - 529.85
   * - ``vga_post``, signed off (supplies kept, quick nodes eliminated)
     - 1.7723
     - 0.5890
     - 8.553
     - 400.29
   * - ``vga_post``, supplies lumped, every node kept
     - 2.0413
     - 0.5860
     - 8.482
     - 438.49
   * - ``vga_post``, full
     - 1.7723
     - 0.5890
     - 8.553
     - 400.39

The elimination changes no figure by more than 0.03%, as it keeps every resistance between the remaining nodes. The supplies are what matter. Lumped, they overstate stage 1's supply current by 4.5% and its bandwidth by 2.2%, and the post amplifier's by 15.2% and 9.5%. The post amplifier's tails and sinks mirror a diode whose source sits close to the ``VSS`` pin, while their own sources sit up to 25 mV above it, so they carry less than their ratio. The post amplifier is therefore signed off with its supplies' resistance. Stage 1 is not, because ngspice took six times as long on its full netlist, 31 s against 5 s for the short bench at tt, and the stage-1 benches already take most of the CI budget. That stands in ``signoff/pending`` with the figures above. The post amplifier's short bench took 13 s on its full netlist and 3 s on the signed-off one. The times are those of the runs above, from the times of their files.

Drop along the supplies
-----------------------

The benches ``stage1_drop`` and ``post_drop`` run the short decks, which write every node voltage of the operating point, and ``python3 -m tanvo.drop`` gives the largest distance of any piece of ``VDD`` or ``VSS`` in the cell under test from the bench node that feeds it. They need the supplies' pieces, so they run on the full netlists only:

::

    signoff sim signoff/vga.toml stage1_drop post_drop --corner tt -D extraction=.full

.. list-table:: Largest drop at tt on the full netlists, at commit f0f9b12
   :header-rows: 1

   * - Cell
     - Along ``VDD`` (mV)
     - Along ``VSS`` (mV)
   * - ``vga_stage1``
     - 10.2
     - 8.5
   * - ``vga_post``
     - 19.1
     - 24.8

In the post amplifier the largest rise of ``VSS`` is at the sources of the tail ``MTA``. Their current returns through a metal2 stub from the tail group to its ``VSS`` rail, along the rail to the spine at the left edge and up the spine to the pin, which carries the whole cell's current. In runs of ``post_drop`` on builds before commit f0f9b12, with 0.85 µm degeneration strips, spines of 3 µm in place of 1 µm took the rise from 30.8 mV to 24.8 mV. The stubs are as narrow as the signal stubs beside them allow.
