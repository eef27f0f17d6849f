zapadfailsafe user guide
========================

zapadfailsafe is a library of thick-oxide IHP SG13G2 cells for a pad slice that stays safe while its chip is powered down. A host can drive 3.3 V lines into the chip while VDD is off, and no pad may leak into VDD or power the core through it.

The protection follows Ker and Lin, "Design on ESD Protection Scheme for IC with Power-Down-Mode Operation", section II. Every pad cell and clamp sits on three buses.

.. list-table::
   :header-rows: 1

   * - Net
     - Meaning
   * - VDD
     - 3.3 V supply of the pad cells and of the thick-oxide row cells
   * - VSS
     - ground
   * - VDD_ESD
     - ESD bus with no pin to the outside, charged from VDD through diode D1 and from any pad driven high through D3

A positive discharge on a pad goes through D3 into VDD_ESD and through clamp_esdbus to VSS. A negative one goes through the pad's diodes to VSS and through clamp_vdd. Because VDD_ESD is fed from VDD only through D1, a pad held high while VDD is off charges VDD_ESD and nothing else.

.. toctree::
   :maxdepth: 1

   clamps
   iosafe_in
   padrow_in
   specification
   design_review

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Size
     - Ports
     - State
   * - clamp_vdd
     - pad-ring block
     - 240 × 180 µm
     - VDD, VDD_ESD, VSS
     - drawn
   * - clamp_esdbus
     - pad-ring block
     - 240 × 180 µm
     - VDD, VDD_ESD, VSS
     - drawn
   * - iosafe_in
     - pad block
     - 160 × 180 µm
     - PAD, Y, VDD, VDD_ESD, VSS
     - drawn
   * - padrow_in
     - row of abutted blocks, for checks across the joins
     - 800 × 180 µm
     - PAD1, Y1, PAD2, Y2, VDD, VDD_ESD, VSS
     - drawn
   * - iosafe_out
     - pad block
     - 80 or 160 × 180 µm
     - PAD, A, OE, VDD, VDD_ESD, VSS
     - not built yet
   * - hv_inv_x1, hv_buf_x4, hv_ebufn_x2, hv_mux2_x1, hv_tie, hv_tap, hv_fill
     - row cells
     -
     - VDD, VSS and their signals
     - not built yet

Everything that is not built or not met yet is listed in signoff/pending, which CI prints.

Pad-ring geometry
-----------------

The blocks are 180 µm tall like the kit's sg13g2_io cells, with the pad side at y = 0 and the core side at y = 180 µm. Each block carries the three buses straight across its full width, so that blocks abut in a ring.

.. list-table::
   :header-rows: 1

   * - Bus
     - Height (µm)
     - Layers
   * - VSS
     - 7 to 60 and 126 to 134
     - Metal3 to TopMetal2 (TopMetal2 of the lower band from 8.5)
   * - VDD
     - 66 to 119
     - Metal3 to Metal5
   * - VDD_ESD
     - 66 to 119
     - TopMetal1 and TopMetal2

The 53 µm bands are wider than rule Slt.c allows without slits, so every bus metal has a row of 5.3 × 2.5 µm holes across the middle of each band (y = 32.25 to 34.75 µm and 91.25 to 93.75 µm), 8.3 µm apart and centred in the block, so that at least 2.65 µm of metal is left at each side (2.65 µm in the 160 µm iosafe_in, 5.3 µm in the 240 µm clamps). The lower band's TopMetal2 starts at y = 8.5 µm, as in the kit's I/O cells, so that it keeps the 5 µm of rule TM2.bR from a pad's TopMetal2 at y = 0 to 3 µm. Inside a clamp, the two VSS bands are joined by 4 µm Metal2 straps at both sides (x = 1 to 5 µm from each edge), so each block is in one piece on VSS by itself. In clamp_vdd, the anode stripes of the return bank take the place of the right-hand strap.

The core track (y = 140 to 178 µm) is kept free for the 1.2 V interface of a later release. Note that the kit's own I/O cells use TopMetal1 and TopMetal2 for iovdd at the height of VDD_ESD, so a block of this library must never abut a kit I/O cell directly.
