Rail clamps
===========

clamp_vdd clamps VDD to VSS, and clamp_esdbus clamps VDD_ESD to VSS. The two cells share one trigger circuit, and differ in the rail that it sits on, in the size of the BigFET, in the coupling capacitor that only clamp_esdbus has, and in the return bank that only clamp_vdd holds. Each is a 240 × 180 µm pad-ring block (three pad pitches) that carries all three buses straight across, so you place it in the ring like a pad block. You need one of each per supply domain, and the ESD bus has no pin of its own, so clamp_esdbus is the only path from VDD_ESD to VSS during a positive discharge.

Circuit
-------

An RC trigger holds the BigFET off while the rail rises slowly, and turns it on for a few microseconds when the rail jumps. On a supply ramp, node RC follows the rail with a lag of the trigger's time constant times the ramp rate (5 mV on a 1 ms ramp), so the inverter's pMOS stays off and its nMOS holds the BigFET gate at VSS. During a discharge, RC stays near VSS on its capacitor, so the pMOS drives the BigFET gate to the rail.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic name
     - Size (W/L in µm)
     - Role
   * - rppd ladder
     - xr1 to xr12
     - 12 × 0.5/24 in series, about 150 kΩ
     - trigger resistor from the rail to RC
   * - thick-oxide nMOS capacitors
     - xcap1, xcap2
     - 2 × 230/5, 23 fingers each, about 10 pF
     - trigger capacitor from RC to VSS
   * - inverter
     - xp, xn
     - p 1280/0.5, n 100/0.6
     - RC to GATE
   * - thick-oxide pMOS capacitors
     - xcouple1 to xcouple4 (clamp_esdbus only)
     - 230/5 each, 23 fingers, about 5 pF each while inverted
     - couple the rail edge into GATE
   * - gate pull-down
     - xpulldown1 to xpulldown3
     - 3 × 0.5/46 in series, about 72 kΩ
     - GATE to VSS
   * - BigFET
     - xbig1 to xbig10 (clamp_esdbus), xbig1 to xbig5 (clamp_vdd)
     - 1270/0.6 each, 127 fingers of 10 µm, so 12,700 µm and 6,350 µm
     - rail to VSS
   * - return bank (clamp_vdd only)
     - xbank1 to xbank18
     - 18 diodevss_4kv
     - VSS to VDD, anodes on VSS, cathodes and guard rings on VDD

All devices are sg13_hv_nmos, sg13_hv_pmos, rppd and the kit's diodevss_4kv. The schematics are cells/clamp_vdd.spice and cells/clamp_esdbus.spice.

The trigger must meet three conditions, and its form was chosen on the stress and ramp benches for them.

- A discharge starts from an unpowered chip with every node at 0 V, so the BigFET gate must start to charge at once. With one inverter, the only inner node is RC, and RC starts at VSS, which is its discharge state. The first layout used three inverters, whose middle node started in the wrong state and held the gate low for about 0.3 ns while the rail overshot (see :doc:`design_review`, R18).
- The BigFET must hold until the discharge has fallen to about 10 mA, because a trigger that lets go earlier lets the rail climb again. A 2 kV human-body discharge decays with 150 ns, so the trigger's time constant is near 1.5 µs.
- A supply ramp of 1 ms must leave the BigFET gate at most 0.3 V, and a ramp of 10 µs should too (a stretch row).

A capacitor on top of the trigger (rail to RC, resistor to VSS) followed by two inverters also meets the first condition in principle, but the second inverter's large pMOS couples its input up with the rail, which its small driver must hold down. In one trial on the schematics at typ (4.4 pF on top, 16 rppd segments to VSS, inverters of 20/100 µm and 1500/100 µm), that form let the rail of a clamp alone overshoot to 3.37 V in the first nanosecond, against 2.68 V for a single inverter with 13 pF on RC. Capacitors from the inner nodes of the first layout to the rail and to VSS set the discharge state too, but they also set it at the bottom of a slow ramp and raised the gate to 0.40 to 0.57 V on the 1 ms ramp.

