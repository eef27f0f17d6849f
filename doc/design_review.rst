Design review
=============

The table below lists every fault found in reviews of the zapadfailsafe design. Each row gives the failing case, its severity, the fix (or the reason there is none) and the testbench, test or run that covers it. When the architecture changes, it is reviewed again by someone who sees only the requirements and the plan, and every new finding is added as a row.

Rows R1 to R11 come from the review of the plan, held before any design work. They were found by reading and hand calculation, and their figures are hand estimates from the kit's models and the SG13G2 Process Specification, not simulations. The covering runs are where they get measured. Rows R12 to R14 were found by simulation while the two rail clamps were sized and signed off. Rows R15 to R17 come from a second review of the plan, by reading. R17 was then run on the clamps, and R15 and R16 wait for the pad cells. Rows R18 to R25 come from the review of the clamp trigger change. R18 to R20 were measured on the netlists that signoff extracted at commit f214657, with a stand-in for one pad built from the kit's ESD devices. R21 to R25 were found in a review of the rewritten plan against the requirements alone, by hand calculation and short ngspice runs. Rows R26 to R32 come from the change of the return bank and the wider clamp_esdbus. R26 to R31 were found in a review of that change against the requirements and the plan alone, by hand calculation and ngspice runs of the reviewer's own netlists, and R32 while the cells were signed off. The fixes of R26 were measured on the reduced netlists of both clamps, and were not reviewed again. Rows R33 to R39 come from the review of iosafe_in as built, by a reviewer who saw the requirements, the plan and the cell's netlists, and worked cases by hand calculation, by ngspice runs of the reviewer's own decks on the reduced netlists of commit 91f44fd, and for R33 by a resistance grid of the cell's Metal2 read from its GDS. Rows R40 to R43 are findings W2 to W5 of the plan's review of the wiring change, by a reviewer who saw the requirements and the plan, and their fixes as built. Rows R44 to R46 were found while the lumped wiring networks were built and run. Rows R47 to R53 come from a review of the networks as built, by a reviewer who saw the requirements, the plan and the code, and worked cases by hand calculation and ngspice runs of the reviewer's own decks on the resistive netlists. Rows R54 and R55 came up while iosafe_in was redrawn for the discharge current. Row R62 came up in the comparison with the full extraction, R63 with the stress decks of iosafe_in, and R64 with the abutted row padrow_in. Rows R65 to R71 are findings M1, M2, M3, M5, V1, V2 and V4 of the plan's review of the measured redraw, by reviewers who saw the project's CI logs at commit f074e00, a second resistance extraction and the limits file, and their fixes as built. Row R72 came up when PAD was fed from its bond pad. Rows R73 to R75 come from a review of that change at commit fabb7d0 by a reviewer who saw the plan, its review, the project's code and its netlists, and worked cases in Python on the built networks and netlists. Rows R76 and R77 are findings M4 and V5 of the plan's review, with their fixes as built. Rows R78 to R88 come from a review of the parallel CI at commit 3daae4e by a reviewer who saw the plan, its review and the project's code, and showed R78, R79, R81, R85, R86 and R87 by runs on copies of the commit, the others by reading. Rows R56 to R61 come from a review of the redrawn cell at commit 8ac9b9b by a reviewer who saw the requirements, the plan and the cell's generator and netlists, and ran the pad stand-in decks at slow with the cell's resistive netlist in place of the stand-in (17 ngspice runs). The choice of R39 rests on 92 ngspice runs of the schematic in the same decks. The measured figures in the fixes of R14, R17, R18 and R19 are from ``python -m zapadfailsafe stress clamp_esdbus --mode MODE --corner CORNER`` at commit c0064fa on the reduced netlists. They are the figures of clamp_esdbus, and clamp_vdd reads within 1 % of them in the same runs.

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
     - DN (diodevss_4kv, repeated) and D3 carry the main current on both pads. Every simulated netlist keeps one device a finger, or gives the kit's device m = N for N identical fingers. ng does not keep the junction limit of each finger (R25).
     - tests/test_reduce.py checks that no MOS of a reduced netlist carries ng above 1, and the reduction refuses an extracted netlist that does. tests/test_bank.py compares the drop of the return bank of clamp_vdd (eighteen diodevss_4kv) at 1.33 A with its hand figure from the kit's model parameters. Not covered yet: the same test on one diode drop of D3 or DN as drawn in a pad cell, and the NS and ND decks (rows iosafe_in_ns_pad_peak, iosafe_in_nd_pad_peak, iosafe_out_ns_pad_peak and iosafe_out_nd_pad_peak), with iosafe_in and iosafe_out. Note that tests/test_cdl.py checks only the CDL view of each clamp (BigFETs with ng=127), which LVS reads and stress sign-off does not.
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
     - With the first trigger, on the extracted netlists, the rail of each clamp peaks at 5.19 V at slow in a positive 2 kV stress, against 3.74 V on the schematic. The peak comes about 0.25 ns into the pulse, before the chain has charged the BigFET gate, and leaves 0.11 V to the 5.3 V row.
     - medium (passes with a thin margin)
     - The trigger was redrawn for R18. The rail of a clamp alone now peaks at 2.54 V at typ, 2.79 V at slow and 2.34 V at fast, which leaves 2.5 V to the row at slow.
     - Rows clamp_vdd_pos_rail_peak and clamp_esdbus_pos_rail_peak in every signoff run. The figures are in :doc:`clamps`.
   * - R15
     - A host toggles a shared line on the PAD of an unpowered iosafe_out at 50 MHz, with VDD floating. Mp_out's channel follows the pad and couples each edge into its gate, and the unpowered pre-driver clamps that gate a diode above VDD on rising edges. Up to 0.6 pC a cycle, about 30 µA at first, is pumped into VDD. No row limits VDD itself, and the powerdown benches hold VDD at 0 V or read only the output pad.
     - high
     - Rows toggle_in_vdd_float and toggle_out_vdd_float: the settled floating VDD while a host toggles one pad of each type at 50 MHz, at most 0.3 V. The pre-driver of iosafe_out must be designed to meet it.
     - Row toggle_in_vdd_float on benches/toggle.sp, which reads 0.046, 0.034 and 0.046 V at typ, slow and fast (:doc:`iosafe_in`). Not covered yet: toggle_out_vdd_float, with iosafe_out, on the list of open items.
   * - R16
     - At 3.0 V and −40 °C, D2 drops about 0.94 V at 2 mA, which leaves Mp_out only about 0.06 V, so PAD can sit below the receiver's 2.0 V high level. No corner pairs the low supply with the low temperature, so the swing, rate and slice rows would pass while the cell fails on a cold board.
     - high
     - A cold corner (ss, 3.0 V, −40 °C) binds the swing, rate and slice rows, and Mp_out and D2 are sized there. The corner is added with iosafe_out, because no built cell has a row that it changes.
     - Not covered yet: release:corner:cold on the list of open items, with iosafe_out.
   * - R17
     - PD stress, positive on a pad against VDD with VSS floating, sends the current through D3, clamp_esdbus and then clamp_vdd backwards from VSS to VDD. The plan budgeted PS only. In the pd mode of the stress command on the extracted netlists, the clamp pair alone reads 5.73 V from VDD_ESD to VDD at typ and 6.23 V at slow (``python -m zapadfailsafe stress clamp_esdbus --mode pd``). The pair peaks about 0.27 ns into the pulse, when clamp_esdbus alone takes 5.28 V at slow, as in PS. clamp_vdd's backward path adds 1.83 V at slow and 1.89 V at typ at its own peak near 6 ns. With D3's 1.9 V, the pad would reach about 8 V against the 5.3 V rows iosafe_in_pd_pad_peak and iosafe_out_pd_pad_peak.
     - high
     - The trigger of R18 lowers the positive peak of a clamp alone to 2.79 V at slow (R14). The two clamps alone are not the PD case (R20), so the pd mode of the stress command and benches/stress_pd.sp are replaced by the stand-in PD deck, which holds the ESD devices of one pad with both clamps. The budget change is the next part of the release: a return bank of diodevss_4kv in clamp_vdd and a wider clamp_esdbus (R21).
     - The stand-in PD deck, benches/standin_pd.sp (rows standin_pd_pad_peak, standin_pd_early, standin_pd_late and standin_pd_esdbus_share). Not covered yet: the bank and the wider BigFET, with the next part of the release, and the PD rows of both pads, which are on the list of open items and name this finding.
   * - R18
     - The first trigger (three inverters) starts late from an all-zero start. The second inverter's pMOS conducts while N1 is still low, so N2 rises with the rail, the last pMOS stays off and the BigFET gate sits at 0.9 V. In PS at slow, N2 reached 3.3 V at 0.25 ns while the rail reached 5.1 V. With the pad stand-in, PD would peak at 6.90 V against VDD at slow and 6.50 V at typ, against the 5.3 V row.
     - high
     - One inverter (pMOS 1500/0.5 µm, nMOS 100/0.6 µm) drives the BigFET gate. Its input RC sits on two thick-oxide nMOS capacitors of 200/5 µm to VSS (about 8.8 pF) behind the rppd ladder of eight segments (about 99 kΩ). RC starts at VSS, so the pMOS conducts as soon as the rail rises, and no inner node can start in the wrong state. A pMOS capacitor of 200/5 µm from the rail to GATE couples the first fraction of a nanosecond of the rail edge into the gate. Positive 2 kV stress of a clamp alone now peaks at 2.54, 2.79 and 2.34 V at typ, slow and fast (4.60, 5.19 and 4.10 V with the first trigger). Capacitors that set N1 and N2 were not taken, because in trials they raised the gate to 0.40 to 0.57 V on the 1 ms ramp.
     - Rows clamp_vdd_pos_rail_peak and clamp_esdbus_pos_rail_peak (benches/stress_pos.sp), and rows clamp_vdd_ramp_1ms_gate and clamp_esdbus_ramp_1ms_gate (benches/ramp.sp), at the three corners on the reduced netlists. On a pad, rows standin_ps_early, standin_ns_early, standin_pd_early and standin_nd_early of the stand-in decks (benches/standin_ps.sp, benches/standin_ns.sp, benches/standin_pd.sp and benches/standin_nd.sp) hold the early peak to at most the pad voltage at the current peak.
   * - R19
     - The first trigger lets go near 400 ns while 0.09 A still flows, and the rail of a clamp alone climbs again to 3.7 V (schematic, typ).
     - medium
     - The trigger's time constant is raised to near 1 µs. The ramp bench reads it as 0.92 µs at typ, 0.99 µs at slow and 0.86 µs at fast (0.45 µs at typ with the first trigger). The peak BigFET gate stays within the 0.3 V rows, at 0.135, 0.143 and 0.160 V on the 1 ms ramp and 0.236, 0.206 and 0.247 V on the 10 µs ramp.
     - Rows standin_ps_late, standin_ns_late, standin_pd_late and standin_nd_late of the stand-in decks, whose transients run for 4 µs. The ramp rows at the three corners (benches/ramp.sp).
   * - R20
     - The PD deck of the two clamps alone takes the return from VSS to VDD through clamp_vdd backwards, at 1.83 to 1.89 V. In the kit's model, the guard rings of a pad's DN carry that return at 0.69 to 0.82 V.
     - medium
     - Every PD deck holds a pad's own DN. The stand-in PD deck prints the rings' share of the charge (rings_share) and the pad peak with the rings open (open_pad_peak_v). What the budget may count is R21.
     - benches/standin_pd.sp (``python -m zapadfailsafe stress standin --mode PD``), with rows standin_pd_pad_peak and standin_pd_esdbus_share. The figures rings_share and open_pad_peak_v have no row.
   * - R21
     - The guard-ring return rests on dsub_4kv at nine times its IKF, with a series resistance of 12.5 mΩ against the 2.86 Ω that the kit fits for DN's own substrate path, so the model is used far outside its fit. Counted like four diodevss_4kv, the return drops about 1.45 V, and PD at slow reaches 5.23 V with D3 of ten diodevdd_4kv and a BigFET of 9000 µm, or 6.07 V with the first clamps.
     - high
     - The budget counts only devices that the kit fits at this current. clamp_vdd holds a return bank of eighteen diodevss_4kv from VSS to VDD, the stand-in takes D3 of eight diodevdd_4kv, and clamp_esdbus a BigFET of 12,700 µm (1.94 V at 1.33 A at slow). The plan's twelve diodes were not enough once the buses of the return were counted (R27). The PD deck runs again with every guard ring open, the bank's included, and reads 4.86 V at slow. The rings' share counts only as margin.
     - Row standin_pd_open_pad_peak (at most 4.9 V) on benches/standin_pd.sp, the clamp bench rows on the wider BigFET, and tests/test_bank.py, which holds the bank at 1.33 A to its hand figure from the kit's model parameters.
   * - R22
     - The 5.3 V pad row comes from the BVDSS of the HV nMOS. In PD, the nMOS drains on the pad see the pad less the drop of the return, not the pad against VDD.
     - medium
     - Not changed. The PD and ND rows stay against VDD, as the specification states them, because a row read against VSS would hide the excess that R17 names. The PD and ND gate rows include every gate whose source sits on VDD (the receiver's pMOS and the pre-driver that holds Mp_out's gate), because those gates do see the pad against VDD.
     - Not covered yet: the gate rows of the pads' PD and ND decks, which come with iosafe_in.
   * - R23
     - In power-down, the first host edge loads the host for two to five time constants of the trigger, not about one. In trials with a 50 Ω host and a 20 ns edge, the pad sat at 1.5 to 1.74 V and drew 31 to 36 mA for 2.1 to 4.7 µs (51 to 135 nC). At ff and 125 °C, VDD_ESD leaks back to 0.8 V in about 40 µs, after which the next edge loads the host again.
     - medium
     - The trigger was chosen with this load in view. No requirement bounds the load, so it has no row. The time that the pad stays below 2.0 V, the charge, the lowest pad level and the idle time after which an edge loads the host again are reported, and :doc:`clamps` states them. On the stand-in with the trigger of 1.5 µs (R26), the pad stayed below 2.0 V for 0.45 to 1.42 µs, drew 33 to 75 nC and fell to 1.48 to 1.74 V, and an edge after 300 µs of idle time at fast and 125 °C loaded the host again, while one after 100 µs did not (:doc:`clamps`, First host edge).
     - benches/standin_edge.sp (``python -m zapadfailsafe stress standin --mode edge``), which prints low_time_s, edge_charge_c and pad_low_v, and rearm_idle_s at fast and 125 °C. It has no row. benches/powerdown_edge.sp (``python -m zapadfailsafe powerdown iosafe_in --corner CORNER``) prints the same figures for iosafe_in at −40, 25 and 125 °C, with idle gaps up to 3 ms at fast and 125 °C, where an edge after 300 µs loads the host again (:doc:`iosafe_in`).
   * - R24
     - The CI budget undercounted its stress line, because the traditional reference and the 4 kV decks add 20 transients. One transient of the extracted clamps takes about 3.5 core-minutes, and the new trigger needs transients of about 4 µs.
     - medium
     - The benches and signoff simulate a reduced netlist. zapadfailsafe/reduce.py, run by ``make extract``, merges the fingers that share their four nets and every instance parameter into one kit device with m = N, and keeps every parameter and capacitor. It writes build/reduced/CELL.spice, which signoff/zapadfailsafe.toml names as ``extracted``. The 1546 MOS instances of clamp_esdbus become 18, and the 819 of clamp_vdd become 15, with its 18 bank diodes as one line. The traditional reference and the 4 kV decks are to run only for PS and PD at typ. In the .ci/run on a clean clone of commit 4384ea3, the whole run took 494 s of wall time, of which the extraction took 170 s (2.9 core-minutes, mostly klayout-pex on clamp_vdd) and the step of tests and sign-off 269 s (10.6 core-minutes), against 29.9 core-minutes with the full netlists of the first clamps.
     - tests/test_reduce.py, which checks the merging rules, that every parameter is carried through and that pre_layout = 0 is kept, and compares the reduced with the full netlist at one point of the clamp, ramp and positive stress benches. .ci/run, which prints the core-minutes of every step.
   * - R25
     - ng does not keep the junction limit of each finger. One 6000 µm device with ng = 600 carried 9 mA through its drain junction at 2.5 V, while 600 one-finger devices carried 2.0 A. A schematic that writes its BigFETs with ng has no junction path in them.
     - low
     - Every simulated netlist has one instance a finger, or the kit's device with m = N. The reduced netlists carry m and no ng above 1. The schematics still write each BigFET as six instances with ng=100 for LVS, and they are not used for stress sign-off.
     - tests/test_reduce.py, which checks that no MOS of a reduced netlist carries ng above 1 and that the reduction refuses an extracted netlist with ng above 1.
   * - R26
     - The gate pull-down lets clamp_esdbus go in the tail of a discharge. With the first ladder of eight segments (τ near 1 µs) and one 22 kΩ bar from GATE to VSS, the rail of clamp_esdbus alone climbed again to 2.10 V at fast while the discharge still flowed, 1.42 times its level at the current peak (0.68 without the pull-down). The stand-in decks did not show it, because the pad carries D3's large drop at the current peak.
     - medium
     - The ladder has twelve segments (τ of 1.43 to 1.66 µs) and the pull-down three bars of 46 µm (about 72 kΩ). The late ratio of the clamps alone is 0.81, 0.61 and 0.94 for clamp_vdd and 0.70, 0.69 and 0.72 for clamp_esdbus (typ, slow, fast), and the 10 µs ramp lifts the gate of clamp_esdbus to 0.19 V. The longer time constant lengthens the first host edge (R23).
     - Rows clamp_vdd_pos_late and clamp_esdbus_pos_late on benches/stress_pos.sp, which now runs for 4 µs and prints vdd_late_ratio and esdbus_late_ratio, and the stretch rows of the 10 µs ramp.
   * - R27
     - The PD budget with the rings open leaves less than the 0.4 V that the plan asks of the pad cells. The deck's source peaks at 1.29 A, not the budget's 1.33 A, and scaled to 1.33 A the open-ring pad reads about 4.93 V at slow. The stand-in's buses stop at the clamp's edge, while the bank and the BigFET sit inside a 240 µm block, and counting that wiring raises the figure by up to 0.26 V. The plan's return term of 1.1 V also leaves out the return's own buses (0.2 V).
     - medium
     - Partly fixed. The stand-in's row is met as its deck reads it (4.86 V at slow), and :doc:`clamps` states the room and what the stand-in leaves out. The pad cell now has its own PD deck, with twelve D3 on a 160 µm block (R55), and the bank stays at eighteen, which fills the room that clamp_vdd has. Fed from its bond pad, iosafe_in's open-ring PD pad reads 5.00 V at slow on the resistive netlists and 4.97 V on the full extraction, against the 5.3 V row.
     - Row standin_pd_open_pad_peak, and on the resistive netlists of the clamps tests/test_stress_rows.py (test_rows_hold_on_the_resistive_netlists), which reads the open-ring pad at 4.95 V at slow at commit b2e52d7, a listed miss and the open item wiring:rows:standin_pd_open_pad_peak. The wiring inside the clamps adds 0.086 V there (:doc:`clamps`, Wire resistance). Row iosafe_in_pd_pad_peak on benches/stress_in_pd.sp, with tests/test_stress_rows.py and tests/test_wiring_runs.py. Not covered yet: the PD decks of iosafe_out and of the slice.
   * - R28
     - The early rows have little room. On the reduced netlists the early ratio is at most 0.98 (PS at fast). In a review run on rebuilt netlists, 3 pF more on GATE than extraction gives raised it to 1.00 to 1.03.
     - medium
     - Not fixed. Every column of clamp_esdbus is in use (ten of BigFET, the inverter, two of RC capacitor and four of coupling capacitor), and more BigFET lowers the pad at the current peak and so raises the ratio. The extracted netlists carry the wiring capacitance of GATE, which is what the rows read.
     - Rows standin_ps_early, standin_pd_early and standin_nd_early on the reduced extracted netlists at three corners.
   * - R29
     - The kit's latch-up rule LU.b flags only an active shape with no part within 20 µm of a tie, so a column of 127 fingers tied at one end would pass with its far end 100 µm from a tie.
     - low
     - No fix needed. Every column has its tie spine along its full length, so no finger is more than about 11 µm from a tie, and the bank's diodes carry their own ties. signoff's drc passes both clamps. No project check measures the distance.
     - signoff's drc on both clamps.
   * - R30
     - A supply that rises faster than about 10 µs fires the clamps, because the trigger cannot tell it from a discharge. In runs of the reduced netlists, a ramp of 5 µs from 0 V to the supply drew 4 to 8 mA and one of 2 µs turned both BigFETs fully on (1.6 to 8.2 A).
     - low
     - :doc:`clamps` states that supplies must rise in 10 µs or more. No requirement bounds the rise time, so it has no row.
     - The ramp bench's 10 µs stretch rows. No figure for faster ramps is printed.
   * - R31
     - The power-down pad current grows with the number of pads on VDD_ESD. In a review run of the stand-in and both clamps at fast and 125 °C, the pad drew 0.43 µA, of which the BigFET took 0.28 µA, and each further pad adds about 50 nA through the substrate junctions of its D3 and D1, so about twelve more pads reach the 1 µA row.
     - low
     - Not fixed in this part. The user guide of the pad cells is to state the current per pad and the largest pad count per VDD_ESD segment.
     - benches/powerdown.sp, whose second bus holds one pad high and one low. In ``python -m zapadfailsafe powerdown iosafe_in`` each further pad held low adds 92 nA at fast and 125 °C (42 nA of it through Mp_in and 47 nA through D3), so one VDD_ESD bus holds at most six iosafe_in at that corner, and :doc:`iosafe_in` states it. Not covered yet: the slice.
   * - R32
     - signoff's lvs cannot judge clamp_vdd. It extracts the cell with the kit's KLayout deck, because the cell holds diodevss_4kv, and the deck's RF MOS model mapping purges every net without a device before the top-level pins are made. VDD_ESD only passes through clamp_vdd, so the port is lost and signoff reports that it has no label.
     - medium
     - Not a design fault. The lvs item of clamp_vdd stays open with a 'tool:' row in signoff/pending. tests/test_lvs_clamp_vdd.py stands in: it runs the kit's deck in compare mode on clamp_vdd without the VDD_ESD port, and checks that the VDD_ESD band on TopMetal1 and TopMetal2 is one labelled piece across the cell that reaches no other layer. With VDD_ESD left out of the ports, signoff's own lvs also passes clamp_vdd.
     - tests/test_lvs_clamp_vdd.py, with planted faults in the band and a schematic without one bank diode.
   * - R33
     - The extracted netlist of iosafe_in holds no wiring resistance, because klayout-pex runs in capacitance mode. Inside the cell, PAD is on Metal3 and above only in the strip at y 0 to 3 µm, and the four DN hang on one 3.94 µm Metal2 stripe up to 115 µm long. A resistance grid of the Metal2 gives 1.3 to 2.3 Ω from the pad to each DN. With those resistances in front of the diodes, 2 kV at slow reads −5.44 to −5.59 V in ND against the 5.3 V row (−4.29 V without them), 4.61 to 4.72 V in PD and 4.12 V in PS. In NS and ND the DN stripe carries about 0.34 A per µm of width.
     - high
     - Fixed by the redraw. Every D3 and DN stands in the two rows right above the pad strip, and the PAD and VDD_ESD stripes span the gaps between the rings with Metal1 under them. PAD to DN falls from 2.03 to 0.25 Ω at 125 °C and PAD to D3 from 0.65 to 0.14 Ω. In the review run of R56, ND read 4.79 V and PD with the rings open 4.98 V at slow on the resistive netlist.
     - ``python -m zapadfailsafe resistance iosafe_in`` and tests/test_network.py (test_path_sum_within_allowance, test_pd_share_of_each_block, test_dn_feed_is_sheet_times_squares). Rows iosafe_in_nd_pad_peak and iosafe_in_pd_pad_peak on benches/stress_in_nd.sp and stress_in_pd.sp, which hold at every corner on the resistive netlists (tests/test_stress_rows.py) and at slow on the full extraction (tests/test_wiring_runs.py).
   * - R34
     - A host that keeps toggling a powered-down pad holds clamp_esdbus on far longer than one edge does. The clamp pulls VDD_ESD down in each low half period, D3 lifts it by about 0.8 V in each high one, and the coupling capacitor of clamp_esdbus lifts the BigFET gate with it. At ff and 125 °C the reviewer's run lost 279 high half periods (5.6 µs) below 2.0 V, against 1.46 µs for a single edge, with a mean pad current of 16.7 mA over the first 3 µs.
     - medium
     - The toggle bench prints the high half periods whose pad stays below 2.0 V (in_lost_cycles) and the end of the last of them (in_last_lost_s), and :doc:`iosafe_in` states them. The trigger of clamp_esdbus is not changed in this part. No requirement bounds the figures, so they have no row.
     - benches/toggle.sp at three corners (``python -m zapadfailsafe toggle iosafe_in --corner CORNER``). The reviewer's case at ff and 125 °C is not a corner of the bench.
   * - R35
     - A pad driven above VDD has no DC path below about 11 V. With VDD powered, the pad draws 2.5 nA at 5.3 V while VDD_ESD follows it, so a 5 V host or a latch-up current test that reaches 5.4 V puts that voltage on Mn_in's gate oxide, on the receiver's input and on the drain of the BigFET of clamp_esdbus.
     - medium
     - :doc:`iosafe_in` states the largest pad voltage, that of the fast corner (3.6 V), and that a 5 V host must not drive the pad. A diode string to VDD would need eight diodes to stay inside test 1's budget, so it is not added.
     - Not covered by a bench. The user guide.
   * - R36
     - The input pair and the receiver have no guard rings. Mp_in's 490 µm of p+ drain on PAD sits in an n-well on VDD_ESD that is tied by two 0.4 µm stripes only, about 6 µm from the n+ of the receiver and the second stage on VSS. In the models Mp_in carries about a third of the pad current during the first host edge. The kit's models hold no parasitic bipolar, so no bench can see a latch-up path.
     - medium
     - Fixed by the redraw. A p+ ring on VSS surrounds Mn_in, another surrounds the second stage and the receiver, and an n+ ring on VDD_ESD surrounds Mp_in inside its n-well.
     - signoff's drc, whose kit decks hold the latch-up rules LU.a and LU.b, passes the cell with its rings. The injection itself is not coverable by the kit's models.
   * - R37
     - The first-edge low time depends on how it is read. At ss and −40 °C the pad reaches 2.02 V at 23 ns, falls below 2.0 V at 30 ns and stays below until 315 ns, so a reading at the first upward crossing would give 23 ns.
     - low
     - No fix needed: the edge decks read the low time at the last upward crossing of 2.0 V, and report 0.30 µs there.
     - benches/powerdown_edge.sp and benches/standin_edge.sp.
   * - R38
     - At −40 °C every path that discharges a floating VDD is at ngspice's gmin of 1 pS, while D1 leaks 2.4 pA into it, so with the pad held high for long the DC level of VDD is 0.52 V at ff and 0.72 V at tt, above the 0.3 V of toggle_in_vdd_float. A transient of 20 µs on 100 pF can't see it.
     - low
     - Not changed. The level is set by the leakage of the core on VDD, which the cell can't know, and :doc:`iosafe_in` states what the toggle bench assumes.
     - benches/toggle.sp reads 20 µs only. The user guide.
   * - R39
     - The second stage does little. In PS and PD its input GIN follows the pad (3.42 V in PS and 4.01 V in PD at slow), and in NS and ND it holds back only about 0.34 V. With an undershoot of −0.7 V at VDD = 3.6 V, the oxide of the receiver's pMOS sees 4.28 V.
     - low
     - An upper clamp was added: xmu, an sg13_hv_pmos of 8/0.5 µm in 2 fingers from GIN to VDD_ESD, with gate and n-well on VDD_ESD. On the schematic in the stand-in decks at slow, the largest gate figure on GIN (PD with the rings open) falls from 4.79 to 4.51 V against the 6.0 V row. It adds 6.6 pA of power-down current at slow and 0.7 ps of delay from PAD to Y at typ. A gate-grounded nMOS of four times the width lowered GIN in NS only from 1.44 to 1.10 V, where the margin is already large, and neither choice removes the undershoot figure of 4.28 V at VDD = 3.6 V, which the rppd's 200 Ω sets. A diodevdd_2kv as the upper clamp read 4.09 V but takes 360 µm² and adds 3.5 nA at slow.
     - Runs of the schematic variants in the stand-in decks, not kept in the project. Not covered yet: the gate rows of the stress decks of iosafe_in, on the list of open items.
   * - R40
     - The PS and PD terms of the plan were read at 1.29 A, where the stand-in's source peaks. At 1.33 A PD is about 4.92 V, so the room to 5.3 V is 0.37 V, and an allowance of 0.2 Ω in each of the three blocks on the PD path would spend 0.8 V.
     - high
     - One wiring allowance a mode, summed along the path and split by block (PD 0.27 Ω, about 0.10 Ω in the pad cell and 0.06 Ω in each clamp), from the plan's stress budget. ``python -m zapadfailsafe resistance paths`` sums the point-to-point figures of the blocks along each path at 125 °C. At commit b2e52d7, with the buses fed from both edges, PS reads 0.90 Ω, PD 0.97 Ω, NS 2.19 Ω and ND 2.27 Ω, nearly all of it in iosafe_in, whose redraw comes next. clamp_esdbus takes 0.048 Ω of PD and clamp_vdd's return bank 0.077 Ω, which simulates at 0.050 Ω in the stand-in PD deck.
     - tests/test_network.py (test_path_sum_within_allowance for each mode and test_pd_share_of_each_block for each block), whose misses for iosafe_in and clamp_vdd are listed, and the open items wiring:allowance:PS to ND.
   * - R41
     - The pad cells' PD rows would be read with the guard rings in. The kit's diodevss_4kv carries dsub_4kv from VSS to the ring on VDD, which conducted beside the bank in PD and took 0.6 V off PD at slow, so a pad with three times its wiring allowance would pass the 5.3 V row.
     - high
     - Every PD deck runs twice, and the row binds the figure with every dsub_4kv opened. The stand-in PD deck does so today, and the pad cells' decks will.
     - Row standin_pd_open_pad_peak, on the reduced netlists in signoff and on the resistive netlists in tests/test_stress_rows.py. Not covered yet: the PD rows of the pad cells, with their stress decks.
   * - R42
     - A full-resolution resistance extraction gives each finger its own node, so no BigFET finger would merge and the stress decks would fall back to about 3.5 core-minutes a 2 µs transient.
     - high
     - The network is lumped by design: one node for every 16 fingers of a BigFET column, one for each diode, Metal2 pieces of at most 8 µm, and the inner nodes of four resistors or fewer eliminated exactly. clamp_esdbus keeps 112 instance lines and clamp_vdd 87. The 24 runs of the stress and clamp decks on the resistive netlists took 2.7 core-minutes together in the .ci/run on a clean clone of commit 5be1abf.
     - tests/test_network.py (test_instance_count_is_capped, at most 150 lines), and tests/test_wiring_runs.py, which compares the merged resistive netlist of clamp_esdbus with the unmerged one on the clamp bench within 1 %, and the lumped network of iosafe_in with klayout-pex's full-resolution extraction within a factor of two.
   * - R43
     - The order of work signed off iosafe_in's stress rows before the netlist that they need. On the capacitance-only netlist ND reads −4.29 V and passes, on a layout known to fail it.
     - medium
     - The wiring network came first. Its table gives 1.51 Ω from PAD to DN at 27 °C and 2.03 Ω at 125 °C, as R33 estimated, so the rows iosafe_in_pd_pad_peak and iosafe_in_nd_pad_peak stay open until the cell is redrawn.
     - signoff/pending as CI prints it.
   * - R44
     - ngspice's DC sweep of benches/powerdown.sp fails on the resistive netlists. With two resistive pads in the deck, or a resistive pad and a resistive clamp_vdd, the Newton iteration and then gmin and source stepping fail between 0.2 and 0.5 V, where VDD_ESD floats a few tens of millivolts below the pad. Scaling the network's resistors by 0.01 to 30, tighter tolerances, KLU, other pivot and gmin settings and shunts down to 1 TΩ did not help, and ops at single points gave wrong currents (tens of microamperes for the pair case).
     - medium
     - signoff keeps the reduced netlists as ``extracted``, so that every power-down row is read as before, and tests/test_stress_rows.py holds the stress and clamp rows on the resistive netlists at typ, slow and fast. The power-down benches carry only leakage on this metal.
     - The open item wiring:signoff:resistive, with its 'tool:' reason, and tests/test_stress_rows.py.
   * - R45
     - A wiring term taken as current times point-to-point resistance overstates the clamps. On the clamp bench at typ, the wiring adds 16.0 mV to clamp_esdbus at 1.33 A, while 1.33 A times its 35 mΩ of drain and source feeds gives 47 mV. A BigFET with its gate at the rail runs saturated, so its current hardly depends on its drain voltage, and mostly the source side shows (1.33 A times its 11.4 mΩ at 25 °C is 15.2 mV).
     - low
     - The stress command prints each wiring term as the difference between a run on the resistive and one on the reduced netlists. The point-to-point tables stay the conservative figure that the allowances are held to.
     - tests/test_wiring_runs.py (test_wiring_term_against_a_hand_figure) compares the simulated wiring of each clamp at 1.33 A with 1.33 A times its source side within a factor of two.
   * - R46
     - In klayout-pex's full-resolution resistance extraction of iosafe_in, 580 nodes of VDD_ESD (GatPoly, Metal1 and pSD in Mp_in, about x 21 to 44 µm and y 117 to 139 µm) are joined to the VDD_ESD port by no resistor, though the cell's LVS counts them on VDD_ESD. By reading the generator: the Metal1 that joins the first column's gate strap to the second column's tap reaches no Via1, so the second column's sources and the first column's gates meet VDD_ESD only through the n-well and its taps.
     - low
     - Fixed by the redraw. Each stack of Mp_in has its gate strap tied to its first source row in Metal1, and Metal2 stripes over its source rows reach the VDD_ESD islands through Via2, so the network's stack sites follow the drawn stripes.
     - signoff's lvs of iosafe_in. Not covered yet: a comparison of Mp_in's feeds with the full extraction.
   * - R47
     - The bus bands of every block were tied to their port at both edges, which shorts a block's own band. A discharge from one pad enters a clamp at one edge only. Fed from one edge, VDD to the bank of clamp_vdd reads 0.150 Ω against 0.051 Ω, and VSS to the BigFET of clamp_esdbus 0.032 Ω against 0.016 Ω. In the reviewer's run, the stand-in PD pad with the rings open read 5.056 V at slow with both clamps fed from their worse edge, against 4.947 V.
     - high
     - Partly fixed. Each band's ends are now nodes of their own, and ``python -m zapadfailsafe resistance CELL`` prints every figure fed from both edges, from the west edge alone and from the east edge alone. ``resistance paths`` adds the sums with each block fed from its worse edge. The resistive netlists still feed both edges, because which edge faces the pad is a choice of the slice. Fed from its worse edge, clamp_vdd's bank takes 0.196 Ω of PD and clamp_esdbus 0.086 Ω, against 0.06 Ω each.
     - tests/test_network.py (test_pd_share_of_each_block with feed worse, listed misses for both clamps, and test_one_edge_reads_more_than_both), and tests/test_stress_rows.py (test_pd_rows_with_each_clamp_fed_from_its_worse_edge), where the stand-in PD pad reads 4.29 V with the rings in and 5.052 V with them open at slow, clamp_vdd fed from its west edge and clamp_esdbus from its east edge. The 5.3 V row holds and the 4.9 V row is a listed miss. Not covered yet: the slice, which fixes the edges.
   * - R48
     - CI could not see a wiring regression. signoff reads the reduced netlists, and the listed misses of the resistive rows and of the path sums pass whatever they read. With every resistor of clamp_vdd tripled, the open-ring PD pad reads 5.055 V at slow while the other corners stay under 4.9 V, and CI stays green.
     - high
     - Every listed miss of tests/test_network.py and tests/test_stress_rows.py now holds its figure under a ceiling (2 % above the listed resistance, 10 mV above the listed pad voltage), so that a change that makes it worse fails CI. The rows stay in a test of the project's, because signoff gives every bench the cell's one netlist (R44).
     - tests/test_network.py and tests/test_stress_rows.py. Not covered yet: a [[fault]] that drops the bank's Via2 and turns the ceiling red, with the faults of the release.
   * - R49
     - The uniform-current table is an upper bound, not what a row sees. The simulated wiring term per ampere is 0.016 Ω for clamp_esdbus against the table's 0.048 Ω, because the saturated BigFET hides its drain side (R45), 0.050 Ω for the bank against 0.077 Ω, and, in the reviewer's run with iosafe_in in place of the stand-in, 1.26 Ω for DN in ND against 2.19 Ω.
     - medium
     - Not changed. The tables and path sums stay the conservative figure that the allowances are held to, and the stress command prints the simulated terms beside the rows. :doc:`clamps` gives both figures for the bank.
     - tests/test_wiring_runs.py (test_wiring_term_against_a_hand_figure), and tests/test_stress_rows.py (test_simulated_pd_share_of_each_clamp), which holds each clamp's simulated part of the open-ring PD path at slow to its share and to its table figure: 16.4 mΩ for clamp_esdbus and 50.4 mΩ for clamp_vdd, against 60 mΩ.
   * - R50
     - The PD allowance does not keep the 0.1 V that it is meant to. 0.27 Ω at 1.33 A on the budget's 4.92 V gives 5.28 V, 0.02 V under the 5.3 V row, and 0.21 Ω would keep 0.1 V. The stand-in's 4.9 V row already leaves room for wiring, so reading it on the resistive netlists counts the clamps' wiring twice.
     - medium
     - Fixed by R65. The allowances are counted again from the budget's terms, with D3 and DN from the kit's model card, and PD's is 0.394 Ω. The project's 4.9 V row of the stand-in stays read on the resistive netlists, which is the stricter reading.
     - tests/test_network.py (test_path_sum_within_allowance and the budget's own tests) and tests/test_stress_rows.py.
   * - R51
     - No stress figure includes the pad cell's wiring, because the stand-in is bare kit devices. In the reviewer's run with iosafe_in's resistive netlist in place of the stand-in, PD with the rings open read 5.88 V at slow (4.89 V on the reduced netlist), PD with the rings in 5.26 V and ND 6.18 V. Twelve D3 would buy 0.25 V against PD's excess of 0.58 V.
     - high
     - Fixed by the redraw with twelve D3 (R55). In the review run of R56 at slow on the resistive netlist, PD read 4.975 V with the rings open and 4.313 V with them in, and ND 4.790 V, against the 5.3 V rows.
     - The open items zapadfailsafe:spec:iosafe_in_pd_pad_peak and zapadfailsafe:spec:iosafe_in_nd_pad_peak, which carry the review figures until the stress decks of iosafe_in are built.
   * - R52
     - The island cuts were counted for each x span of Metal2, so spans over one island counted it twice. The D3 cathode stripe at x 14.4 to 19.8 µm got 1056 Via3 against 880 drawn, and D1 and the third D3 column each got the whole island at x 44.2 µm.
     - low
     - Fixed. Each merged island is counted once and shared among the pieces above it by their Via2. VDD_ESD to D3 rises from 0.129 to 0.147 Ω at 27 °C.
     - zapadfailsafe/layout/wiring.py refuses a piece over more than one island. Not covered yet: a test that the cuts credited never exceed those drawn.
   * - R53
     - The PAD port spanned the whole width of the pad strip, though above Metal2 the strip covers only x 5 to 75 µm, so D3's first column at x 0.25 to 3.86 µm joined the port with no Metal2 between.
     - low
     - Fixed. The port is the pad strip of every metal (PAD_BOX). PAD to D3 rises from 0.610 to 0.652 Ω at 125 °C.
     - tests/test_network.py (test_dn_feed_is_sheet_times_squares, on the DN feed inside the strip). Not covered yet: a hand figure for the first D3 column.
   * - R54
     - The network's Metal2 pieces were cut into equal parts of each box, so that neighbouring boxes of different lengths were cut at different heights. A piece then joined two pieces of its neighbour across their shared edges, and current crossed over through it at the cost of two half-widths, which shortcut the length between them. Once Metal1 lay under the middle of the redrawn DN pad stripe, PAD to the first DN read 0.074 Ω against 0.156 Ω by hand.
     - high
     - Fixed. Every piece is cut at the multiples of the piece length, so that the cuts of neighbours line up. PAD to D3 of the redrawn cell rose from 0.049 to 0.116 Ω and PAD to DN from 0.146 to 0.310 Ω at 125 °C, before the gaps were set again, and the clamps moved by 2 % or less.
     - tests/test_network.py (test_neighbours_cut_at_different_heights_add_in_parallel, which reads 0.432 Ω with the old cuts against at least 0.487 Ω, test_pieces_are_cut_on_one_grid and test_dn_feed_is_sheet_times_squares).
   * - R55
     - In 80 µm a row holds at most five diode columns with no room for a stripe between the rings, so the eight D3 and four DN need a third row whose feeds are 75 µm or more long. The first layout did so and took 0.85 Ω of the PD path against a share of 0.10 Ω.
     - high
     - iosafe_in takes 160 µm and twelve D3, which drop 1.35 V at 1.33 A, 0.25 V less than eight. No drawn trial at 80 µm was made. The room that the twelve buy is now counted in the budget itself (R65), not added to the allowance by hand.
     - tests/test_powerdown.py (test_twelve_d3_buy_the_budgeted_room, which checks that eight D3 would leave PD 0.25 V less room at 1.33 A and 125 °C by the kit's model parameters), tests/test_network.py (test_path_sum_within_allowance).
   * - R56
     - The network's VDD band of iosafe_in has the full band height, but the VDD_ESD islands of the plate, of Mp_in, of D1 and of the upper clamp cut Metal3 to Metal5 away over much of it. Across the cell the drawn VDD takes 4.76 squares a layer against 3.11, and only 8.4 µm of it is left at one place. With a slice bus made of such cells (0.21 Ω against the deck's 0.133 Ω), PD with the rings open and each block fed from its worse edge rose from 5.095 to 5.177 V at slow, and ND with both clamps west from 4.838 to 4.946 V.
     - medium
     - Not fixed in this part. The band should be built from the drawn bus metal, and the slice's bus figure counted from the drawn cells. The plate's islands were kept below the slit row so that the VDD bus keeps its metal from y 91 to 119 µm.
     - The open item wiring:network:vdd_islands.
   * - R57
     - The upper clamp xmu stood outside every guard ring, although its drain is p+ on GIN in an n-well on VDD_ESD and is forward biased by 1.31 V in PS and PD, and by about a diode drop whenever a host holds a powered-down pad high.
     - medium
     - Fixed. xmu stands inside the p+ ring of the second stage and the receiver, beside the resistor, and its VDD_ESD feeder runs down to an island below the ring.
     - signoff's drc and lvs of iosafe_in. The injection is not coverable by the kit's models.
   * - R58
     - The VDD_ESD stripes of the outer D3 columns, at the west edge and beside DN, were single Metal2 stripes 3.66 µm wide fed from the plate at one end. The lower diodes there saw 1.87 and 1.99 Ω alone at 125 °C against 0.63 Ω for the inner ones, and carried 90 and 93 mA at the PS peak against 105 mA.
     - low
     - Fixed. The columns start 3.5 µm in from the west edge and stand 4.6 µm from DN, and both outer stripes span their gaps with Metal1 under them. VDD_ESD to D3 falls from 0.123 to 0.118 Ω at 125 °C, and the two worst diodes alone from 1.39 and 1.49 Ω to about 0.57 and 0.65 Ω at 27 °C.
     - ``python -m zapadfailsafe resistance iosafe_in``, and tests/test_network.py (test_pd_share_of_each_block).
   * - R59
     - The DN guard rings reach VDD only at the top side of the upper DN row, through Via1 and Via2, and the lower rings reach that tie only along their own Metal1, 1.32 µm wide, over up to 74 µm. The network puts every ring on the VDD port. With hand ties of 1 Ω for each upper ring and 3 Ω for each lower one, PD with the rings in read 4.44 V against 4.31 V, and the rings' share fell from 0.49 to 0.30.
     - low
     - Not fixed. The PD row binds the figure with every ring open, which does not move (4.975 V). The figure with the rings in, printed as margin, is about 0.13 V too good.
     - Not covered. The rings' resistance is not in the network.
   * - R60
     - The second stage hangs on the network's ports. The rppd is reached from Mp_in's drain stripes, 1.26 to 1.72 Ω from PAD, and the network gives it the ideal PAD.
     - low
     - No change. The ideal feed overstates the stress on GIN.
     - Not covered.
   * - R61
     - In the review run at slow, Mp_in carries 0.106 A (about 2.2 mA a finger) at the PS peak and Mn_in 0.168 A (about 3.4 mA a finger) at the ND peak, above the drain junction's fitted limit of about 2 mA a finger. If Mn_in carried nothing, ND would rise by about 0.2 V.
     - low
     - No change. Every MOS in the netlists keeps one instance a finger, so that the limit applies to each, and the diodes carry nine tenths of the current.
     - Not covered. The stress decks of iosafe_in (benches/stress_in_ps.sp to stress_in_nd.sp) print the terms of each path, not the split of each term between the diodes and the MOS.

   * - R62
     - On the redrawn cell, the lumped network reads less than half of klayout-pex's full-resolution resistance extraction, with each group's terminals joined: PAD to DN 0.121 Ω against 0.366 Ω, and PAD to D3 0.067 Ω against 0.147 Ω at 27 °C. On the first layout the two agreed within 10 % and 20 %. The full extraction follows each diode's own Metal2 combs and Metal1 fingers, which the network leaves out at the spine's centre, and it counts Metal1 under the stripes only where klayout-pex joins it.
     - high
     - Found. Two things differed. The lumped network held the whole pad strip at the port, while klayout-pex fed PAD at the cell's one label a layer, at x = 80 µm, and neither fed it where a bond pad does (R66). Fed from the bond pad's edge in both, the gap that remains lies inside the diodes: the kit's LVS deck gives each ESD diode's pad terminal as a 1 µm square at the device's middle, so klayout-pex draws each diode's current through its Metal2 comb to that point, 0.1245 Ω for one diodevdd_4kv and 0.1265 Ω for one diodevss_4kv, where the lumped network joins the diode at its spine's centre. With that access in series with each diode, the lumped network reads PAD to D3 at 0.103 Ω against 0.0995 Ω and PAD to DN at 0.260 Ω against 0.285 Ω. The cell's own wiring terms in the stress decks at slow agree within 20 % (PD 0.328 V lumped against 0.290 V full, ND 0.415 V against 0.476 V).
     - tests/test_fullres.py (test_full_extraction_feeds_a_diode_at_its_centre) and tests/test_wiring_runs.py (test_lumped_against_full_resolution, three listed misses with their causes, test_pad_feed_agrees_with_the_diodes_own_access and test_wiring_term_against_the_full_extraction), and the open item wiring:network:full_resolution.
   * - R63
     - At 4 kV (2.57 A at the current peak) at typ, iosafe_in's pad reads 6.13 V in PD with the rings open and 6.46 V in ND, against 5.3 V. The wiring terms double with the current, and each diode and clamp term grows by 0.5 to 1.0 V.
     - low
     - No change in this part. 4 kV is a stretch goal, and its rows are stretch rows. Meeting it would take more D3 and DN and a wider return path, which was not tried.
     - The specification's stretch rows iosafe_in_pd_4kv_pad_peak and iosafe_in_nd_4kv_pad_peak, printed by signoff from the 2 kV decks at zap_volts = 4000 (R67). In the stress command at typ and 4 kV at commit 95ff68e, PD reads 6.17 V with the rings open and ND 6.66 V.
   * - R64
     - In a row of abutted blocks, the VDD_ESD islands of iosafe_in came within 0.18 µm of its west edge, so the VDD bus of the clamp to the west came within 0.18 µm of them on Metal3 to Metal5, against the spacing rules M3.b and M3.f (M4 and M5 alike). Each block alone was clean.
     - high
     - Fixed. The islands keep 1 µm from both abutment edges, the clearance that they keep from the cell's own VDD metal, and a hole that would leave a sliver of VDD at an edge is carried out to it.
     - signoff's drc of padrow_in. Two iosafe_in side by side are in no checked row (open item release:row:pad_pair).
   * - R65
     - The PD allowance of 0.27 Ω was said to keep the pad 0.1 V under the 5.3 V row, but 4.92 V and 0.27 Ω at 1.33 A give 5.28 V (R50). The 0.19 Ω that twelve D3 buy was then added by hand, so the allowance of 0.46 Ω carried the slip.
     - medium
     - Fixed. zapadfailsafe/wiring.py counts the budget at 1.33 A and slow. It takes D3's drop (twelve diodevdd_4kv, 1.346 V) and DN's (four diodevss_4kv, 1.937 V) from the kit's model card at 125 °C, with the counts read from the schematic, and the clamp and bus terms from the budget. PD holds 4.676 V before wiring, so its allowance is 0.394 Ω, shared as 0.22 Ω in the pad block, 0.06 Ω in each clamp and 0.05 Ω for the slice. PS and NS are held to 0.6 and 1.2 Ω, about half of their room. Fed from its bond pad, iosafe_in takes 0.290 Ω of PD, and PD sums to 0.416 Ω at 125 °C.
     - tests/test_network.py (the budget against the model card and the plan's figures, the path sums and shares just past each limit, test_path_sum_within_allowance and test_pd_share_of_each_block, whose PD and iosafe_in cases are listed misses), and the open items wiring:paths:pd and wiring:share:iosafe_in.
   * - R66
     - The two resistance models fed PAD at different places, and neither where a bond pad does. The lumped network held the whole 150 µm pad strip at the port, and klayout-pex joined the port to two nodes a metal at the cell's one PAD label, at x = 80 µm, so they read PAD to D3 at 0.067 and 0.147 Ω and PAD to DN at 0.121 and 0.366 Ω. The platform's place_bondpad would put a 70 µm bond pad over the west 70 µm of a 160 µm block.
     - high
     - Fixed. The bond pad is the kit's bondpad PCell, square, 70 µm, Metal2 to TopMetal2, centred below the pad edge at x 45 to 115 µm, as :doc:`iosafe_in` states. PAD's pin is that edge, with its labels every 2 µm along it on every metal, so klayout-pex feeds PAD there. The lumped network takes the strip inside that span as the port, and beyond it each metal of the strip as a ladder of its own joined by its drawn vias. Fed so, the lumped network reads PAD to D3 at 0.084 Ω and PAD to DN at 0.207 Ω against 0.0995 and 0.285 Ω in full at 27 °C. What remains is inside the diodes (R62).
     - tests/test_layout.py (the pin, the labels and the bondpad PCell's metals over the pin's edge), tests/test_network.py (the strip's ladder against the parallel stack and with its vias, and every cut of the strip beyond the bond pad counted once), tests/test_wiring_runs.py.
   * - R67
     - The specification's 4 kV stretch rows named benches stress4k_in_ps and so on, which don't exist, so signoff printed "not measured" for each, while copies of the same rows under other names were measured.
     - medium
     - Fixed. The locked limits file now reads them from the 2 kV decks at zap_volts = 4000, and the project's copies of the four pad rows are gone. The project keeps its own 4 kV gate and share rows. The four rows of iosafe_out stay unmeasured until iosafe_out is built.
     - signoff's spec check, whose 4 kV rows of iosafe_in are measured at typ. The rows of iosafe_out come with iosafe_out (open item release:cell:iosafe_out).
   * - R68
     - Slew thresholds of 30 % and 70 % for the whole library would read the pads' edges within a few tens of millivolts of VDDO at the cold corner, where 70 % of 3.0 V is 2.1 V. In a run of four D2 and 440 µm of Mp_out into 10 pF, the pad took 1.42 ns from 30 % to 70 % but 0.52 ns from 30 % to 60 %.
     - medium
     - The pad blocks get a Liberty library of their own, with slew thresholds inside the reduced swing at every corner, stated in its header. Not built in this part.
     - Not covered yet: signoff's liberty and arcs checks on the pads' library at the cold corner, with the pads' Liberty (open item release:view:liberty).
   * - R69
     - Holding every stress mode of both pads on the full extraction at full length would cost about 24 core-minutes more. A PD deck took 354 s and an ND deck 196 s on that netlist.
     - high
     - Fixed. PD and ND run on the full extraction at slow only, cut to the first 50 ns, which hold the early peak and the current peak that the pad and gate rows read. The decks guard their late measures, so a cut run prints no late figure, and a full-length run prints what it did before. In a run of all ten cases at full length, every figure of the cut runs was the same. On the tree of commit 95ff68e, PD took 66 s (1.1 core-minutes) and ND 38 s (0.6). PS and NS are held on the lumped figure with the wiring term scaled by the ratio of PD and ND, taken as at least 1.
     - tests/test_wiring_runs.py (the rows on the full extraction, the pad's peak before 25 ns, the scaled PS and NS, the cut figure list, the guard in every deck and each run's core-minutes as printed).
   * - R70
     - ND, not PD, has the least room. Its terms left out the slice's bus from the pad to clamp_vdd (about 0.21 Ω at 125 °C), and on the full extraction ND read 5.158 V at slow, 0.14 V under the row.
     - high
     - Partly fixed. ND's budget holds the slice's bus (0.28 V at 1.33 A), so it sums to 4.837 V before wiring and its allowance is 0.273 Ω. Fed from the bond pad, ND reads 4.96 V on the resistive netlists and 5.02 V on the full extraction at slow, and its path sums to 0.471 Ω. The room is to be bought by widening clamp_vdd's BigFET, in the part that does so.
     - tests/test_network.py (test_path_sum_within_allowance, whose ND case is a listed miss), tests/test_wiring_runs.py (the ND rows on the full extraction), and the open item wiring:paths:nd.
   * - R71
     - A bond pad joins the cell along the pad edge on every metal of its stack. Feeding PAD on TopMetal2 alone would force the whole current through one row of TopVia2 in the 3 µm pad strip (31 to 63 mΩ), and the kit's bondpad PCell stacks from Metal3 by default.
     - medium
     - Fixed. PAD is fed on Metal2 to TopMetal2 along x 45 to 115 µm in both models, and the user guide names the PCell's bottom metal (Metal2). The strip's own vias are counted beyond the bond pad.
     - tests/test_layout.py (the labels on every metal of the pin, and the PCell's metals), tests/test_network.py (test_strip_ladder_counts_its_cuts). Not covered yet: the slice's DRC and LVS with its bond pads, with the slice.
   * - R72
     - The four DN stand 6 to 15 µm east of the bond pad's span, on a pad strip 3 µm tall, so their feed crosses that strip and its vias. Fed from the bond pad, PAD to DN rises from 0.250 to 0.366 Ω at 125 °C, iosafe_in takes 0.394 Ω of ND, and NS and ND read 0.13 V higher at slow.
     - medium
     - Not changed in this part. Every row holds (ND 4.96 V at slow on the resistive netlists, 5.02 V on the full extraction). Moving DN under the bond pad, or a taller strip beside it, would cut this term. iosafe_out takes the same feeds, so its layout should weigh it.
     - ``python -m zapadfailsafe resistance iosafe_in`` and tests/test_network.py (the ND listed miss), and the open item wiring:paths:nd.
   * - R73
     - The pad strip's ladder left out the Via2 at the feet of the pad stripes that have Metal1 under them, because those stripes were one piece from y 0.3 to 8 µm and the ladder took only pieces inside the strip. 85 of the 830 Via2 beyond the bond pad were missing, 60 of them at the foot of DN's pad stripe, so the lumped network read PAD to DN at 0.379 Ω at 125 °C where its own cuts give 0.352 Ω.
     - medium
     - Fixed. The pad stripes are cut at the strip's top, and the ladder counts every cut of the strip beyond the bond pad (830 Via2, Via3 and Via4, 188 TopVia1 and 31 TopVia2). PAD to DN reads 0.366 Ω at 125 °C, and PAD to D3 0.172 Ω.
     - tests/test_network.py (test_strip_counts_every_cut_beyond_the_bond_pad, which counts 745 Via2 on the old pieces).
   * - R74
     - The scaled PS figure came out below the lumped one. PD's ratio of full to lumped wiring is below 1 (0.90) only because the full extraction reads VDD_ESD to D3 low, which is a terminal of the kit's deck held at one node (R62), so PS on the full extraction was estimated at 3.62 V against 3.65 V lumped.
     - low
     - Fixed. The ratio is taken as at least 1, so the estimate never falls below the lumped figure.
     - tests/test_wiring_runs.py (test_stress_pad_row_with_the_scaled_wiring_term).
   * - R75
     - Nothing checked that the pad peaks inside the 50 ns of a cut run, so a peak at the end of the window, or after it, would pass unseen. In every full-length run the pad peaks at 0.4 to 7.1 ns.
     - low
     - Fixed. The rows on the full extraction also hold the pad's peak time below 25 ns. The gates' peak times are not printed by the decks and are not checked.
     - tests/test_wiring_runs.py (test_stress_rows_on_the_full_extraction, which reads 5.96 ns in PD and 6.40 ns in ND).
   * - R76
     - The clean-clone CI of f074e00 took 28.1 minutes wall and 65.7 core-minutes on 8 cores, with about 2.3 cores busy, and two thirds of the 2-core budget was spent with four of the thirteen blocks. pytest ran in one process, and the row's klayout-pex run waited for the blocks' extraction.
     - high
     - Fixed. ``make test`` runs every step side by side on every core, pytest is spread over the cores by pytest-xdist (one test file to a worker), and every step prints its wall time and core-minutes through zapadfailsafe/timed.py, which .ci/run gathers into a table. The clean-clone CI of 3daae4e took 59.9 core-minutes against the first release's 104, each line within its budget, and that of 1268d2d 74.8, when signoff run took 28.3 core-minutes against its line of 25 (README, Building and testing, and the open item ci:budget:signoff).
     - .ci/run's table of steps, and tests/test_timed.py (two children of one second each read 2.0 to 2.6 s, agreeing with the test's own count).
   * - R77
     - The chain of environment, row layout, the row's klayout-pex run and signoff run was about 21 minutes at f074e00, so CI could not end within 20 minutes on 8 cores.
     - medium
     - Partly fixed. The row's extraction starts as soon as its layout is written (41 s in), everything else runs beside it at a lower priority, and signoff run follows. The CI of 3daae4e took 22.8 minutes wall, of which the row's klayout-pex run took 706 s and signoff run 620 s. The CI of 1268d2d took 26.9 minutes, with 812 s and 756 s, when every step ran about 20 % slower. The plan's 23 minutes lies inside that spread, so the row stays open.
     - .ci/run's table of steps (the start and wall time of each step), and the open item ci:wall:8_cores.
   * - R78
     - Under pytest-xdist, tests/test_cli.py compared the whole of build/ before and after each failing command, while test_wiring_runs.py wrote klayout-pex's run into build/fullres in another worker, so a test failed whenever a file appeared there during its run (shown with a stand-in klayout-pex filling its run folder beside two of the tests).
     - high
     - Fixed. Each failing command compares only the folders that it writes itself (build/gds, build/lef, build/cdl and the staging folders for build, build/benches but the shared copies for stress).
     - tests/test_cli.py
   * - R79
     - The benches' copies of klayout-pex netlists went to build/benches/netlists even where a test had pointed the benches' run folder elsewhere to keep its writes out of build/.
     - low
     - Fixed. The benches pass their own run folder for the copies.
     - tests/test_cells.py (test_benches_copy_into_their_run_folder)
   * - R80
     - The three pytest runs of ``make test`` each wrote .pytest_cache at the end, so the last one overwrote the others' record of failed tests.
     - low
     - Fixed. ``make test`` runs pytest without its cache.
     - the Makefile's PYTEST line (no test)
   * - R81
     - ``make tests`` printed "Nothing to be done" and passed, because the change dropped its rule and tests/ is a folder.
     - low
     - Fixed. ``tests`` runs pytest and the stress rows again.
     - ``make -n tests``
   * - R82
     - make's job slots count pytest as one job, though it runs a worker a core and some of its fixtures start up to ten ngspice runs, and signoff run takes every core. While the row's single-thread klayout-pex run is the longest step, more processes can be runnable than there are cores. GNU nproc also reads OMP_NUM_THREADS as a limit.
     - medium
     - Partly fixed. pytest and the stress rows run at nice 10, so the row's extraction keeps its core, and JOBS is read from nproc with the OpenMP variables left out. The pools inside the tests are not counted by make.
     - .ci/run's table of steps (the row's klayout-pex wall time)
   * - R83
     - ``--output-sync=target`` holds each step's output until the step ends, so pytest and signoff print nothing for minutes, and a CI killed at its time limit loses the output of the steps still running.
     - low
     - Not changed. Interleaved output of pytest, the stress rows and signoff would be unreadable, and each klayout-pex run writes its own log in build/pex. The directory lines of the inner make are left out.
     - none
   * - R84
     - zapadfailsafe/cells.py, which now holds the netlist lookup, is one of the layout sources in the Makefile, so an edit of a hint redraws every cell and runs every extraction again.
     - low
     - Not changed. The cell's record holds its netlists by design, and every module of the package but the reduction, the networks and the step timer counts as a layout source, as before this change.
     - none
   * - R85
     - signoff's fault build runs ``make`` in a copy with the environment of signoff run, so its steps were recorded beside the signoff step that already holds their time (0.55 core-minutes twice in the CI of 3daae4e).
     - medium
     - Fixed. A recorded step runs its command without ZAPAD_STEPS, so nothing inside it records. ``--outer`` marks the one step (``make test``) whose own steps record theirs.
     - tests/test_timed.py (test_step_inside_a_recorded_step_records_nothing, test_steps_inside_an_outer_step_record_theirs)
   * - R86
     - The timer read only the CPU time of the processes that were waited for. When a time-out kills klayout-pex's process group, its KLayout child is adopted by init, and its CPU time was lost (about 3 s of a stand-in's child in a 3 s run).
     - medium
     - Fixed. The timer becomes the subreaper of its command, waits for every process that outlives its parent, counts the CPU time of all its children, and prints how many outlived their parents.
     - tests/test_timed.py (test_orphan_counts_in_its_step)
   * - R87
     - The ``fullres`` kind was offered to the stress and power-down commands, which take the clamps in the same kind, though only iosafe_in has one, and the hint "or use --netlist schematic" was lost from the message of a missing netlist.
     - medium
     - Fixed. The commands offer every kind but fullres, the hint is back, and the kinds are listed in their old order.
     - tests/test_cells.py, tests/test_cli.py
   * - R88
     - The step timer ran python3 before .ci/run installed it.
     - low
     - Fixed. .ci/run installs python3 first where it is missing.
     - none (the machine has python3)
   * - R89
     - The stress limit named only the bond pad, but ND grows with distance to clamp_vdd, and five pads a bus place the farthest well beyond 240 µm.
     - medium
     - Limits of use and Power-down bound each clamp to 240 µm.
     - none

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

clamp_esdbus also fires when a host edge first charges VDD_ESD from 0 V with VDD off, because an RC trigger cannot tell a fast host edge from a discharge. This was known from the scheme before the review and is not counted as a finding, but how long that edge loads the host is R23. The powerdown bench reports the charge drawn on that first edge as a figure of its own (:doc:`iosafe_in`).
