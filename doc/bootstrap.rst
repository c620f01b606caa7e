Bootstrapped input switches
===========================

Each input (inp, inn) reaches its sampling capacitor top plate (xp, xn) through one
NMOS switch whose gate G is lifted to about k·(VDD + vin) in track. Two boost branches, A and B,
serve alternate samples, so each boost capacitor Cb is recharged over a whole clock
period while the other branch serves. The pump follows the overstress-free charge pump
of the thesis on low-power analog techniques (Jun Pan, Waseda University, 2008,
Chapter 5). Its level shifter (Section 5.2.1, Fig. 5.3), pump stage (Fig. 5.4),
six-phase clock (Fig. 5.5), node table (Table 5.1) and intertwined branches
(Section 5.3.1, Fig. 5.6) are adapted here. Every node that rises above VDD touches only
gates, MIM plates and PMOS diffusions whose n-well is never below them.

The cells are xschem/switch_core.sch (both switches and their last clock drivers) and
xschem/clock_gen.sch (the phases). The two switches are identical. Net names below are
those of the p side (``g_p``, ``ta_p``, ...), and the n side uses the suffix ``_n``.

Circuit
-------

At the start of track Q is kicked up first, which turns the release PMOS off while M is
still at 0. The serving branch then connects the top plate T of its Cb (charged to VDD) to
G, so G rises to k·VDD + (1 − k)·rel, where k = Cb/(Cb + Cpar) and rel is the released
level of G. Only then does M rise to VDD, so M never stands above G, the well of the
release PMOS, by more than (1 − k)·(VDD − rel). Lifting the bottom plate B to vin then gives
G = k·(VDD + vin) + (1 − k)·rel. The gate drive of the sampling switch,
k·VDD − (1 − k)·(vin − rel), never exceeds VDD. On the schematic k was about 0.95, so k·VDD
was 1.25 V at 1.32 V, above the 1.2 V allowed for it. The extracted wiring on T and G lowers k
to about 0.91: G then peaks at 2.052 V at ff_cold with 0.85 V at the input (switch_ron,
extracted core), so k·VDD is about 1.20 V at 1.32 V, at the allowance with no margin. A smaller
Cb would add margin at the cost of on-resistance and has not been simulated.

Nodes of branch A (B is identical):

==========  ============  ========================================================
Node        Net           Role
==========  ============  ========================================================
B_A         ``ba``        bottom plate of Cb, 0 or vin
T_A         ``ta``        top plate of Cb, VDD, or G while the branch serves
P_A         ``pa``        gate of the transfer PMOS (T_A to G)
W_A         ``wa``        n-well of the transfer, selector, recharge and J clamp PMOS
R_A         ``ra``        gate of the recharge PMOS (VDD to T_A)
K_A         ``ka``        kick drive of P_A, VDD or B_A
KR_A        ``kra``       kick drive of R_A (select_a buffered)
J_A         ``ja``        gate of branch A's Q tie PMOS, kicked from K_A
==========  ============  ========================================================

Nodes shared by the two branches of one switch:

==========  ============  ========================================================
Node        Net           Role
==========  ============  ========================================================
G           ``g``         gate of the sampling NMOS
Q           ``q``         gate of the release PMOS (G to M)
M           ``m``         middle node of the release, VDD or 0
WQ          ``wq``        n-well of the Q tie PMOS, max(G, Q)
KQ          ``kq``        kick drive of Q (kick buffered)
==========  ============  ========================================================

Devices of branch A:

* Transfer PMOS (T_A to G, 4 µm), gate P_A, well W_A. P_A is kicked through Ck
  (5.5 × 5.5 µm) from K_A. The K driver holds K_A at VDD while the branch is idle and
  ties it to B_A through a transmission gate while the branch serves, so P_A rides on
  the bottom plate.
* Gate selector, two cross-coupled PMOS (T_A to P_A gated by G, 0.3 µm by 2 µm long,
  and G to P_A gated by T_A, 1 µm), which hold P_A at max(T_A, G) while the branch is
  idle. They are off while it serves, because T_A equals G then. The device gated by G
  is long and weak because at the start of track it fights the kick on P_A with the
  full released Vsg (T_A − G, up to 1.2 V), and the kick must win.