Even with one inverter, the rail overshoots in the first nanosecond of a discharge, because the pMOS is weak while the rail is still below 2 V and needs time to charge the BigFET gate. The pMOS capacitors xcouple from the rail to GATE lift the gate with the rail edge before the pMOS has turned on, and they must grow with the BigFET's gate. The more of them there are, the more they also lift the gate at the foot of a slow ramp, where the rail is below the threshold of the inverter's nMOS and nothing else holds GATE low. The pull-down from GATE to VSS does that job. It carries the coupling current of a 10 µs ramp (about 70 nA per pF), while at the peak of a discharge it draws well under 0.1 mA against a pMOS of tens of milliamperes. It must stay weak, because in the tail of a discharge the rail has fallen near the pMOS threshold, and a stronger pull-down lets the BigFET go while current still flows (see the late ratio under Figures). In trials on netlists scaled from the reduced netlists of commit a23e519, the four coupling columns of clamp_esdbus without the pull-down raised the gate to 0.33 V on the 10 µs ramp at fast, and with an ideal 25 kΩ from GATE to VSS to 0.09 V. The pull-down of about 72 kΩ, with the longer ladder, reads 0.19 V there.

clamp_vdd has no coupling capacitor, because its columns make room for the return bank. Its own overshoot matters only when it is the clamp that conducts (ND, and its positive stress alone), where the rows keep more room.

The BigFET of clamp_esdbus and the return bank of clamp_vdd are sized by the budget of the pad stand-in below. A larger BigFET lowers the pad at the current peak, but the early overshoot stays about where it is, so the stand-in's early rows (the pad in the first nanosecond over the pad at the current peak) limit how far the BigFET can grow for a given coupling capacitor.

Layout
------

The devices stand in columns of horizontal 10 µm fingers from y = 9 to 134 µm, left to right: the BigFET (ten columns in clamp_esdbus, five in clamp_vdd), the inverter (its nMOS at the foot of the column, its pMOS above), the two RC capacitors and, in clamp_esdbus only, four columns of coupling capacitor, followed by the rppd ladder with the three pull-down bars beneath it. Each column has its substrate or well tie down its left side. Metal2 stripes over the fingers take sources and drains up through Via2 to the bus above them, and two Metal2 buses, at the bottom (y = 4 to 8 µm, GATE) and the top (y = 135 to 138 µm, RC) of the columns, carry the trigger nets between columns. Nothing is drawn in the kit's core track (y = 140 to 178 µm).

In clamp_vdd, the return bank fills the right third of the cell: six columns of three diodevss_4kv, drawn by ihp-gdsfactory and abutted in each column. Each diode's cathode comb has its spine on the left and its anode comb on the right, and both spines run on as Metal2 stripes over the full height of the columns, into the VDD bus and both VSS bands through Via2. The anode stripes also join the two VSS bands, so clamp_vdd has no VSS strap on its right-hand side. The guard ring of each diode is tied to the cathode stripe through Via1.

In clamp_esdbus, the BigFET drains and the pMOS sources must reach VDD_ESD on TopMetal1 through the VDD bus on Metal3 to Metal5. Each such stripe gets an island of Metal3 to Metal5 with a TopVia1 array, cut out of the VDD bus with 1 µm of clearance. The LEF marks the islands as obstructions on Metal3 to Metal5.

The buses, their slits and the VSS straps follow the pad-ring geometry of the :doc:`index`. The slit rows are centred in the cell, so two clamps abut with a bridge of 10.6 µm between their slits. The LEF is CLASS BLOCK, with the three buses as pins on every layer that carries them, and obstructions over all of Metal1 and Metal2.

Figures
-------

The figures below are from ``signoff run signoff/zapadfailsafe.toml``, run by .ci/run on a clean clone of commit 4384ea3, on the reduced netlists. ``make extract`` writes them from the extracted netlists (parasitic capacitance only) by merging the fingers that share all four nets and every instance parameter into one kit device with m = N, and the bank's diodes into one diodevss_4kv with m = 18. clamp_esdbus is extracted by signoff (Magic), and clamp_vdd by klayout-pex, because Magic can't extract the bank. tests/test_reduce.py compares the reduced with the full netlists at one point of the clamp, ramp and positive stress benches. The clamp currents, the time constants and the late ratios of the clamps alone are from ``python -m zapadfailsafe stress CELL --mode MODE --corner CORNER`` on the same netlists. Each bench runs both clamps in one deck. The limits are those of :doc:`specification` and the project's own rows in signoff/zapadfailsafe.toml.

