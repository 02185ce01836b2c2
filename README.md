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

RESULTS_TABLE

## Layout of the project

| path | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block, and the top level |
| benches/ | ngspice decks, one a bench; the block benches end in `_block` |
| tools/ | the transmit and trim command benches and the post steps of the stress, nwell and recovery benches |
| tests/ | pytest tests of those tools; inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

## Tools and commands

The project needs ngspice, the SKY130 PDK (sky130A under `$PDK_ROOT`), Python 3 with numpy and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make typical` | the function bench of the whole macro at the typical corner |
| `make test` | the pytest tests of the tools |
| `make signoff` | `signoff run signoff/badvoltpad.toml`, every bench at every corner |
| `bash .ci/run` | installs what is missing, runs the tests and the sign-off, and prints signoff/pending |

While designing, one bench runs at one corner with, for example, `signoff sim signoff/badvoltpad.toml transmit --corner tt_1v80_25c --samples 0`.
