# switch_core: release order at the start and end of track

## What failed

The stress scan measured 0.845 V of forward bias between the drain and the n-well of the G-release PMOS (xmrel_p) about 4.6 ns after clk rises at tt, and 0.747 V at ff_cold. At the end of track the same device saw 1.394 V at ff_cold.

## Cause

The release PMOS has its well on G. The old order lifted M to VDD first and let G follow through the release PMOS, so for about a nanosecond the p+ drain on M stood above the well. At the end of track, transfer falling kicked K, P and J up while G floated with Q tied to it, which lifted G about 70 mV above VDD, and M then fell under a G that the release PMOS could not follow.

## Fix

The phases were reordered in clock_gen. Start of track: kick rises (Q up, release PMOS off), transfer rises (G shares Cb's charge and rises to about k·VDD), release falls (M to VDD), then down falls and up rises. End of track: down rises, transfer falls, kick falls (Q down, G returns to M = VDD), then release rises. Release is now the NAND of c5, c6 and en.

Kicking Q up while G is still released puts Q about 0.8 V above G, which forward-biased the Q tie diffusions (0.78 V at tt in a scratch deck of clock_gen and switch_core with the new order alone). The two Q ties now sit in a well WQ held at max(G, Q) by two cross-coupled 0.5 um PMOS.

With G held at VDD during the kick down, the gate J of the serving branch's Q tie stays about 0.4 V above VDD while Q falls to 0.1 V. Two cures were simulated and rejected. Gating the J clamp by Q instead of G removed the fault at tt, but at ff_cold Q lags G by about 0.5 V while the bottom plate rises, the clamp turned on, J rose to T and the switch was no longer released (stress at ff_cold, 1.634 V gate to drain on xmrel_n and 0.963 V forward on xmjca_n). A PMOS from J to vdd gated by the branch's transfer drive put J − 0 across its own gate and drain (1.41 V at tt, 1.58 V at ff_cold in the scratch deck). Transferring before the kick drains Cb into M for one dead time and left the same J fault. The clamp stays gated by G, and the tie's gate-drain peak at the kick down remains, listed in doc/notes/stress-attempts.md.

In the switch_ron bench at tt the largest G fell from 2.01 V to 1.975 V, Ron rose from 13.5 to 14.2 ohm and its spread from 1.97 to 2.11 ohm (schematic, signoff sim). In the stress bench the release PMOS's largest forward bias fell to 0.29 V at tt and 0.20 V at ss_hot and ss_cold, and its largest pair at ff_cold from 1.394 V to 1.324 V. At ff_cold it still saw 0.89 V in the first track after a mode change, where the transfer failed to lift G, until the devices gated by G were made weak (switch_core-boost-race.md).