.. list-table:: Clamp bench: BigFET alone, gate at the rail, drain-source voltage at 1.33 A (V)
   :header-rows: 1

   * - Clamp
     - typ
     - slow
     - fast
     - Limit
   * - clamp_vdd (6,350 µm)
     - 2.19
     - 2.62
     - 1.91
     - at most 3.0
   * - clamp_esdbus (12,700 µm)
     - 1.67
     - 1.94
     - 1.49
     - at most 3.0

.. list-table:: Ramp bench: the clamped rail ramped from 0 to the corner's supply
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - peak BigFET gate, 1 ms ramp, clamp_vdd and clamp_esdbus (mV)
     - 0.8, 2.9
     - 1.6, 3.7
     - 0.8, 2.9
     - at most 300
   * - peak BigFET gate, 10 µs ramp, clamp_vdd and clamp_esdbus (mV)
     - 69, 190
     - 73, 189
     - 69, 191
     - at most 300 (stretch)
   * - peak clamp current, 10 µs ramp, clamp_vdd and clamp_esdbus (µA)
     - 36, 39
     - 113, 111
     - 30, 34
     -
   * - trigger time constant, clamp_vdd and clamp_esdbus (µs)
     - 1.55, 1.53
     - 1.66, 1.64
     - 1.45, 1.43
     -

The ramp rows cover 1 ms and 10 µs. Faster supply ramps fire the clamps, because the trigger can't tell them from a discharge. In one run of the two reduced netlists with ramps from 0 V to the corner's supply, a ramp of 5 µs lifted the gates to 0.12 to 0.37 V and drew 4 to 8 mA, and one of 2 µs turned both BigFETs fully on (1.6 to 8.2 A). Your supplies must therefore rise in 10 µs or more.

.. list-table:: Stress benches: 2 kV human-body discharge from the rail to VSS, unpowered
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - positive: peak rail, clamp_vdd and clamp_esdbus (V)
     - 3.17, 2.11
     - 3.53, 2.29
     - 2.91, 1.97
     - at most 5.3
   * - positive: peak BigFET gate, clamp_vdd and clamp_esdbus (V)
     - 2.16, 1.66
     - 2.58, 1.91
     - 1.88, 1.48
     - at most 6.0
   * - positive: late ratio, clamp_vdd and clamp_esdbus
     - 0.81, 0.70
     - 0.61, 0.69
     - 0.94, 0.72
     - at most 1.0
   * - negative: peak rail magnitude, clamp_vdd and clamp_esdbus (V)
     - 0.75, 1.41
     - 0.60, 1.28
     - 0.85, 1.47
     - at most 5.3
   * - negative: peak BigFET gate magnitude, clamp_vdd and clamp_esdbus (V)
     - 0.28, 0.89
     - 0.20, 0.79
     - 0.35, 0.94
     - at most 6.0

The drain-source peak equals the rail peak, because VSS is the reference of the deck. clamp_vdd overshoots further than clamp_esdbus in the first nanosecond, because it has no coupling capacitor. In a negative discharge, the return bank of clamp_vdd conducts from VSS to VDD and holds VDD to 0.60 to 0.85 V below VSS.

The late ratio is the largest rail voltage from 200 ns on over the rail at the peak of the discharge current. It stays below 1 only while the trigger holds the BigFET on until the discharge has fallen to a few milliamperes. In a trial with the trigger's first ladder of eight segments (τ near 1 µs) and a pull-down of one 22 kΩ bar, the rail of clamp_esdbus alone climbed again to 2.10 V at fast while the discharge still flowed, a late ratio of 1.42. The ladder of twelve segments and the pull-down of three bars bring it to 0.72. The positive stress deck runs for 4 µs.

The ramp bench reads the trigger time constant as the delay of RC behind the rail at 2 V on the 10 µs ramp. tests/test_benches.py compares it with R × C from separate simulations of the schematic's ladder and capacitors at typ.

