# switch_core: the release PMOS's well forward-biased every cycle

The stress scan measured 0.845 V of forward bias between the drain and the n-well of the G-release PMOS (xmrel_p) about 4.6 ns after clk↑ at tt (stress, schematic, signoff sim, project row stress_forward, limit 0.4 V). This is second-review case S2.

The release PMOS has its well tied to G. At the start of track the middle node M is lifted to VDD while G is still near its released level, so the p+ drain on M sits above the well. Every cycle this injects current into the substrate and risks latch-up. MOS models do not include the parasitic PNP, so only the junction voltage shows it.

Not mended yet. M must rise only after G has reached k·VDD, before f2 (doc/bootstrap.rst), which means one more ordered step in clock_gen's track sequence.
