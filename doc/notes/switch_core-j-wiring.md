# Switch core: the Q tie lost its kick on the extracted core

The first run of switch_ron on the extracted switch core at tt gave 715 Ω on the n switch (signoff sim signoff/switch_core.toml switch_ron --corner tt), while the schematic under the same ideal phases gave 14.1 Ω. The n input starts at 0.85 V. For the first eight tracks after power-up, G of the n switch stayed near 1.32 V while the serving top plate stood at 1.53 V, and Q sat at 0.81 V. The release PMOS (gate Q) was therefore on and pulled G towards M. The p switch, whose input starts at 0.35 V, lagged for one track only.

Q is tied to G in track through the Q tie PMOS, whose gate J is kicked down from K through Cj. Extraction put 8.1 fF of wiring on each J net (2.6 fF to vss and 2.1 fF to G, most of it on the spine between the switch cell and the branch). With the 3 × 3 µm Cj the kick ratio fell from about 0.7 to about 0.5. J then stayed too close to G at a high input, the tie did not turn on, and the state held until the input fell. Removing the wiring capacitors of the J nets from the extracted netlist, or growing Cj to 4.5 × 4.5 µm, each brought the n switch back to 14.7 Ω with a 2.4 Ω spread (hand runs of the signoff deck, tt).

Cj is now 4.5 × 4.5 µm in the schematic and in the layout, which restores a ratio of about 0.7 with the extracted wiring.