Wire resistance
---------------

A discharge carries 1.33 A through the metal of each block, so every stress figure of this guide is read on a netlist that holds the resistance of the nets that carry it. ``make extract`` writes that netlist for each block as build/resistive/CELL.spice, with ``python -m zapadfailsafe network CELL``. The network is lumped by design from the generator's own shapes, so that the fingers of a BigFET still merge.

- Each Metal2 stripe that the generator draws on VSS or on the clamped rail is cut into pieces of at most 8 µm, and each piece is one node.
- A BigFET column has one node on each of its nets for every 16 fingers, so clamp_esdbus has 80 BigFET sites and clamp_vdd 40. Each site meets its stripes through the Via1 and contacts that the drawing holds over those fingers.
- Each diode of the return bank has a node on each of its two stripes.
- The pad-ring buses are ladders across the block, whose ends at the two abutment edges are the port, with their layers in parallel and the slit row taken off the height. Via2 from each piece into its bus is counted in the drawing, and VDD_ESD adds the Via3, Via4 and TopVia1 of its islands.
- Sheet and cut resistances are those of klayout-pex's ihp-sg13g2 technology, whose sheet figures are the SG13G2 Process Specification's (section 2.13): 110 mΩ/sq for Metal1, 88 for Metal2 to Metal5, 18 for TopMetal1 and 11 for TopMetal2, 17 Ω a contact, 9 Ω a Via1 to Via4 and 2.2 Ω a TopVia1. Each resistor carries tc1 of 3.5e-3 (3.8e-3 on the top metals), the figures that the stand-in decks use.

The inner nodes that join four resistors or fewer are then eliminated exactly, and the devices of the reduced netlist are spread over the sites by count. clamp_esdbus keeps 786 resistors and 112 instance lines, clamp_vdd 482 resistors and 87 instance lines. The network leaves out the metal inside the kit's ESD diodes and the Metal1 rows between a finger and its stripes.

``python -m zapadfailsafe resistance CELL`` prints the resistance from each port to each group of ESD devices, the way ESD sign-off flows report point-to-point resistance. The group's current is shared among its devices by their count, as it is when every device is far more resistive than the metal, and the figure is the current-weighted mean drop per ampere. The table is from that command on the networks of commit b2e52d7.

.. list-table:: Point-to-point resistance of the clamps (mΩ)
   :header-rows: 1

   * - Block
     - From
     - To
     - 27 °C
     - 125 °C
     - 125 °C, west edge alone
     - 125 °C, east edge alone
   * - clamp_esdbus
     - VDD_ESD
     - BigFET drains
     - 23.9
     - 32.2
     - 35.8
     - 54.6
   * -
     - VSS
     - BigFET sources
     - 11.5
     - 15.5
     - 17.8
     - 31.6
   * - clamp_vdd
     - VDD
     - BigFET drains
     - 36.5
     - 49.1
     - 53.6
     - 179.6
   * -
     - VSS
     - BigFET sources
     - 18.8
     - 25.3
     - 26.0
     - 47.6
   * -
     - VDD
     - bank cathodes
     - 37.6
     - 50.6
     - 150.2
     - 63.3
   * -
     - VSS
     - bank anodes
     - 19.9
     - 26.8
     - 46.2
     - 28.1

The first two columns feed the buses from both abutment edges, as between two neighbours in a ring, and so do the resistive netlists. A discharge from a pad on one side enters a clamp at one edge only, and then the far end of the block counts too. clamp_vdd's BigFET sits at the west end and its bank at the east end, so each is far from one edge. With clamp_vdd fed from its west edge and clamp_esdbus from its east edge, the worse edge of each for PD, the stand-in PD deck at slow reads the pad at 4.29 V with the rings in and 5.05 V with them open (tests/test_stress_rows.py).

