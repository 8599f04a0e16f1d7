krabalunfront supply bench
* ==============================================================================
* supply.sp   gain from the LNA's supply to the output
* ==============================================================================

.param code0=0 code1=0
.include ../netlist/krabalunfront.sp
.include fixture.sp

vdd   vdd   0     {vdd}

vemf  emf   0     dc 0 ac 1
vc0   code0 0     {code0*vdd}
vc1   code1 0     {code1*vdd}

.control
set num_threads=1

* code selection, highest .ac gain at 403.5 MHz
.include select_code.sp

* signal gain
ac lin 1 403.5e6 403.5e6
let signal = db(v(outp) - v(outn))
echo signal_gain_db = $&signal
set signal_db = $&signal

* ripple on the core's VDD pin alone
* The alters follow the code selection, whose reset would undo them, and the
* signal gain is kept in a variable because each ac opens a plot of its own.
alter vemf ac = 0
alter vlna ac = 1
foreach f 1e6 100e6 403.5e6
  ac lin 1 $f $f
  let dm = db(v(outp) - v(outn))
  let cm = db((v(outp) + v(outn))/2)
  let dmrej = $signal_db - dm
  let cmrej = $signal_db - cm
  let fmhz = $f/1e6
  echo f_mhz = $&fmhz
  echo dm_gain_db = $&dm
  echo cm_gain_db = $&cm
  echo dm_rejection_db = $&dmrej
  echo cm_rejection_db = $&cmrej
end
.endc
.end
