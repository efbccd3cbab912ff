* tb_ref_budget_offset_xc -- cross-check of tb_ref_budget_offset: the same deck (the same modulator,
* input and records, so the same bits), each record's figures computed the second way:
* ref_measure.inc with ref_xc set reads the K*fs stream on a slice grid and takes a moving K-sum
* and a K*1024-point spectrum (flow/sndr_movsum.inc) instead of sinc^2 resampled at fs
* (flow/sndr.inc).
.control
set ref_xc
.endc
.include tb_ref_budget_offset.spice
