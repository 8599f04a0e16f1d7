* ==============================================================================
* samplers.sp   sampler loads on OUTP and OUTN with their clock drivers
* ==============================================================================
* The driver input ck_in is pulled low, so CK stays high and CKB low (track)
* unless a deck drives ck_in with a clock.

xsp   outp  ck    ckb   vdd   0     sampler
xsn   outn  ck    ckb   vdd   0     sampler

rckin ck_in 0     10k

* CK through three inverters
xn1n  ck1   ck_in 0     0     sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xn1p  ck1   ck_in vdd   vdd   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
+ ad={0.145*32*9/8} as={0.145*32*9/8} pd={9*4.29} ps={9*4.29}
xn2n  ck2   ck1   0     0     sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+ ad={0.145*24*7/6} as={0.145*24*7/6} pd={7*4.29} ps={7*4.29}
xn2p  ck2   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12
+ ad={0.145*48*13/12} as={0.145*48*13/12} pd={13*4.29} ps={13*4.29}
xn3n  ck    ck2   0     0     sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9
+ ad={0.145*36*10/9} as={0.145*36*10/9} pd={10*4.29} ps={10*4.29}
xn3p  ck    ck2   vdd   vdd   sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=18
+ ad={0.145*72*19/18} as={0.145*72*19/18} pd={19*4.29} ps={19*4.29}

* CKB through two inverters and a pass gate, which stands in for the third
* inverter's delay so that CKB rises as CK falls
xp1n  ckb1  ck_in 0     0     sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad={0.145*8*3/2} as={0.145*8*3/2} pd={3*4.29} ps={3*4.29}
xp1p  ckb1  ck_in vdd   vdd   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xpgn  ckb1  vdd   ckb2  0     sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad={0.145*8*3/2} as={0.145*8*3/2} pd={3*4.29} ps={3*4.29}
xpgp  ckb1  0     ckb2  vdd   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad={0.145*16*5/4} as={0.145*16*5/4} pd={5*4.29} ps={5*4.29}
xp2n  ckb   ckb2  0     0     sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5
+ ad={0.145*20*6/5} as={0.145*20*6/5} pd={6*4.29} ps={6*4.29}
xp2p  ckb   ckb2  vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10
+ ad={0.145*40*11/10} as={0.145*40*11/10} pd={11*4.29} ps={11*4.29}
