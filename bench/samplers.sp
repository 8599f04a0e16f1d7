* ==============================================================================
* samplers.sp   sampler loads on OUTP and OUTN with their clock drivers
* ==============================================================================
* The drivers' input ck_in is pulled low, so CK stays high (track) unless a
* deck drives ck_in with a clock.

xsp   outp  ck    0     sampler
xsn   outn  ck    0     sampler
xclock ck_in ck    vdd   0     clock_drivers

.subckt clock_drivers CKIN CK VDD VSS
rpull CKIN  VSS   10k

* CK through three inverters
xn1n  ck1   CKIN  VSS   VSS   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xn1p  ck1   CKIN  VDD   VDD   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
+ ad={0.145*32*9/8} as={0.145*32*9/8} pd={9*4.29} ps={9*4.29}
xn2n  ck2   ck1   VSS   VSS   sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+ ad={0.145*24*7/6} as={0.145*24*7/6} pd={7*4.29} ps={7*4.29}
xn2p  ck2   ck1   VDD   VDD   sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12
+ ad={0.145*48*13/12} as={0.145*48*13/12} pd={13*4.29} ps={13*4.29}
xn3n  CK    ck2   VSS   VSS   sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
+ ad={0.145*36*10/9} as={0.145*36*10/9} pd={10*4.29} ps={10*4.29}
xn3p  CK    ck2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=18
+ ad={0.145*72*19/18} as={0.145*72*19/18} pd={19*4.29} ps={19*4.29}

.ends clock_drivers
