# sc_cmfb: logic stack nodes kicked above the supply

## What failed

The PMOS series stacks of the NOR gates that derive the track and hold gates of sc_cmfb leave inner nodes floating at VDD, and a later gate edge pushes them above it. The first landing reached 1.478 V on n12 at clk↓ + 0.5 ns, because phi_b and phi_n rise within 20 ps of each other, and 1.408 V on n19 of the ready latch (stress, tt, schematic). The limit is 1.32 V at every terminal pair.

## Attempt 1, first device to turn off at the output

Each stack was ordered so that the input that turns off first sits next to the output, static inputs (rdy_n, rdy) next to the rail, and phi_n was delayed by a 0.5/0.5 µm pull-up. The stress bench gave 1.471 V drain-source on xmp15d of the hold NOR at 2603.7 ns (clk↑) and 1.408 V on xmp19b when rdy rises at pd release (stress, tt, schematic, run build/work/hold-10). With the first device off at the output, the node above it stays at VDD and floats once the next device turns off, so that device's channel charge lands on a node that holds only junction and overlap capacitance (n15c went from 1.20 to 1.47 V within 0.15 ns).

## Attempt 2, first device to turn off at the rail

The order was reversed, so that the inner nodes follow the falling output down before they float: phi_b over phi_n in the track NOR, rdy_n, phi, phi_bn and trk from rail to output in the hold NOR, with 0.5/0.5 µm pull-ups on phi_n and phi_bn to enforce the turn-off order and a 0.5 µm rdy device in the latch. A 2.9 µs cut of the stress deck with only this block changed (tt, scratch deck) removed the kicks in normal operation, but left 1.454 V on n15b at 1204 ns, while pd was still high and rdy_n toggled with trk0, 1.321 V on n19 at the release of pd, and the weak pull-ups were kicked by their own Miller capacitance to −0.235 V and 1.342 V (phi_bn, phi_n).

## Status

Neither order holds every inner node within the supply in every mode, because an input that is static in normal operation toggles while pd is high, and a slow inverter used to order the edges is itself kicked past the rails. The schematic was kept at the first-landing version, and keepers on the stack nodes were added later (sc_cmfb-stack-keepers.md). A cure needs the gate edges sequenced by design in every mode (pd included), for example by gating the rdy latch so that rdy_n is static while pd is high, or gates with no series stack on the switching inputs.
