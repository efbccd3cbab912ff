* sndr_movsum.inc -- the second, independent computation of a modulator's SNR, the cross-check of
* the SNDR procedure (flow/sndr.inc): the same modulator output taken as the bit stream at K*fs,
* a moving K-sum (the path sum once, no resampling) and a K*n-point spectrum. Included inside a
* .control block like sndr.inc; it shares no code with it.
*
* Input: in the plot const, ms_k (K), ms_n (record length at fs, 1024), ms_bin (the tone's bin);
* in the current plot, ms_s: the bit stream at K*fs (logic 0 / 1, path 0 .. K-1 of each period in
* turn), K * (ms_n + 1) values, the first K of them the period before the record; the variable
* ms_tag names the record.
* Output: the line "MOVSUM <tag> bin <b>: SNR <x> dB, SNDR <y> dB, samples <n>" and, in the plot
* const, ms_ok, ms_snr, ms_sndr and ms_sfdr (the tone over the largest other band bin, harmonics
* included: the second computation of sndr.inc's sd_sfdr); a short stream or one off a logic level prints
* "MOVSUM <tag>: no figure: <why>" and leaves ms_ok = 0, as does a tone bin that is not the band's
* largest. Only the known-answer test sets ms_accept_analog, to feed a synthetic analog stream: it
* skips the logic-level check.
*
* Why it must agree with the sinc^2 figure within 1 dB: both read the same in-band quantisation
* noise and tone. Here nothing is resampled, so no noise folds into the band; the moving K-sum
* only tames what a rectangular window would leak into the band from the shaped noise near
* K*fs/2 (the 1-bit loop's noise rises like f^2 there; one K-sum turns it flat, its leakage
* falling like 1/(distance)^2). sinc^2 at fs folds the noise near each multiple of fs into the
* band, but its double zero there leaves little. In band the two filters differ by their droop
* (at 6.25 MHz: sinc 0.05 dB, sinc^2 0.11 dB). The bins are the same: K*n points at K*fs have the
* resolution of n points at fs, so the tone is bin ms_bin and the band is bins 1 .. ms_n/16.
set ms_src = $curplot
setplot const
let ms_ok = 0
let ms_snr = 0
let ms_sndr = 0
let ms_sfdr = 0
let ms_m = ms_k * ms_n
* a sentinel first: a failed let keeps the old vector, so a missing stream would pass as the last
let ms_sv = vector(1) * 0.5
let ms_sv = {$ms_src}.ms_s
let ms_len = length(ms_sv)
if ms_len ne ms_k * (ms_n + 1)
  echo "MOVSUM $ms_tag: no figure: the stream has $&ms_len samples, not K * (n + 1) (an aborted or short run)"
else
  let ms_lv = 1
  if vecmin(abs(ms_sv - 0.5)) lt 0.45
    let ms_lv = 0
  end
  if $?ms_accept_analog
    let ms_lv = 1
  end
  if ms_lv eq 0
    echo "MOVSUM $ms_tag: no figure: the stream holds a value that is not a logic level"
  else
    let ms_b = 2 * ms_sv - 1
    * moving K-sum at K*fs over the last K*n samples: sum of the stream shifted by 0 .. K-1
    let ms_y = vector(ms_m) * 0
    let ms_i = 0
    while ms_i lt ms_k
      let ms_y = ms_y + ms_b[ms_k - ms_i, ms_k * (ms_n + 1) - 1 - ms_i]
      let ms_i = ms_i + 1
    end
    setplot new
    set ms_tplot = $curplot
    * the time step only labels the bins: Ts/K at fs = 100 MHz
    let ms_t = vector(ms_m) * 10n / ms_k
    setscale ms_t
    settype time ms_t
    let ms_x = ms_y
    set specwindow=none
    fft ms_x
    unset specwindow
    set ms_fplot = $curplot
    let ms_mx = mag(ms_x)
    setplot const
    let ms_p = {$ms_fplot}.ms_mx * {$ms_fplot}.ms_mx
    destroy {$ms_fplot} {$ms_tplot}
    * band bins 1 .. n/16; harmonics 2..5 (below K*n/2 for any in-band tone: no folding)
    let ms_tone = ms_p[ms_bin]
    let ms_all = 0
    let ms_harm = 0
    let ms_i = 1
    while ms_i le floor(ms_n / 16)
      let ms_all = ms_all + ms_p[ms_i]
      let ms_i = ms_i + 1
    end
    let ms_h = 2
    while ms_h le 5
      if ms_h * ms_bin le floor(ms_n / 16)
        let ms_harm = ms_harm + ms_p[ms_h * ms_bin]
      end
      let ms_h = ms_h + 1
    end
    if (ms_all - ms_tone - ms_harm le 0) or (ms_tone lt vecmax(ms_p[1, floor(ms_n / 16)]))
      echo "MOVSUM $ms_tag: no figure: no noise in the band, or bin $&ms_bin is not its largest (no tone there)"
    else
      let ms_snr = 10 * log10(ms_tone / (ms_all - ms_tone - ms_harm))
      let ms_sndr = 10 * log10(ms_tone / (ms_all - ms_tone))
      * the largest spur: the band's bins with the tone's set to 0, their largest
      let ms_q = ms_p[1, floor(ms_n / 16)]
      let ms_q[ms_bin - 1] = 0
      let ms_sfdr = 10 * log10(ms_tone / vecmax(ms_q))
      let ms_ok = 1
      echo "MOVSUM $ms_tag bin $&ms_bin: SNR $&ms_snr dB, SNDR $&ms_sndr dB, samples $&ms_m"
    end
  end
end
setplot {$ms_src}
