Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. Each finding below was shown by a failing case, worked by hand from the kit's
process limits and standard-cell netlists. The plan was fixed before the blocks were designed. The last column
names the bench or run that covers the case in this project, or says plainly that none does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read timed by the clock-high phase did not fit at ss_cold. Kit devices slow 15 to 20 times from tt to
       ss_cold, so CLK falling dropped the replica wordline and precharged the replica bitline before SAE rose,
       and every read of the march returned the previous word.
     - high
     - The read is self-timed. SAE ends it, CLK falling plays no part, and the next rising edge is the backstop.
     - march at ss_cold and sf_cold (figures sae_ns and late_reads); scripts/devices.tcl measures the slow-down
       of a kit gate and of the read stack.
   * - R2
     - Input latches opened on CLK falling, the edge that also ended a write, so a new address reached the
       decoder while WWL was still high and corrupted another row. A deselected cycle did the same.
     - high
     - The latches are transparent only while CLK is low and WWLEN, RWLEN and WE are low at their far ends.
     - march at every corner changes A and D at the hold limit after each rising edge and just after each falling
       edge, and runs a write, a deselected cycle to another row and reads of both rows (deselect_bits_ok).
   * - R3
     - One code of guard did not cover the drift of a weak cell from the trim point (27 C, 0.5 V) to 0 C and
       0.45 V, and "at most code 7" dropped the guard silently.
     - high
     - Code steps of 1.3 to 1.6 times, VDD - VM at least 230 mV at tt and 150 mV at sf_cold, and a die is
       rejected when no code or only code 7 passes.
     - read_margin at every corner with the code chosen at 27 C and 0.5 V; read_margin_mismatch at tt and
       sf_cold; tcltest cases of the trim choice for no passing code and for only code 7.
   * - R4
     - Identical replica stacks with steps of at most 20% could not span the range that a weak cell needs without
       hundreds of dummy cells, which broke the standby, energy and wordline-load budgets.
     - high
     - A few fixed replica stacks and a load switched in geometric steps, RBLR swinging only to VM, RWLR loaded
       like a row, and every replica device counted in the budgets.
     - standby at ff_hot and active at tt on the whole macro with the replica; the replica bench prints the
       sense delay at each code and the ratio between neighbouring codes.
   * - R5
     - A whole-macro march inside every trimmed bench, eight codes at five corners and macro-level faults took
       about four times the CI budget.
     - medium
     - The trim is split into a column search, used by every bench that needs a code, and the confirming march,
       run only by the march bench.
     - the README's bench table gives each bench's run count and measured time; .ci/run prints the wall time.
   * - R6
     - WE and WWL rose together, so the addressed cell first saw the previous word on the write bitlines and the
       driver fought a fully-on cross-coupled PMOS.
     - medium
     - WE leads WWLEN by more than a write-bitline flip, and the cross-coupled PMOS are long and weak.
     - march at sf_cold (figures we_lead_ns and write_ns).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A die that trims to a late code passes at 27 C and 0.5 V, but at ss_cold the sense delay of codes 6 and
       7 overruns the 500 ns cycle, and no row runs a late code there.
     - high
     - The case holds. The replica bench at ss_cold gives 280 ns from RWLR to SAE at code 7, and the kit-cell
       control and decoder take a further 342 ns from CLK to RWL, so the read ends after the next rising edge.
       A project row holds RWLR to SAE at code 7 to 250 ns at ss_cold. Open, together with the ss_cold cycle
       time.
     - late_code_sense (replica bench at ss_cold), listed as pending; march at ss_cold
   * - S2
     - The code is trimmed on one column, but all 256 cells share it. A cell in another column that is two times
       weaker than the searched column reads with almost no margin at 27 C and fails at 0 C and 0.45 V.
     - high
     - The search deck's selected cell is a stand-in for the weakest of 256 cells, and the weak_read bench
       trims a nominal column and reads that stand-in at the chosen code at ss_cold and sf_cold.
     - read_margin_weak (weak_read bench at ss_cold and sf_cold); the trim population in
       runs/trim-population.rst
   * - S3
     - The write margin is a DC sweep with unlimited time. A cell whose access devices are two times weaker
       meets it and still does not flip within the wordline pulse that a 200 ns clock-high phase leaves at
       sf_cold.
     - high
     - Each write_margin sample now also writes its cell in a transient with the 118 ns wordline pulse that a
       200 ns high phase leaves at sf_cold, and a sample that does not flip gives no figure, so the row fails.
       The march runs with a 200 ns high phase. In 100 samples at sf_cold every cell flipped within 8.5 ns, so
       the case did not hold for this cell.
     - write_margin at sf_cold (figure write_ns); march at every corner

