Bootstrapped input switches
===========================

Each input (inp, inn) reaches its sampling capacitor top plate (xp, xn) through one
NMOS switch whose gate G is lifted to vin + k·VDD in track. Two boost branches,
A and B, serve alternate samples, so each boost capacitor Cb is recharged over a whole
clock period while the other branch serves. The pump follows the overstress-free charge
pump of the thesis on low-power analog techniques (Jun Pan, Waseda University, 2008,
Chapter 5), whose level shifter (Section 5.2.1, Fig. 5.3), pump stage (Fig. 5.4),
six-phase clock (Fig. 5.5), node table (Table 5.1) and intertwined branches
(Section 5.3.1, Fig. 5.6) it adapts. Every node that rises above VDD touches only
gates, MIM plates and PMOS diffusions whose n-well is never below them.

The switch cells are xschem/switch_core.sch (both switches and their last clock
drivers) and xschem/clock_gen.sch (the phases). The two switches are identical.
Names below are those of the p side (``g_p``, ``ta_p``, ...), and the n side uses the
suffix ``_n``.

Circuit
-------

Each branch (A shown, B is identical) contains the following.

================  ==========  ================================================
Node              Net         Role
================  ==========  ================================================
B_A               ``ba``      bottom plate of Cb, 0 or vin
T_A               ``ta``      top plate of Cb, VDD or vin + k·VDD
P_A               ``pa``      gate of the transfer PMOS (T_A to G)
W_A               ``wa``      n-well of every PMOS of the branch
R_A               ``ra``      gate of the recharge PMOS (VDD to T_A)
K_A               ``ka``      drive of the P_A kick capacitor, VDD or B_A
KR_A              ``select_a``  drive of the R_A kick capacitor
================  ==========  ================================================

Shared by the two branches of one switch:

================  ==========  ================================================
Node              Net         Role
================  ==========  ================================================
G                 ``g``       gate of the sampling NMOS
Q                 ``q``       gate of the release PMOS (G to M)
M                 ``m``       middle node of the release, VDD or 0
KQ                ``kick``    drive of the Q kick capacitor
================  ==========  ================================================

The devices of branch A are:

* Transfer PMOS (T_A to G), gate P_A, well W_A. P_A is kicked through Ck from K_A.
  K_A is held at VDD while the branch is idle and is tied to B_A by a transmission gate
  while it serves, so P_A rides on the bottom plate and the transfer PMOS sees the
  voltage on Cb less the kick loss.
* Gate selector, two cross-coupled PMOS (T_A to P_A gated by G, G to P_A gated by T_A),
  which hold P_A at max(T_A, G) while the branch is idle. They are off while the branch
  serves, because T_A equals G then.
* Well selector, the same pair with output W_A, and a tie PMOS (T_A to W_A, gate P_A) that
  holds W_A at T_A while the branch serves.
* Recharge PMOS (VDD to T_A), gate R_A, well W_A. R_A is tied to T_A through a PMOS gated by
  K_A while the branch serves. Once T_A is back at VDD and the transfer is off, R_A is
  kicked down by KR_A through Cr, which leaves it near (1 − αR)·VDD with αR the kick
  ratio. The kick back up takes place in the hold that precedes the branch's next
  turn, while T_A is static at VDD.
* Bottom-plate driver: an NMOS pull-down to vss and a private transmission gate to vin,
  sized for 0.85 V at ss_cold.

The release of G uses a PMOS from G to M in a well tied to G, and M is driven by an
inverter. M is held at VDD while G is boosted. Q is tied to G while either branch serves,
by one PMOS per branch gated by that branch's K node, and is kicked down through Cq once
M is at 0. Because Q starts exactly at G = VDD, the kick leaves Q at (1 − αQ)·VDD and
never below 0. G falls to about |Vtp| above Q.

