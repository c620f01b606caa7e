# cal_sar: kit cells without supplies in the Yosys SPICE netlist

## What failed

The first synthesis script wrote a netlist that could not be simulated. The top level came out bare, without a .SUBCKT line, every kit cell lacked its VDD and VSS pins, and two aliased nets were joined by 0 V sources. The path $STDCELL in the script was not found, because Yosys does not expand environment variables in a .ys file.

## Cause

write_spice takes the pin order of a cell from a module of the same name, and it omits the .SUBCKT wrapper for the module marked top. The kit's Verilog models do not parse in Yosys, and stub modules read without -noblackbox are turned into black boxes, which add -global_input skips, so no supply port was added to them. Nets that were aliases of named wires were written as jumpers.

## Fix

The script reads empty stub modules with -noblackbox, in the pin order of the kit's SPICE subcircuits with vdd and vss last, adds the supplies to every module with add -global_input, and marks the stubs as black boxes only afterwards. hierarchy -check stops the run if abc picks a cell that has no stub. Internal names are hidden and the nets split before opt_clean -purge, which removes the jumpers, and the top mark is removed before write_spice. The kit path is written out in the script.
