* ============================================================================
* bitline_load.sp  extracted bitline wiring of the column slice
* ============================================================================
* Written by scripts/bitline_load.py from the extracted column slice;
* make bitline-load writes it again after a layout change.
.param bitline_wire = 11.13f
