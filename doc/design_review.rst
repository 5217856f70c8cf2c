Design review
=============

The column plan was reviewed twice before design work, each time by readers who had not written it
and who worked concrete cases through the requirements and the plan. The table keeps each fault
found, how the design answers it and which bench or run covers it. Where the cover is not built
yet, the fault also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the holding capacitors storing the difference between two common-mode levels, every
       plate swap reverses that voltage and pushes about 170 fC per side onto the floating input
       buses, which then sit about 0.15 V above the input pair's range at slow_cold.
     - breaks neff, tdi, settling
     - One common-mode level, VCM = 0.45 VDD, on input and output buses; the OTA input pair works
       at VCM.
     - ``column`` prints ``input_cm_mv`` (largest input-bus common-mode error at the end of phi2);
       ``loop`` is biased at the phi2 operating point.
   * - R2
     - The bottom plate of a 400 fF MIM, plus its switch junctions, has several fF to ground. Each
       swap puts that charge on the input bus, a gain the trim absorbs, so the code lands more than
       2 LSB below Cptotal.
     - breaks trim_error
     - Cx, a fixed MIM in negative feedback equal to the mean plate-to-ground capacitance, flushed
       in phi1 and connected in phi2. Its value follows the schematic estimate (6.7 fF) until the
       array is extracted.
     - ``column`` prints ``cg_lsb`` (from its AC run of the array) beside ``trim_error_lsb``.
   * - R3
     - The input-bus reset noise covers the whole bus node, not CS alone; with the planned node it
       alone nearly fills the noise budget.
     - breaks noise
     - Budget 2kT Cnode/CS\ :sup:`2` with a small node, transfer noise as the charge left on CH,
       Cc of 4 pF per side.
     - ``noise`` integrates the phi1 bus noise with Cb and Cx flush, and the charge left on CH in
       phi2; it prints ``island_ff``.
   * - R4
     - A search that clears a bit only on "above" truncates, and the two-strobe rule moves the
       threshold by the comparator offset.
     - costs neff margin
     - VCMTEST sits half an output step (3.4 mV) above VCM + 300 mV, so the search rounds; the
       comparator swaps its inputs between strobes.
     - ``trim`` over 8 mismatch samples; the logic bench is not built yet.
   * - R5
     - Nothing cleared the capacitors when TDI began, so the first reads carried the last trial.
     - breaks tdi
     - Every capacitor is cleared for a whole slot when reset ends and when test falls.
     - ``column`` runs the trim, drops test and scores the reads of the moving scene from line 15.
   * - R6
     - Dropping test in the middle of a search left a partial code in use.
     - breaks neff after an aborted trim
     - The search runs in a working register; the code loads only when done rises.
     - Logic bench with an aborted search (not built yet).
   * - R7
     - The first trial ran while the switched-capacitor CMFB was still settling, so its decision
       saw a common-mode error of about 1.4 LSB.
     - costs trim margin
     - CMFB held during reset, one idle line before the first trial.
     - ``column`` prints ``output_cm_mv`` at the first trial read.
   * - R8
     - About 700 PSP transistors over 120 us could take longer than a CI run allows.
     - costs CI time
     - Four-slot run timed first; sequencer clock given at logic level and phases with smooth
       edges to cut time points; run time recorded.
     - ``column`` prints ``run_minutes``; the README records it.
   * - C1
     - The slot counter is internal, so the user cannot align pixel row 0 with slot 0, and rows
       can land on the wrong capacitors after the trim.
     - breaks tdi for the user
     - Outputs ``line_start`` (slot 0) and ``read_valid`` (a complete 16-row read); the sequence
       restarts at slot 0 after the clear that follows reset or the fall of test.
     - ``column`` checks ``line_start`` and ``read_valid`` where it places the scene.
   * - C2
     - VCMTEST must follow the internal VCM, which the user cannot see; a supply error of 20 mV
       moves the trim by 1.3 LSB.
     - costs neff margin
     - VCM comes out on a sense pin; VCMTEST is defined as 303.4 mV above that pin.
     - ``column`` derives VCMTEST from the ``vcm`` pin.
   * - C3
     - The OTA offset is not cancelled by the comparator swap: the read adds about 1.5 Vos, so an
       offset of 6 mV moves the code by 0.66 LSB.
     - costs neff margin
     - A second search with the test step reversed, comparing outn, averaged with the first.
     - Not built: pending as ``trim_ota_offset``.
   * - C4
     - No configuration checks DRC and LVS of the drawn array, so a swap switch wired to the wrong
       bus would pass every row.
     - ships a wrong layout
     - A configuration of kind analog for the hold array, with its extracted netlist in the column.
     - Not built (the array is not drawn yet): pending as ``hold_array_analog``.
   * - C5
     - Successive looks at one scene line are 18 slots apart, not one line time, so a scene that
       moves one row a line smears over most of a row.
     - breaks tdi for the user
     - The scene moves one row pitch in 17/16 of a line time.
     - ``column`` builds its moving scene from position and sampling time.
