# DRC rule-edge cases

Each case is its own top cell (`<case>.mag`, sky130A, `magscale 1 2`: 1 unit = 0.005 um).
Check one with `bash flow/drc.sh tests/cases/drc_edges/<case>.mag /tmp/drc_edges/<case>`.
A PASS case must give 0 errors in both decks; a FAIL case must fail both decks and only on the
rule named (`magic`: regex on Magic's DRC reason text; `klayout`: regex on the KLayout
sky130A_mr.drc category). The rules come from both of that deck's drawn-layer sections: the
back end (met1, li1, met2: `-rd beol=true`) and the front end (poly, diffusion, nwell:
`-rd feol=true`).

| case | rule | value (um) | expect | magic | klayout |
|------|------|-----------:|--------|-------|---------|
| m1_space_0p140 | met1 spacing (m1.2, min 0.14) | 0.140 | PASS | - | - |
| m1_space_0p135 | met1 spacing (m1.2, min 0.14) | 0.135 | FAIL | `met1\.2` | `m1\.2` |
| m1_width_0p140 | met1 width (m1.1, min 0.14) | 0.140 | PASS | - | - |
| m1_width_0p135 | met1 width (m1.1, min 0.14) | 0.135 | FAIL | `met1\.1` | `m1\.1` |
| m1_mcon_encl_0p030 | met1 enclosure of mcon (m1.4, min 0.03) | 0.030 | PASS | - | - |
| m1_mcon_encl_0p025 | met1 enclosure of mcon (m1.4, min 0.03) | 0.025 | FAIL | `met1\.4` | `791_m1\.4` |
| li1_space_0p170 | li1 spacing (li.3, min 0.17) | 0.170 | PASS | - | - |
| li1_space_0p165 | li1 spacing (li.3, min 0.17) | 0.165 | FAIL | `li\.3` | `li\.3` |
| m2_space_0p140 | met2 spacing (m2.2, min 0.14) | 0.140 | PASS | - | - |
| m2_space_0p135 | met2 spacing (m2.2, min 0.14) | 0.135 | FAIL | `met2\.2` | `m2\.2` |
| poly_space_0p210 | poly spacing (poly.2, min 0.21) | 0.210 | PASS | - | - |
| poly_space_0p205 | poly spacing (poly.2, min 0.21) | 0.205 | FAIL | `\(poly\.2\)` | `^poly\.2$` |
| poly_width_0p150 | poly width (poly.1a, min 0.15) | 0.150 | PASS | - | - |
| poly_width_0p145 | poly width (poly.1a, min 0.15) | 0.145 | FAIL | `\(poly\.1a\)` | `^poly\.1a$` |
| diff_space_0p270 | diffusion spacing (difftap.3, min 0.27) | 0.270 | PASS | - | - |
| diff_space_0p265 | diffusion spacing (difftap.3, min 0.27) | 0.265 | FAIL | `\(diff/tap\.3\)` | `^difftap\.3$` |
| diff_width_0p150 | diffusion width (difftap.1, min 0.15) | 0.150 | PASS | - | - |
| diff_width_0p145 | diffusion width (difftap.1, min 0.15) | 0.145 | FAIL | `\(diff/tap\.1\)` | `^difftap\.1_a$` |
| nwell_width_0p840 | nwell width (nwell.1, min 0.84) | 0.840 | PASS | - | - |
| nwell_width_0p835 | nwell width (nwell.1, min 0.84) | 0.835 | FAIL | `\(nwell\.1\)` | `^nwell\.1$` |
| nwell_space_1p270 | nwell spacing (nwell.2a, min 1.27) | 1.270 | PASS | - | - |
| nwell_space_1p265 | nwell spacing (nwell.2a, min 1.27) | 1.265 | FAIL | `\(nwell\.2a\)` | `^nwell\.2a$` |

Notes
- Spacing: two 0.50 x 1.00 met1 rectangles.
- Width: one met1 strip 1.00 um long, area >= 0.135 um2 (above m1.6, 0.083 um2). Magic marks the
  width error just outside the strip's edge, outside the cell's box: flow/magic_steps.tcl lists
  the DRC reasons in a box grown by 1 um so that such an error is named, not only counted.
- Enclosure: one 0.17 x 0.17 mcon (viali) on li1. met1 encloses it by 0.030 (or 0.025) on the left,
  0.030 on the right, 0.060 below and 0.270 above. So the one-direction 0.06 rule (met1.5 / m1.5)
  and met1 area hold, and only m1.4 is at stake. In KLayout the category is `791_m1.4`; `m1.4` there
  is a separate check (mcon not covered by met1 at all).
- Second layer: the met1 pair of the spacing case at its rule (0.50 x 1.00, 0.140 apart, clean), and
  1.00 um above it a 0.50 x 1.00 pair of li1 (0.170 or 0.165 apart; li.1 width 0.17 and li.6 area
  0.0561 um2 hold) or of met2 (0.140 or 0.135 apart; m2.1 width and m2.6 area 0.0676 um2 hold).
  Only the second layer's spacing is at stake; the met1 pair keeps the regex honest (it must not be
  met1.2 / m1.2 that fails).
- The nwell enclosure of pdiff (difftap.8, 0.18) is not used. KLayout's sky130A_mr.drc has no
  difftap.8 check (nor poly.8), so the 0.175 case passes KLayout. In Magic even the 0.180 case
  fails nwell.4 (nwell with no metal-connected N+ tap) and LU.3.
- Poly: two 0.50 x 1.00 poly rectangles (spacing), one poly strip 1.00 um long (width).
- Diffusion: two 0.50 x 1.00 N-diffusion rectangles (spacing), one strip 1.00 um long (width);
  Magic writes the nsdm implant around it (0.125 each side, so nsdm width 0.395 >= 0.38 even on
  the 0.145 strip). 1.09 um below sits a 0.41 x 0.41 P+ tap with its contact and li1: without a
  metal-connected P tap within 15 um Magic reports LU.2 on every N-diffusion.
- Nwell: one nwell 0.84 (0.835) x 2.00 um (width), or two 1.00 x 2.00 um nwells 1.27 (1.265) apart
  (spacing), each holding a 0.41 x 0.41 N+ tap with its contact and li1: Magic's nwell.4 wants a
  metal-connected N+ tap in every nwell. The tap is 0.21 um or more inside the well (difftap.10,
  0.18).
- The front-end rules no case draws (implants, licon, npc, the MIM cap's capm, the thick-oxide and
  high-voltage layers) are held in another way: the gate takes KLayout's count only from a report
  that lists every rule category of the deck's front-end, back-end and off-grid sections
  (flow/klayout_report.sh against flow/klayout_rules.md), so a run that skipped a section fails.
  In these cases the implants are written by Magic from the diffusion, not drawn, and every
  vertex is on the 5 nm grid, so the off-grid checks have nothing to find.