On the PD path, clamp_esdbus adds 47.8 mΩ at 125 °C and the return bank of clamp_vdd 77.4 mΩ, against the plan's share of about 60 mΩ for each clamp. Fed from its worse edge, clamp_esdbus takes 86.2 mΩ and the bank 196 mΩ. The bank's own stripes are the largest part, because its first row of diodes lies under the VSS bus and reaches the VDD bus only through about 34 µm of Metal2. The figure counts every device's share of the current as fixed. In the stand-in PD deck the bank's diodes share the current unevenly and the wiring adds 0.065 V at 1.29 A, or 50 mΩ, which meets the share. tests/test_stress_rows.py holds that simulated figure of each clamp to its share and to its table figure (16.4 mΩ for clamp_esdbus and 50.4 mΩ for the bank, open rings at slow). tests/test_network.py holds each block's PD figure to its share, fed from both edges and from the worse one, and lists clamp_vdd's two and clamp_esdbus's worse-edge figure as misses, each under a ceiling 2 % above its figure so that a change that makes it worse fails.

A BigFET with its gate at the rail runs saturated, so its current hardly depends on its drain voltage, and mostly the wiring on its source side shows. On the clamp bench at typ, the wiring adds 16.0 mV to clamp_esdbus at 1.33 A and 26.3 mV to clamp_vdd, where 1.33 A times the source side alone gives 15.2 and 24.9 mV. tests/test_wiring_runs.py checks both against that hand figure, and checks that the merged resistive netlist of clamp_esdbus reads as the unmerged one, one instance a finger on the same network, within 1 %.

signoff simulates the reduced netlists without resistance. It gives every bench the one extracted netlist of a cell, and ngspice's DC sweep of benches/powerdown.sp does not converge on the resistive netlists: the Newton iteration and then gmin and source stepping fail between 0.2 and 0.5 V, where VDD_ESD floats a few tens of millivolts below the pad, once two resistive pads, or a resistive pad and a resistive clamp_vdd, share the deck. The power-down benches carry only leakage on this metal. tests/test_stress_rows.py (``make stress``) therefore runs the clamp, ramp, positive and negative stress and stand-in decks on the resistive netlists at typ, slow and fast, and holds every row of the specification that they print. The open item wiring:signoff:resistive says so.

The CI budget was recounted from the .ci/run on a clean clone of commit 5be1abf. The 24 runs of ``make stress`` took 42 s of wall time and 2.7 core-minutes, against 20 core-minutes that the plan gives the stress decks. A stand-in or clamp stress deck on the resistive netlists takes 10 to 18 s on one core, four to five times the reduced netlists, and the extraction step, with the three networks, took 179 s and 4.9 core-minutes. The whole run took 719 s, of which the tests and signoff took 456 s and 20.4 core-minutes.

.. list-table:: Rows on the resistive netlists (V)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - clamp_esdbus at 1.33 A
     - 1.69
     - 1.96
     - 1.51
     - at most 3.0
   * - clamp_vdd at 1.33 A
     - 2.22
     - 2.66
     - 1.93
     - at most 3.0
   * - clamp_esdbus, positive 2 kV, rail peak
     - 2.11
     - 2.29
     - 1.97
     - at most 5.3
   * - clamp_vdd, positive 2 kV, rail peak
     - 3.17
     - 3.55
     - 2.91
     - at most 5.3
   * - stand-in PS pad peak
     - 3.39
     - 3.60
     - 3.24
     - at most 5.3
   * - stand-in NS pad peak
     - 1.98
     - 1.91
     - 2.01
     - at most 5.3
   * - stand-in PD pad peak
     - 4.19
     - 4.27
     - 4.12
     - at most 5.3
   * - stand-in PD pad peak, every guard ring open
     - 4.76
     - 4.95
     - 4.60
     - at most 4.9
   * - stand-in ND pad peak
     - 4.31
     - 4.66
     - 4.06
     - at most 5.3

The figures are from tests/test_stress_rows.py at commit b2e52d7. Every early, late, share, ramp and gate row holds as well. The open-ring PD pad misses its row at slow by 0.05 V, a listed miss of the test and the open item wiring:rows:standin_pd_open_pad_peak. The pad cells will add their own wiring to these paths.

Pad stand-in
------------

