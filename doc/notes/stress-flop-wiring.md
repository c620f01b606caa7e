# Stress bench: calibration flip-flop wired out of pin order

## What failed

The stress bench makes cal_en with a kit flip-flop, set at clk rising and reset by rst_n, to reach calibration entry at 1.4 us, an abort in track at 2.25 us, re-entry at 2.6 us and exit at 3.4 us. Its instance listed the nets as Q, D, CLK, RESET_B, so the cell was clocked by the request and sampled the clock. The re-entry and the exit never happened, and the scan never saw them. The request, reset and clock pins were also driven straight from ideal sources with 100 ps edges.

## Cause

sg13g2_dfrbpq_1 has the pin order Q CLK D RESET_B VDD VSS, and the instance was written in the order of a behavioural flip-flop.

## Fix

The instance follows the cell's pin order, and the request, rst_n and the flop clock each pass through a sg13g2_buf_1 (drive_logic) first. The same change scales the input sine with the supply and limits the bench's bias current source to the supply (doc/notes/switch_core-input-before-supply.md).
