Design review
=============

The column plan was reviewed twice before design work, each time by readers who had not written it
and who worked concrete cases through the requirements and the plan, and the first transistor
column was reviewed once more from its runs (R9 to R18). The table keeps each fault found, how the
design answers it and which bench or run covers it. Where the cover is not built yet, the fault
also stands in ``signoff/pending``.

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
     - One common-mode level, VCM = VDD/2, on input and output buses; the OTA's NMOS input pair
       works at VCM with 0.09 V on its tail at slow_cold.
     - ``column`` prints ``input_cm_mv`` (largest input-bus common-mode error at the end of phi2);
       ``loop`` is biased at the phi2 operating point.
   * - R2
     - The bottom plate of a 400 fF MIM, plus its switch junctions, has several fF to ground. Each
       swap puts that charge on the input bus, a gain the trim absorbs, so the code lands more than
       2 LSB below Cptotal.
     - breaks trim_error
     - Cx, a fixed MIM in negative feedback equal to the capacitance that a swap moves with each
       plate of the drawn array (about 19 fF with the output switch's channel charge), flushed
       in phi1 and connected in phi2. The holding MIM is 380.8 fF, so that with its plate it
       holds 400 fF and each access adds CS/CH of the pixel signal.
     - ``column`` prints ``cg_off_ff`` (its AC run of the extracted array, switches off) and
       ``cx_ff`` beside ``trim_error_lsb``.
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
     - VCMTEST sits half an output step above the loss-neutral level, so the search rounds; the
       comparator swaps its inputs between strobes.
     - ``trim`` over 8 mismatch samples; the logic bench runs offsets of both signs.
   * - R5
     - Nothing cleared the capacitors when TDI began, so the first reads carried the last trial.
     - breaks tdi
     - Every capacitor is cleared for a whole slot when reset ends and when test falls.
     - ``column`` runs the trim, drops test and scores the reads of the moving scene from line 15.
   * - R6
     - Dropping test in the middle of a search left a partial code in use.
     - breaks neff after an aborted trim
     - The search runs in a working register; the code loads only when done rises.
     - The logic bench drops test in the middle of a search.
   * - R7
     - The first trial ran while the switched-capacitor CMFB was still settling, so its decision
       saw a common-mode error of about 1.4 LSB.
     - costs trim margin
     - CMFB held during reset, one idle line before the first trial. The comparator no longer sees
       the output common mode (R10).
     - ``column`` prints ``output_cm_mv``, the worst of the seven trial reads.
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
     - VCM comes out on a sense pin; VCMTEST is defined against that pin.
     - ``column`` derives VCMTEST from the ``vcm`` pin.
   * - C3
     - The OTA offset is not cancelled by the comparator swap: the read adds about 1.5 Vos, so an
       offset of 6 mV moves the code by 0.66 LSB.
     - costs neff margin
     - The comparator compares the read with the output of the trial's last integration, which
       carries the same signal with the opposite sign and nearly the same offset, so about
       0.25 Vos reaches the decision.
     - ``trim`` over 8 mismatch samples (the OTA's offset is drawn there too).
   * - C4
     - No configuration checks DRC and LVS of the drawn array, so a swap switch wired to the wrong
       bus would pass every row.
     - ships a wrong layout
     - A configuration of kind analog for the hold array, with its extracted netlist in the column.
     - ``signoff/hold_array.toml``: DRC, LVS, the array's Cptotal row, and a planted layout fault
       (a switch drawn onto the wrong plate) that LVS catches.
   * - C5
     - Successive looks at one scene line are 18 slots apart, not one line time, so a scene that
       moves one row a line smears over most of a row.
     - breaks tdi for the user
     - The scene moves one row pitch in 17/16 of a line time.
     - ``column`` builds its moving scene from position and sampling time.
   * - R9
     - Every long transient stopped with 'timestep too small' at a phase edge: the solver stepped
       onto a 0.3 ns tanh edge that set no breakpoint, and the rejected step did not recover.
     - blocks every column row
     - Phases are PWL sources whose corners are breakpoints; the bench lets ngspice exit and keeps
       its whole output, and a stop fails the row.
     - ``column`` at every corner, ``trim`` at 8 samples, ``memory`` at typical, each with
       ``run_minutes``.
   * - R10
     - The output common mode sat 45 to 56 mV low at the trial reads and 283 to 408 mV low in phi1
       after over-range trials, and the comparison of outp alone read it as signal.
     - breaks trim_error, trim_mismatch, neff
     - In phi1 the first stage ran open loop and its outputs fought the output short; a switch now
       shorts them in phi1. The comparator compares differential changes and never sees the
       common mode.
     - ``column`` prints ``output_cm_mv`` (row ``output_cm``); ``memory`` prints ``memory_lsb``
       (row ``trial_memory``, 0.25 LSB).
   * - R11
     - The increment per access fell from 36 to 28 mV as the swing grew, and the loss was trimmed
       into Cb.
     - breaks trim_error, neff
     - With the common mode held, the increments stay within 34 to 41 mV over a whole trial at
       typical. The gain at full-scale swing is a corner figure.
     - ``memory`` reads; ``gain_fs_db`` of ``loop`` (row ``gain_fs``, every corner).
   * - R12
     - Thresholds of both device types are about 0.47 V at slow_cold, so a transmission gate at
       mid-rail nearly stops conducting and phi2 does not settle.
     - breaks settling, neff, tdi at slow_cold
     - The threshold falls steeply with channel length (halo implant): switches of L = 0.3 to
       0.4 um conduct over the whole swing with plain gate drive (headroom analysis in the
       design notes), so no gate is boosted and no device sees more than its supply.
     - ``settle`` and ``column`` at slow_cold, on the extracted array.
   * - R13
     - A whole CI run needs about 250 core-minutes when every long run finishes.
     - costs CI time
     - Each long run prints its time; the scene is as long as the reads need.
     - ``run_minutes`` of every long bench; the README records the CI run.
   * - R14
     - At slow_cold the PMOS pair's tail and the lowest output meet with no margin, and a triode
       tail closes a positive common-mode path.
     - breaks cm_phase_margin, settling at slow_cold
     - VCM = VDD/2 and an NMOS input pair, chosen together in the headroom analysis of the design
       notes; 30 ns of slewing in the settling budget.
     - ``loop``, ``settle`` and ``column`` at slow_cold.
   * - R15
     - The switched-capacitor CMFB leaves its replica's gate error undivided, a few mV, which the
       old comparison read as 0.14 LSB per mV.
     - breaks trim_error, trim_mismatch
     - The comparator is blind to the output common mode.
     - ``trim`` over 8 mismatch samples.
   * - R16
     - At the loss-neutral code the read is 600 mV x CH/(CH + Cg), not 600 mV, so a threshold at
       606.8 mV lands 1.2 LSB high; Cx and Cg do not track over the cap corners.
     - breaks trim_error
     - VCMTEST includes the Cg gain, with Cg taken as Cx, which is sized to the drawn plates. Cx is
       a MIM and the extracted wiring does not follow the cap corner, so the residue moves by
       about 1.5 LSB at the cap corners (pending as ``cx_residue``). Cx sits 0.9 fF below the
       plates at typical, which centres the trim error between the cap corners.
     - ``column`` prints ``cx_ff`` and ``vcmtest_mv`` beside ``trim_error_lsb`` at every corner.
   * - R17
     - Holding the CMFB node at its bias in a clear slot opens the loop and leaves C5 and C6 with
       the error.
     - breaks the common-mode limits and the trial memory
     - No hold in trials. In phi1 one switch shorts the first-stage outputs and another ties the
       load gates to them, so the first stage is back at its operating point after every phi1,
       even after an over-range trial, and the loop stays closed. Tying the outputs to vcm was
       tried and pulled vcm itself down (design notes).
     - ``memory`` at typical in CI, and ``make memory-corners`` at the other corners.
   * - R18
     - The noise bench took the island from the bus voltage noise and printed a reset term below
       sqrt(2kT/CS).
     - the noise row could pass a failing design
     - The island comes from an AC run of the bus with the pixel at AC ground; the bench fails
       when the reset term falls below the floor.
     - ``noise`` at typical (``island_ff``, ``reset_floor_uv``) and its unit tests.