The pad cells are sized against a stand-in for one pad, made of the kit's ESD devices of the pad on both clamps: eight diodevdd_4kv from PAD to VDD_ESD (D3), four diodevss_4kv from VSS to PAD with their guard rings on VDD (DN), and one diodevdd_2kv from VDD to VDD_ESD (D1). iosafe_in and iosafe_out will each hold these counts: D3 of eight, DN of four and one D1. Each clamp is reached through the bus of the slice, taken as 240 µm (three pad pitches) of the pad-ring buses with the sheet resistances of the SG13G2 Process Specification, section 2.13: 21.8 mΩ on VSS, 133 mΩ on VDD and 30.9 mΩ on VDD_ESD. There is one deck for each mode, benches/standin_ps.sp, standin_ns.sp, standin_pd.sp and standin_nd.sp, with the 2 kV human-body source of the clamp decks (its current peaks at 1.29 A) and a transient of 4 µs, which passes the trigger's release. The pad cells will take the stand-in's place in the same decks.

.. list-table:: Stand-in modes
   :header-rows: 1

   * - Mode
     - Discharge
     - Reference
     - Floating
     - Main path
   * - PS
     - positive into PAD
     - VSS
     - VDD
     - D3, VDD_ESD, clamp_esdbus
   * - NS
     - negative into PAD
     - VSS
     - VDD
     - DN
   * - PD
     - positive into PAD
     - VDD
     - VSS
     - D3, VDD_ESD, clamp_esdbus, then the return from VSS to VDD
   * - ND
     - negative into PAD
     - VDD
     - VSS
     - clamp_vdd (with D1 and clamp_esdbus beside it), then DN

