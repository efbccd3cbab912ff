* sndr.inc -- the one SNDR procedure of umkd1s: every modulator bench includes it, inside its
* .control block (`.include sndr.inc`, which ngspice expands in place; flow/sim.sh copies this file
* into each run folder), once for each record it measures.
*
* Input: in the plot const, sd_k (number of paths K), sd_n (record length at fs, 1024) and
* sd_bin (the tone's bin: coherent, sd_bin whole cycles in sd_n periods, a prime); in the
* current plot, sd_y0 .. sd_y<K-1>: each path's held decision (logic 0 / 1) once per period, read
* after every path of that period has decided, sd_n + 1 values (the first is the period before
* the record: the sinc^2 filter reaches one period back); the variable sd_tag names the record.
* Output: the line "SNDR <tag> bin <b>: SNR <x> dB, SNDR <y> dB, amplitude <a> dBFS, samples <n>"
* and, in the plot const, sd_ok (1 when the figures are valid), sd_snr, sd_sndr, sd_dbfs and
* sd_sfdr (the tone over the largest band bin but the tone, harmonics included: a spur's figure,
* e.g. the reference ripple's, which the line above does not print). A
* record that is short or holds a value that is not a clean logic level (an aborted run, a read
* in mid-transition), or whose tone bin is not the largest of the band (a wrong bin), prints
* "SNDR <tag>: no figure: <why>" and leaves sd_ok = 0: no figure at all.
* Only the known-answer test (tests/cases/sndr_known_answer.spice) sets the variable
* sd_accept_analog, to feed a synthetic analog stream (y = (s + 1)/2) through the same procedure:
* it skips the logic-level check, nothing else.
*
* Processing (the project's SNDR convention):
*   - the K path bits, in path order, are the bit stream at K*fs (b = 2*y - 1, +/-1);
*   - the path sum (1 - z^-K)/(1 - z^-1) is applied twice (sinc^2) and the result resampled at fs,
*     keeping the sample at each period's last path: with the weights 1 2 .. K .. 2 1 over the
*     last 2K-1 stream samples, out[n] = sum_k ((K - k) * b_k[n] + k * b_k[n-1]);
*     why twice: the bare path sum resampled at fs differences the quantisation error only at fs
*     (about 40 dB); its square has a double zero at every multiple of fs, so the resampling
*     folds almost none of the shaped noise into the band;
*   - an sd_n-point FFT with a rectangular window (ngspice `fft`, specwindow none): the coherent
*     tone falls in one bin, and the rectangle adds no noise bandwidth;
*   - band: bins 1 .. sd_n/16 (6.25 MHz at fs = 100 MHz: 64 bins of 1024), DC excluded;
*   - SNR = tone / (band bins without the tone and without harmonics 2..5);
*     SNDR = tone / (every band bin but the tone); SFDR (sd_sfdr) = tone / (the largest of them);
*   - amplitude: the tone's magnitude against full scale, K^2 (every bit +1) times the sinc^2
*     gain at the tone, (sin(pi b/n) / (K sin(pi b/(K n))))^2, in dBFS.
* Every scalar lives in the plot const; only the FFT has a plot of its own (destroyed after).
set sd_src = $curplot
setplot const
let sd_ok = 0
let sd_snr = 0
let sd_sndr = 0
let sd_dbfs = 0
let sd_sfdr = 0
* ---- validity: every path's record complete and at clean logic levels
let sd_bad = 0
set sd_why = "none"
if sd_k lt 2
  let sd_bad = 1
  set sd_why = "K = $&sd_k paths"
end
let sd_i = 0
while sd_i lt sd_k
  set sd_ki = "$&sd_i"
  * a sentinel first: a failed let keeps the old vector, so a missing path would pass as the last one
  let sd_yi = vector(1) * 0.5
  let sd_yi = {$sd_src}.sd_y{$sd_ki}
  let sd_len = length(sd_yi)
  if sd_len ne (sd_n + 1)
    let sd_bad = 1
    set sd_why = "path $sd_ki has $&sd_len samples, not $&sd_n + 1 (an aborted or short run)"
  else
    let sd_lv = 1
    if vecmin(abs(sd_yi - 0.5)) lt 0.45
      let sd_lv = 0
    end
    if $?sd_accept_analog
      let sd_lv = 1
    end
    if sd_lv eq 0
      let sd_bad = 1
      set sd_why = "path $sd_ki holds a value that is not a logic level (a read in a transition)"
    end
  end
  let sd_i = sd_i + 1
end
if sd_bad eq 0
  * ---- sinc^2 at K*fs, resampled at fs
  let sd_out = vector(sd_n) * 0
  let sd_i = 0
  while sd_i lt sd_k
    set sd_ki = "$&sd_i"
    let sd_b = 2 * {$sd_src}.sd_y{$sd_ki} - 1
    let sd_out = sd_out + (sd_k - sd_i) * sd_b[1, sd_n] + sd_i * sd_b[0, sd_n - 1]
    let sd_i = sd_i + 1
  end
  * ---- spectrum: a plot with a time scale for `fft` (the period, 10 ns, only labels the bins)
  setplot new
  set sd_tplot = $curplot
  let sd_t = vector(sd_n) * 10n
  setscale sd_t
  settype time sd_t
  let sd_x = sd_out
  set specwindow=none
  fft sd_x
  unset specwindow
  set sd_fplot = $curplot
  let sd_mx = mag(sd_x)
  setplot const
  let sd_p = {$sd_fplot}.sd_mx * {$sd_fplot}.sd_mx
  destroy {$sd_fplot} {$sd_tplot}
  let sd_band = floor(sd_n / 16)
  * harmonics 2..5 of the tone where they land in band (5 x n/16 < n/2: none folds about fs/2)
  let sd_ex = vector(sd_band + 1) * 0
  let sd_h = 2
  while sd_h le 5
    if sd_h * sd_bin le sd_band
      let sd_ex[sd_h * sd_bin] = 1
    end
    let sd_h = sd_h + 1
  end
  * the tone must be the largest bin of the band, or the record is not the tone it claims
  let sd_pmax = vecmax(sd_p[1, sd_band])
  let sd_pn = 0
  let sd_pd = 0
  let sd_ps = 0
  let sd_i = 1
  while sd_i le sd_band
    if sd_i ne sd_bin
      let sd_pd = sd_pd + sd_p[sd_i]
      if sd_p[sd_i] gt sd_ps
        let sd_ps = sd_p[sd_i]
      end
      if sd_ex[sd_i] eq 0
        let sd_pn = sd_pn + sd_p[sd_i]
      end
    end
    let sd_i = sd_i + 1
  end
  if (sd_bin lt 1) or (sd_bin gt sd_band) or (sd_pn le 0)
    echo "SNDR $sd_tag: no figure: tone bin $&sd_bin not inside the band 1..$&sd_band, or no noise"
  else
    if sd_p[sd_bin] lt sd_pmax
      echo "SNDR $sd_tag: no figure: bin $&sd_bin is not the largest of the band (no tone there)"
    else
      let sd_g = (sin(pi * sd_bin / sd_n) / (sd_k * sin(pi * sd_bin / (sd_k * sd_n))))^2
      let sd_snr = 10 * log10(sd_p[sd_bin] / sd_pn)
      let sd_sndr = 10 * log10(sd_p[sd_bin] / sd_pd)
      let sd_dbfs = 20 * log10(sqrt(sd_p[sd_bin]) / (sd_k * sd_k * sd_g))
      let sd_sfdr = 10 * log10(sd_p[sd_bin] / sd_ps)
      let sd_ok = 1
      echo "SNDR $sd_tag bin $&sd_bin: SNR $&sd_snr dB, SNDR $&sd_sndr dB, amplitude $&sd_dbfs dBFS, samples $&sd_n"
    end
  end
else
  echo "SNDR $sd_tag: no figure: $sd_why"
end
setplot {$sd_src}
