* ==============================================================================
* select_code.sp   selects the code of highest gain at one frequency
* ==============================================================================
* Control lines, spliced into the .control section of a deck. Leaves the
* circuit reset at the selected code. A deck may set fsel, the frequency in
* Hz, before the splice; it is 403.5 MHz otherwise.

if $?fsel = 0
  set fsel = 403.5e6
end
let gbest = -1e9
let kbest = 0
foreach k 0 1 2 3
  let b0 = $k % 2
  let b1 = floor($k / 2)
  alterparam code0 = $&b0
  alterparam code1 = $&b1
  reset
  ac lin 1 $fsel $fsel
  let g = db(v(outp) - v(outn))
  if g > gbest
    let gbest = g
    let kbest = $k
  end
end
let b0 = kbest % 2
let b1 = floor(kbest / 2)
alterparam code0 = $&b0
alterparam code1 = $&b1
reset
echo code = $&kbest
