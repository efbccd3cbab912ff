* tb_ref_vint_xc -- cross-check of tb_ref_vint: the same deck and record, the swing read at the
* comparators' sampling instants and half a slice after them (the largest |v(vint)| of those
* samples) instead of over the whole waveform.
.control
set ref_xc
.endc
.include tb_ref_vint.spice
