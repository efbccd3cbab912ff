* tb_ref_early_xc -- cross-check of tb_ref_early: the same deck (the same modulator, input and
* records, so the same bits), each record's SNR computed the second way: ref_measure.inc with
* ref_xc set reads the K*fs stream on a slice grid and takes a moving K-sum and a K*1024-point
* spectrum (flow/sndr_movsum.inc) instead of sinc^2 resampled at fs (flow/sndr.inc). Early and
* nominal come from the records themselves, not from the bench's case labels (cea): each
* record's assignment is the phase of path 0's comparator clock, its first rising 50 % point in
* the saved data modulo Ts (ref_cases.inc, rc_phase: about 0 T1 early, 1 T1 nominal), which also
* sets the read's times; early less nominal is taken by that, and a record whose phase is neither
* (or a pair without one early and one nominal case) gives no figure.
.control
set ref_xc
.endc
.include tb_ref_early.spice
