Design review
=============

The plan was read by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it on paper
and ran no simulation. Each fault they could show is listed below with the
fix that was taken and the bench that covers it. A second reading of the
plan added case R2.1. No requirement was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At 1.62 V, slow, -40 C a minimum-length lvt blocker passes about
       0.7 V, below the rising trip, and a PMOS-set falling trip cannot
       hold both ends of the corner range.
     - serious
     - Blocker L of 1 um or more, both trips set by NMOS devices, the
       threshold budget kept in volts per corner.
     - receiver bench at every corner and in the 50-sample run, project
       rows rxi_margin and rxi_margin_mismatch
   * - DR2
     - A resistive driver above VDD in transmit leaves the pad in a band
       below the lifter's trip, with about 2.4 V on the upper PMOS.
     - serious
     - Only the stiff 3.63 V case is protected. A pad driven above VDD
       while OE is high is outside the operating conditions.
     - nwell bench prints the band's figures without a limit
   * - DR3
     - TRK is stranded near 2.7 V after the pad falls in receive.
     - serious
     - PMOS from TRK to VDD gated by PAD, in series with a PMOS enabled
       only in receive.
     - nwell bench, project row trk_after_fall at every corner
   * - DR4
     - A flag taken through a blocking NMOS cannot tell the pad at VDD from
       the pad at 3.63 V, and a flag taken from TRK latches.
     - serious
     - Dedicated lvt detector into a load enabled only in transmit, with
       no feedback from TRK.
     - function bench contention episode, stress bench from both TRK
       start states
   * - DR5
     - A ratioed TRK pull-down either lets edge coupling lift TRK or loses
       to the lifter in contention.
     - serious
     - Strong TRK pull-down, released in contention by the detector.
     - transmit bench trk_peak_v (project row trk_peak), stress row at
       both supply ends
   * - DR6
     - The upper PMOS conducts in receive just below the lifter's trip.
     - serious
     - Lifter and PAD-to-NW device are pfet_01v8_lvt.
     - nwell bench, project row nwell_pad_current
   * - DR7
     - The delay budget treated the driver as a resistor.
     - serious
     - Transmit runs each corner at its own trimmed codes, prints the
       code-0 delay and splits pre-driver and output parts.
     - transmit bench
   * - DR8
     - The stress row could be read with the pad below vpad_max.
     - serious
     - The die pad is forced from a stiff source and the post step fails
       unless PAD equals vpad_max.
     - stress bench, tests/test_stress.py
   * - DR9
     - Extracted rows had no stated extracted run.
     - minor
     - The drawn output stage gets its layout key in the models
       configuration and its own analog configuration.
     - not built yet, listed in signoff/pending
   * - DR10
     - The pull-up trim range was off centre.
     - minor
     - Each side's unit sized on its own, one spare code at each end.
     - trim bench
   * - DR11
     - The top pull-down NMOS runs beyond its model range in receive.
     - minor
     - The stress bench prints the worst drain-source voltage.
     - stress bench vds_max_v
   * - R2.1
     - After a received 3.3 V high, OE rises with DOUT low. TRK and the
       detector node are left near VDD + \|Vtp,lvt\| and a weak detector
       load takes about 30 ns to clear them, so the first edge is late and
       the upper PMOS sees about 2.3 V.
     - serious
     - The detector load is sized to tens of uA, so the flag and TRK
       clear well inside an enable time of 10 ns from OE to the first DOUT
       edge, which the datasheet will state.
     - recovery bench, project rows first_rise_after_receive,
       first_fall_after_receive and recovery_gate_stress
