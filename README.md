# badvoltpad

badvoltpad is a 3.3 V-tolerant bidirectional I/O hard macro for SKY130 built only from 1.8 V thin-oxide devices. It drives the pad from 0 to VDD through a trimmed 40 ohm output into 10 pF and receives signals of up to 3.63 V from a 3.3 V front-end module, so a 1.8 V chip needs no thick-oxide pad cell on such a line.

Every device that can see the pad is protected by stacking. The pull-down is a stacked NMOS pair whose top gate sits at VDD. The pull-up is a stacked PMOS pair whose upper device lives in a dynamic n-well (NW) that is tied to VDD or to the pad at every pad level, and whose gate (TRK) is lifted to the pad by a gate-tracking circuit whenever the pad rises above VDD. The receiver reaches the pad through a long nfet_01v8_lvt blocking device gated at VDD, ahead of a Schmitt trigger whose trips are both set by NMOS devices.

```
 PU_CODE[3:0] PD_CODE[3:0]
      |          |
      v          v
 +--------------------+  PGATE[4:0]  +-----------------------------+
 | bvp_predriver      |------------->| bvp_output_stage            |
 | leg gating,        |  NGATE[4:0]  |  5 stacked PMOS legs        |
 | tapered chains,    |------------->|  5 stacked NMOS legs        |----+--- PAD
 | TX enable          |  TXEN        |  dynamic n-well bias (NW)   |    |
 +--------------------+------------->|  gate tracking (TRK)        |    |
   ^      ^                          |  pad-high detector          |    |
  DOUT    OE                         +-----------------------------+    |
                     +------------------------------+                  |
  DIN <--------------| bvp_receiver                 |<-----------------+
                     | long lvt blocker (gate VDD), |
                     | Schmitt trigger, PMOS keeper |
                     +------------------------------+
```

## Ports

The top subcircuit is `badvoltpad PAD DOUT OE PU_CODE0 PU_CODE1 PU_CODE2 PU_CODE3 PD_CODE0 PD_CODE1 PD_CODE2 PD_CODE3 DIN VDD VSS` in ip/badvoltpad.sp. Bit 0 is the least significant.

| port | direction | function |
|---|---|---|
| PAD | inout | die pad, driven 0 to VDD, received 0 to 3.63 V |
| DOUT | input | data to transmit |
| OE | input | output enable, high to transmit |
| PU_CODE[3:0] | input | pull-up trim code, static while OE is high |
| PD_CODE[3:0] | input | pull-down trim code, static while OE is high |
| DIN | output | received data, follows PAD in both modes |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |

## Results

All figures below come from one run, `signoff run signoff/badvoltpad.toml` on commit 626a765, at the three locked corners (tt 1.8 V 25 C, ss 1.62 V -40 C, ff 1.98 V 85 C) and, where a row asks, at both supply ends and in a 50-sample fixed-seed mismatch run. Every figure is from the schematic netlists (transistors). The output stage is not drawn yet, so no figure is extracted, although the specification asks for extracted delay and leakage. That run had no pending list yet and ended SIGNOFF FAIL on the five rows that now stand in signoff/pending. A run of .ci/run on a fresh clone of commit 30252ad, whose circuits are the same, gave the same figures, took 7.5 minutes on 8 cores and ended SIGNOFF OPEN.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function (bit errors, whole macro) | 0 | 0 | every corner | met |
| transmit delay, pad rising | at most 4 ns | 1.558 ns | ss | met on the schematic |
| transmit delay, pad falling | at most 4 ns | 1.437 ns | ss | met on the schematic |
| supply power, 20 MHz, code 15 | at most 2 mW | 0.837 mW | tt | met |
| gate voltage, pad at 3.63 V | at most 2.05 V | 2.01 V | 1.62 V | met |
| receive leakage, 3.63 V | at most 1000 nA | 77.0 nA | ff, 1.62 V | met on the schematic |
| receive leakage, typical (stretch) | at most 100 nA | 23.1 nA | tt | met |
| trimmed pull-up resistance | 37.2 to 42.8 ohm | 39.41 to 40.21 ohm | ss, tt, ff at 1.8 V, 25 C | met |
| trimmed pull-down resistance | 37.2 to 42.8 ohm | 39.56 to 40.20 ohm | ss, tt, ff at 1.8 V, 25 C | met |
| rising threshold | 0.5 to 1.1 V | 0.697 to 0.884 V | ss, ff | met |
| falling threshold | 0.5 to 1.1 V | 0.607 to 0.629 V | ss, ff | met |
| hysteresis | at least 50 mV | 90.0 mV | ss | met |
| thresholds in mismatch | 0.5 to 1.1 V | 0.692 to 0.703 V rising, 0.602 to 0.612 V falling | ss, 50 samples | met |
| hysteresis in mismatch | at least 50 mV | 87.1 mV | ss, 50 samples | met |
| model agreement | at most 10 % | not measured | | pending, no model yet |

The trim search picks pull-up codes 10, 7 and 4 and pull-down codes 11, 7 and 3 at ss, tt and ff, so one spare code is left at each end. Half an LSB is at most 1.64 % of 40 ohm.

The project adds its own rows for the cases that the design review found.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| TRK peak during transmit edges | at most 0.1 V | 0.053 V | ff | met |
| NW tie resistance | at most 1 Mohm | 6.94 Mohm | tt, receive, pad just above VDD | missed, pending |
| pad less NW (forward bias) | at most 0.3 V | 0.273 V | ss | met |
| receive pad current at every level | at most 1000 nA | 752 nA | ff, pad near 1 V | met |
| gate voltage over the pad sweeps | at most 2.05 V | 2.18 V | ff, transmit, pad at VDD + 0.2 V | missed, pending |
| TRK less PAD after a receive fall | at most 2.05 V | 2.118 V | ff | missed, pending |
| first rising edge after a received high | at most 4 ns | 1.690 ns | ss | met |
| first falling edge after a received high | at most 4 ns | 1.502 ns | ss | met |
| gate voltage through that turnaround | at most 2.05 V | 2.180 V | ff | missed, pending |
| blocker pass level less rising threshold | at least 150 mV | 288.6 mV (279.7 mV in mismatch) | ss | met |

Everything that is not met, and every part that is not built yet, is listed with its reason in signoff/pending.

## Layout of the project

| path | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and the top level |
| layout/ | the Magic Tcl script that draws the output stage |
| benches/ | ngspice decks, one a bench; the block benches end in `_block` |
| tools/ | the transmit and trim command benches and the post steps of the stress, nwell and recovery benches |
| tests/ | pytest tests of those tools; inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

## Tools and commands

The project needs ngspice, Magic, the SKY130 PDK (sky130A under `$PDK_ROOT`), Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make layout` | runs layout/bvp_output_stage.tcl in Magic and writes build/layout/bvp_output_stage.gds |
| `make picture` | redraws doc/bvp_output_stage.png from that GDS with tools/layout_png.py (needs the klayout module) |
| `make typical` | the function bench of the whole macro at the typical corner |
| `make test` | the pytest tests of the tools |
| `make signoff` | `signoff run signoff/badvoltpad.toml`, every bench at every corner |
| `bash .ci/run` | installs what is missing, runs the tests and the sign-off, and prints signoff/pending |

While designing, one bench runs at one corner with, for example, `signoff sim signoff/badvoltpad.toml transmit --corner tt_1v80_25c --samples 0`.
