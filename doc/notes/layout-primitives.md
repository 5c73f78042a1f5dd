# Layout primitives

Every drawn block (tia_core, bias, dcoc, sdc_opamp, sdc_res and out_clamp) is a Magic script in layout/ that sources layout/primitives.tcl. The shared file holds only drawing procedures: rectangles, vias, metal2 tracks and metal3 trunks, the placement of a generated MOS, MIM or other generated cell, source, drain and gate contacts, tap rings, MIM plate connections and port labels. Each block's floorplan and wiring stay in its own script.

`make layout` runs every script in layout/ in batch through one pattern rule, each into build/layout/BLOCK.gds with its .mag views in build/layout/BLOCK/ and its log in build/layout/BLOCK.log. `make build/layout/BLOCK.gds` builds one block. A script ends with `layout_main BLOCK`, which runs its `build` procedure, writes the views through `write_layout` and prints `BLOCK layout: DRC clean`, or stops Magic with the error count and every error.

The move of the procedures out of layout/tia_core.tcl left the core unchanged: the .mag written before and after the move differ only in their time stamps.

## Failures met

| failure | cause | fix |
|---|---|---|
| the first dcoc passed the script's check and had 160 LU.3 errors (p diffusion more than 15 um from an n tap) in sign-off's Magic rules | the script checked with Magic's default style drc(fast), which leaves out the latch-up spacing rules | write_layout checks with drc(full), as sign-off does, and dcoc gained three n-tap columns through its mirror array |
| with drc(full) set before writing, sdc_res and the zero resistor of sdc_opamp extracted as res_generic_po and LVS failed | a change of DRC style with the cell loaded drops the high-resistance poly marker (86/20) from the GDS that Magic writes | write_layout writes the GDS and .mag first and switches the style only to check |
