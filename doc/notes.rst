Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that was taken. The figures come from ``signoff sim`` runs of
the block benches (output_stage_block, predriver_block, receiver_block) and
of the macro benches (nwell, recovery, function) at the corner named in the
entry, made while the first cut was built on the way to commit 626a765.
Those runs are not kept, and the figures were not rerun after the fixes
except where an entry gives the figure after the fix.

Output stage
------------

- The upper pull-up PMOS leaked 11 to 22 nA/um from a 3.63 V pad at fast
  and 85 C when drawn at L = 0.15 um, through drain-induced barrier
  lowering. It is drawn at L = 0.18 um, which cuts the leak to under
  0.1 nA/um.
- Off lvt devices with about 2 V across them leaked 421 nA/um at
  L = 0.35 um at fast and 85 C. Every lvt device that can face a low pad
  is now 1 um long.
- The kit's nfet model returns NaN at L = 20 um with Vds of 0 at slow and
  -40 C, so the operating point failed. Long NMOS devices stop at 16 um.
- The first band-sense mirror was 1:2 instead of about 1:35 and drew
  495 nA from a 3.63 V pad. The mirror was resized.
- TRK rose 0.24 to 0.28 V on transmit edges with a 24 um pull-down,
  because the upper pull-up gates couple about 0.4 pF of channel into TRK.
  A 100 um pull-down (about 20 ohm) holds it under 0.1 V.
- NW sat 0.35 V above VDD during transmit edges, driven by impact
  ionization current from the upper PMOS. The TRK-gated device from VDD to
  NW is now 40 um wide.
- The detector tripped as high as VDD + 1.07 V at slow and -40 C with a
  1/0.5 lvt device. A 2/0.35 device trips between VDD + 0.33 V and
  VDD + 0.74 V over the corners.
- At fast and 85 C, TRK had no tie with the pad just below VDD. The
  PAD-gated return device and the VDD-to-NW device are now lvt.
- The detector load's TXEN-gated device was 2 um long, and when TXEN rose
  its gate charge lifted the small node above it to 5.2 V at fast and
  85 C, 3.2 V across the device above. The long device now sits on top,
  gated at VDD, and the TXEN-gated one is 0.5 um long.

Pre-driver
----------

- Break before make was lost in the one-unit legs. Clamping widths at the
  0.42 um minimum undid the PMOS to NMOS skew there, so NGATE1 turned on
  110 ps before the base leg and the gap fell to 62 ps. When one device of
  a stage hits the minimum, the other is now scaled up to keep the ratio,
  and the small legs were trimmed to switch within about 30 ps of the
  base leg.
- The pull-down path slowed to 0.98 ns at ss, 1.62 V, -40 C once 2 fF of
  wire was added to each internal node, because the NOR's PMOS stack was
  weak. Its ratio to the NMOS was raised from 0.33 to 0.5, which gives
  0.67 ns with the gaps still positive.

Receiver
--------

- A first trigger with a series PMOS input gave a falling trip of 0.46 V
  at slow and cold, because the PMOS gated by RXI is subthreshold there.
  The trigger is now a ratioed stage whose trips are both the gate voltage
  of a long lvt NMOS at the load current.
- The kit's pfet_01v8_hvt misbehaves at W = 0.42 um with L between 0.25
  and 0.5 um at ss. At L = 0.42 um it gives a gate-independent 11 uA and
  stops the transient with "timestep too small", and at L = 0.5 um it is
  about 3.5 times too strong. The hysteresis load was moved to
  W = 0.55 um, L = 0.6 um. Short hvt PMOS at minimum width are avoided.
- The falling trip moved 6 mV between ramps of 0.1 V/us and 10 mV/us,
  because regeneration at that trip is slow. The benches ramp at 25 mV/us,
  where a ramp four times slower moves the trips by about 2 mV.
