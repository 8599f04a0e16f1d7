* ==============================================================================
* samplers.sp   sampler loads on OUTP and OUTN with their clock drivers
* ==============================================================================
* The drivers' input ck_in is pulled low, so CK stays high and CKB low
* (track) unless a deck drives ck_in with a clock.

xsp   outp  ck    ckb   vdd   0     sampler
xsn   outn  ck    ckb   vdd   0     sampler
xclock ck_in ck    ckb   vdd   0     clock_drivers

.subckt clock_drivers CKIN CK CKB VDD VSS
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

* CKB through two inverters and a pass gate, which stands in for the third
* inverter's delay so that CKB rises as CK falls
xp1n  ckb1  CKIN  VSS   VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad={0.145*8*3/2} as={0.145*8*3/2} pd={3*4.29} ps={3*4.29}
xp1p  ckb1  CKIN  VDD   VDD   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xpgn  ckb1  VDD   ckb2  VSS   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad={0.145*8*3/2} as={0.145*8*3/2} pd={3*4.29} ps={3*4.29}
xpgp  ckb1  VSS   ckb2  VDD   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xp2n  CKB   ckb2  VSS   VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5
+ ad={0.145*20*6/5} as={0.145*20*6/5} pd={6*4.29} ps={6*4.29}
xp2p  CKB   ckb2  VDD   VDD   sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10
+ ad={0.145*40*11/10} as={0.145*40*11/10} pd={11*4.29} ps={11*4.29}

.ends clock_drivers