Each deck prints the peak pad voltage against the reference, its time, the largest pad voltage in the first nanosecond (early peak), the pad voltage at the peak of the discharge current, and the largest pad voltage from 200 ns on (late peak, when the discharge has fallen below a quarter of its peak). The rows standin_MODE_early and standin_MODE_late hold the early and late peaks to at most the pad voltage at the current peak, so a trigger that starts late or lets go early fails them. The rows standin_MODE_pad_peak hold the pad to the 5.3 V of the pad rows, and standin_ps_esdbus_share and standin_pd_esdbus_share hold clamp_esdbus to at least half the charge. The PD deck runs a second time with every guard ring open (the kit's dsub_4kv junctions of DN and of the return bank), and the row standin_pd_open_pad_peak holds that run to 4.9 V.

The figures below are from ``python -m zapadfailsafe stress standin --mode MODE --corner CORNER`` on the reduced netlists of commit 4384ea3.

.. list-table:: Stand-in at 2 kV: pad peak against the reference (V), and the early and late peaks over the pad at the current peak
   :header-rows: 1

   * - Mode
     - typ
     - slow
     - fast
     - Limit
   * - PS pad peak
     - 3.37
     - 3.58
     - 3.23
     - at most 5.3
   * - PS early, late
     - 0.97, 0.68
     - 0.96, 0.65
     - 0.98, 0.70
     - at most 1
   * - NS pad peak
     - 1.97
     - 1.91
     - 2.01
     - at most 5.3
   * - NS early, late
     - 0.75, 0.63
     - 0.73, 0.60
     - 0.73, 0.64
     - at most 1
   * - PD pad peak
     - 4.17
     - 4.24
     - 4.11
     - at most 5.3
   * - PD pad peak, every guard ring open
     - 4.69
     - 4.86
     - 4.56
     - at most 4.9
   * - PD early, late
     - 0.97, 0.73
     - 0.95, 0.68
     - 0.97, 0.75
     - at most 1
   * - ND pad peak
     - 4.29
     - 4.63
     - 4.04
     - at most 5.3
   * - ND early, late
     - 0.95, 0.62
     - 0.93, 0.59
     - 0.97, 0.66
     - at most 1

In every mode and corner, the pad peaks between 5.8 and 6.9 ns, with the discharge current. clamp_esdbus carries all of the charge in PS and PD (the share reads 1.000). The BigFET gate of clamp_esdbus peaks at 1.66, 1.91 and 1.48 V, and the gate of clamp_vdd rises to at most 0.33 V (PD at fast). The early rows have the least room, 0.02 at fast in PS, because the larger BigFET lowers the pad at the current peak while the overshoot of the first nanosecond stays about where it is.

Budget
~~~~~~

The decks also print each term of the path at the peak of the discharge current, and the terms add up to the pad voltage there. The budget is kept at the slow corner. The planned figures are DC figures of the kit's models at 1.33 A, from the plan's stress budget. The measured figures are from the runs of the table above, at the deck's current peak of 1.29 A.

.. list-table:: Terms at the current peak, slow (V)
   :header-rows: 1

   * - Mode
     - Term
     - Planned
     - Measured
   * - PS
     - D3, eight diodevdd_4kv
     - 1.59
     - 1.57
   * -
     - buses of the slice, to clamp_esdbus and back
     - 0.1
     - 0.09
   * -
     - clamp_esdbus
     - 1.98
     - 1.91
   * -
     - pad against VSS
     - 3.7
     - 3.58
   * - PD, rings open
     - D3, buses and clamp_esdbus, as in PS
     - 3.67
     - 3.57
   * -
     - return from VSS to VDD: the bank of eighteen diodevss_4kv beside clamp_vdd backwards, and 240 µm of the VSS and VDD buses
     - 1.1 (bank and clamp only)
     - 1.29
   * -
     - pad against VDD
     - 4.8
     - 4.86 (limit 4.9)
   * - PD, rings in
     - return from VSS to VDD, with the rings in (those of DN alone carry 45 % of the charge)
     -
     - 0.66
   * -
     - pad against VDD
     -
     - 4.24 (limit 5.3)
   * - NS
     - DN, four diodevss_4kv
     - 1.94
     - 1.91
   * - ND
     - DN
     - 1.94
     - 1.90
   * -
     - clamp_vdd, with D1 and clamp_esdbus beside it, and the buses
     - 2.70
     - 2.73
   * -
     - pad against VDD
     - 4.6
     - 4.63

The return term with the rings open is 0.2 V above the plan's, because the plan's figure leaves out the buses of the return (1.29 A through 133 mΩ of VDD and 21.8 mΩ of VSS), which its terms for the positive path include. The guard rings are not a budget term: their junction to the substrate is modelled far outside its fit at this current (see :doc:`design_review`, R21), so the open-ring run is the one that binds, and the rings' share counts only as margin. tests/test_bank.py holds the bank alone to its hand figure from the kit's model parameters at 1.33 A.

Note that the table above is on the reduced netlists, which signoff reads. On the resistive netlists of the clamps (see Wire resistance), ``python -m zapadfailsafe stress standin --mode PD --corner slow`` reads the open-ring pad at 4.95 V, over the 4.9 V row, and prints the wiring terms from a second run of the deck on the reduced netlists: 0.021 V in clamp_esdbus and 0.065 V in the return bank, 0.086 V at the pad. The deck's source also peaks at 1.29 A rather than the 1.33 A of the budget, and the pad cells' own wiring is not in the stand-in. The slice, with its own extraction, is where the whole path is measured.

First host edge
~~~~~~~~~~~~~~~

clamp_esdbus fires when a host first drives a powered-down pad high, because its trigger can't tell a fast host edge from a discharge. benches/standin_edge.sp drives the stand-in from a 50 Ω host with a 0 to 3.3 V edge of 20 ns, with VDD and VSS at 0 V, and prints how long the pad stays below 2.0 V, the charge that the host gives in its 10 µs high time, and the lowest pad level after the edge. At the fast process and 125 °C, where VDD_ESD leaks away fastest, it also searches the idle gaps of 1, 3, 10, 30, 100 and 300 µs for the shortest one after which a second edge loads the host again (draws more than a tenth of the first edge's charge). No row bounds these figures.

.. list-table:: First host edge (``python -m zapadfailsafe stress standin --mode edge``, commit 4384ea3)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - fast, 125 °C
   * - pad below 2.0 V (µs)
     - 0.63
     - 1.15
     - 0.45
     - 1.42
   * - charge from the host (nC)
     - 40.5
     - 63.2
     - 32.7
     - 74.7
   * - lowest pad level (V)
     - 1.69
     - 1.59
     - 1.74
     - 1.48
   * - idle time that re-arms the clamp (µs)
     -
     -
     -
     - 300

