# Q tie PMOS above VDD during the release

## What failed

With the Q tie PMOS (G to Q) gated by the branch's K node, the stress scan at ff_cold put 1.57 V across its gate and drain, and 1.46 V at tt, at the moment the bottom plate falls (step e1, down rising). Gating the same device from the branch's transfer gate P instead lowered this to 1.43 V at tt and 1.50 V at ff_cold, now during the release (step e2).

## Cause

While a branch serves, K equals the bottom plate and Q equals G, so the gate-drain voltage of the tie equals the voltage on Cb, exactly VDD. When the bottom plate is pulled down, K follows it at once, while G lags T through the transfer PMOS and Q lags G, by 0.1 to 0.25 V together. Gated from P, the tie keeps some margin while serving, but the idle branch's P comes down only to about VDD + |Vtp| when G falls, and Q has already been kicked to about 0.1 V by then.

## Fix

Each tie now has its own gate J, kicked from K through a 3 x 3 um cap_cmim (ratio about 0.7) and clamped to T by a 0.5 um PMOS gated by G. J sits about 0.3·VDD above the bottom plate while the branch serves and at VDD once G is released. In the scan the tie no longer appears, and the largest switch_core pair outside the supply ramp-down is 1.39 V at ff_cold (release PMOS and M inverter, a separate 70 mV kick of G listed in doc/bootstrap.rst).