* Well selector, the same pair with output W_A (0.5 µm), and a tie PMOS (T_A to W_A, gate
  P_A) that holds W_A at T_A while the branch serves.
* Recharge PMOS (VDD to T_A, 2 µm), gate R_A, well W_A. A tie PMOS (T_A to R_A, gate K_A,
  well T_A) holds R_A at T_A while the branch serves. In the hold after its turn, once
  T_A is back near VDD and the transfer is off, R_A is kicked down through Cr
  (3.5 × 3.5 µm) and sits near 0.2 V, so the recharge runs over the whole next period.
  R_A is kicked back up in the hold before the branch's next turn, while T_A is static.
* W capacitor, a PMOS (0.6 µm by 2 µm long) with its gate on VDD and its source, drain and
  well on W_A. On the supply ramp both selectors are off and W_A would float near 0, so the
  recharge PMOS's VDD diffusion would be forward-biased into it. The device is in
  accumulation there and keeps W_A within 0.35 V of VDD at ss_cold.
* Bottom-plate driver: an NMOS pull-down (3 µm) and a private transmission gate to vin
  (6 µm NMOS, 12 µm PMOS) sized for 0.85 V at ss_cold.
* Cb, four cap_cmim units of 20 × 20 µm in parallel (about 2.4 pF).

Shared devices of one switch:

* Sampling NMOS, 60 µm in 12 fingers, L = 0.13 µm.
* Release PMOS (G to M, 2 µm) in a well tied to G. M is the output of an inverter
  driven by release, so it is at VDD while G is boosted and at 0 in hold. M rises only
  after G has been lifted by the transfer, and falls only after G has returned to VDD.
* Q tie PMOS, one per branch (G to Q, 2 µm). Its gate J is kicked from the branch's K
  through Cj (4.5 × 4.5 µm, ratio about 0.7 with the 8 fF of extracted wiring on J) and is clamped to T by a PMOS gated by G
  (0.3 µm by 2 µm long, weak for the same reason as the gate selector) whenever G is
  below T. The clamp's well is W, because on the supply ramp K lifts J while T is still
  held at 0 by the empty Cb. J therefore sits at VDD while the branch is idle and about
  0.3·VDD above the bottom plate while it serves. The ties hold Q at G while either
  branch serves. When the transfer turns off, J is kicked above VDD and stays
  there until G is released, so the tie's gate-drain voltage peaks when Q is kicked down.
* Q tie well selector, two cross-coupled PMOS (0.5 µm) that hold the n-well WQ of both ties
  at max(G, Q). Q is kicked about 0.8 V above the released G at the start of track, and a
  tie well on G would forward-bias the Q diffusions then.
* Cq (5 × 5 µm) kicks Q up by about VDD at the start of track and down at the end, from
  VDD to about 0.1 V. G then follows M to 0 until it is about one PMOS threshold above Q,
  and falls slowly lower (0.3 to 0.5 V in hold).

Node table
----------

Columns are the operating cases of one switch. Track n is served by branch A and track
n+1 by branch B. While calibrating or powered down, the switch stays released in every
phase. V is VDD, vin is 0.35 to 0.85 V, and "rel" is the released level of G, 0.3 to
0.5 V. "Then" marks the order of the steps of the phase table. The serving values are
those of the tt run with vin = 0.85 V (p side) and 0.35 V (n side).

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
     - k·V, then k·(V + vin)
     - k·V, then V, then rel
     - k·V, then k·(V + vin)
     - k·V, then V, then rel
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
     - about V, then G
     - G, then about 0.1
     - about V, then G
     - G, then about 0.1
     - about 0.1
     - about 0.1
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
     - k·V, then G
     - V
     - V
     - V
     - V
     - V
     - 0 to V
     - follows VDD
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
     - B_A + 0.2
     - max(T_A, G)
     - max(T_A, G)
     - V
     - V
     - V
     - 0 to V
     - max(T_A, G)
   * - W_A
     - T_A
     - max(T_A, G)
     - max(T_A, G)
     - V
     - V
     - V
     - 0 to V
     - max(T_A, G)
   * - R_A
     - T_A
     - T_A, then about 0.2
     - about 0.2
     - about 0.2, then V
     - about 0.2
     - about 0.2
     - 0
     - about 0.2
   * - J_A
     - 0.3·V + 0.7·B_A
     - about V + 0.2, then T_A
     - up to T_A + 0.25
     - V
     - V
     - V
     - 0 to V
     - follows VDD
   * - WQ
     - G
     - max(G, Q)
     - G
     - max(G, Q)
     - max(G, Q)
     - max(G, Q)
     - 0 to V
     - max(G, Q)
   * - KR_A
     - V
     - V, then 0
     - 0
     - 0, then V
     - 0
     - 0
     - 0
     - 0
   * - B_B to KR_B
     - as A in track n+1
     - as A in hold n+1
     - as A in track n
     - as A in hold n
     - as A
     - as A
     - as A
     - as A

