Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the plan, and again later from a second reading. The table keeps each case that held, what was done about it, and the bench, row or calculation that covers it. Rows named here are rows of ``signoff/chopamp.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The PMOS loads of the folded cascode sat outside the output chopper. Their mismatch and 1/f noise reached the output at DC, 0.3 to 0.7 mV of offset against 50 uV.
     - Blocks the offset row
     - The output chopper has a second switch quad at the PMOS load drains, on the same phases as the quad at the folding nodes. CMFB1 drives only the common gate of the chopped loads. The unchopped remainder is the two cascode pairs and CMFB1: an ideal 10 mV on one NMOS cascode gate gives 80 uV of offset and 10 mV on a PMOS cascode 11 uV, so the cascodes were enlarged to 20/2 and 20/1 (sigma of their threshold difference near 0.75 mV and 1.9 mV).
     - Row ``offset`` (30 seeds at every corner); the cascode calculation in doc/failures.md.
   * - R2
     - At the end of reset, Cin kept the chopped input and Cfb the open-loop output, so the virtual ground kept a charge that acts as a chopped offset for seconds.
     - Blocks the ripple row
     - While the reset is asserted, ap is shorted to an, fp to fn and outp to outn, and every transient bench starts from power-down through the reset.
     - Project row ``wake_ripple`` (function bench, 2 mV input, 300 mV at every corner); offset and gain benches start through the reset.
   * - R3
     - With a strong-inversion bias, GBW spread 2.3 times over the corners and wake-up reached 98 to 112 us at the slow corners.
     - Blocks the wake-up row
     - The beta multiplier runs in weak inversion, so gm1 follows 1/R. Cc sets GBW. The sequencer counts clk2x, an edge every half period, and releases the reset 10 to 20 us after en.
     - Rows ``wakeup`` and ``startup``.
   * - R4
     - At a 0.9 V input common mode and ss_cold the input switches were nearly off and the gain fell 0.21 to 0.36 dB.
     - Blocks the gain row
     - The benches drive a 0.5 V common mode and the input switches are lvt NMOS with PMOS, below 1 kOhm at ss_cold.
     - Rows ``gain`` and ``function``.
   * - R5
     - A configuration of kind models never runs DRC or LVS, so a drawn core with a short would pass.
     - Blocks the layout requirement
     - The drawn core gets ``signoff/core.toml`` of kind analog. Not built yet.
     - Pending item ``core_layout``.
   * - R6
     - The CI time budget did not add up, and a fault aimed at the offset row would rerun 120 runs.
     - Costs margin
     - Short runs for offset and psrr_hf, and the planted fault aims at ``function_tt``.
     - The wall time of CI recorded in the README.
   * - R7
     - Junction leakage at the virtual ground, with an assumed 10 % difference between sides, moves vgp against vgn through the pseudo-resistor, which no transient bench can see.
     - Product failure at 85 C
     - The pseudo-resistors are bounded and the reset switches sit in an isolated p-well tied to vcm_in. The worst corner turned out to be ss_hot, not ff_hot, because the pseudo-resistor is 100 times larger there for the same leakage, so the row holds at every corner.
     - Project row ``vg_leakage`` (leak bench, at every corner, with gmin's share taken out of the figure).
   * - S1
     - While the reset was asserted, ap and an had no DC path, so the common mode of the virtual ground after wake-up depended on leakage.
     - Costs wake-up and ripple
     - All four input switches close during the reset, so ap and an sit at the detector's common mode.
     - Project row ``vg_common_mode`` (function bench, vg common mode after wake-up against vcm_in).
   * - S2
     - The PSRR benches ran a perfectly matched circuit, which rejects supply ripple by symmetry alone.
     - Hides a 60 dB part behind a passing row
     - The psrr and psrr_hf decks draw one fixed-seed mismatch sample. ``make psrr-seeds`` runs more seeds.
     - Rows ``psrr`` and ``psrr_10mhz``; the make target's record in the README.
   * - S3
     - The reset can end 10 us after en, while the start-up row allowed 20 us and did not watch vcm_in, and the function bench always gave the bias 19.5 us.
     - Fails wake-up for some en timings
     - The start-up figure includes vcm_in settling, and the function bench also runs with en rising just before a phase edge.
     - Rows ``startup`` and project row ``wake_edge``.
   * - S4
     - Releasing every reset switch on one edge lets the input reconnect while vg is still held, which traps charge on the virtual ground.
     - Fails the ripple row at ff_hot
     - The clock driver opens the vg switches first and releases the shorts and the input chopper's all-on state 30 to 100 ns later.
     - Project row ``wake_ripple``.
   * - S5
     - The ripple row does not include the leakage shift that builds up over seconds after the bench ends.
     - Costs ripple margin at 85 C
     - A project row holds the offset bench's ripple below 300 mV less the largest leakage shift that the ``vg_leakage`` row allows, multiplied by pi GBW / fch at ff_hot.
     - Project row ``ripple_with_leakage``.
