Rail clamps
===========

clamp_vdd clamps VDD to VSS, and clamp_esdbus clamps VDD_ESD to VSS. The two cells share one circuit and one floorplan, and differ only in the rail that the circuit sits on. Each is a 160 × 180 µm pad-ring block that carries all three buses straight across, so you place it in the ring like a pad block. You need one of each per supply domain, and the ESD bus has no pin of its own, so clamp_esdbus is the only path from VDD_ESD to VSS during a positive discharge.

Circuit
-------

An RC trigger holds the BigFET off while the rail rises slowly, and turns it on for a few hundred nanoseconds when the rail jumps. On a ramp, the RC node lags the rail by the trigger's time constant, so on a supply ramp it is within millivolts of the rail. During a discharge, the RC node stays near VSS, so the three inverters drive the BigFET gate to the rail.

.. list-table::
   :header-rows: 1

   * - Device
     - Schematic name
     - Size (W/L in µm)
     - Role
   * - rppd ladder
     - xr1 to xr8
     - 8 × 0.5/24 in series, about 99 kΩ
     - trigger resistor from the rail to RC
   * - thick-oxide nMOS capacitor
     - xcap
     - 200/5, 20 fingers, about 4.4 pF
     - trigger capacitor from RC to VSS
   * - first inverter
     - xp1, xn1
     - p 100/0.5, n 10/0.6
     - RC to N1
   * - second inverter
     - xp2, xn2
     - p 200/0.5, n 800/0.6
     - N1 to N2
   * - third inverter
     - xp3, xn3
     - p 1500/0.5, n 100/0.6
     - N2 to GATE
   * - BigFET
     - xbig1 to xbig6
     - 6 × 1000/0.6, 100 fingers of 10 µm each
     - rail to VSS

All devices are sg13_hv_nmos and sg13_hv_pmos. The schematics are cells/clamp_vdd.spice and cells/clamp_esdbus.spice. The first inverter is skewed towards its pMOS, so that its threshold is high and the BigFET stays on until RC is most of the way up to the rail. The second is skewed towards its nMOS and the third towards its pMOS, so that GATE rises quickly at the start of a discharge.

The BigFET width was set with the clamp bench on the schematic before layout. At the slow corner it must carry 1.33 A, the peak of a 2 kV human-body discharge, with at most 3.0 V from drain to source.

Layout
------

The devices stand in twelve columns of horizontal 10 µm fingers, left to right: six columns of BigFET, the third inverter (two columns), the second and first inverters, the capacitor, and the rppd ladder. Each column has its substrate or well tie down its left side. Metal2 stripes over the fingers take sources and drains up through Via2 to the bus above them, and two Metal2 buses, at the bottom (y = 4 to 8 µm) and the top (y = 121.5 to 124.5 µm) of the columns, carry GATE, N1, N2 and RC between columns.

In clamp_esdbus, the BigFET drains and the pMOS sources must reach VDD_ESD on TopMetal1 through the VDD bus on Metal3 to Metal5. Each such stripe gets an island of Metal3 to Metal5 with a TopVia1 array, cut out of the VDD bus with 1 µm of clearance. The LEF marks the islands as obstructions on Metal3 to Metal5.

The buses, their slits and the VSS straps follow the pad-ring geometry of the :doc:`index`. The LEF is CLASS BLOCK, with the three buses as pins on every layer that carries them, and obstructions over all of Metal1 and Metal2.

Figures
-------

The figures below are from ``signoff run signoff/zapadfailsafe.toml``, run by .ci/run on a clean clone of commit 42ff132, on the netlists that signoff extracts from the layout (parasitic capacitance only). Each bench runs both clamps in one deck. The two clamps read the same to three digits, so one column per corner serves both, and the larger of the two is given. The limits are those of :doc:`specification`.

.. list-table:: Clamp bench: BigFET alone, gate at the rail
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - drain-source voltage at 1.33 A (V)
     - 2.25
     - 2.70
     - 1.95
     - at most 3.0

.. list-table:: Ramp bench: the clamped rail ramped from 0 to the corner's supply
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - peak BigFET gate, 1 ms ramp (V)
     - 0.105
     - 0.179
     - 0.128
     - at most 0.3
   * - peak clamp current, 1 ms ramp (µA)
     - 0.050
     - 0.29
     - 0.10
     -
   * - peak BigFET gate, 10 µs ramp (V)
     - 0.161
     - 0.121
     - 0.177
     - at most 0.3 (stretch)
   * - peak clamp current, 10 µs ramp (µA)
     - 10.3
     - 3.9
     - 19.2
     -
   * - trigger time constant (µs)
     - 0.452
     - 0.485
     - 0.423
     -