The B_A driver has its pull-down on in every column except while A serves, when the
transmission gate to vin is on between steps f2 and e1.

Device voltages
---------------

The largest magnitude of gate-source, gate-drain, drain-source, source-bulk and
drain-bulk voltage of each device, from the node table and checked in a scan of every
device over power-up, normal cycles with vin = 0.85 V, calibration entry and exit, pd
and supply ramp-down. The n-well to substrate diode of a boosted well reaches
k·(V + vin), is no device terminal pair, and is not listed.

==============================  ===================================  ==================
Device                          Largest pair                         Column
==============================  ===================================  ==================
sampling NMOS                   gs = k·V − (1 − k)·(vin − rel)       serving track
transfer PMOS                   sg = T − P, about V − 0.2            serving track
gate and well selectors         ds = T − P                           serving track
recharge PMOS                   ds, db = k·vin                       other branch serves
R tie PMOS (gate K)             gs = T − B = voltage on Cb           serving track
release PMOS                    ds = V (M falls), sg = V − Q         release
Q tie PMOS (gate J)             gd = J − Q, about V + 0.3            kick down
Q tie well selector             ds = Q − G, about 0.8                kick up
J clamp PMOS (gate G)           ds = T − J                           serving track
release inverter, drivers       V                                    every column
bottom-plate and K drivers      V                                    every column
==============================  ===================================  ==================

The scan still found these pairs above VDD or forward-biased junctions in the switch
(stress bench, schematic switch core, before the layout):

* When the transfer turns off, J is kicked above VDD and stays there until G is
  released, so the Q tie sees 1.276 V gate to drain at tt and 1.434 V at ff_cold when Q
  is kicked down.
* The K drivers and the K-side devices of the serving branch reach 1.267 V at tt and
  1.406 V at ff_cold (drain to bulk) a few nanoseconds after the start of track.

These are open faults, listed with their runs in doc/notes/stress-attempts.md. Every
track after a mode change is now boosted at ff_cold, because the devices gated by G are
weak enough for the kick to win (doc/notes/switch_core-boost-race.md).

On the supply ramp with Cb empty, the J clamps were forward-biased into their T well, by
0.530 V at ss_cold in the clean-clone CI run of commit 6a579a1 and by 0.449 V once select was
cleared while pd is high (below), and the recharge PMOS's VDD diffusion stood 0.432 V above its
floating W well. With the clamps in the W well and the W capacitor, the switch core's largest
forward bias at ss_cold is 0.342 V (stress bench, signoff sim, schematic netlists with the
extracted core, doc/notes/switch_core-power-up-recharge.md).

Phase table
-----------

clock_gen derives every phase from clk through one tapped delay line of equal RC stages
(rppd 0.5 × 4.8 µm into a 13 × 13 µm cap_cmim, then two inverters). c0 is clk buffered
and ck is k stages later. A phase that must rise at tap a and fall at tap b is the AND of
the two taps, or their OR, NAND or NOR as the order demands, so each step follows its
predecessor by one stage. One stage is the dead time, 0.5 to 2 ns at every corner.

================  ======  ===============================================  ==============
Event             Tap     Step                                             Output
================  ======  ===============================================  ==============
f0                c1      trim DAC step ends                               dacs ↓
f0                c2      flip switches open (at least 1.5 ns after clk↑)  flip ↓
f1                c3      bottom-plate, output-short and calibration       bp ↑, ors ↑,
                          switches close                                   cal ↑
