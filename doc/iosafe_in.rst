Input pad iosafe_in
===================

iosafe_in is the input pad block of the library. A host drives its pad between 0 and 3.3 V, and Y follows the pad at the level of VDD. While VDD is off, the pad may stay high, and iosafe_in then charges only VDD_ESD, never VDD. It is a 160 × 180 µm pad-ring block, two pad pitches wide, that carries the three buses straight across, so you place it in the ring beside the clamps and the other pad blocks.

Circuit
-------

The protection is that of Ker and Lin's input pad (section II). The kit's ESD diodes carry the discharge current, because the drain junctions of the thick-oxide MOS are modelled only up to about 2 mA a finger. D3 takes a positive pad into VDD_ESD, where clamp_esdbus sinks it to VSS. DN takes a negative pad from VSS, and D1 feeds VDD_ESD from VDD in normal operation. The paper's input pair Mp_in and Mn_in is kept beside the diodes. No junction of the pad has VDD on its other side, so a pad held high with VDD at 0 V forward-biases only D3 and Mp_in's drain, both into VDD_ESD, and D1 blocks VDD_ESD from VDD.

The receiver is two thick-oxide inverters on VDD, behind a second stage of an rppd resistor, a gate-grounded nMOS to VSS and a pMOS with its gate and source on VDD_ESD, which limit what a fast pad edge puts on the first inverter's gates. With VDD off, the receiver's gates see the pad, but no current flows from a gate, so the receiver draws nothing from the host.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic name
     - Kit device and size (W/L in µm)
     - Between
   * - D3
     - xd3_1 to xd3_12
     - 12 diodevdd_4kv
     - anode PAD, cathode VDD_ESD
   * - DN
     - xdn_1 to xdn_4
     - 4 diodevss_4kv, guard rings on VDD
     - anode VSS, cathode PAD
   * - D1
     - xd1
     - diodevdd_2kv
     - anode VDD, cathode VDD_ESD
   * - Mp_in
     - xmp_in1, xmp_in2
     - sg13_hv_pmos, 490/0.5 in 49 fingers
     - PAD and VDD_ESD, gate and n-well on VDD_ESD
   * - Mn_in
     - xmn_in1, xmn_in2
     - sg13_hv_nmos, 490/0.6 in 49 fingers
     - PAD and VSS, gate on VSS
   * - series resistor
     - xrs
     - rppd, 2/1.3, about 200 Ω
     - PAD to GIN
   * - gate-grounded nMOS
     - xmg
     - sg13_hv_nmos, 8/0.6 in 2 fingers
     - GIN to VSS
   * - upper clamp of GIN
     - xmu
     - sg13_hv_pmos, 8/0.5 in 2 fingers
     - GIN to VDD_ESD, gate and n-well on VDD_ESD
   * - first inverter
     - xmn_rx1, xmp_rx1
     - n 2/0.6, p 4/0.5
     - GIN to YN, on VDD
   * - second inverter
     - xmn_rx2, xmp_rx2
     - n 4/0.6, p 8/0.5
     - YN to Y, on VDD

The schematic is cells/iosafe_in.spice, and the Verilog model cells/iosafe_in.v gives Y = PAD.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layers and place (µm)
     - Meaning
   * - PAD
     - inout
     - Metal2 to TopMetal2, x 45 to 115, y 0 to 3
     - bond-pad side, where the bond pad joins the pad strip
   * - Y
     - output
     - Metal2, x 131 to 131.8, y 140 to 180
     - the pad's level on VDD, to the core
   * - VDD
     - supply
     - bus, y 66 to 119
     - 3.3 V supply of the receiver, and D1's anode
   * - VDD_ESD
     - supply
     - bus, y 66 to 119
     - ESD bus, no pin to the outside
   * - VSS
     - ground
     - bus, y 7 to 60 and 126 to 134
     - ground

Y is a 0.8 µm Metal2 wire that crosses the kit's core track (y 140 to 178 µm) to the core edge. Nothing else is drawn in that track.

Bond pad
--------