.. list-table:: Stress benches: 2 kV human-body discharge from the rail to VSS, unpowered
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - positive: peak rail voltage (V)
     - 4.60
     - 5.19
     - 4.10
     - at most 5.3
   * - positive: peak BigFET gate (V)
     - 2.21
     - 2.65
     - 1.93
     - at most 6.0
   * - negative: peak rail magnitude (V)
     - 1.89
     - 1.83
     - 1.88
     - at most 5.3
   * - negative: peak BigFET gate magnitude (V)
     - 1.04
     - 1.08
     - 1.05
     - at most 6.0

The drain-source peak equals the rail peak, because VSS is the reference of the deck. In a positive discharge, the rail peaks about 0.25 ns into the pulse, before the trigger chain has turned the BigFET fully on, and the gate peaks later, near 6 ns. The margin to the rail limit is 0.11 V at slow. Extraction adds much of the peak: on the schematic, the same bench reads 3.72 V at typ and 3.74 V at slow (``python -m zapadfailsafe stress clamp_vdd --mode pos --netlist schematic``).

When the trigger releases the BigFET, a few hundred nanoseconds into the pulse, the remaining current charges the rail again. The stress decks run for 2 µs, so their peaks include that later rise.

The ramp bench reads the trigger time constant as the delay of RC behind the rail at 2 V on the 10 µs ramp. tests/test_benches.py compares it with R × C from separate simulations of the schematic's ladder and capacitor at typ. In its run for this commit, the delay was 0.437 µs against 98.6 kΩ × 4.39 pF = 0.433 µs.

Wire resistance
---------------

Sign-off extracts parasitic capacitance only, because a netlist with wire resistance (about 28,000 resistors for each clamp) made the runs of this check two to five times as long. Wire resistance was checked once on clamp_vdd at slow. With ``parasitics = "rc"`` on its [[cell]] entry in a scratch copy of the repository, ``signoff extract`` wrote the netlist, and the clamp and positive stress decks were run on clamp_vdd alone.

.. list-table:: clamp_vdd at slow, by extraction
   :header-rows: 1

   * - Figure
     - Capacitance only
     - With wire resistance
     - Limit
   * - drain-source voltage at 1.33 A (V)
     - 2.70
     - 2.77
     - at most 3.0
   * - positive 2 kV stress, peak rail voltage (V)
     - 5.19
     - 4.70
     - at most 5.3
   * - positive 2 kV stress, peak BigFET gate (V)
     - 2.65
     - 2.71
     - at most 6.0

The wiring adds 0.08 V to the BigFET's drop at 1.33 A, which the 3.0 V row still covers. The rail peak is lower with wire resistance, so at this corner the capacitance-only figure that sign-off reads is the higher of the two.

Compared with the kit's clamp
-----------------------------

The kit's power pads (sg13g2_IOPadIOVdd and sg13g2_IOPadVdd) hold an RC-triggered clamp in 80 × 180 µm: a BigFET of 172 fingers of 4.4 µm (757 µm) at L = 0.6 µm behind one inverter. The kit mode of the stress command sweeps each clamp with its trigger held, so that the gate sits at the rail, and reads the current at 3.0 V and at 5.3 V. The kit's clamp is simulated from the kit's schematic netlist, and this library's clamps from their extracted netlists.

.. list-table:: BigFET current with the gate at the rail (A)
   :header-rows: 1

   * - Clamp
     - Area (µm²)
     - 3.0 V, typ
     - 3.0 V, slow
     - 5.3 V, typ
     - 5.3 V, slow
   * - clamp_vdd, clamp_esdbus
     - 28,800
     - 2.35
     - 1.63
     - 5.35
     - 3.94
   * - the kit's sg13g2_IOPadIOVdd
     - 14,400
     - 0.294
     - 0.204
     - 0.666
     - 0.490

The figures are from ``python -m zapadfailsafe stress clamp_vdd --mode kit`` at typ and slow, and clamp_esdbus reads the same. In these simulations, the kit's clamp carries well under 1.33 A up to 5.3 V, so it would not hold a 2 kV discharge within this library's limits. This library's clamps carry eight times its current in twice its area.

Running the benches
-------------------

You can run any bench on one clamp and corner from the command line. The run folder is build/benches/CELL-MODE-CORNER-NETLIST.

.. code-block:: sh

   make extract
   .venv/bin/python -m zapadfailsafe stress clamp_vdd --mode pos --corner slow
   .venv/bin/python -m zapadfailsafe stress clamp_esdbus --mode ramp --netlist schematic

The modes are clamp, ramp, pos, neg, pd and kit, and the corners are typ, slow and fast. The pd mode discharges 2 kV into VDD_ESD against a grounded VDD with VSS floating, so the current crosses clamp_esdbus and then clamp_vdd backwards. This is the clamps' share of a PD discharge on a pad, and it has no specification row yet (see :doc:`design_review`). Figures outside their specification rows are printed as they are read.
