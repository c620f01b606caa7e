# Idle transfer gate trailed G and drained the boost

## What failed

The first cut (kick capacitor Ck 12 x 12 um, transfer PMOS 8 um, gate selectors 0.5 um) was run in a scratch deck at tt with 0.85 V on inp. After branch A lifted G to 1.80 V, the transfer gate P_B of the idle branch was still at 1.27 V 3 ns later and reached G only after about 90 ns. The idle transfer PMOS conducted G into T_B, which its recharge PMOS holds at VDD. G sagged by 20 mV during track, and the effective k was 0.6 instead of about 0.9. Worse, G and T_A came back about 0.2 V below VDD when the bottom plate fell, so the later kicks took Q to -0.33 V and R_A to -0.28 V. That put 1.5 V across the gate and drain of the Q tie PMOS.

## Cause

Ck (about 220 fF) loads P of the idle branch, where the kick driver holds K at VDD, and a 0.5 um selector with Vsg = k·vin cannot charge it while G rises.

## Fix

Ck was reduced to 5.5 x 5.5 um, the transfer PMOS to 4 um (so its gate needs less kick), and the gate selectors were widened to 1 um. In the same scratch run, P_B now follows G during the lift, G holds 1.969 V over the whole track (k = 0.905 on both sides), T returns within 12 mV of VDD, and Q ends the release at +0.03 V.