Review of the revised plan
--------------------------

The revised plan moved every timing path outside the row decoder and wordline drivers to custom gates near
l = 0.3 um, made both operations self-timed and restated the trim, the CI budget and the logic. It was reviewed
in the same way by a reviewer who had no part in the revision.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The ss_cold write had no room for the fall of WWL. WE was still high at the next rising edge, so the
       latches still held the write and the following read returned the wrong row. Kit latches and predecode
       took 521 ns from the latches opening to a new select.
     - high
     - Custom input latches and predecode, address latches that open once WWLEN and RWLEN are low at their far
       ends, and the kit row path budgeted at 120 ns each way. Built. At ss_cold a write drops WE 352 ns after
       CLK and the next select and data settle by 398 ns, and the march there finished every write. A read that
       follows a read is accepted at ss_cold, since SAE falls 460.8 ns after CLK at code 5, the latest code
       that the trim search accepts, and RBLR is restored for it (notes on sense-enable recovery and on the
       replica bitline restore between reads). Codes 6 and 7 do not complete a cycle there and serve slower
       clocks.
     - periphery bench at every corner (clk_we_low_ns, write_cycle_ns, read_cycle_ns, read_recovery_ns, no row);
       march at ss_cold (pending, runs/march-ss_cold.rst)
   * - R8
     - One code of guard was far less than 1.3 times in sense time, because the steps were judged on RBLR's
       time to trip alone and the detector and SAE driver add a part that no code changes.
     - high
     - The steps are judged on the whole time from RWLR rising to SAE rising, and a stand-in for the weakest
       of 256 cells is read at the chosen code at ss_cold and sf_cold. Codes 0 to 5 complete back-to-back
       reads at 2 MHz at ss_cold, codes 6 and 7 serve slower clocks, and the search rejects a die whose guard
       code would be 6 or 7.
     - replica_step_min and replica_step_max (replica bench at tt and ss_cold, on RWLR to SAE, extracted
       replica); read_margin_weak (weak_read bench at ss_cold and sf_cold); the replica bench at ss_cold fails
       if the codes that fit the cycle differ from those the search accepts; runs/trim-population.rst
   * - R9
     - With no reset the logic_reset row could not pass, since every register and every far-end return starts
       unknown in Icarus.
     - high
     - An active-low asynchronous RSTN pin. It clears the columns' capture, so Q is 0 after reset, clears the
       control's cycle state, holds WE, WWLEN and RWLEN low and turns the precharge on. Every macro bench holds
       it low through the supply ramp and one clock period after.
     - march, access, active, standby and retention drive RSTN; the periphery bench cuts a write with RSTN and
       checks that every enable and the wordline are low before it rises (reset_ok); logic_reset is pending
   * - R10
     - The CI budget did not close: 45 read-margin runs and five marches already exceeded 200 CPU-minutes, and
       retention on a column deck could show only 16 of 256 bits.
     - medium
     - The trim search reads the codes around a nominal die's first passing code in one deck and steps down
       until a code fails, so it reads only that code, its guard and the code below. The macro decks take a
       20 ns largest step, the default chgtol and trapezoidal integration, with the supply source on the
       supply node (note on whole-macro transient stops). Retention and standby start the whole macro from its
       written state by initial conditions, the march runs as two decks side by side (the second from the
       written checkerboard), and .ci/run runs the two configurations at once.
     - .ci/run prints the wall time; the README's bench table gives each bench's runs and CPU time
   * - R11
     - A model compared with a netlist without the control agreed within 15% while understating the macro's
       access by 21 to 27%.
     - medium
     - The model bench includes the control and compares CLK to Q at half supply into 5 fF.
     - model_agreement at every corner (model bench)

Cases found after landing
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - On mismatched dies at ss_cold, minimum-length PMOS after SAE left Q unsettled at the next edge.
     - high
     - Capture PMOS at l = 0.3 um.
     - mismatch_read at ss_cold
   * - L2
     - With a real checkerboard, average supply current was 2.07 uA.
     - medium
     - Replica stacks stop at the detector; narrower data latch clocks.
     - active_current at tt
   * - L3
     - Two trim capacitor bottom plates wider than 10 um stood 0.4 um apart over 12.79 um (rule Mn.f asks 0.6 um).
     - medium
     - Shelves of trim capacitors 0.6 um apart (failure note "Replica trim capacitors too close for wide Metal5").
     - a scan of the drawn GDS by hand on commits 5656f39 and 5e0c4dd, outside the project; the kit's KLayout
       deck in the sign-off's drc does not report this case, so no standing check covers it
