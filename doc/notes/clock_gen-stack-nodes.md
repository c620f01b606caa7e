# clock_gen: stack nodes kicked past the rails at mode changes

## What failed

The stress scan put 1.596 V across xmncalp1 at pd entry at ff_cold, and 1.52 V and 1.51 V across the series NMOS of the select, kick and release NANDs one hold later, when en falls. A scratch deck of clock_gen and switch_core with pd entered and left showed the same at tt: 1.453 V on xmncalp1 and 1.375 V on xmkqn0, xmselbn0 and xmreln0.

## Cause

In each of these gates the inner node of the series stack floats at a rail and is then kicked past it. In the cal_d NOR, cal_en_b holds the output PMOS off, the rail PMOS keeps the inner node at VDD, and pd rising turns the rail device off and couples the node above VDD. In the mode NANDs, the clock tap has already turned the output NMOS off when en falls in hold, so the inner node is left at 0 and the falling en drives it below ground.

Ordering alone does not cure the mode NANDs. With en at the output and the tap at the rail, the same node floats at 0 every cycle while pd or calibration holds en low, because the taps keep running. Slower edges only shrink the kick.

## Fix

Each series stack that takes a mode or select input has a 0.5 um keeper on its inner node, gated by the input of the rail device: a PMOS to vdd in the NANDs, an NMOS to vss in the NORs. The node is then held at a rail whenever the rail device is off. Both pd NORs take pd at the output and cal_en at the rail, so the node next to pd is held while pd toggles. Fourteen keepers were added (nen_0, ncal_0, kq_0, rel_1, sela_0, selb_0, cal_1, cmp_0, xfa_1, xfb_1, dna_1, dnb_1, upa_1, upb_1).

## Result

In the stress bench the devices named above now reach, at tt and at ff_cold: xmncalp1 1.274 and 1.403 V, the select NANDs 1.294 and 1.432 V, the kick NAND 1.238 and 1.357 V, and the release NAND 1.248 and 1.369 V (stress, schematic, signoff sim at tt and ff_cold). At tt they are within the limit. At ff_cold the supply is 1.32 V, and what remains is edge overshoot of the driven nodes, which every gate shows there.

The largest clock_gen pair is now the upper stack node of the up NANDs (xmupan1, 1.313 V at tt and 1.456 V at ff_cold). It floats above VDD while its select input is low and c8 kicks it further. A keeper on that node gated by select was tried in a scratch deck and made it worse (1.53 V at ff_cold on the transfer NAND), because the keeper's own gate edge lifts the node when select rises, so it was removed.