f1                c4      Q kicked up, release PMOS off                    kick ↑
f1                c5      serving branch transfer on, G to about k·VDD     transfer ↑
f1                c6      M to VDD                                         release ↓
f2                c7      serving branch pull-down off                     down ↓
f2                c8      serving branch bottom plate to vin               up ↑
e0                c0      bottom-plate switches open (sampling instant)    bp ↓
e1                c1      bottom plate to vin off, output short and        up ↓, ors ↓,
                          calibration short open                           cal ↓
e1                c2      serving branch pull-down on, G to about k·VDD    down ↑
e1                c3      serving branch transfer off                      transfer ↓
e2                c4      Q kicked down, G returns to M = VDD              kick ↓
e2                c5      M to 0, G released                               release ↑
e2                c6      flip switches close                              flip ↑
e2                c7      trim DAC steps, branch select and modes latched  dacs ↑
================  ======  ===============================================  ==============

cmp is clk ANDed with the latched calibration mode, so it rises and falls with clk.

Branch toggle and mode changes
------------------------------

A divide-by-two flip-flop, clocked when c7 falls, selects the branch of the next track.
The same edge latches en = not (pd or cal_en) and the calibration mode
(cal_en and not pd). select_a is the AND of the toggle and en and drives KR_A directly,
so R_A is kicked up in the hold before each turn of branch A and kicked down in the hold
after it. Transfer, down and up are gated by select, kick by en, and release is held high
while en is low. Because select, en and the calibration mode change while the clock taps
are low, and the taps keep running while en is low, each series stack that takes a mode
input has a 0.5 µm keeper on its inner node, gated by the input of the device at the
rail. The inner node is then held at a rail whenever that device is off, and a gate edge
cannot kick it past the rail. The two NOR gates that decode pd and cal_en take pd at the
output and the slower cal_en at the rail for the same reason. pd and cal_en therefore act only at a hold boundary after a completed
release, and f1, f2 and e1 always belong to the same decision. While calibrating or
powered down, G stays released, both Cb stay charged to VDD, and cal and cmp follow the
latched mode.

While pd is high, select_a and select_b are also pulled low, each through a 1 µm NMOS and a
33 kΩ rppd resistor. Their driving gates are undefined below about 0.6 V of supply, so without
the pull both recharge PMOS could stay off while K and J already follow vdd. With it, the recharge
of both Cb starts as soon as pd is defined during the supply ramp. The pull draws at most 40 µA,
and only while pd is high.

The mode flip-flops carry a small capacitor to vdd on their slave node so that they
power up with en and the calibration mode low. pd must be high while vdd ramps up, and
high over one falling edge of clk before vdd is removed.

Ports
-----

clock_gen: ``vdd vss clk pd cal_en bp bp_b flip flip_b ors ors_b cal cal_b dacs cmp
release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b``.

switch_core: ``vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b
up_a up_b select_a select_b``.

=============  =======  ============================================================
Phase          Active   Use in switch_core
=============  =======  ============================================================
release        high     M to 0
kick           high     Q kicked up, falling edge kicks Q down
transfer_x     high     K_x to B_x, transfer PMOS of branch x on
down_x         high     B_x pull-down on
up_x           high     transmission gate from vin to B_x on
select_x       high     R_x kicked up, falling edge kicks it down (recharge on)
=============  =======  ============================================================

Results
-------

The switch_ron bench drives switch_core alone from ideal phases, one 1 ns stage apart in the order
of the phase table, with 200 Ω sources into ideal 2.03 pF loads that stand in for the sampling
capacitors. It reads the on-resistance of each switch from a 100 µA probe late in each track while
the inputs ramp from 0.35 to 0.85 V. The figures below come from the extracted core in the
sign-off run of signoff/switch_core.toml at commit 1bdd67e, where the rows ron (at most 60 Ω) and
ron_spread (at most 5 Ω) are the plan's budget for this block.

