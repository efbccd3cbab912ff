* sndr_known_answer -- the SNDR procedure (flow/sndr.inc) and its cross-check (flow/sndr_movsum.inc)
* fed synthetic streams whose SNR, SNDR and amplitude are known analytically; tests/run_tests.sh
* holds each measured figure within 0.01 dB of its expected one (the
* computations agree to 1e-4 dB, and 0.01 dB lets a band off by one bin show).
* The stream at K*fs (K = 8, n = 1024 periods at fs, plus the period before the record), sample m:
*   s[m] = A sin(2 pi b m / (K n))                              the tone: b = 19, A = 0.5 (-6.02 dBFS
*                                                                against the stream's full scale 1)
*        + sum over odd j in 1..63 but b, 3b of a cos(2 pi j m / (K n) + pi j^2 / 64)
*                                                                white noise in band: a = 2e-4
*        + sum over even j in 2..64 but 2b of ao cos(2 pi (n - j) m / (K n) + pi j^2 / 32)
*                                                                noise just below fs: ao = 0.1
*        + a64 cos(2 pi 64 m / (K n)) + a64 cos(2 pi 65 m / (K n)) + dc
*                                                                the band's last bin and the first
*                                                                beyond it, and DC (out of band):
*                                                                a64 = 5e-4, dc = 0.01
*        (+ A3 sin(2 pi 3b m / (K n)), A3 = A * 10^(-45/20), in the case h3)
*        (+ A3 sin(2 pi 2 m / (K n)) and no noise on bin 2, in the case lo)
* White noise as a flat multitone with fixed quadratic phases: a random record's power in a few
* dozen bins scatters by about 0.5 dB, more than the 0.3 dB held here. The noise below fs is what
* resampling at fs folds into the band (onto the even bins, so it adds to the in-band noise in
* power): the sinc^2 filter's double zero at fs leaves about as much of it as there is noise in
* band, a single path sum thirty times more, so the case fails on a wrong filter. Bin 64 counts as
* noise and bin 65 and DC do not: each moves a figure by far more than the tolerance if the band
* is off by one bin at either end.
* Expected figures from the filters' gains alone (no FFT): the sinc^2 path sum resampled at fs
* passes bin j of K*fs with H(j) = (sin(pi j / n) / (K sin(pi j / (K n))))^2 (relative to DC) onto
* bin j mod n (folded); the moving K-sum, not resampled, passes bin j with G(j) = sqrt(H(j)) and
* leaves the noise below fs out of band:
*   sinc^2: SNR = 10 log10(A^2 H(b)^2 / (sum a^2 H(j)^2 + sum ao^2 H(n - j)^2 + a64^2 H(64)^2)),
*           SNDR the same with A3^2 H(3b)^2 added to the noise (case h3), SNR unchanged;
*   moving sum: SNR = 10 log10(A^2 G(b)^2 / (sum a^2 G(j)^2 + a64^2 G(64)^2)), SNDR likewise with
*   A3^2 G(3b)^2;
*   amplitude: 20 log10(A) dBFS;
*   SFDR (the tone over the largest other band bin, case h3, where that bin is the harmonic: 16 dB
*   above the folded noise's largest bin): sinc^2 10 log10(A^2 H(b)^2 / (A3^2 H(3b)^2)), moving sum
*   10 log10(A^2 G(b)^2 / (A3^2 G(3b)^2)); case lo, where the largest other band bin is bin 2 (the
*   second the procedure visits; in h3 the largest is bin 57 of 64, near the last): the same with
*   bin 2 for 3b. The two cases hold the largest spur first and last, so the procedure's largest
*   spur is tested on unequal bins in both orders (lo prints its SFDR lines alone).
* Prints "KNOWN <case> <figure> expected <x> measured <y>" lines.
.control
setplot const
set sd_accept_analog
set ms_accept_analog
let kk = 8
let nn = 1024
let bb = 19
let aa = 0.5
let an = 2e-4
let ao = 0.1
let a3 = aa * 10^(-45 / 20)
let a64 = 5e-4
let dc = 0.01
* ---- expected figures
let pn_h = 0
let pn_g = 0
let j = 1
while j le 64
  let g = sin(pi * j / nn) / (kk * sin(pi * j / (kk * nn)))
  let go = sin(pi * (nn - j) / nn) / (kk * sin(pi * (nn - j) / (kk * nn)))
  if (j - 2 * floor(j / 2) eq 1) and (j ne bb) and (j ne 3 * bb)
    let pn_h = pn_h + an^2 * g^4
    let pn_g = pn_g + an^2 * g^2
  end
  if (j - 2 * floor(j / 2) eq 0) and (j ne 2 * bb) and (j ne 64)
    let pn_h = pn_h + ao^2 * go^4
  end
  if j eq 64
    let pn_h = pn_h + a64^2 * g^4
    let pn_g = pn_g + a64^2 * g^2
  end
  let j = j + 1
end
let gb = sin(pi * bb / nn) / (kk * sin(pi * bb / (kk * nn)))
let g3 = sin(pi * 3 * bb / nn) / (kk * sin(pi * 3 * bb / (kk * nn)))
let x_snr = 10 * log10(aa^2 * gb^4 / pn_h)
let x_sndr = 10 * log10(aa^2 * gb^4 / (pn_h + a3^2 * g3^4))
let x_ms_snr = 10 * log10(aa^2 * gb^2 / pn_g)
let x_ms_sndr = 10 * log10(aa^2 * gb^2 / (pn_g + a3^2 * g3^2))
let x_dbfs = 20 * log10(aa)
let x_sfdr = 10 * log10(aa^2 * gb^4 / (a3^2 * g3^4))
let x_ms_sfdr = 10 * log10(aa^2 * gb^2 / (a3^2 * g3^2))
let g2 = sin(pi * 2 / nn) / (kk * sin(pi * 2 / (kk * nn)))
let x_lo_sfdr = 10 * log10(aa^2 * gb^4 / (a3^2 * g2^4))
let x_lo_ms_sfdr = 10 * log10(aa^2 * gb^2 / (a3^2 * g2^2))
* ---- three cases: white (tone + noise), h3 (+ a 3rd harmonic) and lo (+ a spur on bin 2)
let ic = 0
while ic lt 3
  setplot const
  let sd_k = kk
  let sd_n = nn
  let sd_bin = bb
  let ms_k = kk
  let ms_n = nn
  let ms_bin = bb
  let h3 = 0
  let sp = 0
  if ic eq 0
    set sd_tag = "white"
  end
  if ic eq 1
    set sd_tag = "h3"
    let h3 = 1
  end
  if ic eq 2
    set sd_tag = "lo"
    let sp = 2
  end
  * the stream at K*fs, K * (n + 1) samples from the period before the record
  setplot new
  set splot = $curplot
  let m = vector(kk * (nn + 1))
  let sc = m * 1.25n
  setscale sc
  settype time sc
  let s = aa * sin(2 * pi * bb * m / (kk * nn)) + h3 * a3 * sin(2 * pi * 3 * bb * m / (kk * nn))
  if sp gt 0
    let s = s + a3 * sin(2 * pi * sp * m / (kk * nn))
  end
  let j = 1
  while j le 64
    if (j - 2 * floor(j / 2) eq 1) and (j ne bb) and (j ne 3 * bb) and (j ne sp)
      let s = s + an * cos(2 * pi * j * m / (kk * nn) + pi * j * j / 64)
    end
    if (j - 2 * floor(j / 2) eq 0) and (j ne 2 * bb) and (j ne 64) and (j ne sp)
      let s = s + ao * cos(2 * pi * (nn - j) * m / (kk * nn) + pi * j * j / 32)
    end
    let j = j + 1
  end
  let s = s + a64 * cos(2 * pi * 64 * m / (kk * nn)) + a64 * cos(2 * pi * 65 * m / (kk * nn)) + dc
  let ms_s = (s + 1) / 2
  * per path for the procedure: y_k[n] = (s[K n + k] + 1) / 2, n = 0 .. 1024
  setplot new
  set kplot = $curplot
  let nv = vector(nn + 1)
  let sc = nv * 10n
  setscale sc
  settype time sc
  let k = 0
  while k lt kk
    set ki = "$&k"
    let sd_y{$ki} = (nv * 0 + 1) / 2
    let i = 0
    let sk = {$splot}.s
    while i le nn
      let sd_y{$ki}[i] = (sk[kk * i + k] + 1) / 2
      let i = i + 1
    end
    let k = k + 1
  end
.include sndr.inc
  setplot const
  let m_snr = sd_snr
  let m_sndr = sd_sndr
  let m_dbfs = sd_dbfs
  let m_ok = sd_ok
  let m_sfdr = sd_sfdr
  destroy {$kplot}
  setplot {$splot}
  set ms_tag = "$sd_tag"
.include sndr_movsum.inc
  setplot const
  destroy {$splot}
  if (m_ok eq 1) and (ms_ok eq 1) and (ic eq 2)
    echo "KNOWN $sd_tag sinc2_sfdr expected $&x_lo_sfdr measured $&m_sfdr"
    echo "KNOWN $sd_tag movsum_sfdr expected $&x_lo_ms_sfdr measured $&ms_sfdr"
  end
  if (m_ok eq 1) and (ms_ok eq 1) and (ic lt 2)
    echo "KNOWN $sd_tag sinc2_snr expected $&x_snr measured $&m_snr"
    echo "KNOWN $sd_tag movsum_snr expected $&x_ms_snr measured $&ms_snr"
    if ic eq 0
      echo "KNOWN $sd_tag sinc2_sndr expected $&x_snr measured $&m_sndr"
      echo "KNOWN $sd_tag movsum_sndr expected $&x_ms_snr measured $&ms_sndr"
    else
      echo "KNOWN $sd_tag sinc2_sndr expected $&x_sndr measured $&m_sndr"
      echo "KNOWN $sd_tag movsum_sndr expected $&x_ms_sndr measured $&ms_sndr"
      echo "KNOWN $sd_tag sinc2_sfdr expected $&x_sfdr measured $&m_sfdr"
      echo "KNOWN $sd_tag movsum_sfdr expected $&x_ms_sfdr measured $&ms_sfdr"
    end
    echo "KNOWN $sd_tag dbfs expected $&x_dbfs measured $&m_dbfs"
  end
  if (m_ok ne 1) or (ms_ok ne 1)
    echo "KNOWN $sd_tag: a computation gave no figure ($&m_ok $&ms_ok)"
  end
  let ic = ic + 1
end
.endc
.end
