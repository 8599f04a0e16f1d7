krabalunfront idle bench
* ==============================================================================
* idle.sp   supply current of the core alone after power-up
* ==============================================================================

.include ../netlist/krabalunfront.sp

* source and coil only, outputs open, because the samplers are not drawn
rs    emf   rfx   50
lcoil rfx   rl    100n
rcoil rl    rfin  8.45
cpad  rfin  0     0.15p
rth   0     rfxh  50
lcoih rfxh  rlh   36n
rcoih rlh   rfin_hb 4.9
cpadh rfin_hb 0   0.15p

vemf  emf   0     dc 0
vc0   code0 0     dc 0
vc1   code1 0     dc 0
vdd   vdd   0     pwl(0 0 100n {vdd})
xdut  rfin  rfin_hb code0 code1 vdd 0 outp outn vdd 0 krabalunfront

.control
set num_threads=1
tran 1n 2u uic
meas tran iavg avg i(vdd) from=1.9u to=2u
let idd = -iavg*1000
echo idd_ma = $&idd
.endc
.end
