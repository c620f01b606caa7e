# switch_core: release order at the start and end of track

## What failed

The stress scan measured 0.845 V of forward bias between the drain and the n-well of the G-release PMOS (xmrel_p) about 4.6 ns after clk rises at tt, and 0.747 V at ff_cold. At the end of track the same device saw 1.394 V at ff_cold.

## Cause

The release PMOS has its well on G. The old order lifted M to VDD first and let G follow through the release PMOS, so for about a nanosecond the p+ drain on M stood above the well. At the end of track, transfer falling kicked K, P and J up while G floated with Q tied to it, which lifted G about 70 mV above VDD, and M then fell under a G that the release PMOS could not follow.

## Fix

The phases were reordered in clock_gen. Start of track: kick rises (Q up, release PMOS off), transfer rises (G shares Cb's charge and rises to about k·VDD), release falls (M to VDD), then down falls and up rises. End of track: down rises, transfer falls, kick falls (Q down, G returns to M = VDD), then release rises. Release is now the NAND of c5, c6 and en.

Kicking Q up while G is still released puts Q about 0.8 V above G, which forward-biased the Q tie diffusions (0.78 V at tt in a scratch deck with the order alone). The two Q ties now sit in a well WQ held at max(G, Q) by two cross-coupled 0.5 um PMOS. With G held at VDD during the kick down, the Q tie's gate J stayed at about VDD + 0.4 while Q fell to 0.1 (1.39 V gate to drain at tt), so the clamp that returns J to T is now gated by Q instead of G and turns on as Q falls. Transferring before the kick was also simulated: it drains Cb into M for one dead time and left the same J fault.

In the scratch deck at tt the release PMOS and the Q ties no longer appear among the forward-biased junctions, and G reaches 1.958 V in track at vin = 0.85 V against 2.01 V before.