At the start of track the release PMOS also precharges G to VDD from M before the
transfer PMOS connects T_A, so no charge is shared between Cb and the parasitics of G.
Lifting B_A to vin then gives G = VDD + k·vin with k = Cb/(Cb + Cpar). The gate
overdrive of the sampling switch is VDD − (1 − k)·vin, so it never exceeds VDD, and the
k limits (k·VDD ≤ 1.2 V at 1.32 V and ≥ 0.85 V at 1.08 V) hold for any k between 0.74
and 1.

Node table
----------

Columns are the operating cases of one switch. Track n is served by branch A, track
n+1 by branch B. In calibration and power-down the switch stays released in every
phase. Values are nominal, with V = VDD, vin between 0.35 and 0.85 V, α ≈ 0.85 (Ck),
αR ≈ 0.85 (Cr) and αQ ≈ 0.9 (Cq). "rel" is the released level of G, about 0.3 to 0.5 V.

.. list-table::
   :header-rows: 1

   * - Node
     - A serves, track n
     - hold n
     - B serves, track n+1
     - hold n+1
     - calibration track
     - pd
     - power-up, Cb empty
     - ramp-down after pd
   * - vin
     - 0.35 to 0.85
     - input
     - input
     - input
     - input
     - input
     - input
     - input
   * - G
     - V, then V + k·vin
     - V, then rel
     - V, then V + k·vin
     - V, then rel
     - rel
     - rel
     - 0 to rel
     - rel, then 0
   * - M
     - V
     - 0
     - V
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Q
     - G
     - V, then (1 − αQ)·V
     - G
     - V, then (1 − αQ)·V
     - (1 − αQ)·V
     - (1 − αQ)·V
     - 0
     - 0
   * - KQ
     - V
     - 0
     - V
     - 0
     - 0
     - 0
     - 0
     - 0
   * - B_A
     - 0, then vin
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - T_A
     - V, then V + k·vin
     - V
     - V
     - V
     - V
     - V
     - 0 to V
     - follows VDD down to about 0.5
   * - K_A
     - B_A
     - V
     - V
     - V
     - V
     - V
     - 0 to V
     - follows VDD
   * - P_A
     - (1 − α)·V + α·B_A
     - V
     - max(T_A, G)
     - V
     - V
     - V
     - 0 to V
     - max(T_A, G)
   * - W_A
     - T_A
     - V
     - max(T_A, G)
     - V
     - V
     - V
     - 0 to V
     - max(T_A, G)
   * - R_A
     - T_A
     - V, then (1 − αR)·V
     - (1 − αR)·V
     - (1 − αR)·V, then V
     - (1 − αR)·V
     - (1 − αR)·V
     - 0
     - (1 − αR)·V, then 0
   * - KR_A
     - V
     - V, then 0
     - 0
     - 0, then V
     - 0
     - 0
     - 0
     - 0
   * - B_B, T_B, K_B, P_B, W_B, R_B, KR_B
     - as A in track n+1
     - as A in hold n+1
     - as A in track n
     - as A in hold n
     - as A
     - as A
     - as A
     - as A

"Then" marks the order of the steps of the phase table. The B_A driver has its
pull-down on in every column except while A serves, when the transmission gate to vin
is on between the steps f2 and e1.

Device voltages
---------------

The largest magnitude of gate-source, gate-drain, drain-source, source-bulk and
drain-bulk voltage of each device over all columns, with the column where it occurs.
x is the top plate of the sampling capacitor. The n-well to substrate diode of a boosted
well reaches V + k·vin, is no device terminal pair, and is not listed.

==============================  ===================================  ==================
Device                          Largest pair                         Column
==============================  ===================================  ==================
sampling NMOS (vin to x, G)     gs = V − (1 − k)·vin                 serving track
transfer PMOS, serving          sg = T_A − P_A ≈ (k + α − 1)·V       serving track
                                + (k − α)·vin
transfer PMOS, idle             gs, ds, sb = k·vin                   other branch serves
transfer PMOS, released         ds = V − rel                         hold
gate selector pair              ds = T_A − P_A (as transfer)         serving track
well selector pair, well tie    gd = k·vin, ds = k·vin               other branch serves
recharge PMOS                   ds, db = k·vin; gs = α_R·V           serving track,
                                                                     recharge
