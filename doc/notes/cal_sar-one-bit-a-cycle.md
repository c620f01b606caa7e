# cal_sar: one bit a cycle

The search now decides one bit a cycle. The comparator fires at clk rising on the hold that the trial code set up at the falling edge before, its SR latch keeps the decision, and cal_sar registers it at the next falling edge, where it also steps the next trial code. Before, each bit held its trial code for two cycles and only the second strobe counted. The count has one search state (10) in place of the two cycles of a bit, and last and done follow at 12 and 13. The half-step offset, the swapped and direct passes and their rounded mean are unchanged. cal_done rises at cycle 24 instead of 36.

The wait stays at 10 cycles, synchronizer included. The startup row allows 10 cycles to settle, and the startup bench measured 6 to 8. With one bit a cycle the first decision already falls one cycle earlier than before (the strobe at the end of hold 11), so the wait was not shortened.

Every hold starts from a fresh track, so the trial code of a hold sees the same circuit as before. The held output 98 ns into each hold at ss_cold agrees with the second hold of the same code in the old timing to within 10 µV on the first trial (−7.479 against −7.469 mV) and 2 µV on the others (top runs build/work/top_ss_cold_onebit_v2 and top_ss_cold_base). The comparator has the whole 100 ns of track to resolve before the falling edge.

The top bench keeps the same holds 12 cycles earlier. The record ends at 6.3 µs instead of 8.7 µs, with zero-input holds at 5.5 and 5.7 µs, +0.45 V at 5.9 µs, −0.45 V at 6.1 µs and the power window from 5.5 to 6.3 µs, all after cal_done at 5.2 µs.

## Figures

Every run is `signoff sim signoff/bistane.toml top --corner CORNER --samples 0` on the schematic, in build/work/NAME, one ngspice thread each on a shared machine. The before runs are of commit 4aba99a. CPU minutes are the user time of the whole command, and they vary by about 2 minutes with the load, as the two one-bit runs at tt show.

| Corner | Timing | offset_mv | cal_cycles | hold_err_mv | CPU minutes | Run |
|---|---|---|---|---|---|---|
| tt | two cycles a bit | 0.0252 | 36 | 0.145 | 22.6 | top_tt_base |
| tt | one bit a cycle | 0.0251 | 24 | 0.145 | 16.4 | top_tt_onebit |
| tt | one bit a cycle, full decode | 0.0251 | 24 | 0.145 | 18.6 | top_tt_onebit_v2 |
| ss_hot | one bit a cycle | 0.0352 | 24 | 0.121 | 15.8 | top_ss_hot_onebit |
| ss_hot | one bit a cycle, full decode | 0.0352 | 24 | 0.122 | 17.7 | top_ss_hot_onebit_v2 |
| ss_cold | two cycles a bit | 0.0341 | 36 | 0.121 | 24.6 | top_ss_cold_base |
| ss_cold | one bit a cycle | stopped at 0.273 µs | | | 0.6 | top_ss_cold_onebit |
| ss_cold | one bit a cycle, full decode | 0.0341 | 24 | 0.121 | 20.6 | top_ss_cold_onebit_v2 |
| ff_cold | one bit a cycle, full decode | 0.0020 | 24 | 0.082 | 20.5 | top_ff_cold_onebit_v2 |

"Full decode" is the committed logic, in which decide is count equal to 10 (doc/notes/top-ss_cold-ramp-stall.md). The last CI run of the two-cycle timing gave 0.034 mV at ss_hot and 0.0020 mV at ff_cold. The logic bench (make logic) gives 34 passed and 0 failed, with 0 unknown outputs after reset. The old cal_sar fails 16 of its checks.
