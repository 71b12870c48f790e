* REFERENCE CURRENT SENSE
* The reference current is read as the voltage on the core's four source strips
* (node source_k of bias_ref), since the drawn block's devices have no names to
* probe. One more strip of the same size, fed 1 uA, gives this corner's strip
* resistance: iref = v(source_k) / (4 * v(ref_strip) / 1u).
iref_strip 0 ref_strip 1u
xref_strip ref_strip 0 0 sky130_fd_pr__res_high_po w=0.69 l=37