The bond pad is not part of the cell. You place the kit's bondpad PCell (library SG13_dev) with shape square, diameter 70 µm, bottomMetal 2 and topMetal TM2, centred below the pad edge, so that it covers x 45 to 115 µm and y −70 to 0 µm of the cell. Its metals then abut the pad strip (y 0 to 3 µm) on Metal2 to TopMetal2 along its whole top edge. This is where the ihp-sg13g2 platform's place_bondpad (offset 5 µm in x and −70 µm in y) puts bondpad_70x70 on the kit's 80 µm cells, centred on the block. PAD's pin is that edge, and its labels stand every 2 µm along it at y = 0.5 µm on every metal of the pin, so that an extraction feeds PAD where the bond pad does. The strip runs on from x 5 to 155 µm beyond the pin, and the diodes outside x 45 to 115 µm are fed along it.

Layout
------

The cell is drawn for the discharge current. The twelve D3 and the four DN stand in two rows abutted in y right above the pad strip, six columns of D3 on the west and two columns of DN east of them, each column holding one diode of each row. Neighbouring columns are mirrored, so that each pair faces with the spines of one net and shares one Metal2 stripe, and the rings stand apart wherever that stripe carries PAD or VDD_ESD: 3 µm at a PAD stripe of D3, 2.5 µm at a VDD_ESD stripe, and 6.3 µm between the two DN columns. Each such stripe spans the gap between the rings, 5.6 to 8.9 µm of Metal2, with Metal1 under it in the gap, joined by a Via1 array. The two outer VDD_ESD stripes of D3, at the west edge and beside DN, span the 3.5 µm from the edge and the 4.6 µm to DN in the same way. The PAD stripes run down into the pad strip, so that every anode of D3 and every cathode of DN is fed along the whole column from below. The VDD_ESD stripes run up into a Metal2 plate over the D3 columns (y 74.4 to 90 µm), which reaches TopMetal1 through islands cut into the VDD bus below its slit row, so that the VDD bus keeps its full metal from y 91 to 119 µm. The islands keep 1 µm from both abutment edges, as they do from the cell's own VDD metal, because a neighbour's VDD bus runs up to the edge (:doc:`padrow_in`). The VSS stripes of DN drop into the lower VSS band through Via2 along their whole length. D1 stands above the last D3 column, its cathode stripe in line with that column's VDD_ESD stripe and its anode stripe in the VDD bus.

The width follows from the diode count. A row holds at most five columns in 80 µm with no room for a stripe between the rings, so the twelve diodes of eight D3 and four DN need a third row, whose feeds are 75 µm or more long, as in the first layout of the cell, whose PAD and VDD_ESD feeds of D3 took 0.85 Ω at 125 °C against a share of 0.10 Ω. At 160 µm, two rows hold every diode with the gaps, and D3 takes twelve diodes, which drop 1.35 V at 1.33 A, 0.25 V less than eight. That count was not weighed in a drawn trial at 80 µm.

Mn_in stands at the east edge under the lower VSS band, two stacks of horizontal fingers one above the other, with its drains running down to the pad and its sources up into the VSS band. Mp_in stands above the DN columns under the VDD_ESD islands. Its sources, gates, taps and n-well reach VDD_ESD through Metal1 and Metal2 stripes over its fingers, with Via2 up to the islands, and its drains join the DN pad stripe. The second stage and the receiver sit at the east edge above Mp_in, with their nMOS under the upper VSS band and their pMOS fed from the VDD bus, and the upper clamp of GIN stands beside the resistor, inside the ring of the second stage.

Three guard rings of Activ, contacts and Metal1 surround the devices whose junctions face the pad, as in the kit's I/O cells (:doc:`design_review`, R36). A p+ ring on VSS surrounds Mn_in and is tied to the VSS stripe of the DN column beside it. A p+ ring on VSS surrounds the second stage, its upper clamp and the receiver, and its top side lies in the upper VSS band, which it reaches through Via1, Metal2 and Via2. An n+ ring on VDD_ESD surrounds Mp_in inside its n-well, and is joined to the first tap in Metal1. signoff's drc passes the cell with the kit's rules, the latch-up rules LU.a and LU.b among them.