A receiver that needs 2.0 V therefore sees the first high level of a host clock up to 1.4 µs late, and a host driver must supply about 40 mA during that time. A second edge after 100 µs of idle time drew less than a tenth of the first edge's charge, and one after 300 µs loads the host again. The trigger's time constant of about 1.5 µs sets this load. It is half again as long as the first trigger's, because the trigger must hold through the tail of a discharge (see the late ratios above).

Compared with the kit's clamp
-----------------------------

The kit's power pads (sg13g2_IOPadIOVdd and sg13g2_IOPadVdd) hold an RC-triggered clamp in 80 × 180 µm: a BigFET of 172 fingers of 4.4 µm (757 µm) at L = 0.6 µm behind one inverter. The kit mode of the stress command sweeps each clamp with its trigger held, so that the gate sits at the rail, and reads the current at 3.0 V and at 5.3 V. The kit's clamp is simulated from the kit's schematic netlist, and this library's clamps from their reduced netlists.

.. list-table:: BigFET current with the gate at the rail (A)
   :header-rows: 1

   * - Clamp
     - Area (µm²)
     - 3.0 V, typ
     - 3.0 V, slow
     - 5.3 V, typ
     - 5.3 V, slow
   * - clamp_vdd
     - 43,200
     - 2.48
     - 1.73
     - 5.66
     - 4.17
   * - clamp_esdbus
     - 43,200
     - 4.97
     - 3.46
     - 11.3
     - 8.34
   * - the kit's sg13g2_IOPadIOVdd
     - 14,400
     - 0.294
     - 0.204
     - 0.666
     - 0.490

The figures are from ``python -m zapadfailsafe stress clamp_vdd --mode kit`` and ``python -m zapadfailsafe stress clamp_esdbus --mode kit`` at typ and slow, on the reduced netlists of commit 4384ea3. In these simulations, the kit's clamp carries well under 1.33 A up to 5.3 V, so it would not hold a 2 kV discharge within this library's limits. clamp_esdbus carries about 17 times its current in three times its area, and clamp_vdd about 8 times, because it gives a third of its area to the return bank.

Running the benches
-------------------

You can run any bench on one clamp, or on the stand-in, at one corner from the command line. The run folder is build/benches/CELL-MODE-CORNER-NETLIST.

.. code-block:: sh

   make extract
   .venv/bin/python -m zapadfailsafe stress clamp_vdd --mode pos --corner slow
   .venv/bin/python -m zapadfailsafe stress clamp_esdbus --mode ramp --netlist schematic
   .venv/bin/python -m zapadfailsafe stress standin --mode PD --corner slow
   .venv/bin/python -m zapadfailsafe stress standin --mode edge --corner fast --temp 125

The clamp modes are clamp, ramp, pos, neg and kit. The stand-in modes are PS, NS, PD, ND and edge, and ``--temp`` sets the temperature of the edge mode, whose re-arm search runs only at the fast process and 125 °C. The corners are typ, slow and fast. The benches simulate the resistive netlists of build/resistive by default, and run the clamp, pos, neg and stand-in decks a second time on the reduced netlists of build/reduced to print the wiring terms (figures named ``*_wiring_v``). ``--netlist reduced``, ``--netlist extracted`` or ``--netlist schematic`` takes the reduced netlists, the full extracted netlists (build/extracted for clamp_esdbus, and build/pex for clamp_vdd, copied with the schematic's ports) or the schematics. Figures outside their specification rows are printed as they are read.

.. code-block:: sh

   .venv/bin/python -m zapadfailsafe resistance clamp_vdd
   .venv/bin/python -m zapadfailsafe resistance paths

``resistance paths`` sums the blocks' figures along the main path of each stress mode at 27 °C and at the slow corner's 125 °C, beside the allowance that the stress budget leaves for the wiring inside the blocks (PS 0.6 Ω, PD 0.394 Ω, NS 1.2 Ω and ND 0.273 Ω, see :doc:`iosafe_in`, Wire resistance), and gives each block's part of the PD path against its share (0.06 Ω for each clamp).