===============  =======  =======  =======  =======  =======
Figure           Limit    tt       ss_hot   ss_cold  ff_cold
===============  =======  =======  =======  =======  =======
ron_max_ohm      ≤ 60     14.68    21.80    19.92    11.11
ron_delta_ohm    ≤ 5      2.38     4.33     4.71     1.46
g_max_v                   1.950    1.844    1.854    2.052
===============  =======  =======  =======  =======  =======

The clock_gen bench (schematic, signoff sim signoff/bistane.toml clock_gen) loads clock_gen with
switch_core and with the gate loads of th_core.

===============  =======  =======  =======  =======  =======
Figure           Limit    tt       ss_hot   ss_cold  ff_cold
===============  =======  =======  =======  =======  =======
dead_min_ns      ≥ 0.5    0.81              1.27     0.59
dead_max_ns      ≤ 2      1.10              1.85     0.76
flip_delay_ns    ≥ 1.5    2.47              4.22     1.66
===============  =======  =======  =======  =======  =======

The ss_hot column of clock_gen was not rerun after the release order changed.
flip_delay_ns is the time from clk rising to flip falling. Its limit applies at ss_cold.
The clock and pump supply current at tt was 20 µA (0.025 mW) in a scratch run without the
th_core gate loads.

Layout
------

layout/switch_core.tcl draws the core in Magic from the kit's device procedures, and ``make
layout`` writes build/layout/switch_core.gds. Each device sits in a cell of its own, and the
wiring is written out rectangle by rectangle. Four cells are drawn and placed as mirror images.

=========  ====================================================  ===============
Cell       Content                                               Size (µm)
=========  ====================================================  ===============
sc_caps    eight 20 × 20 µm Cb units of one switch, their        52.4 × 96
           metal4 channel
sc_branch  one boost branch (15 MOS, Cr, Ck, Cj)                 14.0 × 27.3
sc_qsw     sampling NMOS, release PMOS and inverter, Q tie, Cq   13.0 × 38.4
sc_drv     five last clock drivers                               29.5 × 10.5
=========  ====================================================  ===============

The p switch lies west of the vertical axis and the n switch east of it, as mirror images, so
input, output and clock wiring are equal on both sides. Branch A lies below the horizontal axis
and branch B above it, again as mirror images, and G runs from the switch cell to both branches
on one spine that is centred on that axis. The 16 boost-capacitor units form a 4 × 4 array in the
middle, p units west and n units east. Within each side the A and B units alternate in a
checkerboard, so both branches of one switch share one centroid and a gradient across the array
gives them the same Cb. The p and n pairs are mirror images about the array's vertical axis. A
difference between A and B gives a spur at fs/2 − fin, while one between p and n only shifts k of
one switch, so the array keeps the sides apart to keep the wiring short. Each side's units
connect through four metal4 tracks in a channel between its two columns. The branch B tracks lie
nearer the axis, so their jogs are 4.5 µm (T) and 1.5 µm (B) longer than branch A's, and the
extraction gives 53.7 fF on ta_p and 54.1 fF on tb_p.

The driver row for the A phases and release lies along the south edge, and its mirror image for
the B phases and kick along the north edge. Each output runs on a metal3 bus across the core to
both switches. The taps sit within 13 µm of the axis, so the two sides' bus lengths differ by
at most 26 µm of metal3. Every floating well (W, T, G and WQ of each branch or switch) is an n-well
of its own with its own tap, spaced from its neighbours as the kit's rules require, and p-taps in
every cell with NMOS devices tie the substrate to vss. Ports are labelled on metal in the top cell.

signoff/switch_core.toml checks the core alone: the kit's DRC deck, LVS against the schematic,
extraction (capacitance only, 1027 fF of wiring) and the two on-resistance rows at the four
corners of the lock. Its planted fault (tests/faults/boosted_well_merged.patch) draws each T well
as one rectangle with the drivers' vdd well, and LVS catches it. Every bench of
signoff/bistane.toml simulates the extracted core. Extraction put 8 fF of wiring on each J, which
cut the kick ratio of the Q tie to about 0.5 and kept the n switch released for eight tracks after
power-up with 0.85 V at its input (doc/notes/switch_core-j-wiring.md), so Cj was grown to 4.5 µm.

.. image:: switch_core_layout.png
