Pad row padrow_in
=================

padrow_in is a row of the library's pad-ring blocks, abutted as a pad ring places them along one edge. It holds no circuit of its own. You use it to check that DRC and LVS hold across every join between blocks, so that a fault where two blocks meet, such as a bus that breaks or metal of one net that comes too close to another net of the neighbour, is found before a ring is assembled.

The blocks are placed west to east, all at y = 0, with the pad side at the bottom.

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic name
     - Origin x (µm)
     - Width (µm)
   * - clamp_esdbus
     - xesdbus
     - 0
     - 240
   * - iosafe_in
     - xpad1
     - 240
     - 160
   * - clamp_vdd
     - xvdd
     - 400
     - 240
   * - iosafe_in
     - xpad2
     - 640
     - 160

The row is 800 × 180 µm.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - PAD1, Y1
     - inout, output
     - pad and receiver output of the first iosafe_in
   * - PAD2, Y2
     - inout, output
     - pad and receiver output of the second iosafe_in
   * - VDD, VDD_ESD, VSS
     - inout
     - the three pad-ring buses, joined through every block

Orientation
-----------

Every block is placed unmirrored (R0), because a ring places all blocks of one edge in the same orientation. Nothing in the blocks asks for mirroring: each carries its buses at the same heights at both edges, and iosafe_in keeps its diodes at the west and its receiver at the east on every pad site. So the second iosafe_in is placed R0 like the first. The row holds a clamp's east edge against a pad's west edge, and a pad's east edge against a clamp's west edge. Two pads side by side, as a ring places them between its clamps, are not in the row. A scratch row of two iosafe_in and clamp_esdbus was run once through the kit's KLayout DRC deck (run_drc.py, on this change), and it flagged only the density rules AFil.g and M1.j, which apply to a finished chip and which signoff runs only on cells marked as finished tiles. That join is not checked in CI.

Layout
------

``python -m zapadfailsafe build padrow_in`` draws each kind of block once with its own generator, as ``python -m zapadfailsafe build CELL`` does, and places the shapes flat in the one top cell padrow_in. It writes build/gds/padrow_in.gds, build/lef/padrow_in.lef and build/cdl/padrow_in.cdl. The CDL holds the subcircuits of the three blocks ahead of the row, so that it can be read alone.

Only the labels of ports are kept. PAD and Y of each iosafe_in become PAD1 and Y1, or PAD2 and Y2, and the bus labels keep their names. The labels of inner nets (GATE and RC of each clamp, GIN and YN of each pad) are dropped, because two blocks of one kind would otherwise give two nets the same name.

The build stops with an error, and writes nothing, when a block is not a cell of the library, when its generator draws another size than its plan in zapadfailsafe/cells.py, when it draws outside its outline or lacks a bus on one of the ring's layers, or when a band of a bus does not carry on across a join.

The LEF is CLASS BLOCK, with each port as a pin on its own net's metal and the rest of the metal under OBS, as for the blocks. lef/padrow_in.lef is the committed copy.

Extraction
----------

``make extract`` extracts the row with klayout-pex (engine 2.5D, one thread), because it holds the kit's ESD diodes, and reduces the netlist to build/reduced/padrow_in.spice, which signoff takes as the row's extracted netlist. The row has no resistive netlist. The wiring network is drawn for one block at a time, and the stress benches take the blocks one by one, so ``python -m zapadfailsafe network padrow_in`` stops with an error and the Makefile leaves the row out of its RESISTIVE list.

Sign-off
--------

The row passes these checks in runs of ``signoff run signoff/zapadfailsafe.toml --only CHECKS -j 2`` with CHECKS of drc,lvs, then lef,original,pex, then logic, at commit 69c197b. The times are those of each check on the whole library with the row, on two cores.

.. list-table::
   :header-rows: 1

   * - Check
     - Result for padrow_in
     - Time (s)
   * - drc
     - no error in the kit's KLayout deck
     - 398
   * - lvs
     - 131 devices and 7 ports match, extracted by the kit's KLayout deck
     - 92
   * - lef
     - size, pins and cover
     - 17
   * - original
     - differs from every kit cell
     - 4
   * - pex
     - the reduced klayout-pex netlist is read as the row's extraction (12.4 pF of wiring)
     - 115
   * - logic
     - Y1 follows PAD1 and Y2 follows PAD2 at typ, slow and fast, with VDD_ESD left open
     - 159

The logic check needs a Verilog model for every cell with outputs, so the row has cells/padrow_in.v.

Unlike the lvs of clamp_vdd alone, the row's lvs sees VDD_ESD, because the diodes of iosafe_in and the BigFET of clamp_esdbus are on it.

The row found one fault at the joins. The VDD_ESD islands of iosafe_in reached 0.18 µm from its west edge, so the VDD bus of the clamp to the west came within 0.18 µm of them on Metal3 to Metal5 (rules M3.b and M3.f, and the same on Metal4 and Metal5). The islands now keep 1 µm from both abutment edges, the same clearance that they keep from the block's own VDD metal.

klayout-pex takes about 10 minutes on the row (39 s of it in the kit's LVS deck), against 2 minutes for clamp_vdd and 1 minute for iosafe_in, so it sets the length of ``make -j3 extract``. The kit's maximal DRC deck alone takes 68 s on the row, with no error, and the logic check takes about 100 s more with the row than without it.