- The first keeper, 0.42/4 um, let 2.7 uA at typical and 4.1 uA at fast
  and 85 C flow out of a pad that sits between the falling trip and the
  blocker's pass level. Three 8 um devices in series keep that current
  under 760 nA. Their two inner nodes carry an estimated 3 fF of wire,
  because without any capacitance ngspice drove them to -17 V when the
  trigger switched.
- At fast and hot the trigger's switch device leaked 0.7 uA with the pad
  high at L = 0.35 um, and minimum-length output devices leaked 52 nA with
  the pad low. The switch is now 0.7 um long and the output inverter
  0.25 um long.

Output stage layout
-------------------

These failures were met while layout/bvp_output_stage.tcl was written.
They are layout failures, so no corner applies. Each was shown by
``signoff extract signoff/bvp_output_stage.toml bvp_output_stage`` or by
``signoff run signoff/bvp_output_stage.toml --only drc,lvs``, and each
entry gives what that run reported before the fix. Both pass after them.

- The kit's ring procedures (``sky130::subconn_guard_draw`` and
  ``sky130::nwell_draw``) measure the cursor box in internal units. Called
  with the units set to microns, they refused every ring ("Substrate guard
  ring width must be at least 0.6um") and drew no n-well, so each PMOS
  body came out as its own net and LVS found 61 nets against 38. The
  script now switches to internal units around each call.
- A dummy finger with only its source and drain shorted stays in the LVS
  netlist, because a device is dropped only when its gate, source and
  drain share one net. LVS counted 25 nfet_01v8 against 21 and 24
  pfet_01v8 against 20. Each dummy gate is now tied by a short metal-1
  bridge to the mid node on both sides of it.
- The TXEN track of the pull-down channel was extended to the left edge
  like the port's own track in the pull-up channel, and it ran through
  the slot of NGATE4, so LVS reported NGATE4 and TXEN shorted. Only the
  pull-up channel's TXEN track reaches the port edge now.
- Ring edges that meet at a corner or a shared edge left metal-1 notches
  narrower than 0.14 um. DRC reported 42 m1.2 errors in KLayout and 79
  met1.2 errors in Magic, all at ring corners. Each ring edge's metal 1
  now runs over the full corner.
- With the poly contact on one edge only (``topc 0``), the generator
  centres the cell on its outline rather than on the diffusion, so the
  strips sit off the placement point by 0.155 um for an nfet_01v8. Every
  device is drawn with contacts on both edges, which keeps the diffusion
  centred, and only the edge facing the channel is wired.
- With the stage extracted, the receive fall leaves TRK further above
  the pad. The nwell bench at tt_1v80_25c gives trk_over_pad_v = 2.102 V
  on the extracted stage against 1.941 V on the schematic, which no longer
  carries wire loads. TRK has 72 fF of extracted wiring against the 30 fF
  estimate, mostly to nw (17 fF, the contact bars of the trk-gated row),
  to trk_pull (17 fF, the strip bars of the TRK pull-down) and to PAD
  (10 fF). The row trk_after_fall already stood in signoff/pending, and no
  layout change was made for it.

Benches
-------

- ngspice's ``linearize`` makes a new plot, and vectors made in the
  transient plot are not visible from it. The function bench linearizes
  first and measures on the new plot.
- ngspice writes a blank line after every point of an ASCII raw file. The
  raw reader skips blank lines inside the values.
- The nwell bench first swept the pad with a DC analysis. At the
  detector's trip the sweep failed to converge and wrote points with the
  pad near 0 V while its source stood at 2.34 V. The sweep is now a slow
  transient ramp (20 mV/us up and down), and the post step fails on any
  point where the pad is off its source.
- Trapezoidal integration with 0.2 us steps rang on the floating mid
  nodes of the pull-up legs in that ramp, which read as 3.35 V across a
  gate. The nwell and recovery benches use Gear integration.
- In transmit the nwell sweep first drove the pad through 50 ohm, so the
  pad settled at a level set by the driver and the two probe sweeps did not
  line up. The DC sweeps now hold the pad stiffly, and only the receive
  fall goes through 50 ohm.