The lower VSS band's TopMetal2 starts at y = 8.5 µm in every block of the library, as in the kit's I/O cells, so that it keeps the 5 µm of rule TM2.bR from the pad's TopMetal2. The LEF is CLASS BLOCK, with PAD and Y as signal pins, the buses as pins on every layer that carries them, and obstructions over the rest of Metal1 and Metal2 and over the islands.

iosafe_in is extracted by klayout-pex (engine 2.5D, the kit's KLayout LVS deck), because Magic can't extract the ESD diodes, and ``make extract`` reduces the netlist to one kit device with m = N for each group of fingers on the same nets. The reduced netlist (build/reduced/iosafe_in.spice) is the one that signoff and the benches simulate. Every MOS in it is one finger a device or carries m, never ng above 1, so that each drain junction keeps its own current limit.

Wire resistance
---------------

``make extract`` also writes build/resistive/iosafe_in.spice, the reduced netlist with the lumped resistance of PAD, VDD_ESD, VSS and VDD inside the cell, from the generator's own Metal2, and Metal1 where it lies under a stripe with a Via1 array (see :doc:`clamps`, Wire resistance, for the method and the figures of the metals). PAD is fed along the bond pad's edge (x 45 to 115 µm) on every metal of the pad strip. Beyond that span, each metal of the strip (Metal2 to TopMetal2) is a ladder of its own, joined to the next by the vias drawn at each station along the strip, because a diode's Metal2 spine beyond the bond pad draws the current down through the vias at its foot. Each diode meets its spines at its centre, and Mn_in and Mp_in have one site for every 16 fingers of each stack. The stress benches simulate this netlist. The power-down benches and signoff take the reduced netlist without resistance.

.. list-table:: Point-to-point resistance of iosafe_in (Ω)
   :header-rows: 1

   * - From
     - To
     - 27 °C
     - 125 °C
   * - PAD
     - D3 anodes
     - 0.128
     - 0.172
   * - VDD_ESD
     - D3 cathodes
     - 0.088
     - 0.118
   * - PAD
     - DN cathodes
     - 0.272
     - 0.366
   * - VSS
     - DN anodes
     - 0.021
     - 0.028
   * - VDD
     - D1 anode
     - 0.072
     - 0.096
   * - VDD_ESD
     - D1 cathode
     - 0.129
     - 0.173
   * - PAD
     - Mn_in drains
     - 0.682
     - 0.916
   * - VSS
     - Mn_in sources
     - 0.078
     - 0.105
   * - PAD
     - Mp_in drains
     - 0.841
     - 1.130
   * - VDD_ESD
     - Mp_in sources
     - 0.128
     - 0.172

The figures are from ``python -m zapadfailsafe resistance iosafe_in`` at commit 95ff68e, with the buses fed from both edges. That command also prints each figure with the buses fed from one edge alone. Each is the current-weighted mean drop per ampere, with the group's current shared among its devices by count. Fed from the bond pad's edge, PAD reads higher than it did with the whole strip as the port (0.142 Ω to D3 and 0.250 Ω to DN at 125 °C), most of all to DN, whose pad stripe stands 6 to 15 µm east of the bond pad and draws the strip's current down through the vias at its foot. One entry is checked by hand: the first DN hangs on the shared pad stripe of the DN columns, which runs 19.0 µm from the top of the pad strip to the diode's centre, 8.9 µm of Metal2 over 5.7 µm of Metal1 in the gap between the rings. At 88 and 110 mΩ/sq in parallel that is 0.12 Ω, and the network reads it within 10 % from the strip's Metal2 (tests/test_network.py). Note that the network's VDD band counts the whole band height, though the VDD_ESD islands cut part of it away (:doc:`design_review`, R56).

.. list-table:: Wiring inside the blocks along each stress path, at 125 °C (Ω)
   :header-rows: 1

   * - Mode
     - iosafe_in
     - Clamps
     - Sum
     - Sum, worse edge
     - Allowance
   * - PS
     - 0.290
     - 0.049
     - 0.340
     - 0.391
     - 0.600
   * - PD
     - 0.290
     - 0.125
     - 0.416
     - 0.586
     - 0.394
   * - NS
     - 0.394
     -
     - 0.394
     - 0.407
     - 1.200
   * - ND
     - 0.394
     - 0.077
     - 0.471
     - 0.637
     - 0.273

The sums are from ``python -m zapadfailsafe resistance paths`` at commit 95ff68e. The allowances are the plan's stress budget at 1.33 A and the slow corner, which keeps the pad 0.1 V under the 5.3 V row. ``zapadfailsafe/wiring.py`` takes the drop of D3 (twelve diodevdd_4kv, 1.346 V) and of DN (four diodevss_4kv, 1.937 V) from the kit's model card at 125 °C, with the counts read from the schematic, and the other terms from the budget. PD holds 4.68 V before its wiring, so its allowance is 0.39 Ω, shared as 0.22 Ω in the pad block, 0.06 Ω in each clamp and 0.05 Ω for the slice. ND holds 4.84 V with the slice's bus from the pad to clamp_vdd (about 0.21 Ω), so its allowance is 0.27 Ω until clamp_vdd's BigFET is widened. PS and NS are held to about half of their room. iosafe_in takes 0.290 Ω of PD against its share of 0.22 Ω, and PD and ND are over their allowances even with both edges fed. Those misses are listed in signoff/pending (wiring:share:iosafe_in, wiring:paths:pd and wiring:paths:nd), and the stress decks below show what they cost at the pad.

klayout-pex's full-resolution resistance extraction of the cell (``--mode R``), fed through PAD's labels along the bond pad's edge, reads the group feeds as below, with each group's terminals joined (tests/test_wiring_runs.py, on the tree of commit 95ff68e).

.. list-table:: Group feeds at 27 °C, lumped network against the full extraction (Ω)
   :header-rows: 1

   * - From
     - To
     - Lumped
     - Full
     - Lumped with one diode's access
   * - PAD
     - D3 anodes
     - 0.084
     - 0.0995
     - 0.103
   * - PAD
     - DN cathodes
     - 0.207
     - 0.285
     - 0.260
   * - VDD_ESD
     - D3 cathodes
     - 0.059
     - 0.047
     -
   * - VSS
     - DN anodes
     - 0.018
     - 0.012
     -

PAD to D3 agrees within 20 %. The other three don't, and the causes lie inside the diodes. The kit's LVS deck gives each ESD diode's pad terminal as a 1 µm square at the middle of the device, and klayout-pex takes that square as the terminal's one node, so the full extraction draws every diode's current through its Metal2 comb to that point. One diode labelled PAD on its spine at the centre height shows this term: klayout-pex reads 0.1245 Ω to the terminal of a diodevdd_4kv and 0.1265 Ω to that of a diodevss_4kv, where the lumped network, which joins each diode at its spine's centre, reads none (tests/test_fullres.py). With that access in series with each of its diodes, the lumped network reads the PAD feeds within about 4 % and 9 % of the full extraction. The real diode takes its current along its fingers, so the full figure is the higher bound. The terminals on VDD_ESD and VSS are whole diffusion regions, which klayout-pex holds at one potential on the conductor that overlaps them most (Metal3 for DN's anodes, above the Via1 and Via2 that the lumped network counts), so there the full extraction reads less. The stress rows hold on both models (see Human-body stress).

Human-body stress
-----------------

Four decks put a 2 kV human-body discharge (100 pF, 1.5 kΩ, 2 µH) on the pad of an unpowered iosafe_in, with clamp_esdbus and clamp_vdd each 240 µm away along the slice's buses, one deck for each mode.

.. list-table::
   :header-rows: 1

   * - Mode
     - Deck
     - Discharge
     - Reference
     - Path
   * - PS
     - benches/stress_in_ps.sp
     - positive, into PAD
     - VSS
     - D3, VDD_ESD, clamp_esdbus
   * - NS
     - benches/stress_in_ns.sp
     - negative, into PAD
     - VSS
     - DN
   * - PD
     - benches/stress_in_pd.sp
     - positive, into PAD
     - VDD
     - D3, clamp_esdbus, then VSS back to VDD through clamp_vdd's bank and DN's rings
   * - ND
     - benches/stress_in_nd.sp
     - negative, into PAD
     - VDD
     - clamp_vdd from VDD to VSS, then DN

Each deck prints the peak pad voltage against the mode's reference, the peak across every thick-oxide gate of the cell, and in PS and PD the share of the discharge's charge that clamp_esdbus carries. The gates are read between the cell's ports and its named nets GIN and YN: Mn_in (PAD to VSS), Mp_in (PAD to VDD_ESD), the second stage's nMOS and pMOS (GIN to VSS and to VDD_ESD), and each receiver inverter from its gate to VSS, to VDD and to its drain. The receiver's pMOS have their sources on VDD, so their gates see the pad less VDD in PD and ND. The wiring inside the cell lies between those nodes and the devices, so it can only lower the figure at a device. gate_peak_v is the largest of them, and the deck prints each one too.

PD runs twice. The kit fits dsub_4kv, the junction under DN's n-well guard rings, far below the current that the rings would carry from VSS to VDD, so the figures that the rows bind come from the second run, with every dsub_4kv opened. The first run, with the rings in, is printed under the prefix ``rings_`` as margin, with the share of the charge that returns through the pad's VDD lead (rings_share). In the open run that share falls below 2 % of the run with the rings (tests/test_stress_rows.py), and what is left can only flow through the receiver's pMOS drains.

You run one deck with its table as follows. The stress command simulates the resistive netlists, runs the deck again on the reduced ones, and prints the difference of the pad voltages at the current peak as pad_wiring_v, the wiring term.

::

    .venv/bin/python -m zapadfailsafe stress iosafe_in --mode PD --corner slow
    .venv/bin/python -m zapadfailsafe stress iosafe_in --mode PD --corner typ --volts 4000

.. list-table:: iosafe_in under 2 kV on the resistive netlists
   :header-rows: 1

   * - Mode
     - Corner
     - Pad peak (V)
     - Worst gate (V)
     - clamp_esdbus share
     - Wiring term (V)
   * - PS
     - typ / slow / fast
     - 3.37 / 3.65 / 3.16
     - 3.37 / 3.65 / 3.16 (Mn_in)
     - 1.000 at every corner
     - 0.26 / 0.35 / 0.20
   * - NS
     - typ / slow / fast
     - 2.14 / 2.20 / 2.09
     - 2.14 / 2.20 / 2.09 (Mn_in)
     -
     - 0.30 / 0.41 / 0.23
   * - PD, rings open
     - typ / slow / fast
     - 4.73 / 5.00 / 4.52
     - 4.46 / 4.70 / 4.26 (first inverter)
     - 1.000 at every corner
     - 0.30 / 0.41 / 0.23
   * - PD, rings in
     - typ / slow / fast
     - 4.18 / 4.34 / 4.05
     - 3.93 / 4.04 / 3.89 (first inverter)
     - 1.000, rings' share 0.48 / 0.49 / 0.46
     - 0.27 / 0.37 / 0.21
   * - ND
     - typ / slow / fast
     - 4.48 / 4.96 / 4.13
     - 4.01 / 4.47 / 3.75 (first inverter)
     -
     - 0.32 / 0.44 / 0.25

The rows are 5.3 V for the pad (the minimum BVDSS of the HV nMOS), 6.0 V for a gate and at least 0.5 for the share, and every figure holds them at every corner. The figures are from the stress command at commit 95ff68e, with PAD fed from the bond pad's edge. tests/test_stress_rows.py holds the same rows on the resistive netlists at typ, slow and fast, and signoff holds them on the reduced netlists, which it simulates. The worst gate in PD and ND is the first inverter's pMOS, whose gate follows the pad through the second stage while its source sits on VDD. clamp_esdbus carries all the charge in PS and PD, because clamp_vdd's VDD_ESD only passes through it. Fed from the bond pad, the pad reads 0.03 to 0.13 V higher at slow than with the whole pad strip as the port (PD 4.97 V and ND 4.83 V before), most of all in NS and ND, whose DN stand east of the bond pad.

The PD and ND rows also hold at slow on klayout-pex's full-resolution resistance extraction of the cell, fed through PAD's labels along the same edge (tests/test_wiring_runs.py). Those runs stop at 50 ns, which hold the early peak and the current peak near 6.5 ns that the pad and gate rows read, because a full-length run on that netlist takes several minutes. Their figures equal those of full-length runs, and the late and share rows are read on the lumped netlist. PS and NS are not run on the full extraction. Each is held on the lumped figure with its wiring term scaled by the ratio of full to lumped wiring in the mode of the same polarity (PD's for PS, ND's for NS), taken as at least 1, because a ratio below 1 comes from the supply feeds that klayout-pex reads low.

.. list-table:: iosafe_in at 2 kV and slow on both resistance models
   :header-rows: 1

   * - Mode
     - Lumped pad (V)
     - Full pad (V)
     - Full worst gate (V)
     - iosafe_in's own wiring term, lumped / full (V)
     - Full run (s, core-minutes)
   * - PS
     - 3.65
     - 3.65, PD's ratio of 0.88 taken as 1
     -
     -
     -
   * - NS
     - 2.20
     - 2.26, scaled by ND's ratio of 1.15
     -
     -
     -
   * - PD, rings open
     - 5.00
     - 4.97
     - 4.61 (first inverter)
     - 0.328 / 0.290
     - 66, 1.1
   * - ND
     - 4.96
     - 5.02
     - 4.19 (first inverter)
     - 0.415 / 0.476
     - 38, 0.6

The full-resolution figures are from ``pytest tests/test_wiring_runs.py`` on the tree of commit 95ff68e. The own wiring term is the pad at the current peak less the same with iosafe_in's reduced netlist, the clamps resistive in both. ND on the full extraction keeps 0.28 V to the 5.3 V row, the least room of the four modes.

The plan's stress budget sets the terms of each path at 1.33 A and the slow corner. The decks read the same terms at the current peak (1.29 A), from the cell's ports, so the measured terms include the cell's wiring.

.. list-table:: Budget terms at slow against the decks (V)
   :header-rows: 1

   * - Mode
     - Term
     - Budget at 1.33 A
     - Deck at 1.29 A, resistive netlists
   * - PS
     - D3 (PAD to VDD_ESD)
     - 1.35
     - 1.63
   * - PS
     - buses of the slice
     - 0.09
     - 0.09
   * - PS
     - clamp_esdbus
     - 1.94
     - 1.93
   * - PS
     - pad
     - 3.38
     - 3.65
   * - PD
     - return from VSS to VDD, rings open
     - 1.30
     - 1.35
   * - PD
     - pad, rings open
     - 4.68
     - 5.00
   * - NS
     - DN (PAD to VSS)
     - 1.94
     - 2.20
   * - ND
     - DN, buses of the slice and clamp_vdd
     - 1.94 + 0.28 + 2.62
     - 2.20 + 2.76

The deck's D3 and DN terms hold the cell's wiring (0.290 Ω and 0.394 Ω at 125 °C in the table above), which the budget leaves to the allowance, and its ND term from VDD to VSS holds the slice's buses with clamp_vdd. Two diode drops are checked by hand. The twelve diodevdd_4kv of D3, as the extraction writes them, drop 1.3456 V at 1.33 A and 125 °C in ngspice, and the four diodevss_4kv of DN 1.9373 V, and the kit's model card gives the same to four digits (tests/test_stress_in.py). The share is checked by integrating the currents of both clamps, written out by ngspice from the PS deck at typ on the reduced netlists, and the result agrees with the deck's own figure within 1 %.

At 4 kV (2.57 A) the rows are stretch rows at typ. PS reads 4.64 V and NS 3.28 V, within 5.3 V. PD reads 6.17 V with the rings open and 5.51 V with them in, and ND 6.66 V, so the cell doesn't meet 5.3 V at 4 kV in those modes. Every gate stays within 6.0 V (5.74 V at most, the first inverter in ND). These figures are from ``stress iosafe_in --corner typ --volts 4000`` at commit 95ff68e, and signoff prints the specification's 4 kV rows (iosafe_in_ps_4kv_pad_peak and the others) on the reduced netlists.

A copy of the project without the BigFET of clamp_esdbus fails the PS row. That copy is the planted fault no_esdbus_clamp (tests/faults/no_esdbus_clamp.patch), which keeps the clamp's trigger and ports so that the deck still runs, and signoff's faults check reads 12.09 V on it at fast, against 5.3 V (``signoff run signoff/zapadfailsafe.toml --only faults`` on the tree of this change).

Power-down
----------

With VDD and VSS at 0 V and the pad at 3.3 V, the pad forward-biases D3 and Mp_in's drain into VDD_ESD, and VDD_ESD settles near 3.2 V. What the pad then draws is the leakage of VDD_ESD and of the pad's own junctions to VSS: D1 in reverse into VDD, the BigFET of clamp_esdbus and its trigger, the substrate junctions of D3, and DN and Mn_in from the pad. The table gives that current from powerdown test 1 (benches/powerdown.sp, iosafe_in with both clamps on the reduced netlists), against the 1 µA row iosafe_in_powerdown_current. The figures are from ``python -m zapadfailsafe powerdown iosafe_in --corner CORNER`` at commit 71c4845, on the redrawn cell.

.. list-table:: Pad current at 3.3 V with VDD = VSS = 0 V (A)
   :header-rows: 1

   * - Corner
     - −40 °C
     - 25 °C
     - 125 °C
   * - typ
     - 2.0e-11
     - 2.5e-10
     - 2.2e-7
   * - slow
     - 1.4e-11
     - 6.7e-11
     - 1.3e-7
   * - fast
     - 2.8e-10
     - 1.7e-9
     - 4.8e-7

Ker and Lin measured 136 pA on the input pad of their 0.35 µm test chip (section III), which is of the order of the figures at 25 °C. Note that ngspice puts 1 pS across every junction, which adds tens of picoamperes at 3.3 V, so the figures at −40 °C are mostly that. The same deck runs the traditional scheme, the same extracted cell with VDD_ESD tied to VDD, and reads 7.02 A at typ and 25 °C, against the row traditional_in_powerdown_current of at least 100 µA. Twelve diodevdd_4kv carry most of it by the kit's model parameters (tests/test_powerdown.py), and Mp_in's drain and channel carry the rest.

The pad current grows with the number of pads on the same VDD_ESD bus, because each further pad that the host holds at 0 V leaks from VDD_ESD through its D3 in reverse, its Mp_in and its D1. The deck measures this with a second bus that holds one pad high and one low (in_pair_current_a), and ``python -m zapadfailsafe powerdown iosafe_in --corner CORNER`` prints the difference as in_added_pad_current_a. In those runs at commit 71c4845, on the redrawn cell with twelve D3, each further pad adds 90 nA at typ and 125 °C, 81 nA at slow and 116 nA at fast and 125 °C. At 25 °C it adds 1.1 nA or less. So at 125 °C, one VDD_ESD bus with one clamp_esdbus holds at most five iosafe_in at the fast corner (0.48 µA for the high pad and 4 × 116 nA) and nine at typ, if the power-down current of a high pad must stay within 1 µA while the host holds the others low. This count is for the power-down current alone. The stress figures need each clamp within 240 µm of the pad. If the host drives all pads high, they share the bus's leakage instead.

First host edge
---------------

The first host edge into a powered-down pad charges VDD_ESD from 0 V fast enough to fire clamp_esdbus, which then holds the bus near 0.8 V until its trigger lets go. Meanwhile the pad sits below the 2.0 V that a receiver needs and loads the host. The figures below are from ``python -m zapadfailsafe powerdown iosafe_in --corner CORNER`` at commit 71c4845, on the redrawn cell (benches/powerdown_edge.sp, a 50 Ω host with a 20 ns edge to 3.3 V, on the reduced netlists). No requirement bounds them, so they have no row.

.. list-table:: First host edge: time below 2.0 V, charge drawn, lowest pad level
   :header-rows: 1

   * - Corner
     - −40 °C
     - 25 °C
     - 125 °C
   * - typ
     - 0.41 µs, 33 nC, 1.78 V
     - 0.65 µs, 43 nC, 1.66 V
     - 1.33 µs, 72 nC, 1.50 V
   * - slow
     - 0.32 µs, 29 nC, 1.85 V
     - 0.59 µs, 39 nC, 1.72 V
     - 1.20 µs, 66 nC, 1.56 V
   * - fast
     - 0.48 µs, 37 nC, 1.71 V
     - 0.73 µs, 48 nC, 1.60 V
     - 1.47 µs, 78 nC, 1.45 V

After the first edge, VDD_ESD stays charged behind D1, D3 and Mp_in and leaks away slowly. At fast and 125 °C, where it leaks fastest, a second edge after 100 µs of idle time draws little, and one after 300 µs loads the host again. A host that idles its lines for longer than that sees the first-edge load again on its next edge.

Toggling with VDD floating
--------------------------

A host may toggle a clock line into a chip whose VDD is off but not grounded. benches/toggle.sp leaves VDD floating on 100 pF, the core's own decoupling of the plan's power-down test 2 with no board capacitor, and a 50 Ω host toggles the pad from 0 to 3.3 V at 50 MHz for 1000 cycles (20 µs). The receiver's gates draw no current, and D1 blocks VDD_ESD from VDD, so VDD is lifted only through the coupling of VDD_ESD and the pad's edges to it. VDD is read as its largest magnitude over the last 100 cycles, and the 100 cycles before serve to show that it has settled.

.. list-table:: Toggle bench, 100 pF on VDD
   :header-rows: 1

   * - Corner
     - Settled VDD (V)
     - Charge of the first half period (nC)
     - Mean pad current over the last 100 cycles (µA)
     - High half periods below 2.0 V
     - End of the last of them (µs)
   * - typ
     - 0.046
     - 0.25
     - 0.13
     - 50
     - 0.99
   * - slow
     - 0.034
     - 0.28
     - 0.28
     - 141
     - 2.81
   * - fast
     - 0.046
     - 0.25
     - 0.10
     - 31
     - 0.61

The figures are from runs of the cell before its redraw: the settled VDD from ``signoff run`` on the tree of commit fce6358, against the row toggle_in_vdd_float of at most 0.3 V, and the others from ``python -m zapadfailsafe toggle iosafe_in --corner CORNER`` at commit ac3b9df. On the redrawn cell, signoff's run of the same bench holds the row at every corner, and the other toggle figures were not read again. While the host keeps toggling, clamp_esdbus fires again and again, because it pulls VDD_ESD down in each low half period and D3 lifts it in each high one, so the pad stays below the receiver's 2.0 V for more half periods than the first edge alone suggests. At 125 °C the loss lasts longest (2.8 µs at slow, and 5.6 µs in a review run at ff and 125 °C, :doc:`design_review` R34). Less decoupling reads a higher VDD: in runs of the same deck at typ with the capacitor changed, 30 pF read 0.12 V and 10 pF read 0.22 V. The bench holds one toggling pad. Where a host toggles several pads of one chip while it is off, the lift of VDD was not measured, so run the toggle bench with your own pad count and decoupling.

Limits of use
-------------

- The pad must stay between VSS and 3.6 V, the supply of the fast corner, with VDD on or off. Above VDD_ESD, the pad has no DC path until about 11 V, so a 5 V host would put 5 V on the oxide of Mn_in, of the receiver and of the BigFET of clamp_esdbus (:doc:`design_review`, R35).
- Below VSS, DN conducts from VSS into the pad, and nothing is drawn from VDD. Keep undershoot within a diode drop, because the second stage passes most of it to the receiver's gates (R39).
- The power-down figures hold for one pad on one VDD_ESD bus. Each further pad that the host holds low while one is high adds the current given under Power-down.
- The toggle bench lets VDD discharge only through the cells' own leakage. At −40 °C that leakage is at ngspice's gmin, and a pad held high for long would leave a floating VDD near 0.5 to 0.7 V in the models (R38). On a real chip, the core's own leakage sets that level.
- The stress figures hold for 2 kV, with the bond pad placed as Bond pad states and each clamp at most 240 µm from the pad along the buses. A bond pad placed elsewhere along the pad edge feeds the diodes through other lengths of the pad strip. At 4 kV the pad passes 5.3 V in PD and ND (see Human-body stress).
