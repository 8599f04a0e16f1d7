* ==============================================================================
* ac_codes.sp   peak gain, H3 rejection and coverage per code
* ==============================================================================
* Control lines, spliced into the .control section of a deck after any
* alterparam of the fixture. The deck sets band_lo and band_hi, the band's
* edges in MHz; the sweep's 1 MHz points start at 150 MHz.

foreach k 0 1 2 3
  if $k = 0
    alterparam code0=0
    alterparam code1=0
  end
  if $k = 1
    alterparam code0=1
    alterparam code1=0
  end
  if $k = 2
    alterparam code0=0
    alterparam code1=1
  end
  if $k = 3
    alterparam code0=1
    alterparam code1=1
  end
  reset
  ac lin 2851 150e6 3e9
  let gdb = db(v(outp) - v(outn))
  meas ac gpk max gdb from=150e6 to=1e9
  meas ac fpk max_at gdb from=150e6 to=1e9
  let f3 = 3*fpk
  meas ac g3 find gdb at=$&f3
  let h3 = gpk - g3
  echo code = $k
  echo gain_peak_db = $&gpk
  let fmhz = fpk/1e6
  echo peak_mhz = $&fmhz
  let below = gpk - gdb[$band_lo - 150, $band_hi - 150]
  wrdata gain_code$k gdb
  echo h3_rejection_db = $&h3
end

* coverage over the band, 1 MHz steps
let dmin = ac1.below
let dmin = (dmin + ac2.below - abs(dmin - ac2.below))/2
let dmin = (dmin + ac3.below - abs(dmin - ac3.below))/2
let dmin = (dmin + ac4.below - abs(dmin - ac4.below))/2
let cov = vecmax(dmin)
echo coverage_db = $&cov
