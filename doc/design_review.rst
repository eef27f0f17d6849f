Design review
=============

The table below lists every fault found in reviews of the zapadfailsafe design. Each row gives the failing case, its severity, the fix (or the reason there is none) and the testbench, test or run that covers it. When the architecture changes, it is reviewed again by someone who sees only the requirements and the plan, and every new finding is added as a row.

Rows R1 to R11 come from the review of the plan, held before any design work. They were found by reading and hand calculation, and their figures are hand estimates from the kit's models and the SG13G2 Process Specification, not simulations. The covering runs are where they get measured. Rows R12 to R14 were found by simulation while the two rail clamps were sized and signed off. Rows R15 to R17 come from a second review of the plan, by reading. R17 was then run on the clamps, and R15 and R16 wait for the pad cells.

In the last column, a specification row is named as it appears in :doc:`specification`, and a bench or test is named by its path in the repository. Where that bench or test does not exist yet, the row says so and names the later part of the release that brings it. Until then, the item stays on the list of open items that CI prints.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output rate is judged on 90 % of the DC swing. At typ with 1 nA of leakage, the high level of the pad is set by the exponential tail of D2, and 90 % is reached only after about 49 ns. The rate then comes out near 9.5 MHz (in the kHz range at 10 pA), whatever the driver does.
     - high
     - The rate and slice benches judge each half period on the fixed levels of the swing rows (above 2.0 V, below 0.4 V).
     - Rows output_rate, slice_high and slice_low. Not covered yet: the rate bench of iosafe_out at the three corners, and a test that changes the leakage by a factor of ten and sees the same rate, both with iosafe_out. The slice bench comes with the slice.
   * - R2
     - Liberty slews are measured at 10 % and 90 %. The rising PAD of iosafe_out never reaches 90 % of VDD at typ (2.97 V against a high level of 2.89 V) or at fast, so the characteriser's measurement fails and signoff's arcs cannot agree.
     - high
     - The whole library uses slew thresholds of 30 % and 70 % and delay thresholds of 50 %.
     - Not covered yet: signoff's Liberty and arcs checks of iosafe_out at the three corners, with the characterisation of the pads and row cells.
   * - R3
     - The routed slice holds diodevdd devices, which Magic cannot extract, so the LVS of the routed check can never match. The slice was also not a listed cell, so no bench could simulate it.
     - high
     - [routed] names a core block of row cells only. The slice is a [[cell]] with row = false, with a hand-written schematic and its klayout-pex netlist as ``extracted``.
     - Not covered yet: signoff's routed check on the core block, and LVS, logic and the slice bench (rows slice_high and slice_low) on the slice cell, with the core block and the slice.
   * - R4
     - VOH of 2.0 V at −2 mA was cited as a JESD8C output level. It is the VIH of a receiver, and the JESD8C output level (2.4 V at −2 mA) cannot be reached through D2 at the slow corner.
     - medium
     - 2.0 V is the project's own reduced-swing limit. The user guide will state that the output of the first release is not a JESD8C output, and 2.4 V at −2 mA is a stretch row for the swing circuit of the next release.
     - Rows output_voh and output_vol, and the stretch row output_voh_lvttl. Not covered yet: the rate bench that measures them, and the statement in the user guide, both with iosafe_out.
   * - R5
     - D3 as one diodevdd_4kv (4.1 Ω) drops about 6.6 V at 1.33 A. PS and PD on iosafe_out then reach 8.5 to 10 V against the 5.3 V row, and the output gates see about 9 V.
     - high
     - D3 is six diodevdd_4kv in parallel (0.69 Ω, about 1.9 V). The positive-stress budget is written term by term (D3, bus, BigFET).
     - The BigFET term: rows clamp_vdd_vds_1a33 and clamp_esdbus_vds_1a33 (clamp bench, benches/clamp.sp). The D3 and bus terms have no row of their own yet. Not covered yet: the PS and PD decks of both pads (rows iosafe_in_ps_pad_peak, iosafe_in_pd_pad_peak, iosafe_out_ps_pad_peak and iosafe_out_pd_pad_peak, with their gate rows), with iosafe_in and iosafe_out.
   * - R6
     - MOS drain junctions carry the stress current in the plan, but JUNCAP2 is linear above IMAX (about 2 mA and 13 Ω a finger). An extraction that merges 49 fingers reads NS on iosafe_in near −18 V, and Mn_out of a 4 mA driver (about 3 fingers) fails NS even unmerged.
     - high
     - DN (diodevss_4kv, repeated) and D3 carry the main current on both pads. Every simulated netlist keeps one device a finger or carries ng.
     - Not covered yet: a test that compares one junction drop at 1.33 A with the hand figure, a check that the extracted netlists keep their fingers, and the NS and ND decks (rows iosafe_in_ns_pad_peak, iosafe_in_nd_pad_peak, iosafe_out_ns_pad_peak and iosafe_out_nd_pad_peak), with iosafe_in and iosafe_out. Note that tests/test_cdl.py checks only the CDL view of each clamp (six BigFETs with ng=100), not an extracted netlist.
   * - R7
     - clamp_vdd at 2000 µm carries 1.0 to 1.1 A in ND, because D1 (8.3 Ω) takes little. That needs VDD − VSS near 5 V at slow and puts the pad near −6 V. clamp_esdbus at 4000 µm leaves about 1 V of margin.
     - high
     - Each BigFET sinks 1.33 A with at most 3.0 V at slow, which takes about 6000 µm each, confirmed by one DC run before layout. A clamp block may be 160 µm wide.
     - Rows clamp_vdd_vds_1a33 and clamp_esdbus_vds_1a33 (benches/clamp.sp). VDD to VSS stress on clamp_vdd alone: rows clamp_vdd_pos_rail_peak, clamp_vdd_pos_vds_peak, clamp_vdd_neg_rail_peak and clamp_vdd_neg_vds_peak (benches/stress_pos.sp and benches/stress_neg.sp). Not covered yet: the ND decks of the pads (rows iosafe_in_nd_pad_peak and iosafe_out_nd_pad_peak), with iosafe_in and iosafe_out.
   * - R8
     - The human-body source with 7.5 µH in series has a 10 to 90 % rise of 11 ns (2.2 L/R) and peaks at 1.22 A, softer than the stated 5 ns and 1.33 A.
     - high
     - 100 pF, 1500 Ω and 2 µH in series, which peaks at about 1.3 A with a rise of about 3 ns, inside the 2 to 10 ns of ANSI/ESDA/JEDEC JS-001. Both stress decks use this source.
     - Not covered yet: a pytest test that drives the source of the stress decks into a short and compares its peak current (about 1.30 A) and its 10 to 90 % rise (about 2.9 ns) with the hand figures, which belongs to the clamps' part of the release and is not in the repository yet.
   * - R9
     - "Delete the VDD_ESD clamp" as a removed cell makes ngspice stop on an unknown subcircuit. A crash does not count as a catch, and the PS row that the fault targets was already red.
     - high
     - The patch removes only the BigFET of clamp_esdbus and keeps its ports and RC chain. The fault is added only after its row passes, in a deck that holds that one case.
     - Not covered yet: signoff's faults check with the fault no_esdbus_clamp against row iosafe_in_ps_pad_peak, with iosafe_out and the three faults.
   * - R10
     - The leakage rows never run at the fast process at 125 °C, where leakage is worst, because the corners pair ss with 125 °C and ff with −40 °C.
     - medium
     - The powerdown rows run at −40, 25 and 125 °C at each corner.
     - Rows iosafe_in_powerdown_current, iosafe_out_powerdown_current, pad_to_pad_in_current and pad_to_pad_out_current, each with the three temperatures. Not covered yet: the powerdown bench that measures them, with iosafe_in and iosafe_out.
   * - R11
     - Characterisation, 120 stress transients and the faults fill 30 minutes of CI on 8 cores and take about 105 minutes on 2. One stress deck holding every case would exceed the 30 minutes that signoff allows a run.
     - high
     - The budget is kept in core-minutes (about 100 parallel, 10 serial). Each stress case has a deck of its own. The traditional reference and the 4 kV rows run at typ only, with the reason written in the row.
     - .ci/run, which prints the wall time and core-minutes of every step. Rows traditional_in_powerdown_current, traditional_out_powerdown_current and the eight 4 kV rows are limited to typ and carry their reason.
   * - R12
     - On the schematic at slow (ss, 125 °C), the first inverter chain (pMOS/nMOS of 10/5, 40/20 and 200/50 µm) let the rail of a clamp alone reach about 5.9 V about 0.2 ns into a positive 2 kV human-body stress, before the BigFET gate had charged. Node N2 is coupled up through the large pMOS of the last stage, and the nMOS of the middle inverter is too small to hold it.
     - high (the 5.3 V row fails)
     - Stronger stages: 100/10 µm in the first inverter, 200/800 µm in the second and 1500/100 µm in the third. The stress bench on the schematic (``python -m zapadfailsafe stress clamp_vdd --mode pos --netlist schematic``) now reads 3.72 V at typ and 3.74 V at slow.
     - Rows clamp_vdd_pos_rail_peak and clamp_esdbus_pos_rail_peak on the extracted netlists (benches/stress_pos.sp).
   * - R13
     - ngspice stops with "timestep too small" about 45 ps into the stress transient when the 6000 µm BigFET is one sg13_hv_nmos instance with ng=600.
     - medium
     - The schematic holds six instances with ng=100. The extracted netlist carries the drawn fingers.
     - The stress decks benches/stress_pos.sp and benches/stress_neg.sp running to completion at every corner. The bench code (zapadfailsafe/benches/stress.py) treats "timestep too small" in the log as an error, so a stopped run fails.

   * - R14
     - On the extracted netlists, the rail of each clamp peaks at 5.19 V at slow in a positive 2 kV stress, against 3.74 V on the schematic. The peak comes about 0.25 ns into the pulse, before the chain has charged the BigFET gate, and leaves 0.11 V to the 5.3 V row.
     - medium (passes with a thin margin)
     - None yet. The row passes at every corner, so the clamps are not redrawn now. A faster trigger chain is the fix if a later change to the layout or the models eats the margin.
     - Rows clamp_vdd_pos_rail_peak and clamp_esdbus_pos_rail_peak in every signoff run. The figures are in :doc:`clamps`.
   * - R15
     - A host toggles a shared line on the PAD of an unpowered iosafe_out at 50 MHz, with VDD floating. Mp_out's channel follows the pad and couples each edge into its gate, and the unpowered pre-driver clamps that gate a diode above VDD on rising edges. Up to 0.6 pC a cycle, about 30 µA at first, is pumped into VDD. No row limits VDD itself, and the powerdown benches hold VDD at 0 V or read only the output pad.
     - high
     - Rows toggle_in_vdd_float and toggle_out_vdd_float: the settled floating VDD while a host toggles one pad of each type at 50 MHz, at most 0.3 V. The pre-driver of iosafe_out must be designed to meet it.
     - Not covered yet: the toggle bench comes with iosafe_in and iosafe_out, and both rows are on the list of open items.
   * - R16
     - At 3.0 V and −40 °C, D2 drops about 0.94 V at 2 mA, which leaves Mp_out only about 0.06 V, so PAD can sit below the receiver's 2.0 V high level. No corner pairs the low supply with the low temperature, so the swing, rate and slice rows would pass while the cell fails on a cold board.
     - high
     - A cold corner (ss, 3.0 V, −40 °C) binds the swing, rate and slice rows, and Mp_out and D2 are sized there. The corner is added with iosafe_out, because no built cell has a row that it changes.
     - Not covered yet: release:corner:cold on the list of open items, with iosafe_out.
   * - R17
     - PD stress, positive on a pad against VDD with VSS floating, sends the current through D3, clamp_esdbus and then clamp_vdd backwards from VSS to VDD. The plan budgeted PS only. In the pd mode of the stress command on the extracted netlists, the clamp pair alone reads 5.73 V from VDD_ESD to VDD at typ and 6.23 V at slow (``python -m zapadfailsafe stress clamp_esdbus --mode pd``). The pair peaks about 0.27 ns into the pulse, when clamp_esdbus alone takes 5.28 V at slow, as in PS. clamp_vdd's backward path adds 1.83 V at slow and 1.89 V at typ at its own peak near 6 ns. With D3's 1.9 V, the pad would reach about 8 V against the 5.3 V rows iosafe_in_pd_pad_peak and iosafe_out_pd_pad_peak.
     - high
     - None yet. The pair's share of a 5.3 V pad row is about 3.3 V, which needs a much stronger path from VSS to VDD and a faster, wider clamp_esdbus. That is a change of the scheme, which is reviewed before it is drawn.
     - Not covered yet: the PD rows of both pads, which are on the list of open items and name this finding. The stress_pd deck (benches/stress_pd.sp) reads the pair's share.

