Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that was taken.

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
- At fast and hot the trigger's switch device leaked 0.7 uA with the pad
  high at L = 0.35 um, and minimum-length output devices leaked 52 nA with
  the pad low. The switch is now 0.7 um long and the output inverter
  0.25 um long.

Benches
-------

- ngspice's ``linearize`` makes a new plot, and vectors made in the
  transient plot are not visible from it. The function bench linearizes
  first and measures on the new plot.
- ngspice writes a blank line after every point of an ASCII raw file. The
  raw reader skips blank lines inside the values.
- In transmit the nwell sweep first drove the pad through 50 ohm, so the
  pad settled at a level set by the driver and the two probe sweeps did not
  line up. The DC sweeps now hold the pad stiffly, and only the receive
  fall goes through 50 ohm.
