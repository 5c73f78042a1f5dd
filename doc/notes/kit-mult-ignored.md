# mult does not multiply a kit MOSFET

The first dcoc netlist gave its devices `mult=` to set the unit count, and the block drew about 37 uA in place of about 175 uA. The kit's MOSFET subcircuits pass `mult` only to their mismatch term, and the inner device line carries no `m=mult`, so the current never scales.

Fix: a unit count is written as total width with fingers (for example `w=128 nf=64` for 64 units of W 2). Every block in spice/ follows that rule.

The currents come from the schematic, in a block testbench of dcoc run outside CI at tt.
