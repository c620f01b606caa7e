# Switch core layout: first LVS of the assembled core

The four leaf cells (sc_caps, sc_branch, sc_qsw, sc_drv) each passed DRC and LVS alone, but the first assembly of the whole core failed LVS with two faults.

The top plate T of every branch was shorted to its kick node K. The metal3 stub that carried T from its spine into the branch pin crossed the branch's own metal3 line for K, which runs down the cell's east edge. The stubs into the branch's east pins are now metal2, which the branch uses only for T and B at that edge.

The branch B tracks were left open. The quadrant wiring was written once and mirrored about the horizontal axis, but the array's four metal4 tracks are not mirror images about that axis (branch A's tracks lie west of branch B's in the channel). The jogs for branch B therefore met no track. Each mirrored quadrant now takes its own two track positions, and the branch B jogs are 4.5 µm (T) and 1.5 µm (B) longer. The extraction gives 53.94 fF on ta_p and 54.30 fF on tb_p (signoff run signoff/switch_core.toml, pex).

After both repairs the core matched with 146 devices and 16 ports, and the kit's DRC deck found no violation.