Checks of the hand figures
--------------------------

After the review, findings R5, R6 and R7 were checked with one ngspice operating point each, using the kit's models at ss and 125 °C unless noted. The other findings of the review were not re-run.

.. list-table::
   :header-rows: 1

   * - Device
     - Condition
     - Result
   * - one diodevdd_4kv
     - 1.33 A
     - 6.51 V
   * - six diodevdd_4kv in parallel
     - 1.33 A
     - 1.83 V
   * - four diodevss_4kv in parallel
     - 1.33 A
     - 1.94 V (2.05 V at tt and −40 °C)
   * - HV nMOS drain junction of 490 µm, forward
     - DC sweep, ng = 49
     - 1.33 A at about 10.5 V (12.1 V with ng = 1)
   * - BigFET of 6000 µm at L = 0.6 µm, gate and drain joined
     - 2.5 V and 3.0 V
     - 1.14 A and 1.64 A, so 1.33 A needs about 2.7 V
   * - the same BigFET
     - tt, 25 °C, 3.3 V
     - 2.81 A

The junction result shows that the MOS drain junctions cannot be the stress path at any finger count, which is why the ESD diodes carry the main current.

Behaviour that is not a fault
-----------------------------

clamp_esdbus also fires when a host edge first charges VDD_ESD from 0 V with VDD off, because an RC trigger cannot tell a fast host edge from a discharge. This was known from the scheme before the review and is not counted as a finding. The powerdown bench will report the charge drawn on that first edge as a figure of its own. It comes with iosafe_in.