recharge gate tie               gd = V − (1 − αR)·V                  idle
release PMOS (G to M)           ds = k·vin; sg = V − (1 − αQ)·V      serving track,
                                                                     release
Q tie PMOS (G to Q, gate K)     gd = V − (1 − αQ)·V; ds = V          release
release inverter, drivers       V                                    every column
bottom-plate driver, K driver   V                                    every column
Cb, Ck, Cr, Cq                  plates only (MIM)                    every column
==============================  ===================================  ==================

Two junctions are forward biased by a small amount at one step each and are harmless:
the recharge PMOS source (VDD) against W_A while G is precharged and W_A follows, and the
M diffusion of the release PMOS against its well while G rises from rel to V.

Phase table
-----------

clock_gen derives every phase from clk through one tapped delay line of equal RC
stages (c0 is clk buffered, ck is k stages later). A phase that must rise at tap a and
fall at tap b is the AND of the two taps, or their OR, NAND or NOR as the order
demands, so each step follows its predecessor by one stage. One stage is the dead time
(0.5 to 2 ns at every corner).

================  ======  ================================================  ==========
Event             Tap     Step                                              Output
================  ======  ================================================  ==========
f0                c1      trim DAC step ends                                dacs ↓
f0                c2      flip switches open (at least 1.5 ns after clk↑)   flip ↓
f1                c3      bottom-plate switches close, output short          bp ↑, ors ↑,
                          closes, calibration short closes                  cal ↑
f1                c4      M to VDD, G precharged to VDD                     release ↓
f1                c5      Q kicked up to G                                  kick ↑
f1                c6      serving branch transfer on                         transfer ↑
f2                c7      serving branch pull-down off                       down ↓
f2                c8      serving branch bottom plate to vin                 up ↑
e0                c0      bottom-plate switches open (sampling instant)      bp ↓
e1                c1      bottom plate to vin off, output short and          up ↓, ors ↓,
                          calibration short open                            cal ↓
e1                c2      serving branch pull-down on, G to VDD              down ↑
e1                c3      serving branch transfer off                        transfer ↓
e2                c4      M to 0                                            release ↑
e2                c5      Q kicked down, G released                          kick ↓
e2                c6      flip switches close                               flip ↑
e2                c7      trim DAC steps, branch select and modes latched    dacs ↑
================  ======  ================================================  ==========

cmp is clk gated by the latched calibration mode, so it rises and falls with clk.

Branch toggle and mode changes
------------------------------

A divide-by-two flip-flop, clocked at tap c7 after clk falls, selects the branch of the
next track. The same edge latches en = not(pd or cal_en) and cal = cal_en and not pd.
select_a is the AND of the toggle and en, and it drives KR_A directly, so R_A is kicked up
in the hold before each turn of branch A and kicked down in the hold after it. Every
branch step (transfer, down, up) and the kick are gated by select or en, and release is
forced high while en is low. pd and cal_en therefore take effect only at a hold boundary,
after a release has completed, and f1, f2 and e1 always belong to the same decision.
While calibrating or powered down, G stays released, both Cb stay charged to VDD and cal
and cmp follow the latched mode. pd must be high over one falling edge of clk before vdd
is removed.

Ports
-----

clock_gen: ``vdd vss clk pd cal_en bp bp_b flip flip_b ors ors_b cal cal_b dacs cmp
release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b``.

switch_core: ``vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b
up_a up_b select_a select_b``.

=============  =========  ==========================================================
Phase          Active     Use
=============  =========  ==========================================================
release        high       M to 0 through the switch core inverter
kick           high       Q kicked up, low kicks Q down
transfer_x     high       K_x to B_x, transfer PMOS of branch x on
down_x         high       B_x pull-down on
up_x           high       transmission gate B_x to vin on
select_x       high       R_x kicked up, low kicks R_x down (recharge on)
=============  =========  ==========================================================
